* Calibration replica, gm R sense of stage 2's input device
* Typed out by cells/cal_replica.py; edit the script, not this file.
.subckt cal_replica vb2 vref cal_on inp inn vdd vss

* reference current into the mirrors
* Only I_t/I_v enters the balance, so the reference needs no precision.
xrv_0 vref rv1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_1 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_2 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_3 rv3 rv4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_4 rv4 nr vss sky130_fd_pr__res_high_po w=1.41 l=4
xnr nr nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ reference diode, 15.6 uA a unit
xsw sx cal_on vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=40 mult=40  $ cal_on switch, about 15 mV at 2.7 mA

* gate string
* I_o R_o puts c 2.5 mV, about half an LSB, below vb2, so the search rounds.
xno c nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_o
xro c vb2 vss sky130_fd_pr__res_high_po w=5.73 l=1.62  $ R_o
xrdu_0 g2 rdu1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdu_1 rdu1 c vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdl_0 c rdl1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdl_1 rdl1 g1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xnv g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ I_v out of g1
xnp pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ I_v into the pfet diode
xpv pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ pfet diode
xpg g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8  $ I_v into g2

* replica halves, M1's finger and island
xh1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=60 mult=60 sa=1.7446 sb=1.7446
xh2 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=60 mult=60 sa=1.7446 sb=1.7446

* cascodes, off with cal_on
* Their finger counts set the halves' Vds, worth about 0.7 % of current each 10 mV at L 0.15 um.
* At 10 and 30 both halves sit within a few mV of M3's Vds at tt.
xc1 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=10 mult=10
xc1d inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=20 mult=20  $ off, so that inp carries inn's 30 fingers
xc2 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457 m=30 mult=30

* loads and I_t
* The balance inp = inn holds I2 - I1 = I_t, that is gm R_d = I_t/I_v of a half.
xrl1_0 vdd inp vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrl2_0 vdd inn vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xnt inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=134 mult=134  $ I_t
xntd inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=134 mult=134  $ off, equal drain capacitance and kickback on both inputs

* wire estimates
cw_nr nr vss 20f
cw_sx sx vss 20f
cw_g1 g1 vss 10f
cw_g2 g2 vss 10f
cw_c c vss 5f
cw_pv pv vss 10f
cw_h1 h1 vss 20f
cw_h2 h2 vss 20f
cw_inp inp vss 30f
cw_inn inn vss 30f
.ends cal_replica
