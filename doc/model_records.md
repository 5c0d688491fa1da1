# Model records

Apart from the transistor columns of the first table, every figure here comes from the Verilog-A
model of heron_lna (`model/heron_lna.va`). Its parameters are those that the model bench fitted on
the extracted core
(`signoff sim signoff/heron.toml model --corner tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow`, run by
`make model-records` at commit 8c15c3c, which then runs `python3 -m design.model_records`);
the sections after the first use the fit at tt. Input power is the available power of the 50 ohm
source.

## Model at the corners

The transistor gain and noise figure are those of the same run at 2.4 GHz, with the extracted
core; the model's figures are those of the model that the run fitted, and the IIP3 is the model's
two-tone figure.

| corner | code | transistor gain | model gain | error | fpole | qpole | NF, transistors / model | IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 17.81 dB | 17.85 dB | +0.04 dB | 2.97 GHz | 0.91 | 3.21 / 3.18 dB | -5.4 dBm |
| ss_hot | 11 | 16.50 dB | 16.59 dB | +0.09 dB | 2.80 GHz | 0.79 | 4.33 / 4.27 dB | 1.0 dBm |
| ss_cold | 8 | 17.61 dB | 17.49 dB | -0.12 dB | 2.81 GHz | 0.83 | 2.85 / 2.91 dB | -5.8 dBm |
| ff_cold | 8 | 19.61 dB | 19.45 dB | -0.16 dB | 3.08 GHz | 1.06 | 2.12 / 2.19 dB | -7.8 dBm |
| tt_hot_reslow | 18 | 18.59 dB | 18.66 dB | +0.07 dB | 2.98 GHz | 1.05 | 3.45 / 3.42 dB | -8.9 dBm |

## Compression at 2.4 GHz

A single tone at 2.4 GHz is swept from -40 to 0 dBm in 1 dB steps on the model, and the gain is
2 Vout/Vemf of the fundamental.

| figure | value |
|---|---|
| calibrated code of the fit | 11 |
| small-signal gain at -40 dBm | 17.85 dB |
| largest gain, at -40 dBm | 17.85 dB |
| input P1dB | -17.5 dBm |
| input IP3 of the same run (two tones on the model) | -5.4 dBm |
| input IP3 from the transistors' single-tone fit | -5.4 dBm |

The gain falls from the smallest input on, at the saturation that the fit took from the transistors' compression at -16 dBm. The P1dB lies 12.1 dB under the intercept, against 9.6 dB for a pure cubic.

## Calibration error over 300 mismatch samples

Each sample draws the replica's density error, the comparator's trip error and a uniform
rounding offset, moves the replica's balance by them, rounds it to a code, and reads the model's
gain at 1.6 GHz at that code. The stage side adds M1's density error against M3's through
stage 1's share of the gain. The sigmas are those of the 8 mismatch samples at tt on the
extracted core in "Mismatch of the calibration" (section "Spreads"); the slope of the gain on
M1's density against M3's is that of 24 schematic samples of an earlier cut of the same stages,
not run again. The error is taken about the model's gain at the nominal code.

| input | value |
|---|---|
| M3's density at the searched code, rounding of 1.52 % taken out | 5.11 % sigma |
| comparator trip | 0.25 LSB sigma |
| M1's density against M3's | 2.78 % sigma, 2.45 dB a unit of ln density |
| model gain at 1.6 GHz, codes 10, 11, 12 | 17.58, 18.10, 18.58 dB |

| result | value |
|---|---|
| error sigma | 0.52 dB |
| error range | -1.79 to +1.25 dB |
| samples outside 1 dB | 22 of 300 |
| codes | 8 to 14 |

Seed 1 of numpy's default generator. The PVT residual of each corner is not in these
figures; the calibration rows of the extracted runs hold it.
