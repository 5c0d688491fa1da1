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
corners of the specification, unless the line says otherwise. Nothing here comes from the model yet.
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

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with numpy, pytest and
KLayout's Python module (`klayout`, for the layout script), the SKY130 PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with `yosys`, `openroad` and `klayout` on the path and GNU
make (for the flow bench), and `signoff`, the sign-off command installed on the project's machines.
The Python packages of `requirements.txt` are installed by `make venv` into a virtual environment
under `build/venv`, which the Makefile and `.ci/run` put first on the path, so the benches that
signoff starts use it too, and a system Python that refuses `pip install` still serves (for
`signoff sim` by hand, put `build/venv/bin` first on the path). `signoff run` prints its verdict
on the last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

## Use

```
make calibration    # the main job: the whole circuit calibrates at tt (code, settle cycles, gain, power)
bash .ci/run        # what CI runs: builds, tests, signs off every configuration, prints what is pending
```

`make test` runs the Python tests alone, `make logic` the logic's testbenches, `make rf` the rf bench at tt (after `make layout`, since
the rf bench probes the extracted core's inner nets), and `make zopt` renews the noise-parameter
table and Smith chart in `doc/`. `make code-sweep` and `make crossings` renew the records in `doc/`.
The block benches (stage1, stage2_chain, replica_balance and comparator) run one at a time, for
example `signoff sim signoff/heron.toml replica_balance --corner ss_cold`.

`make layout` draws the core, `heron_core`, into `build/gds/heron_core.gds` with the virtual
environment's Python and its KLayout module. `signoff/heron_core.toml` checks it (DRC in Magic and KLayout, LVS,
extraction) and holds its gain row on bench `core`; `signoff extract signoff/heron_core.toml
heron_core` gives the LVS match in seconds. `doc/heron_core_layout.png` shows the floor plan.

On the extracted core one rf run at tt takes about 40 s of CPU and one calibration run at tt about
160 s (one thread each, `signoff sim` on this machine). The whole spec check of `signoff run
signoff/heron.toml` took 1250 s on 8 cores, and the CI run about 25 minutes in all.

## Verification of the logic

`heron_cal` is checked at register level in Icarus by two testbenches, which the command bench
`logic` (`benches/logic.py`) builds and runs. `make logic` runs it by hand in `build/logic`, and
`signoff sim signoff/heron.toml logic --corner tt` runs it as CI does. The bench has no corners,
because the flow times the logic at its slow and fast corners.

The self-checking bench, `rtl/heron_cal_tb.sv`, drives the SAR at 20 MHz against a comparator
model that holds a hidden target code. The model decides 10 ns after the strobe rises, reading high
when the trial code is above the target, and drops to a reset level while the strobe is low. The
StrongARM's SR latch holds its last decision instead, so the model is the stricter of the two: a SAR
that read the decision after the strobe would fail here. Every search is run with a reset level of
1 and of 0. A scoreboard checks code, cmp_clk, cal_on and done half a cycle after every rising
edge against the expected sequence, and each strobe is checked to come with cal_on high and a code
held for a whole cycle.

| case | what is checked |
|---|---|
| every target code from 0 to 31 | the final code equals the target, done rises at the twelfth edge after en, cal_on is high only from the first edge to the eleventh, and the code rests at 16 while en is low |
| en dropped for one or three cycles at each point of a search | the code returns to 16, and the next search, on a new target, runs from its start and ends right |
| reset asserted at each point of a search, early and late in the cycle, with en held or dropped | the outputs take their reset values at once, and the search after release ends right |

The reset test, `rtl/heron_cal_reset_tb.sv`, asserts reset with every input unknown, then with the
clock, en and cmp_out driven from a fixed seed, releases it, and runs random enables and decisions
for about 600 cycles with a second reset in the middle of a search. Each output bit that is x or z
at any of its 1468 samples counts as one unknown. Note that Icarus takes an unknown condition as
false, so a state register left out of the reset can stay hidden from the outputs here. The
self-checking bench catches that case, because the search after a reset with en held never ends
(909 failed checks with the cycle count left out of the reset).

| figure | row | limit | result |
|---|---|---|---|
| failed checks of the self-checking bench | logic_bench | 0 | 0 |
| target codes searched and checked | logic_bench_codes | at least 32 | 32 |
| output bits unknown after reset | logic_reset | 0 | 0 |

These results come from `signoff sim signoff/heron.toml logic --corner tt` on the RTL. The planted
fault `tests/faults/sar_keep_clear_swapped.patch` keeps and clears bit 0 the wrong way round, and
the same bench on a patched copy reports 746 failed checks.

## Flow of the logic

`benches/flow.py` takes `heron_cal` through the stock OpenROAD-flow-scripts flow for sky130hd, set up
by `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the SystemVerilog through its slang front
end, and the flow places, builds the clock tree, routes and streams the GDS on a 70 um by 70 um die.
It repairs timing at a slow and a fast corner together. The script then times the routed block once
for each corner with only that corner's Liberty loaded, on the parasitics extracted from the final
layout, and prints the routing violations left by detailed routing and the worst setup and hold
slack of the two corners. A failed step, a missing report or a line it cannot read ends the bench
with an error and no figure.

| corner | Liberty view | why |
|---|---|---|
| slow | ss, 1.60 V, -40 C | below the 1.62 V supply limit, and slower on this block than the view at 100 C |
| fast | ff, 1.95 V, -40 C | the kit's view nearest to the 1.98 V supply limit |

The clock is 50 ns (20 MHz). Every port meets a register of the same clock outside the block, with
40 % of the period taken outside and minimum delays of zero. Cell and net delays are derated by 5 %,
early and late.

| figure | limit | slow | fast |
|---|---|---|---|
| routing violations after detailed routing | none | 0 | |
| worst setup slack | at least 0 | 26.77 ns | 28.83 ns |
| worst hold slack | at least 0 | 0.353 ns | 0.100 ns |

These come from `signoff sim signoff/heron.toml flow --corner tt` on the flow's own routed layout
with extracted parasitics (the bench times its own corners, and tt only labels the run). The fast
hold slack sits at the 0.1 ns margin to which the flow repairs hold. The same routed block, timed
by the bench's script with the hot views swapped in, gives 26.92 ns of setup slack at ss, 1.60 V,
100 C and 0.0997 ns of hold slack at ff, 1.95 V, 100 C. `make flow` runs the same
script by hand into `build/flow`; either way the flow writes only under the run folder and takes
about 80 s on two cores.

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
| `rtl/` | `heron_cal.sv`, the SAR, its d_cosim wrapper, its self-checking testbench and its reset test |
| `flow/` | configuration and constraints of the stock sky130hd flow of `heron_cal` |
| `benches/` | ngspice decks: rf, calibration, comparator, start-up, block benches; the bias_loop, logic and flow command benches |
| `heron/` | measurements: noise figure, gain, K and Delta, worst-case picks, tone amplitude, noise shares, loop gain |
| `design/` | noise-parameter extraction, input-network sizing, the crossings configuration and the record tables |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, Zopt table and chart, mismatch record, code sweep, crossings, layout snapshot |

The technique follows L. Daniel and M. Terrovitis, "A Broadband Low-Noise-Amplifier" (sections 2.2,
3 and 3.1): the noise parameters of the input device are extracted from .noise runs at several
source impedances, and a lossy resonant network imitates the negative capacitance that Zopt asks for.
`doc/zopt.md` gives the extraction and the remaining noise penalty.
