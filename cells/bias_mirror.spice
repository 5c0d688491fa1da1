* Cascode pfet mirrors from the DAC outputs to the stage copies and the follower
* Typed out by cells/bias_mirror.py; edit the script, not this file.
.subckt bias_mirror ib ihalf vb1 vb2 s2 vbsf isf vdd vss

* I_B input, level-shifted diode
* The diode is closed through the xnf follower so that ib sits one nfet Vgs above the
* pfet gate, which keeps the DAC cascodes in saturation at 1.62 V. xcc is the dominant
* pole of that local loop.
xpa ib vgp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 8 units, I_B
xnf vdd ib vgp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ weak inversion for a small Vgs
xrt vgp vcp vss sky130_fd_pr__res_high_po w=0.35 l=6  $ cascode gates at 0.6 of vgp
xrb vcp vss vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xcc ib vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* loop reference, 0.76 vdd, near stage 1's drain
xvt vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=21
xvb vr vss vss sky130_fd_pr__res_high_po w=0.35 l=66.5

* M1 copy, its cascode drain x1 held at vr by the loop
xp1 p1 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.34 ps=197.34  $ 45 units, 45/8 I_B
xp1c x1 vcp p1 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.34 ps=197.34
xc1 x1 vdd m1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ M2 copy, gate at vdd, 4 fingers against 3 at M2's density to make up for its stress as a short island
xi1 m1 vb1 s1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ input copy in 5 um fingers, same Vds as M1
* 16 unit strips in parallel and the copy's own source wiring give it about 16 times the 0.76 ohm of Ls and the drawn s1 path, M1's 4 mV of source drop.
xg1_0 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_1 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_2 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_3 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_4 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_5 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_6 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_7 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_8 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_9 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_10 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_11 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_12 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_13 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_14 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xg1_15 s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.62
* loop amplifier: x rises, the pair steers more current into the gate diode
xr1 vdd vr t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 a1 x1 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long pair, whose large Vgs keeps the tail below the fold node at ss_cold
xt1 t1 vss vss sky130_fd_pr__res_high_po w=0.35 l=30  $ tail, about 20 uA
xf1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ wide, so that the fold node stays above the tail at ss_cold
xo1 vb1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xd1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate diode, sets the loop's second pole
xk1_0 x1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 16 pF in all, dominant pole of the loop
xk1_1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xk1_2 x1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xk1_3 x1 vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* M3 copy, its cascode drain x3 held at vr by the loop
xp3 p3 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.34 ps=197.34  $ 45 units, 45/8 I_B
xp3c x3 vcp p3 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=45 ad=26.68 as=26.68 pd=197.34 ps=197.34
xc3 x3 vdd m3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ M4 copy, gate at vdd, 6 fingers against 3 at M4's density to make up for its lower Vds
* The copy's source is M3's own, above the coil, so both take the coil's DC drop.
xi3 m3 vb2 s2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ input copy in 5 um fingers, same Vds as M3
* loop amplifier: x rises, the pair steers more current into the gate diode
xr3 vdd vr t3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 a3 x3 t3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long pair, whose large Vgs keeps the tail below the fold node at ss_cold
xt3 t3 vss vss sky130_fd_pr__res_high_po w=0.35 l=15  $ tail, about 40 uA
xf3 a3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ wide, so that the fold node stays above the tail at ss_cold
xo3 vb2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ four times xf3
xd3 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gate diode, low impedance for the replica's gates during the search
xk3_0 x3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 80 pF in all, dominant pole of the loop with its stronger driver
xk3_1 x3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xk3_2 x3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xk3_3 x3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* I_half input, level-shifted diode
xpha ihalf vgh vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36  $ a pair at the middle of its row, low density for a small Vdsat in xp6
xnfh vdd ihalf vgh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ about 5 uA, matches the ib level
xrht vgh vch vss sky130_fd_pr__res_high_po w=0.35 l=86  $ 90 kohm
xrhb vch vss vss sky130_fd_pr__res_high_po w=0.35 l=29  $ 30 kohm
xcch ihalf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

* vbsf, 40 I_half into the follower sink's diode, the same at every code
xpf pf vgh vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=80 ad=32.48 as=33.292 pd=247.2 ps=253.38  $ 40 times xpha, 62.5 uA
xpfc vbsf vch pf vdd sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=80 ad=32.48 as=33.292 pd=247.2 ps=253.38
xn3 vbsf vbsf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one finger of the sink

* isf, 12 I_half. No cascode because the replica gate sits within 0.2 V of vdd at ss.
xp6 isf vgh vdd vdd sky130_fd_pr__pfet_01v8 w=67.2 l=0.5 nf=24 ad=9.744 as=10.556 pd=74.16 ps=80.34  $ 12 times xpha, 18.75 uA
.ends bias_mirror
