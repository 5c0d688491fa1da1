Verilog-A model of heron_lna with known parameters
.model lna heron_lna
.param amplitude=0
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

vsource emf 0 dc 0 ac 1 sin(0 {amplitude} 2.4e9)
rsource emf rf_in 50 noisy=0
nlna rf_in rf_out lna code=CODE rin=50 gain0=20 gain1=4 gain2=-2 gain3=1 fpole0=2.7e9 qpole0=1.1 fpole1=0.2e9 c3=40 vsat=0.05 noise=2e-9

.control
pre_osdi heron_lna.osdi
set num_threads=1
ac lin 3 2.3e9 2.5e9
wrdata ac.txt v(rf_out)
noise v(rf_out) vsource lin 3 2.3e9 2.5e9
setplot previous
wrdata noise.txt onoise_spectrum
destroy all
alterparam amplitude = 0.004
reset
tran 5p 10n 0 5p
wrdata tone_1.txt v(rf_in) v(rf_out)
destroy all
alterparam amplitude = 0.008
reset
tran 5p 10n 0 5p
wrdata tone_2.txt v(rf_in) v(rf_out)
destroy all
alterparam amplitude = 0.012
reset
tran 5p 10n 0 5p
wrdata tone_3.txt v(rf_in) v(rf_out)
.endc
.end
