* The cells of bench startup
* mixer_load
.subckt mixer_load gate vss
xm1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
.ends mixer_load

* heron_core
.subckt lna_stage1 g1 s1 d1 pk1 vb1 vdd vss
.ends lna_stage1

.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
xstage1 g1 s1 d1 pk1 vb1 vdd vss lna_stage1
.ends heron_core
