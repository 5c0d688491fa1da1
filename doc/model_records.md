# Model records

Every figure here comes from the Verilog-A model of heron_lna (`model/heron_lna.va`), not from
transistors. Its parameters are those that one model bench run fitted at tt on the extracted core
(`signoff sim signoff/heron.toml model --corner tt`, run by `make model-records`, which then runs
`python3 -m design.model_records`). Input power is the available power of the 50 ohm source.

## Compression at 2.4 GHz

A single tone at 2.4 GHz is swept from -40 to 0 dBm in 1 dB steps on the model, and the gain is
2 Vout/Vemf of the fundamental.

| figure | value |
|---|---|
| calibrated code of the fit | 11 |
| small-signal gain at -40 dBm | 16.26 dB |
| largest gain, at -40 dBm | 16.26 dB |
| input P1dB | -18.2 dBm |
| input IP3 of the same run (two tones on the model) | -8.7 dBm |
| input IP3 from the transistors' single-tone fit | -8.7 dBm |

The gain falls from the smallest input on, at the saturation that the fit took from the transistors' compression at -16 dBm. The P1dB lies 9.5 dB under the intercept, against 9.6 dB for a pure cubic.

## Calibration error over 300 mismatch samples

Each sample draws the replica's density error, the comparator's trip error and a uniform
rounding offset, moves the replica's balance by them, rounds it to a code, and reads the model's
gain at 1.6 GHz at that code. The stage side adds M1's density error against M3's through
stage 1's share of the gain. The sigmas are those of the schematic mismatch runs at tt in
"Mismatch of the calibration" (sections "Contributors" and "Gain after calibration"), and
the error is taken about the model's gain at the nominal code.

| input | value |
|---|---|
| replica density, rounding taken out | 3.56 % sigma |
| comparator trip | 0.28 LSB sigma |
| M1's density against M3's | 2.86 % sigma, 2.45 dB a unit of ln density |
| model gain at 1.6 GHz, codes 10, 11, 12 | 16.01, 16.54, 17.01 dB |

| result | value |
|---|---|
| error sigma | 0.42 dB |
| error range | -1.30 to +0.97 dB |
| samples outside 1 dB | 6 of 300 |
| codes | 9 to 13 |

Seed 1 of numpy's default generator. The PVT residual of each corner is not in these
figures; the calibration rows of the extracted runs hold it.
