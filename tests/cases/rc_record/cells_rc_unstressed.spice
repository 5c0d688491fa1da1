* The cells of bench rf
* heron_core, extracted by Magic
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
X33 s1__label1xt100 g1__label0xt141 xstage1_mid vss__label3xt306 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X36 d1 vdd__label2xt12 xstage1_mid__a_4139_n1160t98 vss__label3xt306 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X341 pk1 d1 vss__label3xt1 sky130_fd_pr__res_high_po_5p73 l=1.62
Rw12369 xstage1_mid xstage1_mid__a_4139_n1160t98 9.39585
Rw12370 s1 s1__label1xt100 2.1
Rw12371 g1 g1__label0xt141 48.7
C0 xstage1_mid vss 1.2e-13
.ends heron_core
* coil
.subckt coil a b l=1n
l1 a m {l}
r1 m b {0.5*l/1n}
.ends coil
