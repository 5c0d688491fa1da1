* Output follower with a ground-referenced gate bias
.subckt source_follower d2 rf_out vbsf isf vdd vss

* gate bias replica
xm5r isf isf vsr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one finger of M5, 1/100
xrs vsr vss vss sky130_fd_pr__res_high_po w=0.35 l=27  $ 28 kohm, 18.75 uA sets rf_out near 0.53 V
xr5 isf g5 vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 42 kohm, isolates g5 from the replica

* sink gate filter
xr6 vbsf g6 vss sky130_fd_pr__res_high_po w=0.35 l=19  $ 20 kohm
xc6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, mirror noise ends near 4 MHz

* follower and sink
xc5 d2 g5 sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, rf_out is set by the replica, not by stage 2
xm5 vdd g5 rf_out vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=29.3 as=29.3 pd=231 ps=231  $ about 1.8 mA, 100 replica fingers
* The sink's 30 fingers stand alone in their diffusion, as the vbsf diode in the core does,
* so that the layout's stress moves both alike.
xm6 rf_out g6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.36 sb=0.36 m=30 mult=30  $ 30 times the vbsf diode, about 1.8 mA; L of 0.5 um halves its gm, and its noise at rf_out over gm5 falls as 1/I

cw_g5 g5 vss 10f  $ wire estimate
cw_vsr vsr vss 5f  $ wire estimate
cw_g6 g6 vss 10f  $ wire estimate
cw_out rf_out vss 20f $ wire estimate
.ends source_follower
