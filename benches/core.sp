Drawn core alone: both stages from a 50 ohm source into the output follower

.param ibias=62.5u
vdd vdd 0 {vdd}

* bench bias: DAC outputs as sinks, I_B at the typical code 12
iib ib 0 {ibias}
ihf ihalf 0 1.5625u

* 50 ohm source through the input network
vsrc src 0 dc 0 ac 1
rs src rf_in 50
.include cells/input_network.spice
.include cells/coil.spice
.include cells/source_follower.spice
.include cells/mixer_load.spice
xnet rf_in g1 0 input_network

xcore g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd 0 heron_core
xlr1 vdd pk1 coil l=6.5n
xls s1 0 coil l=1.0n
xlpk pk d2 coil l=4.2n
xls2 s2 0 coil l=1n
xsf d2 rf_out vbsf isf vdd 0 source_follower
xml rf_out 0 mixer_load

.options sparse
.control
set num_threads=1
op
let i_supply = -i(vdd)*1000
let d2_dc = v(d2)
let s1_dc = v(s1)
echo "i_supply_ma = $&i_supply"
echo "d2_dc = $&d2_dc"
echo "s1_dc = $&s1_dc"

ac lin 171 0.8e9 2.5e9
let gain_core = db(v(d2)/v(g1))
let gain_path = db(2*v(rf_out))
meas ac gain_g1_d2_0g8_db find gain_core at=0.8e9
meas ac gain_g1_d2_1g6_db find gain_core at=1.6e9
meas ac gain_g1_d2_2g5_db find gain_core at=2.5e9
meas ac gain_rf_out_1g6_db find gain_path at=1.6e9
.endc
.end
