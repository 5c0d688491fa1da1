50 ohm source into a noiseless load
.options sparse
.temp TEMPERATURE
vsource emf 0 dc 0 ac 1
rsource emf out 50
rload out 0 50 noisy=0
.control
noise v(out) vsource lin 5 0.8e9 2.5e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
