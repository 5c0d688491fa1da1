# Verilog-A model of heron_lna

`model/heron_lna.va` is a behavioural two-port from rf_in to rf_out, compiled by OpenVAF (`make
model`) and loaded into ngspice as an OSDI device. It carries the amplifier's input resistance, its
gain and pole pair against the bias code, its output noise, and a cubic term with a saturation above
it. Every parameter is an instance parameter, and the model bench (`benches/model.py`) fits one set at
the corner that it runs, from transistor runs of the whole heron_lna with the extracted core at that
corner.

## Equations

With x = V(rf_in) and u = (code - 16)/16:

| quantity | equation |
|---|---|
| input | I(rf_in) = x / rin |
| gain from rf_in | a1 = 10^((gain0 + gain1 u + gain2 u^2 + gain3 u^3) / 20) |
| first stage | stage = a1 vsat tanh((x + k x^3) / vsat), with k = 1/(3 vsat^2) - c3 |
| pole pair | pole'' / w0^2 + pole' / (qpole w0) + pole = stage, w0 = 2 pi fpole |
| output | I(rf_out) = (V(rf_out) - pole) / rout |
| noise | white noise of density `noise` (V/sqrt(Hz)) on the stage node, shaped by the pole pair |

fpole and qpole are cubics in u like the gain (fpole0 to fpole3, qpole0 to qpole3). The inner cubic k
is chosen so that the first stage is exactly a1 (x - c3 x^3) at small signal, so a3 = a1 c3 and a
positive c3 compresses. The pole pair is two internal nodes with `ddt`, since OpenVAF compiles the
delay and discrete-time functions but evaluates them wrongly.

## Fit

| parameters | taken from |
|---|---|
| code | the replica search, made as in the rf bench in the bench's own deck |
| rin | the real part of the transistors' input impedance at 2.4 GHz at that code |
| gain, fpole, qpole | .ac at codes 0, 8, 16, 24 and 31: a pole pair fitted to 2 Vout/Vemf from 1.6 to 3.6 GHz at each code, then cubics in u through the five codes |
| c3 | single tones at 2.4 GHz of -40, -35, -30 and -26 dBm: the fundamental's gain is a1 (1 - 3/4 c3 A^2 - 5/8 c5 A^4), fitted as a quadratic in A^2 |
| vsat | the tone at -16 dBm, where the transistors compress by 1.8 to 2.7 dB at the five corners (model bench of the CI run of commit 043179e, on the extracted core) |
| noise | the output noise of .noise at 2.4 GHz over the pole pair's gain there |
| rout | 1 ohm, not fitted |

The gain of the pole-pair fit is converted from the EMF to rf_in through rin, so that the model
between a 50 ohm source and an open rf_out gives the rf bench's 2 Vout/Vemf. The transistor runs
have the mixer gates on rf_out, so the model stands for the amplifier with its load and is used
with nothing more on rf_out. c3 and vsat are fitted on the EMF and converted to rf_in in the same way.

The fit tells the model nothing about the band's lower edge. The input network rolls the gain off
below 0.8 GHz, and the model holds its flat gain down to DC, so it is used from mid-band upward.
c3, vsat and the noise are fitted at the calibrated code only.

## Running it

The transistor runs are .ac at the five codes and at the calibrated code, .noise at the calibrated
code, and the single tones, all with the extracted core and the mixer gates on rf_out.
`heron/model_fit.py` does the fitting. The bench writes the parameters to `model_parameters.csv` in its
run folder, compiles the model there and runs it: .ac and .noise at 2.4 GHz, and the two tones of the
intercept. It prints `iip3_dbm` and `gain_error_db` (model less transistors at 2.4 GHz) with the fitted
figures beside them.

```
signoff sim signoff/heron.toml model --corner tt --samples 0    # about 130 s of one CPU
make model-records
```

## Conventions

Input power is the available power of the 50 ohm source, P = A^2 / (8 x 50 ohm) for an EMF of
amplitude A, and a two-tone level is the power of each tone. The input IP3 is the level at which
lines of slope 1 through the fundamentals and of slope 3 through the larger IM3 product cross. The
tones lie at 2.400 and 2.401 GHz and are read over 1 us on the model at two levels, 50 and 44 dB
under the intercept that the single-tone fit predicts, where the model's fifth order no longer
counts. The bench fails if the two levels do not show the slopes 1 and 3 within 0.15 and 0.45.

## Results

`make model-records` runs the model bench at the five corners of the calibration rows on the
extracted core and writes "Model records": the fit against the transistors at each corner (section
"Model at the corners"), the model's compression at 2.4 GHz, and the calibration error over 300
mismatch samples on the model fitted at tt. That record names the commit of its runs. The IIP3 row
of the specification is judged by CI's own model bench runs, which the datasheet reports. With the
source coil Ls2 under M3 the intercept meets -14 dBm at every corner of that section; without it
stage 2 expanded (Design notes,
section "Model and linearity"). Most of a run's CPU time goes into the transistors' tones.
