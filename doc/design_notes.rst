Design notes
============

The noise match of the input comes first. Every later entry is a failure met while building the
first cut, with its cause and the fix. Figures come from schematic simulation unless an entry says
otherwise.

Noise match of the input
------------------------

``python3 design/zopt.py`` (``make zopt``) extracts Fmin, Rn, Gn and Zopt of M1, with Ls, the
cascode, the coil beside R1 and the stage-2 load, from .noise runs at nine source impedances a frequency, and compares
Zopt with the source impedance that ``input_network`` presents to the gate. The remaining distance
costs the following noise figure over NFmin (schematic at tt, 27 C, M1 at 6.3 mA and Ls of 1.0 nH,
from ``doc/zopt_table.csv``):

.. list-table::
   :header-rows: 1

   * - Frequency
     - NFmin
     - Zopt
     - Zs of the network
     - Penalty
   * - 0.8 GHz
     - 0.52 dB
     - 68 + j133 ohm
     - 44 + j55 ohm
     - 0.46 dB
   * - 1.6 GHz
     - 0.88 dB
     - 34 + j71 ohm
     - 61 + j45 ohm
     - 0.22 dB
   * - 2.5 GHz
     - 1.52 dB
     - 28 + j46 ohm
     - 59 + j66 ohm
     - 0.41 dB

The network trades part of the noise match at 0.8 GHz for S11, which the same input must hold under
-7 dB across the band.

Input network and stage 1
-------------------------

S11 of -2.5 dB across the band
   Cause: with M1 at 480 um and Ls at 0.6 nH the product gm Ls was too small to match 0.8 to
   2.5 GHz within the Bode-Fano limit. Fix: M1 doubled to 960 um (4.5 mA, 4.7 uA/um) and Ls raised
   to 0.9 nH. This costs stage-1 gain at the top of the band, which stage 2 now makes up.

Gain slow to settle after a code change
   Cause: the 40 kohm gate-bias resistor of M1 and the 11.1 pF coupling capacitor of the input
   network form a 0.44 us time constant, so the gain after calibration kept moving for 2 us.
   Fix: 10 kohm (0.11 us). The noise penalty was checked with the Zopt extraction (NFmin at 0.8 GHz
   rose from 0.46 to 0.58 dB, and by 0.03 dB at 2.5 GHz, with M1 at 4.5 mA and Ls of 0.9 nH).

Noise figure and S11 missed at ss_hot once the loop worked
   Cause: with the replica balancing properly, the search sets a lower current at ss_hot (code 9
   or 10), because high resistors ask for less gm. At 4.5 mA in M1 the rf bench gave NF 5.26 dB and
   S11 -6.4 dB there. A noise breakdown at 2.5 GHz (per-device .noise contributions at ss_hot) put
   M1 at 28 %, M3 at 21 %, R1 at 12 %, M2 at 10 % and Lg at 8 %. Fix, in part: M1's share of the
   bias raised to 87.5 I_B (6.3 mA at typical) and stage 2 cut to 16.8 I_B (1.2 mA), which keeps
   the power under 18 mW, and Ls raised from 0.9 to 1.0 nH, which brings S11 at ss_hot to -7.2 dB.
   The noise figure at ss_hot stays over the limit. Attempts, each an rf bench run at tt, ss_hot
   and ss_cold: the bias shift (5.26 to 5.10 dB at Ls 0.9 nH), Ls of 1.0 and 1.1 nH (5.37 and
   5.53 dB, S11 -7.2 and -7.3 dB), M2 of 160 um (5.52 dB) and 360 um (5.35 dB, S11 -6.97 dB).
   R1 cannot grow, because at 1.62 V its drop already uses the cascode's headroom.

Stage 2, follower and bias mirrors
----------------------------------

Gain 10.6 dB at 0.8 GHz
   Cause: R2 of 13 ohm made stage 2 almost purely inductive, so it tilted the response by 8 dB
   while stage 1 falls by only 6 dB across the band. Fix: R2 of 32 ohm (four strips) and Lpk of
   5 nH, which resonates with the follower input near the top of the band. The rf bench at tt then
   gives 18.9 to 19.7 dB.

R2 twice its intended value
   Cause: a res_high_po strip of 5.73 um by 1 um measures 129 ohm, mostly contact resistance.
   Fix: strips in parallel, sized by simulation rather than by sheet resistance.

``ib`` too low for the DAC cascodes
   Cause: pfet_01v8 needs about 1.0 to 1.3 V of Vsg at ss_cold, so a plain pfet diode puts ``ib`` near
   0.6 V at 1.62 V. Fix: the diode is closed through an nfet source follower, which lifts ``ib`` to
   1.13 V at ss_cold. This adds a local feedback loop with a 5 pF dominant pole, which still needs
   its own stability check.

Follower current 15 % low
   Cause: DIBL in an L = 0.15 um sink mirror. Fix: L = 0.25 um for the sink and its diode (26:1).

Follower noise from its bias
   Cause: the sink gate carried the mirror and diode noise, 300 ohm input-referred. Fix: a 20 kohm
   and 2 pF filter at the sink gate.

Bias DAC, replica and comparator
--------------------------------

DNL of 0.2 LSB at the process corners
   Cause: the kit's ss and ff corners scale a multi-finger device by its total width, so nf = 16
   did not give 16 units. Fix: every DAC unit is a repeated instance, typed out by
   ``cells/bias_dac.py``.

Comparator repeating its last decision
   Cause: the NAND latch loaded the two StrongARM outputs differently depending on its state, so
   inputs under about 5 mV gave the previous answer. Fix: two equal inverters on each side between
   the latch and the NAND gates.

Replica with no balance at the slow corners
   Cause: pfet_01v8 needs about 1.15 V of Vsg at ss_cold even at L = 1 um, so pfet diode loads
   leave only 0.45 V at 1.62 V for a replica half and its tail together. The first cut put the
   gates near 1.0 V, drove the halves into triode and never balanced at ss_hot or ss_cold, so the
   search ran to code 31. Fix: wide L = 1 loads at 1 uA/um, the gates moved down to 22/29 of vref
   (about 0.88 V) to split the headroom between a half and a wider tail, and inn at 0.80 V, the
   lowest the nfet comparator allows. The balance now falls at codes 5 (ss_cold) to 20
   (tt_hot_reslow) with gm R_S of a half within 1.5 % over the five corners.

Series switch on irep stuck off
   Cause: with the irep diode near 0.8 V, an nfet pass switch with its gate at 1.62 V barely
   conducts at ss_cold (body effect), and irep rose to several volts. Fix: one source switch under
   each diode and tail unit, driven by cal_on.

