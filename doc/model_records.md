# Model records

Apart from the transistor columns of the first table, every figure here comes from the Verilog-A
model of heron_lna (`model/heron_lna.va`). Its parameters are those that the model bench fitted on
the extracted core
(`signoff sim signoff/heron.toml model --corner tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow`, run by
`make model-records` at commit 4377367, which then runs `python3 -m design.model_records`);
the sections after the first use the fit at tt. Input power is the available power of the 50 ohm
source.

## Model at the corners

The transistor gain and noise figure are those of the same run at 2.4 GHz, with the extracted
core; the model's figures are those of the model that the run fitted, and the IIP3 is the model's
two-tone figure.

| corner | code | transistor gain | model gain | error | fpole | qpole | NF, transistors / model | IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 16.14 dB | 16.26 dB | +0.13 dB | 2.78 GHz | 0.98 | 3.39 / 3.32 dB | -8.6 dBm |
| ss_hot | 11 | 15.19 dB | 15.34 dB | +0.15 dB | 2.55 GHz | 0.89 | 4.50 / 4.41 dB | -5.2 dBm |
| ss_cold | 8 | 16.12 dB | 16.06 dB | -0.05 dB | 2.59 GHz | 0.92 | 3.01 / 3.03 dB | -9.4 dBm |
| ff_cold | 8 | 17.54 dB | 17.47 dB | -0.06 dB | 2.97 GHz | 1.11 | 2.25 / 2.28 dB | -10.3 dBm |
| tt_hot_reslow | 18 | 16.74 dB | 16.91 dB | +0.16 dB | 2.86 GHz | 1.12 | 3.63 / 3.54 dB | -9.9 dBm |

## Compression at 2.4 GHz

A single tone at 2.4 GHz is swept from -40 to 0 dBm in 1 dB steps on the model, and the gain is
2 Vout/Vemf of the fundamental.

| figure | value |
|---|---|
| calibrated code of the fit | 11 |
| small-signal gain at -40 dBm | 16.25 dB |
| largest gain, at -40 dBm | 16.25 dB |
| input P1dB | -18.1 dBm |
| input IP3 of the same run (two tones on the model) | -8.6 dBm |
| input IP3 from the transistors' single-tone fit | -8.6 dBm |

The gain falls from the smallest input on, at the saturation that the fit took from the transistors' compression at -16 dBm. The P1dB lies 9.5 dB under the intercept, against 9.6 dB for a pure cubic.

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
| model gain at 1.6 GHz, codes 10, 11, 12 | 16.00, 16.53, 17.01 dB |

| result | value |
|---|---|
| error sigma | 0.53 dB |
| error range | -1.80 to +1.27 dB |
| samples outside 1 dB | 22 of 300 |
| codes | 8 to 14 |

Seed 1 of numpy's default generator. The PVT residual of each corner is not in these
figures; the calibration rows of the extracted runs hold it.
