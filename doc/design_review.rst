Design review
=============

The plan was reviewed before any design work against the specification and the plan alone. Each
case was worked from the kit's model files without simulation, and only faults that a case could
show were kept. A second round on the same plan added cases S1 to S4. The table keeps each case, its
severity, the fix, and the run or test that now covers it. Where a case is not covered yet, the
reason is given and the item stays in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sense that holds I R_S at Vref lets mobility into the gain: at ss_cold gm R rises 1.2 to
       1.3 times a stage, so the calibrated gain lands 1.6 to 4 dB off typical.
     - serious
     - gm R sense. Two replica halves of M1 with gates d Vref apart, their current difference
       across R_S compared with c Vref, so the loop ends where gm_r R_S = c/d.
     - Calibration bench at every corner (rows cal_gain_error and cal_gain_error_mismatch), and the
       sweep of the 1.6 GHz gain against code at each corner (``make code-sweep``, extracted core).
       The sense itself was replaced later (C1, C2): the replica now sits on stage 2's bias node.
   * - R2
     - A pfet StrongARM resets its outputs low, a NAND SR latch then reads 1 in every reset phase,
       and the code runs to 31.
     - serious
     - nfet StrongARM with outputs reset high into a NAND SR latch. The SAR keeps or clears each
       bit on the held decision.
     - Comparator bench at every corner (row comparator_hold: a 2 mV decision held through three
       reset phases, both polarities), and the logic bench (row logic_bench), whose comparator model
       drops to a reset level whenever the strobe is low, both to 1 and to 0.
   * - R3
     - rf_out DC-coupled from stage 2 follows the supply: 0.27 V at ss_cold and 1.62 V, where the
       sink leaves saturation.
     - serious
     - Follower AC-coupled through MIM, gate biased from a ground-referenced Vgs replica.
     - rf bench prints rf_out DC and the follower current of both copies at every corner; the
       start-up bench prints rf_out and the sink's Vds - Vdsat from a transient at every corner, and
       ``make crossings`` at the crossings, where rf_out falls to 0.41 V at ss, -40 C with low
       resistors (open, in ``signoff/pending``).
   * - R4
     - A replica of 8 um by 0.15 um has 5 % current mismatch, so the worst of 32 samples moves the
       gain by 0.9 dB.
     - serious
     - Replica halves of at least 20 um2 each, now 56 fingers of 5 um by 0.15 um (42 um2). The
       replica is not drawn yet, so no common centroid exists; in the schematic each half is one
       group of 56 single fingers.
     - Row cal_gain_error_mismatch, 8 samples at 4 corners.
   * - R5
     - Kickback of the comparator through 140 fF steps the replica node by 0.23 V, about 7 LSB.
     - serious
     - Equal MIM capacitors on both comparator inputs.
     - Comparator bench at every corner, replica as the real source (row comparator_trip, within
       1/4 LSB).
   * - R6
     - A .sp port stamps its 50 ohm into the operating point, pulls 10 mA from rf_out and gives a
       false 11 dB.
     - serious
     - .ac and .noise with only the mixer load on rf_out; .sp on a second copy with DC blocks at
       both ports.
     - rf bench prints rf_out DC and the follower current for both copies.
   * - R7
     - Stage 1 falls about 10 dB across the band, so a chain sized at 1.6 GHz gives 10.6 dB at
       2.5 GHz at a slow corner.
     - serious
     - Every stage budgeted at 2.5 GHz, stage 2 tilted up by Lpk.
     - rf bench prints the gain at 0.8, 1.6 and 2.5 GHz at every corner.
   * - R8
     - With stage 1 at +11 dB, stage 2 and the loads add enough noise for 5.1 dB at ss_hot.
     - serious
     - Gain taken in stage 1, stage 2 near unity at the top of the band.
     - rf bench NF at every corner (row noise_figure, met after case C4). The rf bench prints the
       noise shares at 0.8 and 2.5 GHz. The drawn core's devices carry extracted names, so they
       form one share, and the split inside the core (Design notes, section "Coil beside R1")
       comes from schematic runs.
   * - R9
     - A source resistor written with temp=16.85 takes its noise at 290 + 27 K in ngspice-45.
     - moderate
     - NF = 1 + inoise^2 / (4 k 290 K 50 ohm) from a noiseless source.
     - Tests: the matched attenuator at 290 K equals its loss at 27, 85 and -40 C, and a 50 ohm
       source into a noiseless load at 85 and -40 C. The reported behaviour was reproduced (a noise
       ratio of 1.093).
   * - R10
     - One LSB is 0.3 to 0.6 dB of gain, and a truncating search can stop a whole LSB short.
     - moderate
     - Half an LSB between the replica and the stages. The search keeps a bit while the replica's
       gm is below target, so the replica runs half an LSB below the stages (bias_mirror takes
       4 I_half out of irep). With the half LSB added instead, the search lands one LSB low.
     - Calibration bench prints the code, and the rf bench's own search gives the same code at tt.
       ``make code-sweep`` records the error at code - 1, code and code + 1 at every corner.
   * - R11
     - A continuous tone makes each calibration run 70 to 140 s.
     - moderate
     - Tone on only in two 30 ns bursts.
     - CPU time of one tt run, recorded in the README under "CI cost".
   * - R12
     - A pfet input pair at 0.6 V common mode has no overdrive at ss_cold, and a decision can take
       16 ns.
     - moderate
     - nfet input pair near 1.0 V.
     - Comparator bench at every corner (row comparator_delay, 10 ns).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a fixed cell of 16 units the DAC reaches only 1.47 times its typical current, while
       typical process at 85 C with resistors 15 % low needs about 1.8 times. The only hot corner
       has high resistors, which hides it.
     - serious
     - Fixed cell of 12 units, I_B = Iref (12 + code)/32, typical near code 11, so code 31 gives
       1.87 times the typical current. The cell later went to 8 units (P5).
     - Corner tt_hot_reslow (tt, 1.8 V, 85 C, resistors and capacitors low) in the project's
       configuration, so every row without its own corner list runs there. The CI run of 043179e
       calibrates to code 18 there.
   * - S2
     - Stage 2 is mostly inductive at 1.6 GHz, so holding gm R does not hold its gain over the
       resistor corners (0.9 dB low with resistors 15 % high).
     - serious
     - Not borne out once the stage copies were fixed (case C9 below): holding gm3 R2 through a
       replica that copies M3 leaves a few tenths of a dB, and a threshold term made it worse. No
       threshold term is built.
     - Rows cal_gain_error at five corners; ``make code-sweep`` ("Gain against code").
   * - S3
     - A stale G_typ lets the calibration rows pass with errors up to 2 dB.
     - moderate
     - The tt run without mismatch must match G_typ within 0.05 dB.
     - Row g_typ_current of the project's configuration.
   * - S4
     - Replica halves of 20 um2 at M1's current density draw about 4 mA, which with the stages
       exceeds the power limit.
     - serious
     - The replica tail, its diode and their mirrors are switched off by cal_on, a new port of
       heron_lna driven by heron_cal, high only during the search. The search current is
       budgeted on its own (1.8 mA in the tail at typical). The tail was later removed (C6), and
       cal_on now drives the cascodes' gates and one common source switch under the replica's
       mirrors.
     - Row power, measured after the search in the calibration bench.