Search one LSB short
   Cause: the search keeps a bit while the replica's gm is below target, so a replica running half
   an LSB above the stages makes the final code floor(x - 0.5) instead of the nearest code to x.
   The tt run gave code 10 where the balance asked for 11.3. Fix: bias_mirror takes 4 I_half out
   of irep instead of adding it, so the replica runs half an LSB below the stages and the search
   rounds. Both the rf bench's search and the transistor loop now give code 11 at tt.

Bias copies and replica, second cut
-----------------------------------

The entries below come from the rework of ``bias_mirror``, ``cal_replica`` and ``bias_dac`` after the
first-cut review. Runs were made on the schematic with stage 2 as planned (M3 of 36 fingers of
5 um, M4 of 18, R2 of four unit strips in parallel) in a scratch copy of the core, since the stage
files were changing at the same time.

Stage currents that did not follow their copies
   Cause: the M1 diode had 3.75 um fingers and sat at 0.72 V of Vds against M1's 0.84 to 0.96 V,
   and two pfet mirrors set their ratio by finger width, so M1 drew 1.03 (tt) to 1.82 (ff_cold)
   times its intended share. Fix: each copy is a scaled stage in the target's own finger (M1 copy
   4 fingers of 5 um under a 1-finger cascode, M3 copy 4 fingers under 3), fed by 15 pfet units of
   the I_B bank, whose gate a local loop drives until the copy takes exactly the pfet current. The
   cascode drain sits at 0.76 vdd, so each input copy is within 37 mV of its target's Vds at the
   five corners, and M1's density is within 1.1 % of M3's (operating point at the searched code).

M1 copy 3.6 % weaker than M1 at the same gate voltage
   Cause: the Ls model carries 0.5 ohm of series resistance, so M1's source sits 3 mV above vss.
   Fix: seven unit strips in parallel under the M1 copy, 48 times that resistance.

Calibrated gain 2.3 dB high at ff_cold with the copies fixed
   Cause: the replica halves sat at 0.23 to 0.51 V of Vds under pfet diode loads while M3 sits at
   0.71 to 1.13 V. At equal density gm/I of M3 over the replica's was 0.954 at tt, 0.939 at
   ss_cold and 1.059 at ff_cold, so the loop held the wrong device. Fix: the replica halves now
   take their gates from stage 2's bias node (vb2 plus and minus half of a 74 mV step), with their
   sources at vss and a cascode over each (gate on cal_on) into loads of the unit strip. The
   balance holds I2 - I1 = I_t, that is gm R_d = I_t/I_v, where R_d is eight unit strips and
   I_t/I_v a count of mirror units. The replica's gm per um over M3's is now 0.948 to 0.974 over
   the five corners and 0.943 to 0.968 over the crossings, and gm3 R2 at the calibrated code is
   within 4 % of tt everywhere (schematic, operating point and .ac at the searched code).

Search stuck at code 31 at ss_cold with the new replica
   Cause: the loop amplifier of the M3 copy folds through a pfet diode, which needs 1.2 V of Vsg at
   ss_cold, so the fold node fell to 0.41 V, level with the pair's tail, and the driver could not
   raise vb2 past 0.8 mA of M3. Fix: a long pair (2/1 um) whose larger Vgs keeps the tail below the
   fold node, and an output pfet eight times the fold diode, so the fold runs at a few uA.

M3 copy loop unstable with the replica on vb2
   Cause: the replica gates add about 0.5 pF to vb2, and the stronger driver raised the loop's
   crossover to 83 MHz (11 degrees at tt, -14 degrees at ff_cold). Fix: a gate diode in M1's finger
   at vb2 (low impedance, second pole above 100 MHz) and 20 pF at the copy's drain. Phase margin
   is now 69 to 83 degrees at the five corners with the replica on.

Replica gate step shifted from vb2 at ss_cold
   Cause: the pfet that sources I_v into g2 ran out of Vsd at ss_cold and gave 16 % less than the
   sink, and the difference flowed out of vb2. Fix: 8/1 um pfet units at lower density.

Replica gm read 7 % low at the fast, hot, 1.62 V crossings
   Cause: half 2 carries two to three times half 1's current, so with equal cascodes its Vds was
   70 mV lower and DIBL took part of its current. Fix: half 2's cascode has three times the
   fingers of half 1's. Both halves are now within 27 mV of M3's Vds at tt.

Codes too close to the bottom of the range
   Cause: with a fixed cell of 12 units the corners and crossings needed 4 to 31 (ff at 85 C,
   1.62 V, res low railed at 31). Fix: a fixed cell of 8 units and 15 pfet units into each copy.
   The searched codes are now 8 (ss_cold, ff_cold, tt at 1.98 V and -40 C) to 21 (ff at 85 C,
   1.62 V, res low), at least 8 codes inside the range (operating-point search).

Comparator offset of most of a code
   Cause: the replica now gives 12 mV a code at the comparator, and the StrongARM's 0.6 um2 input
   pair and 0.3 um2 latch gave several mV of offset; with mismatch, 18 of 24 samples did not switch
   with 5 mV in. Enlarging the pair then moved the trip point by 3 mV on its own, because inp
   carried the drains of the 62 I_t units and inn did not. Fix: an input pair of 32/0.3 um and a
   latch at L 0.3 um, off dummies of the I_t units on inn and of the cascode fingers on inp, and
   1 pF kickback capacitors. The trip point is now within 0.085 LSB at five corners, and its spread
   over 24 mismatch samples at tt is 0.28 LSB sigma (comparator bench).

Stage 1 gain follows R1, not gm R
   The calibrated gain still moves by -0.74 dB at tt_hot_reslow and +0.16 dB at ss_hot against tt,
   although gm3 R2 is held within 4 %. Stage 1's gain at 1.6 GHz moves with R1 (10.5 dB at the
   low-resistor corners, 11.3 dB at tt, 12.0 dB at ss_hot, .ac at the calibrated code), since Ls
   degeneration makes it follow R1 over Ls. This belongs to stage 1's load and is not closed here.

Calibrated gain at the five corners
   The calibration bench on the same core (heron_cal in d_cosim, no mismatch) gives the following
   gain at 1.6 GHz after the search. The errors are against the tt run.

   =============  ====  =========  ==========  ========  ==========
   corner         code  gain (dB)  error (dB)  settle    power (mW)
   =============  ====  =========  ==========  ========  ==========
   tt             12    15.62      0.00        11        15.10
   ss_hot         12    15.79      +0.16       11        13.49
   ss_cold        7     15.40      -0.22       9         10.35
   ff_cold        8     15.52      -0.11       11        14.01
   tt_hot_reslow  18    14.88      -0.74       11        18.82
   =============  ====  =========  ==========  ========  ==========

