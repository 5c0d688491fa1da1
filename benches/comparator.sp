Heron comparator: hold, trip point and decision delay with the real replica source

.param vbal=0.74 vmv=1m
vdd vdd 0 {vdd}

* replica as the source at inp and inn, its stage-2 bias stepped through the loop's 2 kohm
vref0 vref0 0 1.2
rref vref0 vref 1k
von cal_on 0 {vdd}
vbias vb0 0 pwl(0 {vbal+2*vmv} 110n {vbal+2*vmv} 112n {vbal-2*vmv} 310n {vbal-2*vmv} 312n {vbal+5*vmv}
+ 510n {vbal+5*vmv} 512n {vbal-5*vmv}
+ 660n {vbal-5*vmv} 662n {vbal-10*vmv} 760n {vbal-10*vmv} 762n {vbal-8*vmv}
+ 860n {vbal-8*vmv} 862n {vbal-6*vmv} 960n {vbal-6*vmv} 962n {vbal-4*vmv}
+ 1060n {vbal-4*vmv} 1062n {vbal-2*vmv} 1160n {vbal-2*vmv} 1162n {vbal}
+ 1260n {vbal} 1262n {vbal+2*vmv} 1360n {vbal+2*vmv} 1362n {vbal+4*vmv}
+ 1460n {vbal+4*vmv} 1462n {vbal+6*vmv} 1560n {vbal+6*vmv} 1562n {vbal+8*vmv}
+ 1660n {vbal+8*vmv} 1662n {vbal+10*vmv})
rbias vb0 vb2 2k
xrep vb2 vref cal_on inp inn vdd 0 cal_replica

* strobe through the clock buffer
* Strobes at 50, 250, 450 and 600 ns, then one every 100 ns. The first two are
* followed by three reset phases without a strobe while the input reverses.
vck ck0 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd} 300n {vdd} 301n 0
+ 450n 0 451n {vdd} 500n {vdd} 501n 0 600n 0 601n {vdd} 650n {vdd} 651n 0
+ 700n 0 701n {vdd} 750n {vdd} 751n 0 800n 0 801n {vdd} 850n {vdd} 851n 0
+ 900n 0 901n {vdd} 950n {vdd} 951n 0 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0
+ 1100n 0 1101n {vdd} 1150n {vdd} 1151n 0 1200n 0 1201n {vdd} 1250n {vdd} 1251n 0
+ 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0 1400n 0 1401n {vdd} 1450n {vdd} 1451n 0
+ 1500n 0 1501n {vdd} 1550n {vdd} 1551n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0
+ 1700n 0 1701n {vdd} 1750n {vdd} 1751n 0)
rck ck0 ck1 200
xbuf ck1 clk vdd 0 logic_buffer
xdut inp inn clk out vdd 0 strongarm
* logic bridge input
cout out 0 10f

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set half = "$&vhalf"
setplot const
let dv = 0
let dvp = 0
let dvm = 0
let halfgm = 0

* balance by bisection on the static replica
let lo = 0.4
let hi = 1.1
let n = 0
alterparam vmv = 0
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
let vb0 = (lo + hi)/2

* slope near balance, in mV per code
* One code moves the stage current by 1/(8 + code) of itself, about 1/19 at tt, so the
* bias moves by 1/(19 gm/I) of the halves.
let vpl = vb0 + 0.5m
alterparam vbal = $&vpl
reset
op
let const.dvp = v(inp) - v(inn)
setplot const
let vmi = vb0 - 0.5m
alterparam vbal = $&vmi
reset
op
let const.dvm = v(inp) - v(inn)
let gm_sum = @m.xrep.xh1.msky130_fd_pr__nfet_01v8[gm] + @m.xrep.xh2.msky130_fd_pr__nfet_01v8[gm]
let id_sum = @m.xrep.xh1.msky130_fd_pr__nfet_01v8[id] + @m.xrep.xh2.msky130_fd_pr__nfet_01v8[id]
let const.halfgm = gm_sum/id_sum
setplot const
let slope = (dvp - dvm)/1m
let vcode = 1/(19*halfgm)
let mvcode = slope*vcode*1000
let vstep = 1m/slope
alterparam vbal = $&vb0
alterparam vmv = $&vstep
set mvc = "$&mvcode"
reset

tran 0.05n 1800n
let vd = v(inp) - v(inn)

* hold: decision, then three reset phases
meas tran h1 find v(out) at=145n
meas tran h2 find v(out) at=195n
meas tran h3 find v(out) at=245n
meas tran l1 find v(out) at=345n
meas tran l2 find v(out) at=395n
meas tran l3 find v(out) at=445n
let hold = (h1 gt $half) * (h2 gt $half) * (h3 gt $half) * (l1 lt $half) * (l2 lt $half) * (l3 lt $half)

* delay at +5 and -5 mV
meas tran drise trig v(clk) val=$half td=440n rise=1 targ v(out) val=$half td=440n rise=1
meas tran dfall trig v(clk) val=$half td=590n rise=1 targ v(out) val=$half td=590n fall=1
let delay = 1e9*max(drise, dfall)

* trip point on the staircase, strobes at 700 to 1700 ns
let prev = -1
let vprev = 0
let trip = 1
let found = 0
let j = 0
while j < 11
  let ts = 699e-9 + j*100e-9
  let to = 790e-9 + j*100e-9
  meas tran vin find vd at=$&ts
  meas tran vo find v(out) at=$&to
  if found = 0
    if vo gt $half
      if j > 0
        let trip = (vin + vprev)/2
        let found = 1
      end
    end
  end
  let vprev = vin
  let j = j + 1
end
let trip_lsb = trip*1000/$mvc

echo "mv_per_code = $mvc"
echo "hold_ok = $&hold"
echo "delay_ns = $&delay"
if found = 1
  echo "trip_error_lsb = $&trip_lsb"
end
.endc
.end
