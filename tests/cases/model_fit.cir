Verilog-A model of heron_lna with known parameters, run as the model bench runs the transistors
.model lna heron_lna
.param code=11 amplitude=0
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

vsource emf 0 dc 0 ac 1 sin(0 {amplitude} 2.4e9)
rsource emf rf_in 50 noisy=0
nlna rf_in rf_out lna code={code} rin=60 gain0=20 gain1=4 gain2=-2 gain3=1 fpole0=2.7e9 fpole1=0.2e9 qpole0=1.1 qpole1=-0.1 c3=40 vsat=0.05 noise=2e-9

.control
pre_osdi heron_lna.osdi
set num_threads=1

* calibrated code
ac lin 65 0.8e9 4e9
wrdata ac_calibrated.txt v(rf_out) v(rf_in)
destroy all
noise v(rf_out) vsource lin 18 0.8e9 2.5e9
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
destroy all

* tones at -40, -35, -30, -26 and -16 dBm
alterparam amplitude = 0.0063245553
reset
tran 2p 8n 0 10p
wrdata tone_40.txt v(rf_out)
destroy all
alterparam amplitude = 0.011246827
reset
tran 2p 8n 0 10p
wrdata tone_35.txt v(rf_out)
destroy all
alterparam amplitude = 0.02
reset
tran 2p 8n 0 10p
wrdata tone_30.txt v(rf_out)
destroy all
alterparam amplitude = 0.031697864
reset
tran 2p 8n 0 10p
wrdata tone_26.txt v(rf_out)
destroy all
alterparam amplitude = 0.10023745
reset
tran 2p 8n 0 10p
wrdata tone_16.txt v(rf_out)
destroy all
alterparam amplitude = 0

* gain against code
alterparam code = 0
reset
ac lin 65 0.8e9 4e9
wrdata ac_0.txt v(rf_out)
destroy all
alterparam code = 8
reset
ac lin 65 0.8e9 4e9
wrdata ac_8.txt v(rf_out)
destroy all
alterparam code = 16
reset
ac lin 65 0.8e9 4e9
wrdata ac_16.txt v(rf_out)
destroy all
alterparam code = 24
reset
ac lin 65 0.8e9 4e9
wrdata ac_24.txt v(rf_out)
destroy all
alterparam code = 31
reset
ac lin 65 0.8e9 4e9
wrdata ac_31.txt v(rf_out)
.endc
.end