Calibration residual and mismatch, third cut
--------------------------------------------

The runs below are on the schematic after the coil beside R1 and the drawn core were merged. The
errors are against the tt run of the same netlist.

Calibrated gain 0.8 dB high at ss_hot and 0.3 dB low at tt_hot_reslow
   The calibration bench (``signoff sim signoff/heron.toml calibration --samples 0``, five corners)
   gave 17.46 dB at tt (code 11) and errors of +0.81 (ss_hot, code 12), +0.45 (ss_cold, 7), +0.46
   (ff_cold, 8) and -0.30 dB (tt_hot_reslow, 18). The code sweep on that netlist (``make
   code-sweep``, gain against code from .ac) shows the cause. One code moves the gain by 0.5 to 0.65 dB at codes 7 to 12, so
   rounding alone spans plus or minus 0.3 dB, and the tt gain is reached at codes 10.4 (ss_hot), 6.4
   (ss_cold), 7.4 (ff_cold) and 18.8 (tt_hot_reslow). The replica thus lands 0.6 code high at three
   corners and 0.8 code low at tt_hot_reslow, and the transient search with the comparator takes one
   code more than the operating-point search at ss_hot (12 against 11). The split between ff_cold and
   tt_hot_reslow, which share the low resistor corner, is 0.6 dB and comes with temperature, so no
   trade of the two coils can remove it.

   Coil trades, rf bench on the schematic (``signoff sim signoff/heron.toml rf``, five corners, the
   codes found were 11, 11, 7, 8 and 18 in every run). The errors are the 1.6 GHz gain against tt.

   .. list-table::
      :header-rows: 1

      * - Coil beside R1
        - Lpk
        - ss_hot
        - ss_cold
        - ff_cold
        - tt_hot_reslow
        - Worst flatness
        - Worst NF
        - Least gain
      * - 5 nH
        - 3 nH
        - +0.28 dB
        - +0.36 dB
        - +0.33 dB
        - -0.26 dB
        - 1.84 dB
        - 4.52 dB
        - 16.08 dB
      * - 5 nH
        - 4 nH
        - +0.15 dB
        - +0.26 dB
        - +0.49 dB
        - -0.13 dB
        - 3.20 dB
        - 4.40 dB
        - 16.48 dB
      * - 6 nH
        - 3 nH
        - +0.19 dB
        - +0.29 dB
        - +0.43 dB
        - -0.16 dB
        - 2.79 dB
        - 4.39 dB
        - 16.43 dB
      * - 6 nH
        - 2 nH
        - +0.32 dB
        - +0.39 dB
        - +0.25 dB
        - -0.30 dB
        - 1.83 dB
        - 4.44 dB
        - 16.09 dB
      * - 7 nH
        - 2 nH
        - +0.23 dB
        - +0.33 dB
        - +0.35 dB
        - -0.21 dB
        - 2.16 dB
        - 4.37 dB
        - 16.46 dB
      * - 4 nH
        - 3 nH
        - +0.38 dB
        - +0.42 dB
        - +0.21 dB
        - -0.36 dB
        - 2.37 dB
        - 4.78 dB
        - 15.57 dB
      * - 5 nH
        - 2.5 nH
        - +0.35 dB
        - +0.40 dB
        - +0.24 dB
        - -0.33 dB
        - 2.07 dB
        - 4.59 dB
        - 15.91 dB

   A larger coil on either stage lowers the resistor term but tilts the band, and the best worst
   error (0.35 dB at 7 nH and 2 nH) costs 0.3 dB of flatness. We kept 5 nH and 3 nH. The residual
   is held by the DAC's step at low codes and by the replica's code at the hot corners, both
   outside the coils: a smaller fixed DAC cell that moves the codes up, or a finer step, would cut
   the rounding, and the ss_hot search needs its own look at the comparator's decision there.

Stage copies of 3 um2 gave 4.3 and 3.5 % sigma
   Cause: each copy was four fingers of 5 um under 15 pfet units, so the M1 and M3 copies set 5.0 %
   sigma of M1's density over M3's. Fix: every count of each copy four times larger (input copies of
   16 fingers, cascodes of 4 and 8, 28 source strips under the M1 copy and 60 pfet units), at the
   same density and Vds. The nominal tt run draws 15.64 mW instead of 14.49 mW (calibration bench,
   code 11 in both), and tt_hot_reslow 20.36 mW instead of 18.78 mW. Over 24 samples at tt the
   density of M1 over M3 now spreads 2.86 % (rf bench with mismatch), which moves the gain by
   0.07 dB.

Copy loops at 16 degrees of phase margin with the larger copies
   Cause: four times the copy's transconductance at the same drain capacitor raised the crossover of
   the M3 copy's loop from 12.5 to 32 MHz at ff_cold, code 0 (phase margin 61 to 16 degrees), and
   the M1 copy's from 17 to 53 MHz at code 16 (75 to 37 degrees). Fix: four capacitors at each
   copy's drain, 16 pF and 80 pF in all, which restores the crossovers. The bias_loop bench now gives at least 55.4
   degrees on the M3 copy (ff_cold, code 0) and 65.7 degrees on the M1 copy over the five corners.

Replica balance that moved M3's density by 5 %
   Cause: the gain follows M1's and M3's densities (a fit over 24 samples gives 2.45 and 7.0 dB a
   unit of ln density, with 0.064 dB left over), and the density that the search leaves on M3 spread
   5.1 % with the pair doubled but I_v still of 4 units. The balance holds gm R_d = I_t/I_v, so
   the 4 units of I_v enter gm as directly as the pair's offset does. Attempts, each an rf bench
   run at tt with 24 samples (operating-point search, no comparator), were:

   =====================================================  ==========  ===========
   replica                                                M3 density  gain sigma
   =====================================================  ==========  ===========
   pair doubled (8 devices a half, 124 I_t units)         5.14 %      0.499 dB
   and I_v of 8 units over 2 strips a side                3.86 %      0.370 dB
   and I_v of 16 units over 1 strip a side                3.72 %      0.370 dB
   =====================================================  ==========  ===========

   Fix: the pair doubled with one load strip a side, 124 I_t units and I_v of 8 units over two
   strips a side, which keeps the 74 mV step and the ratio. By count the replica draws about 3 mA
   more, during the search only. The third row gained nothing over the second, so the string keeps two
   strips a side. Each row is a new netlist and so a new draw of the parts.