Review of the first cut
-----------------------

The landed first cut was read at a design review, netlists and waveforms included. Figures in the
failing cases are schematic runs of that cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The stage bias copies were not copies. M1's diode had 3.75 um fingers at 0.72 V of Vds against
       M1's 5 um at 0.84 to 0.96 V, and two pfet mirrors set their ratio by finger width, so at code 11
       M1 drew 6.13 mA at tt and 10.6 mA at ff_cold.
     - serious
     - Each copy is a scaled stage in its target's finger (5 um, l 0.15) under a cascode with its
       gate at vdd, fed by a count of identical pfet units, and a local loop drives its gate until
       it takes exactly that current. The cascode drain is held near stage 1's drain level.
     - rf bench at five corners prints M1's and M3's current density against the replica's (rows
       m1_density and m3_density, 3 %); rows cal_gain_error at five corners.
   * - C2
     - With mismatch 16 of 32 samples left 1 dB. At tt the stage side gave 0.46 dB sigma and the
       replica balance 1.9 LSB.
     - serious
     - The replica takes its gates from stage 2's bias node, so stage 2's copy error falls inside
       the loop; larger comparator pair and latch; pfet units at lower density.
     - Row cal_gain_error_mismatch, 8 samples at 4 corners; the 24-sample tt record in "Mismatch
       of the calibration".
   * - C3
     - Mismatch moved the code and with it power and the match, and only the gain row carried
       samples.
     - serious
     - Close C1 and C2, and hold the other figures at each sample's own code.
     - Rows power_mismatch (8 samples at tt), s11_mismatch and noise_figure_mismatch (8 samples at
       ss_hot).
   * - C4
     - At ss_hot and 2.5 GHz the amplifier's own NFmin was 5.14 dB, because stage 1 lacked gain at
       the top of the band and R1 could not grow.
     - serious
     - A 5 nH coil from vdd to R1, outside the core, lifts stage 1's load toward 2.5 GHz without DC
       drop. The input network and stage 2's peaking were retuned with it.
     - Row noise_figure at five corners; the rf bench prints the noise shares at 0.8 and 2.5 GHz.
   * - C5
     - S11 was read on a 40-a-decade grid that missed both band edges, and K and Delta stopped at
       19.95 GHz.
     - moderate
     - Gain, NF and S11 on one 10 MHz grid from 0.8 to 2.5 GHz; K and Delta on that grid and a log
       grid from 10 MHz to 20 GHz.
     - rf bench; tests of the post on both grids.
   * - C6
     - Comments that the devices contradicted, and replica tail units in triode at tt_hot_reslow.
     - moderate
     - Comments rewritten with the devices; the tail is gone from the new replica.
     - Reading of the changed cells.
   * - C7
     - R_S, R1 and R2 were strips of different widths and lengths, so their ratio drifted by about
       2 % over temperature.
     - moderate
     - R1, R2, R_S and the copies' loads are counts of one unit strip, res_high_po 5.73 by 1.62 um.
     - Rows cal_gain_error at five corners.
   * - C8
     - At ff, 85 C, 1.62 V with low resistors the code stopped at 31, and at ss, -40 C, 1.62 V with low
       resistors the stage mirrors kept 14 mV over Vdsat.
     - moderate
     - Fixed cell of 8 units; mirror headroom checked again with the new copies.
     - ``make crossings`` ("Crossings").
   * - C9
     - Case S2 (stage 2 inductive, so gm R misses over the resistor corners) was not borne out once
       the copies were fixed.
     - moderate
     - No threshold term; the loop holds gm R of the gain devices through a faithful replica.
     - ``make code-sweep`` ("Gain against code"), gain against code at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Replica halves under pfet diode loads get 0.47 V at ss_cold and 1.62 V, against about 0.93 V
       for M1's Vds.
     - serious
     - A cascode over each half and loads of the unit strip.
     - rf bench prints the replica halves' Vds and density beside M1's and M3's at every corner.
   * - P2
     - A stacked diode copy does not fit under 1.62 V at ss_cold.
     - serious
     - Each copy is a scaled whole stage under a local loop, a feedback amplifier.
     - Row bias_loop_stability at every corner (bench bias_loop, double injection at the gate of
       each loop's driven device, or at the driver's drain for the M3 copy, codes 0, 16 and 31); row
       startup (supply ramp from 0 V).
   * - P3
     - One code is 0.75 mW, so the highest of 8 tt samples reaches 18.03 mW in most seeds.
     - serious
     - The follower sink no longer follows the code.
     - Row power_mismatch, 8 samples at tt.
   * - P4
     - 0.2 dB sigma a side leaves one of 32 samples outside 1 dB in 44 % of seeds.
     - serious
     - 0.155 dB a side, with stage 2's copy error inside the loop.
     - Row cal_gain_error_mismatch; the 24-sample tt record.
   * - P5
     - With a fixed cell of 12 units the crossings need more range than four codes of margin allow.
     - moderate
     - Fixed cell of 8 units.
     - ``make crossings``, with the code at each crossing.

