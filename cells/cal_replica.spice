* Calibration replica, gm R sense of stage 2's input device
* Typed out by cells/cal_replica.py; edit the script, not this file.
.subckt cal_replica vb2 vref cal_on inp inn vdd vss

* reference current from vref, mirrored into I_t and I_v
* Only the ratio I_t/I_v enters the balance, so the reference needs no precision. One switch
* under the common source node turns every mirror off with cal_on and leaves the ratio alone.
xrv_0 vref rv1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_1 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_2 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_3 rv3 rv4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrv_4 rv4 nr vss sky130_fd_pr__res_high_po w=1.41 l=4
xnr_0 nr nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference diode, 4 units of 15.6 uA
xnr_1 nr nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr_2 nr nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr_3 nr nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw sx cal_on vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ common source switch, about 15 mV at 2.7 mA

* gate string: g2 and g1 sit I_v R_d/2 above and below c, and c sits I_o R_o below vb2
* The 2.5 mV of I_o R_o puts the replica about half an LSB below stage 2, so the search rounds.
xno_0 c nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_o, one unit
xro c vb2 vss sky130_fd_pr__res_high_po w=5.73 l=1.62  $ R_o
xrdu_0 g2 rdu1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdu_1 rdu1 c vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdl_0 c rdl1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrdl_1 rdl1 g1 vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xnv_0 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_v out of g1
xnv_1 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_2 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_3 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_4 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_5 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_6 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv_7 g1 nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_0 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_v into the pfet diode
xnp_1 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_2 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_3 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_4 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_5 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_6 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp_7 pv nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpv_0 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pfet diode of I_v
xpv_1 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_2 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_3 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_4 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_5 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_6 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv_7 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_0 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ I_v into g2
xpg_1 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_2 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_3 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_4 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_5 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_6 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpg_7 g2 pv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica halves in M1's finger with sources at vss, groups of 7 fingers in ABBA order
xh1_0 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457  $ 56 fingers of 5 um a half
xh1_1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_2 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_3 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_4 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_5 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_6 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_0 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_1 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_2 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_3 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_4 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_5 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_6 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_7 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_8 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_9 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_10 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_11 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_12 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_13 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_7 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_8 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_9 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_10 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_11 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_12 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_13 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_14 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_15 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_16 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_17 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_18 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_19 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_20 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_14 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_15 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_16 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_17 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_18 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_19 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_20 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_21 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_22 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_23 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_24 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_25 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_26 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_27 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_21 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_22 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_23 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_24 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_25 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_26 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_27 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_28 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_29 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_30 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_31 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_32 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_33 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_34 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_28 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_29 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_30 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_31 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_32 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_33 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_34 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_35 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_36 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_37 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_38 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_39 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_40 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_41 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_35 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_36 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_37 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_38 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_39 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_40 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_41 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_42 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_43 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_44 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_45 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_46 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_47 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_48 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_42 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_43 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_44 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_45 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_46 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_47 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_48 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_49 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_50 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_51 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_52 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_53 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_54 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh2_55 h2 g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_49 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_50 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_51 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_52 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_53 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_54 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xh1_55 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457

* cascodes, gate on cal_on, which is vdd during the search and turns the halves off after it
* The cascode fingers set the halves' Vds, which L 0.15 um makes worth about 0.7 % of current for
* each 10 mV. At 10 and 30 fingers both halves sit within a few mV of M3's Vds at tt (14 and 42
* put them 21 mV over it, 7 and 21 put them 26 mV under it). Half 2 carries two to four times
* half 1's current, so its cascode has three times the fingers.
xc1_0 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457  $ 10 fingers
xc1_1 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_2 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_3 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_4 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_5 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_6 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_7 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_8 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1_9 inp cal_on h1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_0 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457  $ off dummies, so that inp carries inn's 30 cascode fingers
xc1d_1 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_2 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_3 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_4 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_5 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_6 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_7 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_8 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_9 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_10 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_11 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_12 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_13 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_14 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_15 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_16 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_17 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_18 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc1d_19 inp vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_0 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457  $ 30 fingers
xc2_1 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_2 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_3 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_4 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_5 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_6 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_7 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_8 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_9 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_10 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_11 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_12 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_13 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_14 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_15 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_16 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_17 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_18 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_19 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_20 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_21 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_22 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_23 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_24 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_25 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_26 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_27 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_28 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457
xc2_29 inn cal_on h2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.8286 as=0.8286 pd=6.0457 ps=6.0457

