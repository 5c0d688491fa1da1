Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. They worked concrete cases by hand from the kit's model files and reported only faults they
could show. A second round on the same plan added cases S1 to S4. The table keeps each case, its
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
     - Calibration bench at every corner (rows cal_gain_error and cal_gain_error_mismatch). The
       sweep of the 1.6 GHz gain against code at each corner is not yet run.
   * - R2
     - A pfet StrongARM resets its outputs low, a NAND SR latch then reads 1 in every reset phase,
       and the code runs to 31.
     - serious
     - nfet StrongARM with outputs reset high into a NAND SR latch. The SAR keeps or clears each
       bit on the held decision.
     - Comparator bench at every corner (row comparator_hold: a 2 mV decision held through three
       reset phases, both polarities). The logic bench's comparator model is not built yet.
   * - R3
     - rf_out DC-coupled from stage 2 follows the supply: 0.27 V at ss_cold and 1.62 V, where the
       sink leaves saturation.
     - serious
     - Follower AC-coupled through MIM, gate biased from a ground-referenced Vgs replica.
     - rf bench prints rf_out DC and the follower current of both copies at every corner. The
       operating point from a transient at the crossings and the sink's Vds - Vdsat are not yet run.
   * - R4
     - A replica of 8 um by 0.15 um has 5 % current mismatch, so the worst of 32 samples moves the
       gain by 0.9 dB.
     - serious
     - Replica halves of at least 20 um2 each, in common centroid.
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
     - rf bench NF at every corner (row noise_figure, still over the limit at ss_hot). A one-off
       breakdown at ss_hot and 2.5 GHz (per-device .noise contributions, schematic, with M1 at
       4.5 mA) gave M1 28 %, M3 21 %, R1 12 %, M2 10 % and Lg 8 %. The rf bench does not print the
       contributions yet.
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
       The sweep at code - 1, code and code + 1 is not yet run.
   * - R11
     - A continuous tone makes each calibration run 70 to 140 s.
     - moderate
     - Tone on only in two 30 ns bursts.
     - CPU time of one tt run recorded in the README.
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
       1.87 times the typical current.
     - Corner tt_hot_reslow (tt, 1.8 V, 85 C, resistors and capacitors low) in the project's
       configuration, so every row without its own corner list runs there. The search lands at
       code 20 there.
   * - S2
     - Stage 2 is mostly inductive at 1.6 GHz, so holding gm R does not hold its gain over the
       resistor corners (0.9 dB low with resistors 15 % high).
     - serious
     - Not built. The suggested threshold term (an iref times kit-resistor part in the
       comparator's reference) is listed as open.
     - Rows cal_gain_error and cal_gain_error_mismatch, which still fail at ff_cold (listed in
       ``signoff/pending``).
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
       budgeted on its own (1.8 mA in the tail at typical).
     - Row power, measured after the search in the calibration bench.
