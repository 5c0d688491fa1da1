* Non-inverting CMOS buffer from a logic bridge
.subckt logic_buffer in out vdd vss
* first inverter, small load on the bridge
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter, pfet 3x the nfet for equal edges
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
cw_mid mid vss 2f
.ends logic_buffer
