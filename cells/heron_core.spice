* Drawn core: both gain stages and their bias mirrors, no coils
.subckt heron_core g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss
xstage1 g1 s1 d1 pk1 vb1 vdd vss lna_stage1
xstage2 d1 d2 pk s2 vb2 vdd vss lna_stage2
xmirror ib ihalf vb1 vb2 s2 vbsf isf vdd vss bias_mirror
.ends heron_core
