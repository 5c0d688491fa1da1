# Heron-wideband

Heron is a self-calibrating broadband low-noise amplifier in SKY130 for 0.8 to 2.5 GHz, the receive
front end of a multi-band wireless microcontroller (868/915 MHz and 2.4 GHz on one input). A lossy
resonant input network follows the noise-optimal source impedance of the input device across the
band, an inductively degenerated cascode and a resistively loaded, shunt-peaked cascode give the
gain, and a source follower drives the gates of a passive mixer. A 5-bit current DAC sets every bias
current through stage copies held by local loops, and a successive-approximation loop picks its code
at enable so that a replica of the gain devices, on stage 2's own bias node, holds a fixed gm R, a
ratio of counts of one kit resistor strip and of one mirror unit.

```
 rf_in -- input_network --+-- lna_stage1 -- lna_stage2 --||-- source_follower -- rf_out --> mixer gates
 (50 ohm)  (tank, Lp, Lg)   Ls, R1 + L1 (coils)  R2 + Lpk (coil)                     (mixer_load)
                                  ^ vb1          ^ vb2              ^
 iref --> bias_dac --ib--> bias_mirror (stage copies, local loops)  +-- vb2 --> cal_replica --> strongarm
             ^ code[4:0]                                     cal_on ^                      | cmp_out
             +--------------- heron_cal (SystemVerilog SAR, 20 MHz) <-----------------------+
```

The two gain stages and their bias mirrors form the drawn core, `heron_core`; the coils, the input
network and the rest stay schematic.

## Results

Every figure below comes from `signoff run signoff/heron.toml` on a clean clone (the CI run of this
version), with the drawn core extracted (C only) and every other block as its schematic, at the five
corners of the specification, unless the line says otherwise. The two model rows come from the
model bench run alone at each corner with `signoff sim` (model fitted on the extracted core).
Limits are the specification's; the project's own rows are marked.

| figure | limit | tt | worst corner |
|---|---|---|---|
| gain 0.8 to 2.5 GHz, calibrated (rf) | at least 12 dB | 16.6 dB | 14.9 dB (ss_hot) |
| noise figure 0.8 to 2.5 GHz (rf) | at most 5 dB | 3.59 dB | 4.96 dB (ss_hot) |
| the same, 8 mismatch samples at ss_hot (project row) | at most 5 dB | | 5.09 dB, two samples over, open |
| S11 0.8 to 2.5 GHz (rf) | at most -7 dB | -8.8 dB | -8.3 dB (ss_hot); -8.3 dB over 8 samples at ss_hot |
| K, 10 MHz to 20 GHz (rf) | above 1 | 1131 | 519 (ff_cold) |
| abs(Delta), 10 MHz to 20 GHz (rf) | below 1 | 0.54 | 0.57 (ss_hot) |
| gain flatness (rf, stretch) | at most 1 dB | 0.82 dB | 2.35 dB (ss_hot) |
| least phase margin of the bias loops (bias_loop) | at least 45 degrees | 56.7 | 47.4 (ff_cold) |
| start-up from a supply ramp (startup, project row) | within 1 % | 0.00 % | 0.001 % |
| settle cycles after enable (calibration) | at most 16 | 9 | 11 |
| gain at 1.6 GHz after calibration (calibration) | at least 12 dB | 17.1 dB | 16.6 dB (ss_hot) |
| calibration error at 1.6 GHz (calibration) | within 1 dB | 0.00 dB | +1.26 dB (ff_cold), open |
| the same, 8 mismatch samples at 4 corners | within 1 dB | -0.45 to +0.79 dB | -1.09 to +1.78 dB, 8 of 32 outside, open |
| error at the reset code 16 (calibration, reported) | none | +1.65 dB | +3.75 dB (ff_cold) |
| power at tt, 1.8 V, 27 C (calibration) | at most 18 mW | 15.6 mW | 17.2 mW, highest of 8 samples |
| M1's current density against M3's (rf, project row) | within 3 % | +1.3 % | +2.1 % (ss_hot) |
| input IP3 at 2.4 GHz, 1 MHz spacing (model) | at least -14 dBm | -11.2 dBm | -15.4 dBm (ff_cold), open |
| model gain less transistor gain at 2.4 GHz (model) | within 0.5 dB | +0.13 dB | +0.17 dB (tt_hot_reslow) |

