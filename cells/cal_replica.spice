* Calibration replica: gm R sense of the input device
.subckt cal_replica irep vref cal_on inp inn vdd vss

* cal_on complement
xpinv cal_off cal_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv cal_off cal_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* irep switch, driven by cal_on
* With cal_on low the pass switch opens and the gate is pulled down, so the tail and every mirror above it carry nothing.
xpass irep cal_on tg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xoff tg cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* irep diode, two tail units against 18 in the tail: 9x irep
xmd_0 tg tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmd_1 tg tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* tail, 2.6 mA at I_B0
xmt_0 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_1 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_2 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_3 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_4 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_5 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_6 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_7 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_8 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_9 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_10 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_11 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_12 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_13 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_14 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_15 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_16 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmt_17 cs tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* replica halves, 4 x 34.5 um each at M1's 9.4 uA/um, common centroid ABBA ABBA
xh1_0 dp1 g1 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh2_1 dp2 g2 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh2_2 dp2 g2 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh1_3 dp1 g1 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh1_4 dp1 g1 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh2_5 dp2 g2 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh2_6 dp2 g2 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32
xh1_7 dp1 g1 cs vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=6 ad=5.0025 as=6.67 pd=36.24 ps=48.32

* pfet loads, 640 um each at L 0.2 to keep Vsg under 1 V at ss_cold; copies at 1/5
xpl1_0 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_10 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_1 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_11 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_2 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_12 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_3 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_13 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_4 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_14 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_5 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_15 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_6 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_16 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_7 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_17 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_8 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_18 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_9 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl1_19 dp1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_0 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_10 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_1 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_11 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_2 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_12 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_3 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_13 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_4 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_14 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_5 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_15 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_6 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_16 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_7 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_17 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_8 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_18 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_9 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpl2_19 dp2 dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc1_0 n1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc1_2 n1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc1_1 n1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc1_3 n1 dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc2_0 inp dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc2_2 inp dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc2_1 inp dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xpc2_3 inp dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* subtracting mirror, 1:1
xnd_0 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnd_1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc_0 inp n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnc_1 inp n1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sense resistor R_S, about 33 kohm, same type and width as R1 and R2
xrs0 inp rs1 vss sky130_fd_pr__res_high_po w=1.41 l=33
xrs1 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=33
xrs2 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=33
xrs3 rs3 vss vss sky130_fd_pr__res_high_po w=1.41 l=33

* divider from vref in 1 kohm units: a = 25/30.5, d = 0.5/30.5, c = 26.5/30.5
xra_0 vss da0 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_1 da0 da1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_2 da1 da2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_3 da2 da3 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_4 da3 da4 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_5 da4 da5 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_6 da5 da6 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_7 da6 da7 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_8 da7 da8 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_9 da8 da9 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_10 da9 da10 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_11 da10 da11 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_12 da11 da12 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_13 da12 da13 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_14 da13 da14 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_15 da14 da15 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_16 da15 da16 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_17 da16 da17 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_18 da17 da18 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_19 da18 da19 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_20 da19 da20 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_21 da20 da21 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_22 da21 da22 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_23 da22 da23 vss sky130_fd_pr__res_high_po w=1.41 l=4
xra_24 da23 g1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrd_0 g1 g2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrd_1 g1 g2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrc_0 g2 inn vss sky130_fd_pr__res_high_po w=1.41 l=4
xrt_0 inn dt0 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrt_1 dt0 dt1 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrt_2 dt1 dt2 vss sky130_fd_pr__res_high_po w=1.41 l=4
xrt_3 dt2 vref vss sky130_fd_pr__res_high_po w=1.41 l=4

* wire estimate
cw_cs cs vss 20f
* wire estimate
cw_dp1 dp1 vss 20f
* wire estimate
cw_dp2 dp2 vss 20f
* wire estimate
cw_inp inp vss 10f
* wire estimate
cw_g1 g1 vss 10f
* wire estimate
cw_g2 g2 vss 10f
.ends cal_replica
