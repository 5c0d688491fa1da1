Heron stage 2, follower and bias mirrors from stage 1's load

.param ibias=62.5u lpk=4.2n
vdd vdd 0 {vdd}

* bench bias: DAC outputs as ideal sinks, replica tail as a 0.7 V load
iib ib 0 {ibias}
ihf ihalf 0 1.5625u

* stage 1 output as R1 and its 6.5 nH coil to vdd, kept quiet for the stage 2 noise
vsrc src 0 dc {vdd} ac 1
lr1 src pk1 6.5n
r1 pk1 d1 80 noisy=0

xs2 d1 d2 pk s2 vb2 vdd 0 lna_stage2
xlpk pk d2 coil l={lpk}
xls2 s2 0 coil l=1n
xsf d2 rf_out vbsf isf vdd 0 source_follower
xbm ib ihalf vb1 vb2 s2 vbsf isf vdd 0 bias_mirror
xml rf_out 0 mixer_load

.options sparse
.control
set num_threads=1
op
let out_dc = v(rf_out)
let i_sf = @m.xsf.xm5.msky130_fd_pr__nfet_01v8[id]
let i_s2 = @m.xs2.xm3.msky130_fd_pr__nfet_01v8[id]
let i_vb1 = @m.xbm.xi1.msky130_fd_pr__nfet_01v8[id]
let i_vb2 = @m.xbm.xi3.msky130_fd_pr__nfet_01v8[id]
let i_supply = -i(vdd)
let v_ib = v(ib)
let v_ihalf = v(ihalf)
let v_isf = v(isf)
echo "rf_out_dc = $&out_dc"
echo "i_follower = $&i_sf"
echo "i_stage2 = $&i_s2"
echo "i_vb1 = $&i_vb1"
echo "i_vb2 = $&i_vb2"
echo "i_supply = $&i_supply"
echo "v_ib = $&v_ib"
echo "v_ihalf = $&v_ihalf"
echo "v_isf = $&v_isf"

* worst headroom, Vds - Vdsat
let worst = 10
set worst_device = none
foreach device xs2.xm3 xs2.xm4 xsf.xm5 xsf.xm6 xbm.xnf xbm.xnfh xbm.xi1 xbm.xc1 xbm.xi3 xbm.xc3
  let margin = abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
  echo "margin $device $&margin"
end
foreach device xbm.xpa xbm.xp1 xbm.xp1c xbm.xp3 xbm.xp3c xbm.xpha xbm.xpf xbm.xpfc xbm.xp6
  let margin = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
  echo "margin $device $&margin"
end
echo "headroom_min = $&worst"
echo "worst device $worst_device"

* gain from the source EMF behind stage 1's load
ac dec 50 100meg 10g
let gain = db(v(rf_out))
let gain_stage2 = db(v(d2)/v(d1))
meas ac gain_0g8_db find gain at=0.8g
meas ac gain_1g6_db find gain at=1.6g
meas ac gain_2g5_db find gain at=2.5g
meas ac stage2_0g8_db find gain_stage2 at=0.8g
meas ac stage2_2g5_db find gain_stage2 at=2.5g

* input-referred noise of stage 2, follower and bias at that source
noise v(rf_out) vsrc lin 3 0.8g 2.5g 1
setplot noise1
* per-device contributions for a breakdown
set filetype=ascii
write contrib.raw all
let vn = inoise_spectrum*1e9
let rn = inoise_spectrum^2/(4*1.380649e-23*290)
let vn_0g8 = vn[0]
let vn_2g5 = vn[2]
let rn_0g8 = rn[0]
let rn_2g5 = rn[2]
echo "vn_in_0g8_nv = $&vn_0g8"
echo "vn_in_2g5_nv = $&vn_2g5"
echo "rn_in_0g8_ohm = $&rn_0g8"
echo "rn_in_2g5_ohm = $&rn_2g5"
.endc

.end
