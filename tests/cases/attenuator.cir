Matched 6 dB pi attenuator between 50 ohm ports
.options sparse
.temp TEMPERATURE

* Noiseless source and load, as in the rf bench
vsource emf 0 dc 0 ac 1
rsource emf in 50 noisy=0
rload out 0 50 noisy=0

* Pad resistors, held PAD_DTEMP kelvin away from the circuit temperature
rshunt1 in 0 150.476 dtemp=PAD_DTEMP
rseries in out 37.352 dtemp=PAD_DTEMP
rshunt2 out 0 150.476 dtemp=PAD_DTEMP

.control
ac lin 5 0.8e9 2.5e9
wrdata ac.txt v(out)
noise v(out) vsource lin 5 0.8e9 2.5e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
