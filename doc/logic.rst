Calibration logic
=================

``heron_cal`` (``rtl/heron_cal.sv``) is the successive-approximation search that sets the 5-bit bias
code. While en is low the code rests at 16. Once en is high, a rising edge of the 20 MHz clock sets
each trial code, the comparator is strobed at a falling edge, and the rising edge after the strobe
keeps or clears the bit on the comparator's held decision. cmp_out high means that the replica's gm R
is above target, so the bit is cleared. Bits 4 to 2 move the bias by 8 or more codes, and take three
cycles, strobed 2.5 cycles (125 ns) after their code; bits 1 and 0 take two, strobed 1.5 cycles
(75 ns) after. The code is final at cycle 13, done rises at cycle 14, and cal_on powers the replica
only while the search runs.

The strobe waits for the stage-copy loop that sets vb2, on which the replica sits. After a step of
several codes that loop rings for about 100 ns: strobed one cycle after the code, the search decided
on vb2 up to 18 mV short of its final value and landed up to five codes away from the static balance
of the same draw ("Design notes", section "Cost of the simulation" and the entry on the strobe).

In the whole circuit the logic runs in ngspice through its d_cosim wrapper
(``rtl/heron_cal_cosim.sv``), and the calibration bench counts the cycles from enable until the code is
final (row settle).

Verification
------------

The logic is checked at register level in Icarus by two testbenches, which the command bench
``logic`` (``benches/logic.py``) builds and runs. ``make logic`` runs the same bench into
``build/logic`` outside signoff, and ``signoff sim signoff/heron.toml logic --corner tt`` runs it as CI
does. The bench has no corners, because the flow times the logic at its slow and fast corners.

The self-checking bench, ``rtl/heron_cal_tb.sv``, drives the SAR at 20 MHz against a comparator model
that holds a hidden target code. The model decides 10 ns after the strobe rises, reading high when the
trial code is above the target, and drops to a reset level while the strobe is low. The StrongARM's SR
latch holds its last decision instead, so the model is the stricter of the two: a SAR that read the
decision after the strobe would fail here. Every search is run with a reset level of 1 and of 0. A
scoreboard checks code, cal_on and done half a cycle after every rising edge, and cmp_clk a quarter
and three quarters of a cycle after it, against the expected sequence, and each strobe is checked to
come with cal_on high and a code held for one and a half cycles.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - every target code from 0 to 31
     - the final code equals the target, done rises at the fifteenth edge after en, cal_on is high only
       from the first edge to the thirteenth, and the code rests at 16 while en is low
   * - en dropped for one or three cycles at each point of a search
     - the code returns to 16, and the next search, on a new target, runs from its start and ends right
   * - reset asserted at each point of a search, early and late in the cycle, with en held or dropped
     - the outputs take their reset values at once, and the search after release ends right

The reset test, ``rtl/heron_cal_reset_tb.sv``, asserts reset with every input unknown, then with the
clock, en and cmp_out driven from a fixed seed, releases it, and runs random enables and decisions for
about 600 cycles with a second reset in the middle of a search. Each output bit that is x or z at any
of its 1468 samples counts as one unknown. Note that Icarus takes an unknown condition as false, so a
state register left out of the reset can stay hidden from the outputs here. The self-checking bench
catches that case, because the search after a reset with en held never ends (1365 failed checks with
the cycle count left out of the reset).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Result
   * - failed checks of the self-checking bench
     - logic_bench
     - 0
     - 0
   * - target codes searched and checked
     - logic_bench_codes
     - at least 32
     - 32
   * - output bits unknown after reset
     - logic_reset
     - 0
     - 0

These results come from ``signoff sim signoff/heron.toml logic --corner tt`` on the RTL. The planted
fault ``tests/faults/sar_keep_clear_swapped.patch`` keeps and clears bit 0 the wrong way round, and the
same bench run on a patched copy (``python3 benches/logic.py``) reports 836 failed checks.

Flow
----

``benches/flow.py`` takes ``heron_cal`` through the stock OpenROAD-flow-scripts flow for sky130hd, set
up by ``flow/config.mk`` and ``flow/constraint.sdc``. Yosys reads the SystemVerilog through its slang
front end, and the flow places, builds the clock tree, routes and streams the GDS on a 70 um by 70 um
die. It repairs timing at a slow and a fast corner together. The script then times the routed block
once for each corner with only that corner's Liberty loaded, on the parasitics extracted from the
final layout, and prints the routing violations left by detailed routing and the worst setup and hold
slack of the two corners. A failed step, a missing report or a line it cannot read ends the bench with
an error and no figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view
     - Why
   * - slow
     - ss, 1.60 V, -40 C
     - below the 1.62 V supply limit, and slower on this block than the view at 100 C
   * - fast
     - ff, 1.95 V, -40 C
     - the kit's view nearest to the 1.98 V supply limit

The clock is 50 ns (20 MHz). Every port meets a register of the same clock outside the block, with
40 % of the period taken outside and minimum delays of zero. Cell and net delays are derated by 5 %,
early and late. The strobe leaves from a falling-edge register, so its output path has half a cycle
less the 20 ns taken outside, 5 ns, and it sets the worst setup slack.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
   * - routing violations after detailed routing
     - none
     - 0
     -
   * - worst setup slack
     - at least 0
     - 2.56 ns
     - 4.07 ns
   * - worst hold slack
     - at least 0
     - 0.345 ns
     - 0.126 ns

These come from the flow bench in the CI run of commit 043179e (the bench that ``signoff sim
signoff/heron.toml flow --corner tt`` runs alone) on the flow's own routed layout
with extracted parasitics, with the strobe from the falling edge. The bench times its own corners,
and tt only labels the run. The worst setup path runs from the falling-edge register strobe_late to
the port cmp_clk; the fast hold slack sits near the 0.1 ns margin to which the flow repairs hold.
Before the strobe moved to the falling edge, the same routed block, timed by the bench's script with
the hot views swapped in, gave 26.92 ns of setup slack at ss, 1.60 V, 100 C and 0.0997 ns of hold
slack at ff, 1.95 V, 100 C; that run was not repeated.

``make flow`` runs the same script into ``build/flow`` outside signoff. Either way the flow writes only
under the run folder and takes about 80 s on two cores.
