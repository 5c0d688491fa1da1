* Heron top level
.subckt heron_lna rf_in rf_out iref vref code4 code3 code2 code1 code0 cmp_clk cal_on cmp_out vdd vss

* Signal path
xnetwork rf_in gate vss input_network
xcore g1 s1 s2 d2 pk pk1 ib ihalf vbsf isf vb2 vdd vss heron_core
xlr1 vdd pk1 coil l=6.5n
xls source vss coil l=1.0n
xlpk pk d2 coil l=4.2n
xls2 s2 vss coil l=1n
xfollower d2 rf_out vbsf isf vdd vss source_follower

* Drawn paths from g1 and s1 to M1, as the layout script estimates them
* The C-only extraction carries no resistance, so the estimates stand here in series.
rpath_g1 gate g1 {path_g1_ohm}
rpath_s1 s1 source {path_s1_ohm}

* Bias and calibration sense
xdac iref code4_buf code3_buf code2_buf code1_buf code0_buf ib ihalf vdd vss bias_dac
xreplica vb2 vref cal_on_buf inp inn vdd vss cal_replica
xcomparator inp inn cmp_clk_buf cmp_out vdd vss strongarm

* Logic inputs
xbuf4 code4 code4_buf vdd vss logic_buffer
xbuf3 code3 code3_buf vdd vss logic_buffer
xbuf2 code2 code2_buf vdd vss logic_buffer
xbuf1 code1 code1_buf vdd vss logic_buffer
xbuf0 code0 code0_buf vdd vss logic_buffer
xbufclk cmp_clk cmp_clk_buf vdd vss logic_buffer
xbufon cal_on cal_on_buf vdd vss logic_buffer
.ends heron_lna
