stage 1 with the input network, 50 ohm source

* supply, with stage 1 on its own branch for its current
vdd vdd 0 {vdd}
vmeas vdd vdd1 0

* noiseless 50 ohm source
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=0

.include cells/input_network.spice
xnet rf_in g1 0 input_network
xs1 g1 s1 d1 pk1 vb1 vdd1 0 lna_stage1
xls s1 0 coil l=1.0e-9
xlr1 vdd1 pk1 coil l=6.5e-9

* vb1 from a 1/32 diode of M1 at 196.9 uA (87.5 I_B at I_B = 72 uA)
xmb vb1 vb1 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=1.74 ps=4.06
ib vdd vb1 dc 196.9u

* stage 2 input, 2 pF MIM into M3's 180 um gate
xcl d1 g3 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xm3 vdd g3 0 0 sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02
rg3 g3 bias3 20k
vbias3 bias3 0 0.75

.options sparse
.control
set num_threads=1
op
let idd1 = 1000*i(vmeas)
echo "idd1_ma = $&idd1"
let vdsm1 = v(xs1.mid) - v(s1)
let vdsm2 = v(d1) - v(xs1.mid)
echo "vds_m1 = $&vdsm1"
echo "vds_m2 = $&vdsm2"
let vod1 = vdsm1 - @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vod2 = vdsm2 - @m.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m1 = $&vod1"
echo "headroom_m2 = $&vod2"

ac lin 171 0.8e9 2.5e9
let gain = db(2*mag(v(d1)))
let s11 = db(mag(2*v(rf_in) - 1))
meas ac gain_0g8_db find gain at=0.8e9
meas ac gain_1g6_db find gain at=1.6e9
meas ac gain_2g5_db find gain at=2.5e9
meas ac s11_max_db max s11

noise v(d1) vs lin 171 0.8e9 2.5e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
* 10 MHz steps, so 0.8, 1.6 and 2.5 GHz are points 0, 80 and 170
let nf08 = nf[0]
let nf16 = nf[80]
let nf25 = nf[170]
let nfmax = vecmax(nf)
echo "nf_0g8_db = $&nf08"
echo "nf_1g6_db = $&nf16"
echo "nf_2g5_db = $&nf25"
echo "nf_max_db = $&nfmax"
.endc
.end