Review of the source coil and the single-finger replica
-------------------------------------------------------

The source coil Ls2 under M3 (with the M3 copy's source beside M3's), the replica written one
finger to an instance, and the longer follower sink changed the plan, so they were reviewed in the
same way, against the specification, the plan and a description of the change alone. The cases were
worked from the kit's model files and small decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The reason given for the single-finger replica does not reproduce outside the benches:
       with the kit's own ngspice compatibility setting, one seven-finger instance and seven
       single-finger instances carry the same current to four digits at tt, ff -40 C, ss -40 C,
       ss 85 C and tt 85 C, while the scratch deck run through ``signoff sim`` showed 5 % at
       ff_cold and 6 % at ss_cold. The cause of the split is not known, and other schematic blocks
       written with several fingers an instance (DAC, mirrors, comparator) could share it.
     - moderate
     - Settled. The split is the kit's corner shift of the threshold, which enters through factors of
       an instance's whole width, so nf = 7 differs from seven fingers wherever the shift is not zero
       (+5.86 % at ss_cold, -4.17 % at ff_cold at 0.7 V of gate, 0 at tt). The equality of the
       review's deck was not reproduced: a deck run without the setting differs by -24 to +75 %, and
       one run through ``signoff sim`` shows the split above. Merged netlists therefore use groups of one
       finger with m and mult, which match the fingers written out to 1e-9 % and spread alike over
       mismatch (Design notes, section "Cost of the simulation").
     - Bench ``finger_merge`` at the five corners and ``design/finger_merge.toml`` (96 samples at tt
       and ss_cold), both through ``signoff sim``.
   * - N2
     - The longer sink diode raises its Vgs by 0.09 to 0.12 V, so the pfet branch that feeds it
       keeps about 0.60 V at 1.62 V instead of 0.70 V. Below 0.45 V of rf_out the sink also softens
       (8.8 % of its current lost at 0.30 V at ss_hot, against 5.0 % before).
     - minor
     - None yet; no failure was shown.
     - Startup bench prints the sink's Vds and Vdsat at every corner; ``make crossings`` prints
       the follower current and rf_out at the 1.62 V crossings. The pfet branch's own margin is not
       printed yet.
   * - N3
     - Ls2's gain in intercept comes mostly from a cancellation of stage 2's cubic term, not from
       the feedback alone (gm3 omega Ls2 is only 0.2 to 0.25). Near the null the intercept from a
       single-tone fit depends on the drive level (+5.0 to +11.8 dBm at tt on a stage-2 deck), so
       the model's intercept can read several dB high at a corner near it.
     - minor
     - The single-tone levels are fixed in the model bench (-40 to -26 dBm, with -16 dBm for the
       saturation). A transistor two-tone run at the corner nearest the null is not run yet.
     - Row iip3 at five corners on the model; the lowest is -10.6 dBm at ff_cold, 3.4 dB inside
       the limit.

