* The cells of bench rf
* heron_core, extracted by Magic
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
X33 s1 g1 xstage1_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw12370 s1 s1__label1xt100 2.1