Calibrated gain at the five corners, third cut
   The calibration bench with the copies and replica above (``signoff sim signoff/heron.toml
   calibration --samples 0``, coils of 5 nH and 3 nH) gives the following. The errors are against
   the tt run; the residual target of 0.3 dB is still missed at ss_hot, ss_cold and ff_cold, for the
   causes given in the first entry of this section.

   =============  ====  =========  ==========  ==========
   corner         code  gain (dB)  error (dB)  power (mW)
   =============  ====  =========  ==========  ==========
   tt             11    17.46      0.00        15.64
   ss_hot         12    18.20      +0.74       14.48
   ss_cold        7     17.81      +0.35       11.04
   ff_cold        8     18.01      +0.55       15.17
   tt_hot_reslow  18    17.16      -0.30       20.36
   =============  ====  =========  ==========  ==========

   The rf bench on the same netlist (five corners) keeps a noise figure of at most 4.53 dB (ss_hot),
   S11 of at most -7.84 dB, 16.07 dB of least gain, K of at least 1222, abs(Delta) under 0.56 and
   flatness of 0.78 dB at tt and 1.83 dB at worst (ff_cold). Its operating-point search now takes
   code 8 at ss_cold, one more than the calibration bench, which puts its 1.6 GHz gain 0.84 dB above
   tt there: ss_cold sits on the edge between two codes.

Extracted core at the corners and crossings
-------------------------------------------

The entries below come from runs on the extracted core (``signoff sim signoff/heron.toml``, the core
as ``make layout`` draws it, C-only extraction) after the third cut of the copies was drawn.

Calibrated gain 1.26 dB high at ff_cold
   The calibration bench (``--corner ss_hot,ss_cold,ff_cold,tt_hot_reslow --samples 0``) landed at
   code 9 at ff_cold, where the code sweep on the extracted core (``make code-sweep``) puts the
   typical gain at code 6.9. The schematic of the same netlist landed at code 8 (+0.55 dB).

   Cause: the kit's ff and ss models give a device's fingers a current that depends on how many
   fingers the instance has. At the same bias and 5 um fingers, one finger written alone carries
   5.2 % more current than a finger of a seven-finger instance at ff_cold, and 6.1 % less at
   ss_cold; at tt the two agree (a scratch deck of single nfets through ``signoff sim``, nf of 1, 2,
   4, 7, 8, 16 and 36). Magic extracts every finger of the drawn core as an instance of its own,
   while the replica, which stays schematic, was written in seven-finger instances. On the extracted
   core the replica therefore stood about 5 % weaker than M3 and its copy at ff_cold, and the
   search ended a code high. On the schematic, where M3 (36 fingers), its copy (16) and the
   replica (7) all have many fingers, the effect is under 1 %.

   Fix: ``cells/cal_replica.py`` now writes every 5 um finger of the halves, their cascodes and the
   cascode dummies as an instance of its own, each with a seventh of the seven-finger junctions, so
   the replica follows the models the way the extracted stages do. ``benches/replica_balance.sp``
   sums the halves over their 56 fingers each. The calibration bench on the extracted core
   (``--samples 0``, one corner a run) now gives:

   =============  ====  ==========  ===============
   corner         code  error (dB)  before the fix
   =============  ====  ==========  ===============
   tt             11    0.00        0.00 (code 11)
   ss_hot         12    +0.49       -0.46 (code 10)
   ss_cold        7     +0.18       +0.18 (code 7)
   ff_cold        8     +0.75       +1.26 (code 9)
   tt_hot_reslow  18    -0.07       -0.07 (code 18)
   =============  ====  ==========  ===============

   The row cal_gain_error is met at the five corners. The residual at ff_cold is the PVT residual
   of the third cut (the balance lands near code 8.4 where the typical gain needs 6.9), and the
   replica's density at vb2 against M3's (row m3_density) still reads -8.9 % at ff_cold, which is
   the square-root interpolation between the halves rather than the halves themselves.

Row m3_density read 6 to 10 % low from the interpolation
   The row compared M3's density with the replica's at vb2, taken between the two halves on the
   square root of the current. The CI run of 16a5b5b gave -6.3 % (tt_hot_reslow) to -10.2 %
   (ff_cold). Cause: the halves sit 37 mV either side of vb2, half 1 near 2 uA/um and half 2 near
   9 uA/um at ff_cold, in moderate inversion, where the current is closer to an exponential of the
   gate voltage than to a square, so the square-root line between them reads high at vb2. The
   figure measured the interpolation, not M3. Fix: the rf bench holds seven single 5 um fingers,
   written as the replica writes them, with gates on vb2, sources at vss and drains at the halves'
   mean Vds through an ideal source, which carries their current and leaves the amplifier loaded
   only by their gate on vb2. The row now reads their density; the interpolation is still printed
   (``m3_interpolated_error_pct``).

Replica halves 21 mV over M3's Vds
   With the fingers above, the rf bench on the extracted core (``signoff sim signoff/heron.toml rf
   --corner C``, one corner a run) still put M3 under the replica: -1.53 % at ff_cold, -2.49 % at
   tt and -2.84 % at tt_hot_reslow (the interpolation read -10.22, -7.55 and -6.28 % in the same
   runs). Cause: the halves' cascodes (14 and 42 fingers) ran at about half of M4's density over
   M3, so the halves sat 21 mV (tt) to 27 mV (tt_hot_reslow) over M3's Vds, and at L 0.15 um that
   is worth about 0.7 % of current for each 10 mV; the 0.5 ohm of Ls2 takes another 0.5 %. Fix: 10
   and 30 cascode fingers (and 20 off dummies on inp), after an attempt with 7 and 21, which put the
   halves 26 mV under M3 and the row at +0.81 % at tt. The rf bench at tt:

   ==================  =======  ===========  ============  ==============  ====
   cascode fingers     M3 Vds   halves' Vds  M3 (uA/um)    row m3_density  code
   ==================  =======  ===========  ============  ==============  ====
   14 and 42           0.882 V  0.903 V      5.267         -2.49 %         11
   7 and 21            0.878 V  0.852 V      5.526         +0.81 %         12
   10 and 30           0.882 V  0.882 V      5.267         -1.01 %         11
   ==================  =======  ===========  ============  ==============  ====

   The calibration bench at tt (``--samples 0``) lands at code 11 and 16.687 dB again, so the typical
   gain constant stands. With 7 and 21 it had landed at code 12 (17.148 dB), ff_cold at code 8 and
   tt_hot_reslow at code 19. The gain at a code does not depend on the replica, so with 10 and 30
   the nominal errors can only move by the codes that the other corners land on; they are in the
   CI run.

   The CI run of b11f8ac (``.ci/run`` on a clean clone, extracted core) then gave row m3_density
   -0.12 % (ff_cold) to -1.49 % (ss_cold), nominal calibration errors of -0.16 dB (tt_hot_reslow,
   code 18) to +0.54 dB (ff_cold, code 8), and row cal_gain_error_mismatch met at all 32 samples,
   -0.69 to +1.00 dB (ss_cold sample 1 at +0.998 dB). 22 of the 32 samples give the same figure
   within 2 mdB in both CI runs, and ss_hot samples 2 and 3, which had landed two to three
   codes low, moved from -1.74 and -2.81 dB to -0.58 and -0.67 dB. Why those two samples moved so
   much was not isolated; the cascodes and their dummies are new instances and so new draws.

