* Passive mixer switch gates, the load on rf_out
.subckt mixer_load gate vss
xm1 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
xm2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
xm3 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
xm4 vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=25.16 ps=25.16
.ends mixer_load
