Heron replica balance: the stage-2 bias at which v(inp) = v(inn), found by bisection on vb2

* vb2 comes from the stage-2 copy loop, whose gate diode gives it about 2 kohm.
.param vbal=0.72
vdd vdd 0 {vdd}
vref0 vref0 0 1.2
rref vref0 vref 1k
von cal_on 0 {vdd}
vbias vb0 0 {vbal}
rbias vb0 vb2 2k
xrep vb2 vref cal_on inp inn vdd 0 cal_replica

* one unit strip, for its value at the corner
vtest rt 0 1
xrtest rt 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.62

.control
set num_threads=1
op
setplot const
let dv = 0
let lo = 0.4
let hi = 1.1
let n = 0
while n < 30
  let mid = (lo + hi)/2
  alterparam vbal = $&mid
  reset
  op
  let const.dv = v(inp) - v(inn)
  setplot const
  if dv gt 0
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let vb = (lo + hi)/2
alterparam vbal = $&vb
reset
op
let i1 = @m.xrep.xh1.msky130_fd_pr__nfet_01v8[id]
let i2 = @m.xrep.xh2.msky130_fd_pr__nfet_01v8[id]
let step = v(xrep.g2) - v(xrep.g1)
let step_mv = 1000*step
let gm_eff = (i2 - i1)/step
let r_unit = 1/(-i(vtest))
let rd = 4*r_unit
let gm_rd = gm_eff*rd
let it = @m.xrep.xnt.msky130_fd_pr__nfet_01v8[id]
let iv = @m.xrep.xnv.msky130_fd_pr__nfet_01v8[id]
let ratio = it/iv
let density = (i1 + i2)/560
let density_ua = density*1e6
let vds_h1 = v(xrep.h1)
let vds_h2 = v(xrep.h2)
let casc1 = v(inp) - v(xrep.h1) - @m.xrep.xc1.msky130_fd_pr__nfet_01v8[vdsat]
let casc2 = v(inn) - v(xrep.h2) - @m.xrep.xc2.msky130_fd_pr__nfet_01v8[vdsat]
let vinp = v(inp)
let offset = v(vb2) - v(xrep.c)
echo "vb2_balance = $&vb"
echo "step_mv = $&step_mv"
echo "gm_eff_rd = $&gm_rd"
echo "it_over_iv = $&ratio"
echo "density_ua_per_um = $&density_ua"
echo "vds_half1 = $&vds_h1"
echo "vds_half2 = $&vds_h2"
echo "cascode_margin1 = $&casc1"
echo "cascode_margin2 = $&casc2"
echo "v_inp = $&vinp"
echo "center_offset = $&offset"
.endc
.end
