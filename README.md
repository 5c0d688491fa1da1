# Heron-wideband

Heron is a self-calibrating broadband low-noise amplifier in SKY130 for 0.8 to 2.5 GHz, the receive
front end of a multi-band wireless microcontroller (868/915 MHz and 2.4 GHz on one input). A lossy
resonant input network follows the noise-optimal source impedance of the input device across the
band, an inductively degenerated cascode and a resistively loaded, shunt-peaked cascode give the
gain, and a source follower drives the gates of a passive mixer. A 5-bit current DAC sets every bias
current, and a successive-approximation loop picks its code at enable so that a replica of the input
device holds a fixed gm R, a ratio of kit resistors.

```
 rf_in -- input_network --+-- lna_stage1 -- lna_stage2 --||-- source_follower -- rf_out --> mixer gates
 (50 ohm)  (tank, Lp, Lg)      Ls (coil)    R2 + Lpk (coil)                           (mixer_load)
                                  ^              ^                 ^
 iref --> bias_dac --ib--> bias_mirror ==========+=================+-- irep --> cal_replica --> strongarm
             ^ code[4:0]                                         cal_on ^   vref taps      | cmp_out
             +--------------- heron_cal (SystemVerilog SAR, 20 MHz) <-----------------------+
```

## Results

First cut, schematic with junction areas and estimated wire loads. Figures come from
`signoff run signoff/heron.toml` on the schematic (kind models, five corners); nothing here is from
an extracted layout or from the model yet. Limits are the specification's.

| figure | limit | tt | worst corner |
|---|---|---|---|
| gain 0.8 to 2.5 GHz, calibrated (rf) | at least 12 dB | 18.9 dB | 16.5 dB (tt_hot_reslow) |
| noise figure 0.8 to 2.5 GHz (rf) | at most 5 dB | 3.87 dB | 4.66 dB (tt_hot_reslow) |
| S11 0.8 to 2.5 GHz (rf) | at most -7 dB | -7.75 dB | -7.75 dB (tt) |
| K, 10 MHz to 20 GHz (rf) | above 1 | 2480 | 435 (ff_cold) |
| abs(Delta), 10 MHz to 20 GHz (rf) | below 1 | 0.53 | 0.53 (tt) |
| settle cycles after enable (calibration) | at most 16 | 9 | 9 |
| gain at 1.6 GHz after calibration (calibration) | at least 12 dB | 19.7 dB | 18.0 dB (tt_hot_reslow) |
| power at tt, 1.8 V, 27 C (calibration) | at most 18 mW | 16.2 mW | |
| calibration error at 1.6 GHz (calibration) | within 1 dB | see `signoff/pending` | |

The calibrated gain holds at tt but not yet across the corners: the replica's balance does not yet
follow the amplifier's gain (the list of open rows is printed by CI from `signoff/pending`).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with numpy and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
project's machines. `signoff run` prints its verdict on the last line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

```
make calibration    # the main job: the whole circuit calibrates at tt (code, settle cycles, gain, power)
bash .ci/run        # what CI runs: builds, tests, signs off every configuration, prints what is pending
```

`make test` runs the Python tests alone, `make rf` the rf bench at tt, and `make zopt` renews the
noise-parameter table and Smith chart in `doc/`.

One rf run at tt takes 7 s of CPU and one calibration run at tt 27 s (one thread each, `signoff sim`
on this machine's 8-core host). The whole spec check of `signoff run` took 178 s on 8 cores.

## Ports of `heron_lna`

| port | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| rf_in | in | AC coupled | 50 ohm source |
| rf_out | out | about 0.5 V DC | mixer switch gates (bench cell `mixer_load`) |
| iref | in | 100 uA | bench reference current into the DAC |
| vref | in | 1.20 V | bench reference through 1 kohm |
| code4 to code0 | in | CMOS | bias code from `heron_cal` |
| cmp_clk | in | CMOS | comparator strobe from `heron_cal` |
| cal_on | in | CMOS | replica power, high only during the search |
| cmp_out | out | CMOS | held comparator decision to `heron_cal` |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE (`bias_dac.spice` is typed out by `bias_dac.py`) |
| `rtl/` | `heron_cal.sv`, the SAR, and its d_cosim wrapper |
| `benches/` | ngspice decks: rf, calibration, comparator, and block benches |
| `heron/` | measurements: noise figure, gain, K and Delta, worst-case picks, tone amplitude |
| `design/` | noise-parameter extraction and input-network sizing |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, Zopt table and chart |

The technique follows L. Daniel and M. Terrovitis, "A Broadband Low-Noise-Amplifier" (sections 2.2,
3 and 3.1): the noise parameters of the input device are extracted from .noise runs at several
source impedances, and a lossy resonant network imitates the negative capacitance that Zopt asks for.
`doc/zopt.md` gives the extraction and the remaining noise penalty.
