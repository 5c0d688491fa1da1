* A small network in the manner of Magic's RC extraction, with known answers:
* g1 1.5 ohm (a balanced bridge to two gates, one behind a 0 ohm resistor, and a dead end
* to a resistor's terminal), s1 0.3 ohm, s2 0 (no resistors), cascode_gate 3 ohm
.subckt heron_core g1 s1 s2 vdd vss
X0 mid g1__t1 s1__t1 vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.15
X1 s1__t2 g1__t2x mid vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36
+ as=0.9 ps=5.36 w=5 l=0.15
X2 d1 vdd__t3 mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 n3 g3 s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 vdd__t4 vgp vdd__t5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 vb1 g1__n9 vss sky130_fd_pr__res_high_po_0p35 l=10
R0 g1 g1__a 1
R1 g1 g1__b 1
R2 g1__a g1__b 1
R3 g1__a g1__t1 2
R4 g1__b g1__t2 2
R5 g1__t2 g1__t2x 0
R6 g1__b g1__n9 5
R7 s1 s1__n 0.1
R8 s1__n s1__t1 400m
R9 s1__n s1__t2 0.4
R10 vdd vdd__t3 3
R11 vdd vdd__t4 1
C0 g1 vss 1e-15
.ends heron_core
