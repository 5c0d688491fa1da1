Heron replica balance: the code at which v(inp) = v(inn), found by bisection on irep

.param ibal=294u
vdd vdd 0 {vdd}
vref0 vref0 0 1.2
rref vref0 vref 1k
von cal_on 0 {vdd}
iirep vdd irep {ibal}
xrep irep vref cal_on inp inn vdd 0 cal_replica
* R_S as built, eight strips, for its value at the corner
vtest rt 0 1
xrtest1 rt rt1 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest2 rt1 rt2 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest3 rt2 rt3 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest4 rt3 rt4 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest5 rt4 rt5 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest6 rt5 rt6 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest7 rt6 rt7 0 sky130_fd_pr__res_high_po w=5.73 l=28.5
xrtest8 rt7 0 0 sky130_fd_pr__res_high_po w=5.73 l=28.5

.control
set num_threads=1
op
setplot const
let dv = 0
let dvp = 0
let dvm = 0
let lo = 60u
let hi = 700u
let n = 0
while n < 30
  let mid = (lo + hi)/2
  alterparam ibal = $&mid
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
let irep0 = (lo + hi)/2
* stage current that matches the replica's balance current
let ib = irep0/4
let code = ib/3.125u - 12
let ib_ua = ib*1e6
let ipl = irep0 + 12.5u
alterparam ibal = $&ipl
reset
op
let const.dvp = v(inp) - v(inn)
setplot const
let imi = irep0 - 12.5u
alterparam ibal = $&imi
reset
op
let const.dvm = v(inp) - v(inn)
setplot const
let mv_code = (dvp - dvm)*500
alterparam ibal = $&irep0
reset
op
let vds_h1 = v(xrep.dp1) - v(xrep.cs)
let vds_h2 = v(xrep.dp2) - v(xrep.cs)
let vtail = v(xrep.cs)
let vdsat_tail = @m.xrep.xmt_0.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = vtail - vdsat_tail
let gm_half = (@m.xrep.xh1_0.msky130_fd_pr__nfet_01v8[gm] + @m.xrep.xh2_1.msky130_fd_pr__nfet_01v8[gm]) * 2
let vinp = v(inp)
let vn1 = v(xrep.n1)
let vdp1 = v(xrep.dp1)
let vg1 = v(xrep.g1)
let rs = 1/(-i(vtest))
let gmrs = gm_half*rs
let rs_kohm = rs/1000
echo "rs_kohm = $&rs_kohm"
echo "gm_rs = $&gmrs"
echo "ib_ua = $&ib_ua"
echo "code = $&code"
echo "mv_per_code = $&mv_code"
echo "vds_half1 = $&vds_h1"
echo "vds_half2 = $&vds_h2"
echo "tail_vds = $&vtail"
echo "tail_margin = $&tail_margin"
echo "gm_half = $&gm_half"
echo "v_inp = $&vinp"
echo "v_n1 = $&vn1"
echo "v_dp1 = $&vdp1"
echo "v_g1 = $&vg1"
.endc
.end