* unit-strip loads and I_t
* The balance inp = inn holds I2 - I1 = I_t, that is gm R_d = I_t/I_v of a half.
xrl1_0 vdd inp vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xrl2_0 vdd inn vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xnt_0 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_t out of dp1
xnt_1 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_2 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_3 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_4 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_5 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_6 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_7 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_8 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_9 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_10 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_11 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_12 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_13 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_14 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_15 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_16 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_17 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_18 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_19 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_20 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_21 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_22 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_23 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_24 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_25 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_26 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_27 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_28 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_29 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_30 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_31 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_32 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_33 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_34 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_35 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_36 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_37 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_38 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_39 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_40 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_41 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_42 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_43 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_44 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_45 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_46 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_47 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_48 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_49 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_50 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_51 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_52 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_53 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_54 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_55 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_56 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_57 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_58 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_59 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_60 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_61 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_62 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_63 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_64 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_65 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_66 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_67 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_68 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_69 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_70 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_71 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_72 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_73 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_74 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_75 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_76 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_77 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_78 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_79 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_80 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_81 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_82 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_83 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_84 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_85 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_86 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_87 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_88 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_89 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_90 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_91 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_92 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_93 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_94 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_95 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_96 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_97 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_98 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_99 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_100 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_101 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_102 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_103 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_104 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_105 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_106 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_107 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_108 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_109 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_110 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_111 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_112 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_113 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_114 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_115 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_116 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_117 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_118 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_119 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_120 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_121 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_122 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt_123 inp nr sx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Off dummies of the I_t units on inn, so that both comparator inputs carry the same drain
* capacitance and take the same kickback.
xntd_0 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ dummy of xnt
xntd_1 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_2 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_3 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_4 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_5 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_6 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_7 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_8 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_9 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_10 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_11 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_12 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_13 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_14 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_15 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_16 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_17 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_18 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_19 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_20 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_21 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_22 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_23 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_24 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_25 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_26 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_27 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_28 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_29 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_30 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_31 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_32 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_33 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_34 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_35 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_36 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_37 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_38 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_39 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_40 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_41 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_42 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_43 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_44 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_45 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_46 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_47 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_48 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_49 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_50 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_51 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_52 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_53 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_54 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_55 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_56 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_57 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_58 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_59 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_60 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_61 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_62 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_63 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_64 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_65 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_66 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_67 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_68 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_69 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_70 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_71 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_72 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_73 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_74 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_75 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_76 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_77 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_78 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_79 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_80 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_81 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_82 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_83 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_84 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_85 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_86 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_87 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_88 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_89 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_90 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_91 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_92 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_93 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_94 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_95 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_96 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_97 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_98 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_99 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_100 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_101 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_102 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_103 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_104 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_105 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_106 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_107 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_108 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_109 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_110 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_111 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_112 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_113 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_114 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_115 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_116 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_117 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_118 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_119 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_120 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_121 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_122 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntd_123 inn vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_nr nr vss 20f  $ wire estimate
cw_sx sx vss 20f  $ wire estimate
cw_g1 g1 vss 10f  $ wire estimate
cw_g2 g2 vss 10f  $ wire estimate
cw_c c vss 5f  $ wire estimate
cw_pv pv vss 10f  $ wire estimate
cw_h1 h1 vss 20f  $ wire estimate
cw_h2 h2 vss 20f  $ wire estimate
cw_inp inp vss 30f  $ wire estimate
cw_inn inn vss 30f  $ wire estimate
.ends cal_replica
