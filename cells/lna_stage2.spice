* Stage 2: cascode common source with shunt-peaked load
.subckt lna_stage2 d1 d2 pk s2 vb2 vdd vss

* input coupling and gate bias
xc3 g3 d1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, corner near 4 MHz with xr3; bottom plate on the low-impedance d1
xr3 vb2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 kohm, keeps its noise off g3

* gain pair
xm3 n3 g3 s2 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02  $ M1's finger and density, 1.18 mA; source through Ls2 outside the core
xm4 d2 vdd n3 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=7.9 ps=7.9  $ a quarter of M3, as M2 is of M1

* Load R2, three unit strips in parallel (53 ohm), in series with the 4.2 nH Lpk outside the core
xr2a vdd pk vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xr2b vdd pk vss sky130_fd_pr__res_high_po w=5.73 l=1.62
xr2c vdd pk vss sky130_fd_pr__res_high_po w=5.73 l=1.62
.ends lna_stage2
