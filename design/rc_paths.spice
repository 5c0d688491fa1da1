* No g1 and s1 path resistance for make rc-record: Magic's RC extraction carries its own
.param path_g1_ohm=1e-6 path_s1_ohm=1e-6