Noise figure over 5 dB on mismatch samples at ss_hot
   The rf bench with 8 samples at ss_hot (``signoff sim signoff/heron.toml rf --corner ss_hot``,
   extracted core) gave 4.72 to 5.09 dB, 4.96 dB without mismatch. The extracted core adds about
   0.3 dB at ss_hot over the schematic (wiring on g1, s1 and mid). The spread follows the code that
   each sample's search finds (9 to 13 at ss_hot), and each code lower costs about 0.14 dB.

   The noise shares at 2.5 GHz and ss_hot put the follower at 13.5 % of the output noise, half of
   it from the sink M6, whose noise current meets only 1/gm5 at rf_out. Attempts, each the same
   bench with 8 samples at ss_hot:

   ==============================================  =========  ==================  ==============
   change                                          nominal    samples             over 5 dB
   ==============================================  =========  ==================  ==============
   none (replica in seven-finger instances)        4.96 dB    4.72 to 5.09 dB     2 of 8
   replica written finger by finger                4.81 dB    4.53 to 5.06 dB     1 of 8
   and sink M6 and its diode at L 0.5 um, W 2 um   4.72 dB    4.62 to 5.07 dB     2 of 8
   ==============================================  =========  ==================  ==============

   The longer sink halves gm6 at the same 1.5 mA (12.3 to 6.3 mS at ss_hot in a scratch deck of
   the sink alone) and lowers the noise figure by 0.09 dB at ss_hot and 0.07 dB at tt (3.52 dB),
   with rf_out at 0.52 V at tt. Its Vdsat rises to 0.33 V at ss_hot, still under rf_out. Each row
   is a new netlist and so a new draw of the parts, and the highest sample stays at code 9 or 10.
   What is left is the spread of the calibrated code, that is the replica's mismatch, so the row
   stays pending with the figure of the last run.

   With the replica cascodes at 10 and 30 fingers the CI run of b11f8ac gave 4.64 to 5.0034 dB, one
   of 8 over (sample 3, code 10), with the highest noise at 2.5 GHz, where the follower still
   carries 13.4 % of the added noise. Fix: the sink M6 at 30 fingers instead of 26 (1.73 mA
   instead of 1.5 mA). The sink's noise current meets 1/gm5 at rf_out, and with gm5 and gm6 both
   following the current its noise power there falls as 1/I. The same rf bench at ss_hot now gives
   4.75 dB nominal and 4.62 to 4.97 dB over the 8 samples (``signoff sim signoff/heron.toml rf
   --corner ss_hot``), with rf_out at 0.553 V against 0.562 V and the supply current 0.22 mA higher.

Crossings
   ``make crossings`` runs each block's shortest bench at five crossings (``doc/crossings.md``).
   Two findings are open. The calibrated gain misses 1 dB at ff, 1.62 V and 85 C (-1.14 dB with
   resistors high, -1.03 dB with resistors low). The cause is not isolated yet; the stage1 bench shows M2 with only 0.15 V over
   Vdsat there, while M1's density stays within 1 % of M3's. rf_out sits at 0.41 V at ss, 1.62 V,
   -40 C with resistors low, under the 0.45 V that the mixer gates ask for, since the follower's
   gate bias is a fixed current into a kit resistor, which is low there, at a high threshold. The
   stage2_chain bench shows a device 19 mV into triode at that crossing, but it runs at a fixed
   I_B rather than at the calibrated code. Every other figure of the table holds, including the
   bias loops (50 degrees or more) and the comparator.

Simulation
----------

Code 0 at the start of the calibration transient
   Cause: the d_cosim outputs are low until the logic's first event, so the operating point is
   taken at code 0 and the code reaches 16 only after reset has propagated. Fix: the first tone
   burst starts at 700 ns, after the biases have settled at code 16.

Transient run twice in batch mode
   Cause: a ``.tran`` card together with ``run`` in the control block makes ngspice run the
   transient twice, and Icarus refuses to restart the compiled logic. Fix: the transient is started
   only from the control block.

Noise spectrum not found
   Cause: after ``noise`` the current plot holds the integrated noise. Fix: ``setplot previous``
   before reading ``inoise_spectrum``.

Source resistor at the wrong noise temperature
   Cause: ngspice-45 takes the noise of a resistor written with ``temp=16.85`` at 290 + 27 K (a
   noise ratio of 1.093 was measured), while ``dtemp`` works. Fix: noise figure from a noiseless
   source resistor, with 4 k 290 K R added in ``heron.rf``. The tests hold the attenuator at 290 K
   with ``dtemp`` at 27, 85 and -40 C.

Coil subcircuit listed twice
   Cause: the coil cell is emitted once for each block that uses it, and a ``.param`` inside the
   second copy stopped ngspice. Fix: the coil computes w0 inline and holds no ``.param``.

Coil beside R1
--------------

