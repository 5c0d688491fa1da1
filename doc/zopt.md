# Noise match of the first stage

`make zopt` (`python3 -m design.zopt`, one ngspice run of about 10 s) source-pulls `lna_stage1` with
its 1.0 nH degeneration coil, cascode, the 5 nH coil beside R1 and a stage-2 load at nine source
impedances a frequency. It fits Fmin, Rn, Gn and Zopt at each frequency with the noisy two-port
relations ("A Broadband Low-Noise-Amplifier", section 2.2), compares Zopt with the source impedance
that `input_network` presents to g1, and writes the table and the Smith chart (`doc/zopt_table.csv`,
`doc/zopt_smith.png`). The chart shows Gamma_opt (red), the network's Gamma_s (blue) and the conjugate
of the stage's input reflection (green) from 0.5 to 3 GHz, with arrows toward rising frequency.

`python3 design/size_network.py` reads the table, searches network values with a lumped model of the
Q = 10 coils and prints them. The first values of `input_network` came from it. The present ones came
from a coordinate search on the rf bench after the coil beside R1 went in (Design notes, section
"Coil beside R1").

## Results at tt

From the table (`make zopt` at commit 4ee9c97, schematic simulation, tt, 27 C), with the 10 kohm gate-bias resistor of `lna_stage1`,
M1 at 6.3 mA and Ls of 1.0 nH. The extraction biases M1 through a 1/32 diode of its own at that
current, which was M1's current at typical before the stage copies. At code 11 M1 is now 90 I_B,
5.3 mA by count.

| f (GHz) | NFmin (dB) | Zopt (ohm) | Zs (ohm) | penalty of the distance (dB) | NF, network and stage 1 (dB) |
|---|---|---|---|---|---|
| 0.8 | 0.52 | 68 + j133 | 44 + j55 | 0.46 | 2.82 |
| 1.6 | 0.88 | 34 + j71 | 61 + j45 | 0.22 | 1.72 |
| 2.5 | 1.51 | 28 + j46 | 59 + j66 | 0.41 | 2.69 |

The network trades part of the noise match at 0.8 GHz for S11, which the same input must hold under
-7 dB across the band.

Xopt falls roughly as 1/f, so it behaves like a negative capacitance of about -0.7 pF, which no
lossless network without resonances can follow. The series tank in `input_network` resonates at 430
MHz, and above that it looks like a capacitance that grows with frequency, so the reactance at g1
drops faster than a fixed capacitor would allow.

Matching the input over 0.8 to 2.5 GHz is limited by the Bode-Fano bound on the product gm Ls. We
doubled M1 to 960 um and raised Ls to 1.0 nH to bring S11 under -7 dB, which costs stage-1 gain at the
top of the band. A 5 nH coil in series with R1 gives that gain back without more DC drop, and it
lowers NFmin at 2.5 GHz from 1.78 dB (an earlier run of the same script without it) to 1.51 dB (the table) because the cascode and the later stages count for less.
