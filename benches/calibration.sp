Heron calibration bench: whole circuit in transient with the SAR logic in d_cosim

* The code starts at 16 once the logic leaves reset. The first tone burst measures the gain
* there; enable then starts the search, and the second burst measures the calibrated gain
* after the gate biases have settled. Supply power is averaged between them, with no tone.
.param tone=10m tone_hz=1.6e9
.param first_on=700n enable_at=740n second_on=1900n burst=30n

* Supply and references
vdd vdd 0 {vdd}
iref 0 iref 100u
rshunt iref 0 1meg
vreference vref_source 0 1.2
rreference vref_source vref 1k

* Clock, reset and enable, 20 MHz with 1 ns edges
vclock clock 0 pulse(0 {vdd} 775n 1n 1n 24n 50n)
vreset reset_n 0 pwl(0 0 5n 0 6n {vdd})
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})

* Tone bursts at 1.6 GHz through a 50 ohm source
vsine sine 0 sin(0 {tone} {tone_hz})
vgate gate 0 pwl(0 0 {first_on} 0 {first_on+1n} 1 {first_on+burst} 1 {first_on+burst+1n} 0
+ {second_on} 0 {second_on+1n} 1 {second_on+burst} 1 {second_on+burst+1n} 0)
bemf emf 0 v=v(sine)*v(gate)
rsource emf rf_in 50

* SAR logic and its bridges
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model heron_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/heron_cal"]
abridge_in [cmp_out enable reset_n clock] [d_cmp d_enable d_reset d_clock] logic_in
alogic [d_cmp d_enable d_reset d_clock] [d_done d_calon d_strobe d_code4 d_code3 d_code2 d_code1 d_code0] heron_cal
abridge_out [d_done d_calon d_strobe d_code4 d_code3 d_code2 d_code1 d_code0]
+ [done cal_on_drive strobe_drive code4_drive code3_drive code2_drive code1_drive code0_drive] logic_out

* Logic drive through its output resistance
rcalon cal_on_drive cal_on 200
rstrobe strobe_drive cmp_clk 200
rcode4 code4_drive code4 200
rcode3 code3_drive code3 200
rcode2 code2_drive code2 200
rcode1 code1_drive code1 200
rcode0 code0_drive code0 200

* Whole circuit, mixer gates on rf_out
xdut rf_in rf_out iref vref code4 code3 code2 code1 code0 cmp_clk cal_on cmp_out vdd 0 heron_lna
xload rf_out 0 mixer_load

.include cells/heron_lna.spice


.control
set num_threads=1
* Power from 1750 to 1890 ns, after the search and before the second burst
tran 20p 1935n 0 1n
meas tran supply_a avg i(vdd) from=1750n to=1890n
let supply_v = v(vdd)
let power_mw = -1000*supply_a*supply_v[0]
echo "power_mw = $&power_mw"
wrdata tran.txt v(emf) v(rf_out) v(clock) v(enable) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