Noise figure of 5.37 dB at ss_hot, 2.5 GHz
   Cause: stage 1 lacked gain at the top of the band, so stage 2, R1 and M2 made 43 % of the output
   noise there, and R1 could not grow because its drop already takes M2's headroom at 1.62 V. Fix: a
   coil in series with R1, from vdd to a new node ``pk1`` outside the core, which raises stage 1's load
   toward 2.5 GHz without any DC drop. R1 and R2 are now built of the unit strip of R_S (5.73 um by
   1.62 um, about 160 ohm at tt), and M3 of M1's 5 um fingers (36 fingers, 1.19 mA at code 11), with
   M4 a quarter of M3 as M2 is of M1. The vb2 diode ``xn2`` was widened to 11.25 um so that M3 keeps
   its current.

   The attempts below are rf bench runs on the schematic (``signoff sim signoff/heron.toml rf``), and
   each changed only what its row names. Flatness is the worst of the corners that were run.

   .. list-table::
      :header-rows: 1

      * - Coil beside R1
        - R2
        - Lpk
        - NF at ss_hot
        - NF at tt
        - S11 at ss_hot
        - Least gain
        - Flatness
      * - 2 nH
        - 40 ohm
        - 5 nH
        - 5.11 dB
        - 3.64 dB
        - -7.15 dB
        - 15.3 dB
        - 2.13 dB
      * - 3 nH
        - 40 ohm
        - 5 nH
        - 4.82 dB
        - 3.46 dB
        - -7.14 dB
        - 15.5 dB
        - 3.29 dB
      * - 4 nH
        - 40 ohm
        - 5 nH
        - 4.56 dB
        - 3.42 dB
        - -7.13 dB
        - 15.7 dB
        - 4.45 dB
      * - 5 nH
        - 40 ohm
        - 5 nH
        - 4.34 dB
        - 3.39 dB
        - -7.12 dB
        - 15.9 dB
        - 5.53 dB
      * - 4 nH
        - 40 ohm
        - 3 nH
        - 4.94 dB
        - 3.52 dB
        - -7.13 dB
        - 14.4 dB
        - 1.75 dB
      * - 4.5 nH
        - 80 ohm
        - 4 nH
        - 4.45 dB
        - 3.20 dB
        - -7.12 dB
        - 19.6 dB
        - 1.71 dB
      * - 5 nH
        - 80 ohm
        - 2.5 nH
        - 4.45 dB
        - 3.20 dB
        - -7.12 dB
        - 18.7 dB
        - 2.45 dB
      * - 4.5 nH
        - 53 ohm
        - 3.5 nH
        - 4.60 dB
        - 3.33 dB
        - -7.12 dB
        - 17.0 dB
        - 1.92 dB
      * - 5 nH
        - 53 ohm
        - 3 nH
        - 4.55 dB
        - 3.33 dB
        - -7.12 dB
        - 16.9 dB
        - 1.76 dB

   The tilt follows the resistor corner, because the coils stay fixed while R1 and R2 move by 14 %,
   so the gain rises toward 2.5 GHz at tt_hot_reslow and falls at ss_hot. An 80 ohm R2 lowers the
   noise figure by 0.1 dB but gives 23 to 26 dB at ff_cold, more gain than the band needs, at the
   cost of linearity. We kept 5 nH, 53 ohm and 3 nH.

S11 of -7.12 dB at ss_hot with the coil in place
   Cause: the worst match sits at 0.8 to 1.1 GHz at the slow corners, where the MIM capacitors are
   high and move the series tank's resonance down. Runs at tt and ss_hot, one value changed from
   Lt 25 nH, Ct 5.0 pF, Lp 8.95 nH, Lg 4.15 nH and Cc 11.1 pF: Lp of 8 and 10 nH gave -6.07 and
   -6.52 dB, Lg of 3.7 and 4.6 nH gave -6.85 and -7.32 dB (NF 4.39 and 4.74 dB), Ls of 1.1 nH gave
   -7.22 dB, and a tank capacitor of 4.0 pF gave -7.92 dB with the noise figure at 0.8 GHz up by
   0.7 dB at tt. The same tank with more L over C (28 nH and 4.5 pF) gave -7.57 dB and 4.54 dB at
   ss_hot, 3.47 dB at tt. Fix: a coordinate search over all five values (rf bench at ss_hot, tt and
   tt_hot_reslow, the noise figure at ss_hot minimised with S11 held under -7.75 dB) ended at Lt 31 nH,
   Ct 4.4 pF (430 MHz), Lp 9.25 nH, Lg 4.25 nH and Cc 14.9 pF. The larger coupling capacitor helps
   the match at no cost in noise, and the higher Lp lowers the noise of the network at 0.8 GHz.
   The gate bias now settles with a 0.15 us time constant instead of 0.11 us.

M2 with 0.12 V over Vdsat at ff_cold
   Cause: at code 11 M1 draws 10.6 mA at ff_cold (1.85 times its density at tt, the bias copies of
   the first cut), and R1 drops 0.85 V. The rf bench prints M1's density against the replica's, so
   this closes with the bias copies. At ss_cold and 1.62 V M1 to M4 keep 0.60, 0.51, 0.60 and 0.81 V
   over Vdsat.

Crossings of the rf bench
   Two of the crossings can be reached from the defined corners (``signoff sim signoff/heron.toml rf
   --corner ff_cold --at vdd=1.62 --at temp=85`` and ``--corner tt --at vdd=1.98 --at temp=-40``,
   schematic). At ff, 85 C, 1.62 V with low resistors the search stops at code 31, and the rf bench
   gives 17.6 dB of least gain, 4.01 dB of noise figure, -9.58 dB of S11 and K of 845, but rf_out sits
   at 0.43 V with the follower at 2.6 mA, under the 0.45 V that the mixer gates need, and M2 keeps only
   52 mV over Vdsat with M1 at 9.7 mA. Both follow from the bias currents at the end of the code range
   and stay open. At tt, -40 C, 1.98 V the code is 7, with 21.6 dB, 2.43 dB and -9.51 dB.

Noise figure and S11 against the code at ss_hot
   Mismatch moves the calibrated code, and at ss_hot each code lower costs about 0.14 dB of noise
   figure and 0.14 dB of S11. The rf bench with its search replaced by a fixed code (schematic,
   ss_hot) gave 4.58, 4.71, 4.85 and 5.01 dB of noise figure and -7.70, -7.56, -7.43 and -7.29 dB of
   S11 at codes 9 (the calibrated one), 8, 7 and 6. So the noise figure holds 5 dB for two codes of
   spread at ss_hot, and S11 the budget of -7.5 dB for one. At the calibrated code, after M1 (33 to
   35 % of the output noise at both band edges), the shunt coil Lp (24 % with its two loss resistors)
   and the follower (12 %) lead at 0.8 GHz, and M2 (13 %), the follower (10 %), M3 (10 %) and Lg
   (10 %) at 2.5 GHz.

Result
   The rf bench on the schematic (``signoff sim signoff/heron.toml rf``, all five corners) gives:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code
        - Least gain
        - Flatness
        - Largest NF
        - Largest S11
        - Least K
        - Largest abs(Delta)
      * - tt
        - 11
        - 19.10 dB
        - 0.79 dB
        - 3.24 dB
        - -8.93 dB
        - 3279
        - 0.53
      * - ss_hot
        - 9
        - 16.83 dB
        - 1.59 dB
        - 4.58 dB
        - -7.70 dB
        - 15507
        - 0.56
      * - ss_cold
        - 6
        - 18.15 dB
        - 1.29 dB
        - 3.11 dB
        - -8.01 dB
        - 11292
        - 0.54
      * - ff_cold
        - 11
        - 23.36 dB
        - 0.96 dB
        - 2.52 dB
        - -10.10 dB
        - 452
        - 0.48
      * - tt_hot_reslow
        - 20
        - 17.81 dB
        - 1.29 dB
        - 4.10 dB
        - -9.04 dB
        - 2504
        - 0.51

   Flatness stays over 1 dB at three corners, worst at ss_hot, where the gain falls by 1 dB from
   1.6 to 2.5 GHz.

