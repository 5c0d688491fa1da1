* The cells of bench rf
* heron_core, extracted by the project
* heron_core
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
X0 xmirror_p1 xmirror_vcp xmirror_x1 vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5
.ends heron_core
