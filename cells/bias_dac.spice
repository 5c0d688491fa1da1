* 5-bit current-steering bias DAC, I_B = Iref (8 + code)/32
* Typed out by cells/bias_dac.py; edit the script, not this file.
.subckt bias_dac iref code4 code3 code2 code1 code0 ib ihalf vdd vss

* reference, 32 units at 100 uA
* The resistor lifts the cascode gate by Iref R above the mirror gate,
* so every mirror sits near 0.3 V of Vds and ib complies down to about 0.45 V.
xrlv iref x vss sky130_fd_pr__res_high_po w=1.41 l=12
* unit mirror 1/1 um at 3.125 uA, cascodes at half its length
xcr x iref ar vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
xmr ar x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* fixed 8 units into ib
xmf af x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xcf ib iref af vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* half unit into ihalf
* Two units in series make half a unit with the unit's own geometry.
xmh_0 ah x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh_1 ah2 x ah vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch ihalf iref ah2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit, switches at 0.5 um a unit
xpi0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0 a0 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0 s0 iref a0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0 ib code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0 vdd code0_b s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units, switches at 0.5 um a unit
xpi1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1 a1 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xc1 s1 iref a1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xs1 ib code1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 vdd code1_b s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units, switches at 0.5 um a unit
xpi2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 a2 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xc2 s2 iref a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xs2 ib code2 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 vdd code2_b s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units, switches at 0.5 um a unit
xpi3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3 a3 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xc3 s3 iref a3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xs3 ib code3 s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 vdd code3_b s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4, 16 units, switches at 0.5 um a unit
xpi4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 a4 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xc4 s4 iref a4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xs4 ib code4 s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd4 vdd code4_b s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cw_x x vss 30f
cw_iref iref vss 30f
cw_ib ib vss 20f
.ends bias_dac