Drawn core
----------

``heron_core`` is drawn by ``layout/heron_core.py`` (``make layout``) as one flat cell of
961.2 um by 180.2 um (173,215 um2, against 107,340 um2 before the stage copies grew four times).
Row A holds the nfets, the load strips and the bias resistors with the vss body rail at its foot,
row B the capacitors and the mirror pfets in one well with the vdd rail on top. Every terminal
rises on third metal to its own fourth-metal track in a channel between the rows, and vss and vdd
have a track on each side of the channel.

M1 stands at the left edge by its ports in seventeen groups (6 fingers at each end and fifteen of
12 between) with one finger of its copy xi1 between neighbouring groups. M3 has 36 fingers, which
sixteen single copy fingers would split into groups of odd or broken size, so xi3 stands as two
groups of eight fingers among groups of 9, 18 and 9. The copy cascodes sit beside their arrays,
the four fingers of xc1 between M1 and M2 and the eight of xc3 between M3 and M4. The 28 strips
under the copy's own source follow R1 as one row of unit strips with a dummy at each end, like R1
and R2. The pfets on vgp (pa, xp1 and xp3, 128 units of 4 um) form one interdigitated row, as do
those on vgh (xpha, xpf and xp6, 53 units of 2.8 um) and each loop's fold pair on a1 and a3. The
two cascode banks have their own sources and stand as rows of 60 fingers each. The capacitors lead
row B, with no stage device under their plates: C3, the 5 pF and 1 pF input capacitors, and the
two loop capacitors as banks of four MIMs on one bottom plate, with their top plates joined on
fourth metal. The 16 pF bank on x1 is two by two units of 45 um, and the 80 pF bank on x3 is one
row of four units of 100 um. The same bank two by two made the cell 829.0 um by 282.2 um
(233,955 um2), with row B's pfets under an empty corner. Every finger row ends in dummy poly.

Row B is placed by the script itself: each item moves right in steps of 0.5 um until none of its
risers crosses a riser of row A, and the channel tracks are ordered so that nets of row A alone
lie low and nets of row B alone high. ``signoff/heron_core.toml`` checks the cell with Magic and
KLayout DRC, netgen LVS and C-only extraction.

.. list-table:: Gain from g1 to d2, bench ``core`` (``signoff sim signoff/heron_core.toml core --corner C``)
   :header-rows: 1

   * - Corner
     - 0.8 GHz
     - 1.6 GHz
     - 2.5 GHz
     - Supply current
   * - tt, extracted
     - 14.05 dB
     - 15.41 dB
     - 16.47 dB
     - 9.19 mA
   * - ss_hot, extracted
     - 14.56 dB
     - 15.27 dB
     - 15.18 dB
     - 9.05 mA
   * - ff_cold, extracted
     - 16.04 dB
     - 17.63 dB
     - 19.51 dB
     - 9.24 mA
   * - tt, schematic (``--schematic``)
     - 14.12 dB
     - 15.23 dB
     - 17.09 dB
     - 9.19 mA

Both tools find no DRC error, LVS matches 84 devices and 12 ports, and the open-via fault is
caught (``signoff run signoff/heron_core.toml -j 2 --only lock,drc,lvs,pex,spec,faults``). Magic
extracts 7.72 pF of wiring capacitance in all, against 3.30 pF before. Nearly all of the increase
lies on the two loop capacitors, whose banks are four times the plate area: x3 carries 3.62 pF
next to its 80 pF and x1 0.91 pF next to 16 pF. The longer M1 array and the copy's 28 strips add
some load on the stage nodes, mid 292 fF, s1 260 fF, d1 237 fF, g1 176 fF and g3 144 fF, and the
copy's source carries 387 fF. The extracted gain at 1.6 GHz stays within 0.2 dB of the schematic
at tt, and at 2.5 GHz it is 0.6 dB lower. The supply current of the extracted and the schematic
core agree to 0.01 mA, so the copies see the same bias as drawn as in the schematic.

Dummy transistors on the stage nodes
   Cause: the first cut ended every finger row in a dummy transistor with its gate and both sides
   on the neighbouring source or drain. LVS dropped them, but in simulation the fourteen on s1,
   two on mid and three on n3 loaded those nodes: the extracted core lost 2.2 dB of gain at
   2.5 GHz against the schematic at ss_hot, and removing the dummies from the extracted deck
   recovered all but 0.1 dB of what the wiring did not explain. Fix: dummy poly on field, tied to
   the body tap, at both ends of every row.

Wire estimates in a drawn cell
   Cause: LVS refuses a schematic that holds ideal elements, and the wire-estimate capacitors are
   ideal. They were first removed from ``lna_stage1``, ``lna_stage2`` and ``bias_mirror``, but
   ``cells/bias_mirror.py`` typed ten of them (``cw_vgp`` to ``cw_x3``) into ``bias_mirror``
   again, and LVS of the core failed on them. Fix: the script leaves them out, since the extracted
   core carries the real wiring.

Copy source on the wrong net
   Cause: the first draw of the new mirror put the source of xi1 and the seven strips under it on
   s1, the port of M1's source. In ``bias_mirror`` that node is the copy's own source, and LVS
   found one net too few. Fix: the copy's source has its own track, and the strips lie between
   it and vss.

Cuts of the wrong size
   Cause: a via array centred on a point off the 5 nm grid had each corner rounded on its own, so
   some cuts came out 0.195 um wide (KLayout via.1a, via2.1a, via3.1, Magic via widths). Fix: the
   origin of an array is put on the grid first and each cut keeps its exact size from there.

li.5 in a 2 um finger
   Cause: the contact column of a 2 um finger ended 0.065 um short of the end of its li strip, on
   a corner where the other side had no margin either. Fix: contacts stay 0.09 um inside the
   diffusion.

rpm.1a on a lone strip
   Cause: a single 0.35 um strip with 0.3 um of marker around it gave an rpm shape 0.95 um wide.
   Fix: the marker of a strip block grows to at least 1.4 um.

met1.3a between array groups
   Cause: Magic's wide-metal spacing flagged the 0.7 um notches between the wide first-metal drops
   from neighbouring groups to the body rail. Fix: 1.0 um between the groups of an array.

Risers of one net in one column
   Cause: vbsf rose from row A and fell from row B in columns that overlapped in part, so their
   cuts and edges came closer than m3.2 and via3.2 allow. Fix: the script's riser check treats a
   partial overlap of one net like a clash between two. Row B items now find their own place
   clear of row A's risers, where the floor plan once needed hand-set spacers.

