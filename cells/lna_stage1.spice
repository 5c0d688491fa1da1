* Inductively degenerated cascode, first gain stage
.subckt lna_stage1 g1 s1 d1 pk1 vb1 vdd vss

* Input device, 192 fingers of 5 um, 6.3 mA at 6.6 uA/um
* Twice the first estimate of 480 um: the larger gm Ls product is what lets the input
* network hold S11 under -7 dB across 0.8 to 2.5 GHz.
xm1 mid g1 s1 vss sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.7 pd=55.7 ps=66.3

* Cascode, gate tied to vdd for the most headroom at 1.62 V
xm2 d1 vdd mid vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.3 pd=13.9 ps=24.5

* Load R1, two unit strips in parallel (80 ohm)
* The 6.5 nH coil from vdd to pk1 sits outside the core. It lifts the load toward 2.5 GHz, where
* stage 1 needs its gain for the noise figure, without adding DC drop over M2.
xr1a pk1 d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xr1b pk1 d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62

* Gate bias, 10 kohm: with the 14.9 pF coupling it settles in about 0.7 us after a code step
xrb vb1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=10

.ends lna_stage1
