Heron rf bench: replica search for the code, then gain, noise figure and S-parameters

.param code=16 searching=1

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

* Amplifier for .ac and .noise: noiseless 50 ohm source, only the mixer gates on rf_out
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0
xdut rf_in rf_out iref vref code4 code3 code2 code1 code0 cmp_clk cal_on cmp_out vdd 0 heron_lna
xload rf_out 0 mixer_load

* Second copy for .sp, with DC blocks at both ports so that no port loads the bias
iref2 0 iref2 100u
rshunt2 iref2 0 1meg
rreference2 vref_source vref2 1k
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 sp_in 10u
xsp sp_in sp_out iref2 vref2 code4 code3 code2 code1 code0 cmp_clk cal_on cmp_out2 vdd 0 heron_lna
xload2 sp_out 0 mixer_load
cblock2 sp_out port2 10u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

* Replica fingers at vb2
* Seven of the replica's fingers, with its islands' stress, gates on vb2 and drains at the halves' mean Vds, read
* the replica's density at M3's gate voltage. Their current flows into the ideal source, so they
* load the amplifier only by their gate, about 45 fF on a node that carries about 1 pF.
bprobe probe_d 0 v = 0.5*(v(xdut.xreplica.h1) + v(xdut.xreplica.h2))
xprobe probe_d xdut.vb2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 sa=1.7446 sb=1.7446 m=7 mult=7

.include cells/heron_lna.spice
.options sparse

.control
set num_threads=1

* Replica search, the comparator's decision taken from the operating point
let code = 0
let weight = 16
while weight > 0.5
  let trial = code + weight
  alterparam code = $&trial
  reset
  op
  if v(xdut.inp) < v(xdut.inn)
    let code = trial
  end
  let weight = weight/2
end
echo "code = $&code"

* Replica halves at the calibrated code, one unit of each
alterparam code = $&code
reset
op
let half1_ua = 1e6*@m.xdut.xreplica.xh1.msky130_fd_pr__nfet_01v8[id]
let half1_um = 1e6*@m.xdut.xreplica.xh1.msky130_fd_pr__nfet_01v8[w]*@m.xdut.xreplica.xh1.msky130_fd_pr__nfet_01v8[m]
let half1_vds = @m.xdut.xreplica.xh1.msky130_fd_pr__nfet_01v8[vds]
let half2_ua = 1e6*@m.xdut.xreplica.xh2.msky130_fd_pr__nfet_01v8[id]
let half2_um = 1e6*@m.xdut.xreplica.xh2.msky130_fd_pr__nfet_01v8[w]*@m.xdut.xreplica.xh2.msky130_fd_pr__nfet_01v8[m]
let half2_vds = @m.xdut.xreplica.xh2.msky130_fd_pr__nfet_01v8[vds]
let gate1 = v(xdut.xreplica.g1)
let gate2 = v(xdut.xreplica.g2)
let stage_gate = v(xdut.vb2)
let probe_ua = -1e6*i(bprobe)
let probe_um = 1e6*@m.xprobe.msky130_fd_pr__nfet_01v8[w]*@m.xprobe.msky130_fd_pr__nfet_01v8[m]
let probe_vds = v(probe_d)
wrdata replica.txt half1_ua half1_um half1_vds half2_ua half2_um half2_vds gate1 gate2 stage_gate probe_ua probe_um probe_vds

* Calibrated code, replica off
alterparam searching = 0
reset
op
let rf_out_dc = v(rf_out)
let follower_ma = 1000*@m.xdut.xfollower.xm5.msky130_fd_pr__nfet_01v8[id]
let sp_out_dc = v(sp_out)
let sp_follower_ma = 1000*@m.xsp.xfollower.xm5.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1000*i(vdd)/2
echo "rf_out_dc = $&rf_out_dc"
echo "follower_ma = $&follower_ma"
echo "sp_out_dc = $&sp_out_dc"
echo "sp_follower_ma = $&sp_follower_ma"
echo "supply_ma = $&supply_ma"

* Stage currents from the coils outside the core: Ls carries M1's, Lpk carries M3's
* The inner nets carry the names of the extracted core, so this deck needs the drawn core.
let m1_ua = 1e6*i(l.xdut.xls.l1)
let m1_vds = v(xdut.xcore.xstage1_mid) - v(xdut.s1)
let m3_ua = 1e6*i(l.xdut.xlpk.l1)
let m3_vds = v(xdut.xcore.xstage2_n3) - v(xdut.s2)
wrdata stages.txt m1_ua m1_vds m3_ua m3_vds

ac lin 171 0.8e9 2.5e9
wrdata ac.txt v(rf_out)

noise v(rf_out) vsource lin 171 0.8e9 2.5e9
setplot previous
wrdata noise.txt inoise_spectrum

* Every device's share at both band edges
noise v(rf_out) vsource lin 2 0.8e9 2.5e9 1
setplot previous
set filetype=ascii
write contributions.raw all

* S-parameters on 10 MHz steps, which hold both band edges and 20 GHz, and on a log grid for the low end
sp lin 2000 10e6 20e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 40 10e6 20e9
wrdata sp_log.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