Supply risers between the capacitors
   Cause: row B put a vdd riser in every gap between its items, also between the capacitors,
   where it came within 0.3 um of their bottom plates (capm.2b, met3.2, capm.11). Fix: vdd risers
   and the vdd rail only span the pfet well.

g3 loaded by the coupling capacitor
   Cause: with its bottom plate on g3, C3 hung its plate-to-substrate capacitance on the
   high-impedance side, and the first floor plan ran g3 across the whole core to reach it. Fix: the
   bottom plate is on d1, where R1 holds the impedance to 80 ohm.

Bias copy on other fingers than M1
   Cause: the 1/32 copy of M1 had 3.75 um fingers, which the kit models with another bin. Fix: the
   copy is drawn in 5 um fingers among M1's, now the sixteen fingers of xi1.

Model and linearity
-------------------

The entries below come from building the Verilog-A model and its bench. Unless an entry says
otherwise, the figures are those of the model bench on the extracted core
(``signoff sim signoff/heron.toml model --corner CORNER --samples 0``).

IIP3 under -14 dBm at ff_cold
   The model's two-tone intercept is -15.37 dBm at ff_cold, against -11.22 dBm at tt, -11.40 dBm at
   ss_hot, -13.73 dBm at ss_cold and -7.63 dBm at tt_hot_reslow. The transistors expand before they
   compress: at ff_cold the 2.4 GHz gain rises from 19.00 dB at -40 dBm to 19.33 dB at -26 dBm. A
   transient at the stage nodes at ff_cold, code 9, places it in stage 2. From -40 to -26 dBm the
   gain from g3 to d2 rises by 0.68 dB while the follower falls by 0.34 dB and stage 1 stays within
   0.02 dB. M3 works near moderate inversion, where its third-order term expands. At ff_cold the
   calibrated code is 9 and the gain is 19 dB, so the same input swings g3 further. The fitted cubic
   is -114 /V^2 on the EMF there, against -44 /V^2 at tt. Four choices of the fit's levels give
   -15.2 to -16.0 dBm at ff_cold, so the miss does not come from the fit. The schematic core (the
   same bench with ``--schematic``) gives -18.44 dBm at ff_cold at code 8, so the miss is not an
   effect of the layout. Fixed by the source coil of the next entry.

Source coil Ls2 under M3 for the intercept
   The miss above grew to -16.37 dBm at ff_cold (code 8) once the replica was written finger by
   finger and the follower's sink went to L 0.5 um, and to -18.95 dBm on the schematic core. Fix:
   M3's source leaves the core through a new port s2 and a 1 nH coil to vss (Ls2, outside the
   core, Q of 10 like the others). At 2.4 GHz it gives gm3 omega Ls2 of about 0.4 of series
   feedback, which takes most of M3's expansion out. Attempts, the model bench at ff_cold with
   ``--schematic`` (code 7), were 0.5 nH (-15.84 dBm, 0.38 dB less gain at 2.4 GHz) and 1 nH
   (-8.11 dBm, 0.88 dB less gain). With 1 nH the model bench on the extracted core gives -8.7 dBm
   at tt, -6.0 dBm at ss_hot, -8.5 dBm at ss_cold, -10.6 dBm at ff_cold and -9.5 dBm at
   tt_hot_reslow. The rf bench on the extracted core gives 0.04 dB more noise figure (3.56 dB at
   tt, 4.77 dB at ss_hot) and 0.6 dB less gain at the top of the band. The calibration bench
   (``--samples 0``) puts the typical gain at 16.69 dB and the errors at +0.51 (ss_hot, code 12),
   +0.18 (ss_cold, 7), +0.54 (ff_cold, 8) and -0.47 dB (tt_hot_reslow, 17): the coil's feedback
   grows with gm3, so it narrows the spread between the fast and the hot corners.

   The coil's 0.5 ohm of series resistance dropped M3's current by about 1 % against its copy, and
   the row m1_density read 2.93 % at ss_hot. The copy's source now sits on s2 beside M3's, so both
   take the same drop through the coil.

Two real poles did not fit the response
   Cause: above the band the gain falls faster than one pole, and shunt peaking holds it flat up
   to 2.5 GHz, so the best quadratic in f^2 for 1/|H|^2 has complex roots. Fix: the model carries
   a pole pair with a natural frequency and a quality factor (2.74 GHz and 1.08 at tt). Fitted
   from 1.6 to 3.6 GHz, it is within 0.23 dB of the transistors at every code.

Model gain 0.25 dB high at tt
   Cause: with quadratics in the code, the pole pair's Q at code 11 came out at 1.094 against
   1.077 from its own fit. Fix: cubics for the pole pair as for the gain. The error at tt is now
   +0.13 dB.

Intercept 1.5 dB optimistic from a straight-line fit
   Cause: a line in A^2 through the tones at -40, -32 and -26 dBm took part of the onset of
   compression into c3 (-9.7 dBm at tt, against -11.2 dBm from the two lowest levels alone). Fix:
   four levels and a quadratic in A^2, so the fifth order has its own term.

Model two-tone 0.9 dB off its own cubic
   Cause: at 24 and 30 dB under the intercept the fitted saturation (vsat of 30 mV at rf_in) still
   added fifth-order IM3, and at 34 and 40 dB it still read 0.29 dB high at tt_hot_reslow
   (-7.58 dBm against -7.86 dBm from c3). Deeper levels then met the solver's floor: at 50 and 56 dB
   under the intercept the IM3 slope read 1.4 with ngspice's tolerances at 1e-6. Fix: the two tones
   run 44 and 50 dB under the intercept with reltol of 1e-8, and the model's intercept agrees with
   its cubic within 0.02 dB (-7.85 dBm at tt_hot_reslow). The two 1 us runs take about 26 s.

No saturation level for a compressive cubic
   Cause: with the follower's sink ten times too long (an earlier form of the planted fault), the transistors compress at
   small signal but expand in fifth order, so every curve of the model's family compresses harder
   at -16 dBm than the transistors. Fix: the fit takes the plain tanh (vsat = 1/sqrt(3 c3)) there,
   and the bench prints both compressions at -16 dBm so that the miss is seen.

Planted sink fault crashed the model bench at ss_cold
   Cause: with the follower's sink typed ten times too long, the follower is so slow at ss_cold
   that the pole pair misses the transistors' response by 0.50 dB, the bench stops there, and a
   crash is no catch. Fix: the planted slip types the length as 2 um instead of 0.5 um. On a
   patched copy the model bench then runs at every corner and gives -14.0 dBm at tt, -15.0 dBm at
   ff_cold and -14.3 dBm at tt_hot_reslow, under the -14 dBm of row iip3 (``signoff sim
   signoff/heron.toml model``, five corners, extracted core).
