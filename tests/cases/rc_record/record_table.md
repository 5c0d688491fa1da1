| corner | figure | C-only | RC | RC less C-only | tolerance | agreement |
|---|---|---|---|---|---|---|
| tt | largest noise figure, 0.8 to 2.5 GHz (`rf.nf_max_db`) | 3.4825 dB | 3.5500 dB | +0.0675 dB | 0.1 dB | holds |
| tt | least gain, 0.8 to 2.5 GHz (`rf.gain_min_db`) | 17.0047 dB | 16.9000 dB | -0.1047 dB | 0.2 dB | holds |
| tt | M1's density against M3's (`rf.m1_density_error_pct`) | +1.2822 % | +1.9000 % | +0.6178 pp | 1 pp | holds |
| tt | M3's density against the replica's (`rf.m3_density_error_pct`) | -1.0127 % | -1.5000 % | -0.4873 pp | 1 pp | holds |
| ss_hot | largest noise figure, 0.8 to 2.5 GHz (`rf.nf_max_db`) | 4.7500 dB | 8.0800 dB | +3.3300 dB | 0.1 dB | missed |
| ss_hot | least gain, 0.8 to 2.5 GHz (`rf.gain_min_db`) | 15.8377 dB | 14.0000 dB | -1.8377 dB | 0.2 dB | missed |
| ss_hot | M1's density against M3's (`rf.m1_density_error_pct`) | +2.1309 % | +2.5000 % | +0.3691 pp | 1 pp | holds |
| ss_hot | M3's density against the replica's (`rf.m3_density_error_pct`) | -0.1252 % | -3.0000 % | -2.8748 pp | 1 pp | missed |

The codes that the replica search of each run found:

| corner | code, C-only | code, RC |
|---|---|---|
| tt | 11 | 11 |
| ss_hot | 11 | 9 |
