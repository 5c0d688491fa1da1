* The cells of bench rf
* heron_core, extracted by the project
* heron_core
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
X3 s1 g1 xstage1_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 sa=1.7446 sb=1.7446 m=192 mult=192
X36 d1 vdd xstage1_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 sa=5.103 sb=5.103 m=48 mult=48
X341 pk1 d1 vss sky130_fd_pr__res_high_po_5p73 l=1.62
C0 xstage1_mid vss 1.2e-13
Rfloat0 net_161_405_1_m3 0 1e15
.ends heron_core
* coil
.subckt coil a b l=1n
l1 a m {l}
r1 m b {0.5*l/1n}
.ends coil
