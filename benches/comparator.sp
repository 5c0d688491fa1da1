Heron comparator: hold, trip point and decision delay with the real replica source

.param ibal=290u imv=2u
vdd vdd 0 {vdd}

* replica as the source at inp and inn
vref0 vref0 0 1.2
rref vref0 vref 1k
von cal_on 0 {vdd}
iirep vdd irep pwl(0 {ibal+2*imv} 110n {ibal+2*imv} 112n {ibal-2*imv} 310n {ibal-2*imv} 312n {ibal+5*imv}
+ 510n {ibal+5*imv} 512n {ibal-5*imv}
+ 660n {ibal-5*imv} 662n {ibal-10*imv} 760n {ibal-10*imv} 762n {ibal-8*imv}
+ 860n {ibal-8*imv} 862n {ibal-6*imv} 960n {ibal-6*imv} 962n {ibal-4*imv}
+ 1060n {ibal-4*imv} 1062n {ibal-2*imv} 1160n {ibal-2*imv} 1162n {ibal}
+ 1260n {ibal} 1262n {ibal+2*imv} 1360n {ibal+2*imv} 1362n {ibal+4*imv}
+ 1460n {ibal+4*imv} 1462n {ibal+6*imv} 1560n {ibal+6*imv} 1562n {ibal+8*imv}
+ 1660n {ibal+8*imv} 1662n {ibal+10*imv})
xrep irep vref cal_on inp inn vdd 0 cal_replica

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

* balance by bisection on the static replica
let lo = 100u
let hi = 700u
let n = 0
alterparam imv = 0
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
let ib0 = (lo + hi)/2

* slope near balance, in mV per code (one code is 12.5 uA of irep)
let ipl = ib0 + 5u
alterparam ibal = $&ipl
reset
op
let const.dvp = v(inp) - v(inn)
setplot const
let imi = ib0 - 5u
alterparam ibal = $&imi
reset
op
let const.dvm = v(inp) - v(inn)
setplot const
let slope = (dvp - dvm)/10u
let mvcode = slope*12.5u*1000
let istep = 1m/slope
alterparam ibal = $&ib0
alterparam imv = $&istep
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