The calibrated code is 11 at tt, 10 at ss_hot, 7 at ss_cold, 9 at ff_cold and 18 at tt_hot_reslow.
One code moves the gain by 0.5 to 0.65 dB, and at ff_cold the search lands about two codes above
the one that typical gain needs (`doc/code_sweep.md`, bench code_sweep on the extracted core). The
crossings of the specification's ranges are in `doc/crossings.md` (extracted core, `make
crossings`), the mismatch record with its contributors in `doc/mismatch.md` (schematic runs), and
the layout in `doc/heron_core_layout.png`. The drawn core passes DRC in KLayout and Magic and LVS
(`signoff run signoff/heron_core.toml`, SIGNOFF PASS): 173,000 um2, 7.7 pF of extracted wiring, 84
devices after merging, and a gain from g1 to d2 of 15.2 dB or more at 1.6 GHz at its three corners (bench core).
Rows that are not met are printed by CI from `signoff/pending`, with their best figures.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, OpenVAF (for the Verilog-A model), Python 3 with numpy, pytest and
KLayout's Python module (`klayout`, for the layout script), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
project's machines. `signoff run` prints its verdict on the last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

```
make calibration    # the main job: the whole circuit calibrates at tt (code, settle cycles, gain, power)
bash .ci/run        # what CI runs: builds, tests, signs off every configuration, prints what is pending
```

`make test` runs the Python tests alone, `make rf` the rf bench at tt (after `make layout`, since
the rf bench probes the extracted core's inner nets), and `make zopt` renews the noise-parameter
table and Smith chart in `doc/`. `make code-sweep`, `make crossings` and `make model-records` renew the records in `doc/`.
The block benches (stage1, stage2_chain, replica_balance and comparator) run one at a time, for
example `signoff sim signoff/heron.toml replica_balance --corner ss_cold`.

`make layout` draws the core, `heron_core`, into `build/gds/heron_core.gds` with `$PYTHON_EXE`, the
Python that has KLayout's module. `signoff/heron_core.toml` checks it (DRC in Magic and KLayout, LVS,
extraction) and holds its gain row on bench `core`; `signoff extract signoff/heron_core.toml
heron_core` gives the LVS match in seconds. `doc/heron_core_layout.png` shows the floor plan.

On the extracted core one rf run at tt takes about 40 s of CPU and one calibration run at tt about
160 s (one thread each, `signoff sim` on this machine). The whole spec check of `signoff run
signoff/heron.toml` took 1250 s on 8 cores, and the CI run about 25 minutes in all.

## Model

`model/heron_lna.va` is a Verilog-A model of the whole amplifier from rf_in to rf_out, compiled by
OpenVAF (`make model`) and run in ngspice as an OSDI device. It carries the input resistance, the
gain and a pole pair against the bias code, white output noise, and a cubic term under a tanh
saturation, with one parameter set for each corner. "Verilog-A model of heron_lna" in `doc/` gives
its equations, parameters, conventions and results at each corner.

The command bench `model` fits it at the corner that it runs. On the transistors, with the
extracted core and the mixer gates on rf_out, it searches the code on the replica as the rf bench
does, then runs .ac at codes 0, 8, 16, 24 and 31 and at the calibrated code, .noise at the
calibrated code, and single tones at 2.4 GHz from -40 to -16 dBm. `heron/model_fit.py` fits a pole
pair to each code's response and cubics in the code through them, c3 from the tones' gain, the
saturation from the top tone, and the noise ahead of the poles. The bench writes the parameters to
`model_parameters.csv` in its run folder, compiles the model there, and runs it: .ac and .noise at
2.4 GHz and two tones at 2.400 and 2.401 GHz for the intercept. It prints `iip3_dbm` and
`gain_error_db` (model less transistors at 2.4 GHz) with the fitted figures beside them.

```
signoff sim signoff/heron.toml model --corner tt --samples 0    # about 130 s of one CPU
make model-records                                              # compression and calibration error on the model
```

## Ports of `heron_lna`

| port | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| rf_in | in | AC coupled | 50 ohm source |
| rf_out | out | 0.45 to 0.6 V DC (0.41 V at ss, 1.62 V, -40 C with low resistors, open) | mixer switch gates (bench cell `mixer_load`) |
| iref | in | 100 uA | bench reference current into the DAC |
| vref | in | 1.20 V | bench reference through 1 kohm |
| code4 to code0 | in | CMOS | bias code from `heron_cal` |
| cmp_clk | in | CMOS | comparator strobe from `heron_cal` |
| cal_on | in | CMOS | replica power, high only during the search |
| cmp_out | out | CMOS | held comparator decision to `heron_cal` |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE (`bias_dac`, `bias_mirror` and `cal_replica` are typed out by the script of the same name) |
| `layout/` | the `klayout.db` script of the drawn core and its snapshot |
| `rtl/` | `heron_cal.sv`, the SAR, and its d_cosim wrapper |
| `benches/` | ngspice decks: rf, calibration, comparator, start-up, block benches; the bias_loop and model command benches |
| `model/` | the Verilog-A model of `heron_lna` |
| `heron/` | measurements: noise figure, gain, K and Delta, worst-case picks, tone amplitude, noise shares, loop gain, the model's fit |
| `design/` | noise-parameter extraction, input-network sizing, the crossings configuration and the record tables |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, Zopt table and chart, mismatch record, code sweep, crossings, layout snapshot, the model and its records |

The technique follows L. Daniel and M. Terrovitis, "A Broadband Low-Noise-Amplifier" (sections 2.2,
3 and 3.1): the noise parameters of the input device are extracted from .noise runs at several
source impedances, and a lossy resonant network imitates the negative capacitance that Zopt asks for.
`doc/zopt.md` gives the extraction and the remaining noise penalty.
