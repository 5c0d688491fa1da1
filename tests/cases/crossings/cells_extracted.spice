* The cells of bench rf
* heron_core, extracted by Magic
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
X0 xmirror_p1 xmirror_vcp xmirror_x1 vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5
Cw1 xstage2_g3 xstage2_n3 7.32949e-15
.ends heron_core

* mixer_load
.subckt mixer_load gate vss
xm1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
.ends mixer_load
