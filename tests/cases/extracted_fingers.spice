* heron_core, extracted by Magic
.subckt heron_core a b c vdd vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0.9 ps=5.36 w=5 l=0.15
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.3 ps=2.5 w=5 l=0.15
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X3 a b c vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.15
X4 vdd b a vdd sky130_fd_pr__pfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5
X5 a vss vss sky130_fd_pr__res_high_po_5p73 l=1.62
C0 a vss 1.5e-15
.ends heron_core
