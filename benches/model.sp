Heron model bench: transistor gain against code, noise and a 2.4 GHz tone sweep for the model's fit

.param code=16 searching=1 amplitude=0

* Supply and references
vdd vdd 0 {vdd}
iref 0 iref 100u
rshunt iref 0 1meg
vreference vref_source 0 1.2
rreference vref_source vref 1k

* Code and control at static CMOS levels
vcode4 code4 0 {vdd*floor(code/16)}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcalon cal_on 0 {searching*vdd}
vstrobe cmp_clk 0 0

* Noiseless 50 ohm source with the tone, only the mixer gates on rf_out
vsource emf 0 dc 0 ac 1 sin(0 {amplitude} 2.4e9)
rsource emf rf_in 50 noisy=0
xdut rf_in rf_out iref vref code4 code3 code2 code1 code0 cmp_clk cal_on cmp_out vdd 0 heron_lna
xload rf_out 0 mixer_load