Cases worked that showed no fault: the real part of the impedance at M3's gate stays positive from
50 MHz to 20 GHz with Ls2 (tt, ff_cold, ss_hot); the path from vb2 through M3 and s2 to the copy's
source is 0.7 % of the copy loop at DC, and the probe at the driver's drain sees every path; start-up
is unchanged; Ls2 costs 0.26 to 0.37 dB at 1.6 GHz across the corners, leaving about 0.06 dB that
the calibration does not correct; the s2 DC level stays at 1 mV or less; S11, K and the sink's noise
behave as described.

Review of the drawn core
------------------------

The landed design was read at a design review (netlists, layout script, records, tests and style),
and held-out runs checked its figures. The plan was revised after it; the findings below carry the
state of each in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The stage copies are not in their stage's diffusion surroundings, and the extraction carries
       no sa, sb or sd, so the layout's stress reaches no bench (M1 +46 % at tt with the drawn
       values).
     - serious
     - Mended. M1, M3, their copies and the replica halves are islands of 12 fingers with the same
       ends (M1 16, M3 3, each copy one, a half five), and the copies carry 12 fingers and 45 pfet
       units. The layout script writes each finger's sa and sb, and the merged netlist gives each
       group the sa = sb of one finger with the group's mean stress; the replica carries the value
       of the islands it will be drawn in. The runs with stress found three more copies out of
       their targets' surroundings (the I_half reference at a row's end, the sink diode against
       an unstressed M6, the M1 copy's cascode), mended as the design notes give ("Stress and
       resistance of the drawn core").
     - Rows m1_density and m3_density at five corners in CI on the merged netlist with stress;
       ``tests/test_layout_stress.py`` (copies and stages share one island value, the replica and
       the rf bench's probe carry it) and ``tests/test_merge_fingers.py``; "Mismatch of the
       calibration" and "Crossings" at commit 074a639.
   * - D2
     - The drawn paths' resistance is in no bench (13.2 ohm from g1 to M1's gates, 12.2 ohm in s2);
       on the kit's RC extraction NF at ss_hot reads 8.08 dB.
     - serious
     - In part. The poly of every finger is contacted at both ends, g1 is fed at the middle of M1's
       array on two metals, s1 and s2 are straps tapped at the middle, the cascodes' gates reach vdd
       on a wide track, and the load ports d2, pk and pk1 leave straight down from their devices.
       The layout script estimates g1 1.39, s1 0.26, s2 0.64 and the cascodes' gates 5.1 ohm
       (Magic's RC extraction 2.73, 0.29, 0.70 and 9.4 ohm, with the finger poly lumped at the
       channel's middle), and the benches carry the g1 and s1 estimates. The RC record shows the
       extraction now reading NF 3.93 dB at tt and 5.26 dB at ss_hot against the C-only 3.49 and
       4.52 dB, gain 0.9 to 1.5 dB lower and M1's density 4 to 4.5 points higher, all outside the
       plan's tolerances; s2 stays over its 0.5 ohm budget by its source contacts. Open
       (``signoff/pending``, review_D2; design notes, "The RC record still misses its tolerances").
     - ``make rc-record`` ("RC extraction of the drawn core against the C-only run", commit
       8c15c3c); ``tests/test_layout_stress.py`` (the benches take the layout's estimates);
       ``tests/test_path_resistance.py``; rows noise_figure and noise_figure_mismatch in CI.
   * - D3
     - At ff, 1.62 V, 85 C with resistors low the calibrated gain misses 1 dB.
     - serious
     - Open. With Lpk at 3.6 nH it misses with resistors high as well: -1.146 dB (low) and
       -1.046 dB (high) in "Crossings" at commit 24306ab. A whole-circuit calibration at ff, 1.98 V,
       85 C misses too, with resistors high and typical; no record holds that point yet.
     - "Crossings"; ``signoff/pending``.
   * - D4
     - The rf bench decides each bit with an ideal comparison at an operating point, so the
       StrongARM never reaches the RF rows.
     - serious
     - Open. Since the strobe waits for vb2 (below, D9), the calibration bench lands every nominal
       corner on the rf bench's code; mismatch samples differ by a code in some seeds.
     - "Mismatch of the calibration"; ``signoff/pending`` (review_D4).
   * - D5
     - CI cost 536 CPU-minutes and 79 minutes on 8 cores; a calibration run evaluated about 1,300
       BSIM4 instances.
     - serious
     - Mended. The benches simulate Magic's extraction with its parallel fingers merged into groups
       of one kit finger (705 fingers into 30 instances); the replica and the DAC are such groups
       (458 and 102 instances into about 16 and 38); the calibration deck runs on one thread. The
       runs of the CI run of commit 043179e, run again on one idle thread of the same machine, take
       21.4 to 24.4 s (calibration) and 6.8 to 9.4 s (rf) at the five corners, and that CI run took
       48.3 CPU-minutes (README, "CI cost", with the earlier machine's figures). The profile kept the settling, the bursts and the saved vectors (Design notes,
       "Cost of the simulation").
     - ``make merged``; ``tests/test_merge_fingers.py``; LVS and extraction of the merged netlist in
       ``signoff/heron_core.toml``; ``.ci/run`` timed on a clean clone (README, "CI cost").
   * - D6
     - ``signoff/pending`` omitted open items; a dead search read settle 0; the model bench's fit,
       spot, code reading and two-tone pick had no tests; the crossings record called itself
       schematic; records named no run.
     - moderate
     - Mended. ``signoff/pending`` holds the open review items and every miss of "Crossings" and
       "Mismatch of the calibration"; a search whose code never moves after enable is an error;
       ``zopt`` fails without PDK_ROOT; the crossings record states the core from its runs'
       netlists; every record in ``doc/`` names the commit of its runs.
     - ``tests/test_calibration_post.py``, ``tests/test_model_bench.py``,
       ``tests/test_bias_loop_bench.py``,
       ``tests/test_flow.py``, ``tests/test_crossings.py``, ``tests/test_mismatch.py``; the records of
       ``make code-sweep``, ``make crossings``, ``make mismatch`` and ``make model-records``.
   * - D7
     - Comments and documents that the counts contradict (M1 "6.3 mA" against 5.3 mA at code 11,
       the probe's load, the stage-1 bench's bias, the replica called common centroid).
     - moderate
     - Open, save the replica's description (case R4 above). Zopt at the real current and the
       stage-1 bench biased as the core are not done.
     - ``signoff/pending`` (review_D7).
   * - D8
     - Style: bare-label comments too few, design history in netlists; design notes as a log; a
       README that repeated the datasheet.
     - minor
     - Mended in the files that this round touched: the replica, DAC and merge scripts and the rf
       bench carry labels; the design notes open with the current design and its device table, with
       the history under its own heading; the README keeps the IP, diagram, results and use, and
       the logic and flow have their own document.
     - No run: style is not checked in CI, and the files named were rewritten to it; the
       rest of the tree was not gone through.
   * - D9
     - The calibration's mismatch spread is a split at the 7-to-8 carry, and CI's eight samples
       pass by their draw.
     - serious
     - In part. The step at the carry was the strobe: it came 50 ns after each trial code while the
       stage-copy loop that sets vb2 still rang, and on the merged netlists' draws it sent sample 2
       at ss_hot to code 7 (-2.40 dB). The strobe now waits 125 ns for bits 4 to 2 and 75 ns for
       bits 1 and 0. Settled, the search shows the replica's residual over the corners and a spread
       about their means: samples reached +1.45 dB (5 of 32 over 1 dB, commit 24306ab), and with
       the layout's stress in the netlists -1.31 dB at ss_hot (2 of 32 over 1 dB, commit 074a639):
       row cal_gain_error_mismatch is missed on CI's draws.
     - ``rtl/heron_cal_tb.sv`` (strobe timing); "Mismatch of the calibration"; ``signoff/pending``.
   * - D10
     - NF at ss_hot follows the calibrated code, and samples at code 9 reach 5 dB.
     - serious
     - Mended. With Lpk at 3.6 nH instead of 3 nH, stage 2's load rises toward the top of the band, and
       sample 2 at ss_hot (code 9) reads 4.923 dB against 5.034 dB at commit 4377367; over CI's 32
       samples NF is at most 4.923 dB (commit 24306ab). Design notes, history, "Noise figure over
       5 dB on a sample at code 9, merged netlists". With the redrawn paths and Lg at 3.0 nH, CI's
       samples at ss_hot read at most 4.772 dB at code 9 (commit 074a639); NF still follows the code.
     - "Mismatch of the calibration"; row noise_figure_mismatch in CI.

Review of the revised plan (stress, CPU, band modes)
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - 2 ohm of gate path and 1 ohm of source path cost 0.10 to 0.13 dB of NF at tt, and CI would
       not see them.
     - serious
     - In part, with D2. Budgets of 1.5 ohm for g1 and 0.5 ohm for s1 and s2; the layout script's
       estimates of g1 and s1 (1.39 and 0.26 ohm) stand in series with the core's ports in every
       bench that holds ``heron_lna``. Together they cost about 0.18 dB of NF at tt and ss_hot
       (rf bench with and without them, design notes, "Stress and resistance of the drawn core").
       The RC extraction counts g1 at 2.73 ohm and misses the C-only NF by more, open with D2.
     - Rows noise_figure, noise_figure_mismatch and s11 in CI; ``make rc-record``.
   * - E2
     - The CPU budget does not close by trimming the replica alone; the rf deck strobes two copies;
       a latch's state from an operating point is arbitrary.
     - serious
     - The merge of the core is done with D5. The single strobed copy and the decision transient
       in the rf bench are open with D4.
     - ``.ci/run`` timed (README, "CI cost"); ``signoff/pending`` (review_D4).
   * - E3
     - With Lg in the path the best 2.4 GHz band match gives about 2.6 dB at tt.
     - serious
     - The band modes belong to the next release; not built.
     - ``signoff/pending`` (review_E3).
   * - E4
     - A diode stack for a cascode bias needs 1.53 V at ss_cold.
     - moderate
     - Withdrawn with the cascode bias itself (D3).
     - None needed.
   * - E5
     - Island counts that share only 4, and 7-finger replica groups against a 36-finger M3, give
       14 to 21 % less current at equal Vgs.
     - serious
     - Mended with D1: one island count, 12, for M1, M3, the copies and the replica halves, and
       stress in the netlists that the benches simulate.
     - Rows m1_density and m3_density at five corners in CI; ``tests/test_layout_stress.py``.
