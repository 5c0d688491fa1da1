* A netlist cut short in a resistor line
.subckt heron_core g1 s1 s2 vdd vss
X0 mid g1__t1 s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 g1 g1__t1
