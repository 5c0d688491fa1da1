* Resonant noise-matching network between the 50 ohm input and the gate of M1
.subckt input_network rf_in g1 vss

* Series tank, resonant at 430 MHz just below the band
* Above resonance it acts as a capacitance that grows with frequency, so the reactance
* seen from g1 falls with frequency the way Xopt does.
xlt rf_in a coil l=31n
xct rf_in a sky130_fd_pr__cap_mim_m3_1 w=46.75 l=46.75

* Shunt coil, steps the 50 ohm source up toward Ropt
xlp a vss coil l=9.25n

* Gate coil Lg and AC coupling, 14.9 pF
xlg a b coil l=3.0n
xcc b g1 sky130_fd_pr__cap_mim_m3_1 w=86.35 l=86.35
.ends input_network
