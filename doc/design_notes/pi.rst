Phase interpolator
==================

The interpolator takes the I and Q bench clocks through two receivers and
mixes them in two identical interpolators, one for CKD and one for CKE. Each
receiver is an emitter-degenerated HBT pair with a low-pass load that rounds
the 25 ps edges and sets its output common mode near vcc - 0.6 V. Each
interpolator has four HBT pairs (I and Q, each in both signs) over nMOS sign
switches, sixteen unit cells whose mirrored tail current is steered to the I
or the Q side by one CMOS line, and an output buffer at collector level.

The 10 µA bleeds on the four emitter nodes are rhigh, the kit's high-resistance
poly (117 kohm for 0.5 µm by 36 µm, operating point at 1 V with res_typ). In
rppd the same resistor would be about 230 µm long, eight times over in the two
interpolators. rhigh is a kit device outside the list that the first lane's
issue names; no other block uses it.

The logic drives the lines in Johnson order (``kerla.pi_decode``), so each
code step moves exactly one cell, and a sign line changes only while its pair
carries no cell. The decode function gives the lines of a code, and the
events function gives the sequence of single-line changes between two codes,
for example cell 15, then the I sign, then cell 0 from code 15 to code 17.

Results
-------

Figures from the pi testbench on the schematic (circuits/pi.spice), with
the limits of the specification. The tt row is the nominal run, and the
mismatch columns give the worst of the five fixed-seed samples at tt. The
four corner columns come from runs with the clock receivers' base
resistors in place. The mismatch column was not rerun with them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, 5 samples
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - max_step_ps
     - 3.89
     - 4.95
     - 4.10
     - 4.88
     - 3.07
     - at most 5
   * - reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - codes_per_period
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - boundary_step_ps
     - 2.33
     - 3.43
     - 1.99
     - 3.05
     - 2.05
     - at most 3.95
   * - vce_max_v
     - 1.22
     - 1.23
     - 1.19
     - 1.30
     - 1.26
     - at most 1.6
   * - mos_max_v
     - 1.31
     - 1.32
     - 1.24
     - 1.25
     - 1.39
     - at most 1.6
   * - tail_min_v
     - 0.475
     - 0.459
     - 0.376
     - 0.338
     - 0.561
     - at least 0.3

The largest step at every corner is a step onto a quadrant boundary (code
15 to 16 or one of its three copies). At ss_cold it is 4.88 ps, within
0.12 ps of the limit, and the worst tt sample (seed 5) reaches 4.95 ps. A
further cut of cell 15 is the first thing to try if a later change adds to
either.

Design failures met
-------------------

Each entry gives what was seen in simulation, its cause and the fix that is
now in the circuit or testbench.

Cell tails below 0.3 V
   The first operating point put the cell tails at 0.27 V at tt. The sign
   switch carried the whole 2 mA at a large overdrive under a gate at vdd.
   The sign switches and cell switches were widened, and the current sources
   moved to a lower overdrive. The cell tails now sit near 0.36 V at ss_cold.

Mirror ratios off by up to 35 %
   Tails drawn with L = 0.5 µm and unequal finger widths carried 25 to 35 %
   more than their ratio, and the cell weights did not follow their widths.
   Every tail now has L = 1 µm and fingers near the reference's 2 µm.

CKD duty cycle off by 15 ps
   The clocks came from pulse sources, which hold one side of every pair on
   through the operating point. The self-heating left behind took many ns to
   decay and acted as an offset. The testbench clocks now start from their
   common mode.

Steps of 8 ps beside every quadrant boundary
   An empty pair's common node floated up, and it took about 0.8 ns to come
   back when the first cell arrived. A 25 µA keep-alive now flows through the
   selected sign switch, and the switches were made smaller to cut the node's
   capacitance. A sign flip moves only the keep-alive, which is worth about
   0.5 ps.

Half-period glitch of 8 ps at a sign flip
   The sign switches' gate overlap kicked the idle emitter nodes, and the
   pairs passed that charge to the output. Half-size dummy switches on the
   opposite gate now cancel it.

Steps of 5.7 ps at the ends of each quadrant
   Widths from sin/(sin + cos) assume sinusoidal I and Q, but the signals at
   the pairs are nearer triangles. The widths were fitted to the simulated
   curve at tt in two passes (step at each cell position over the median of
   the four quadrants).

Cell tails starved during a move
   With the Q switch on the line itself and the I switch behind a plain
   inverter, both switches were off for a few ps while a line fell, and the
   cell tail dropped to 0.11 V. The gate drivers now rise fast and fall
   slowly, so the switch turning on conducts before the other lets go.

Sign driver pushed above vdd
   A small inverter could not hold the 100 fF of sign switch and dummy
   gates, which pulled its output to 1.5 V through their overlap and lifted
   the idle emitter nodes to 1.72 V. Larger sign drivers replaced it.

Idle emitter nodes lifted to 1.67 V by a sign flip
   The inverted gate of a sign pair came from the true gate through a second
   driver, so the two gates moved about 90 ps apart. While the new switch
   turned on, its gate charge and the opposite dummy's went into the
   emitter and tail nodes of an empty pair, which only the 25 µA keep-alive
   and the 10 µA bleeds pull down again. The nodes reached 1.67 V, over the
   1.6 V device limit, on the drain to bulk of a sign switch at tt. Both
   gates now come from matched paths (an inverter on one side, an always-on
   transmission gate on the other, a weak cross-coupled pair between them,
   then equal drivers), and they cross within a few ps. The charge put in by
   one switch and dummy is taken out by the other two, and the widest
   terminal pair dropped to 1.31 V. The largest boundary half-period change
   fell from 3.74 ps to 2.2 ps as well.

Flat step after each quadrant boundary
   With matched sign gates the steps at every boundary were about 4 ps into
   the pure-quadrant code and about 0 ps out of it (-0.07 ps at 32 to 33, a
   reversal). The decode flips the sign of a pair as soon as its last cell
   leaves, so the keep-alive's move adds to the step of that last cell,
   and a pair that carries only tens of µA follows the 8 GHz clock weakly,
   so the first cell after the boundary counts for less than its current.
   Cell 15 was cut from 9.37 µm to 8 µm and cell 0 widened from 3.21 µm to
   5 µm.

Cell tails at 0.22 V during a move at ss_cold
   The Q gate of a cell came through one more inverter than the I gate. At
   ss_cold that stage outlasted the slow fall of the other gate, so both
   switches were nearly off for about 40 ps and the tail of cell 15 fell to
   0.22 V (0.27 V at ss_hot). The I gate now goes through an always-on
   transmission gate of about one inverter delay, so both gates start
   together and only their rise and fall rates set the overlap. The first
   boundary test alone then gave 0.34 V at ss_cold and 0.38 V at ss_hot.

Operating point fails in some steering states
   ngspice evaluates every OSDI MOS model at the all-zero starting guess, so
   on the first iteration every transistor is off. A driver output that
   feeds only gates then floats, and a switch's linearised current, gm times
   its gate voltage, drives emitter and tail nodes that see nothing but
   zero-bias channel conductance far away from any real level. On the next
   iteration the HBT self-heating equation gets a non-finite power
   ("temperature limiting function received NaN"), and gmin stepping, source
   stepping and the transient operating point often fail after it. Which
   states fail changes with the mismatch seed and the corner, and a
   ``gmin=1e-10`` option helped some states and broke others (three of the
   five tt samples failed with it). The NaN shows with four devices alone:
   an HBT emitter, a 64 µm switch with its gate at vdd and a 2 µm mirror.
   It goes away with self-heating turned off, with a resistor in place of
   the mirror or with 1 MΩ from the tail node to ground, and with
   self-heating turned off every state of the whole block converged.
   Circuit changes tried were a resistive keep-alive and 1 MΩ
   pull-downs on every driver output and tail node. They helped but still
   left some state and corner cases failing, so they were not kept. The
   testbench instead gives ngspice a starting guess for every switch gate at
   its logic level (``.nodeset`` lines from ``kerla.pibench.gate_nodesets``).
   With it and default options, every bench run since has converged (tt,
   its five samples, ss_hot, ss_cold and ff_cold), and so did the lane's
   interpolator deck at code 0 at tt and in two tt samples. Any other deck
   that includes this block needs the same starting guess. The NaN notice
   still appears and does no harm once the run converges.

Clock receiver bases on a stiff source
   The whole lane's operating point at ss_cold failed in every ngspice
   method but the transient start (lane bench, ss_cold, last sign-off
   run). In hand-run decks of the lane's front end and this block at
   ss_cold, with the limiter and bias block mended, dynamic gmin stepping
   still failed, and it converged when self-heating was turned off in the
   two receiver transistors alone, but not in the pairs or the output
   buffer. The receiver bases sat straight on the clock pins, which the
   lane drives from 50 ohm, so nothing but that limited a base junction's
   current while the gmin steps pulled the emitter or collector low, and
   the current and device temperature ran away together. Each base now
   takes its clock through 250 ohm of rppd, a pole with the base
   capacitance far above the 8 GHz clock, and the same deck then converged
   by dynamic gmin stepping. CKD at code 0 now comes 0.8 ps later at tt
   (ckd_phase0_ps 34.66 against 33.84, pi testbench), and the largest step
   grew by about 0.01 ps at every corner.

Testbench
---------

The testbench first steps the data code across each quadrant boundary and
back (15 to 17 and back, and likewise at 31, 47 and 63) while the clocks run.
The events are two clock periods apart, and in every code step the first line
is late by the full 100 ps skew, so a move and a sign change can come 150 ps
apart. The edge interpolator follows at the code plus 16. The testbench then
holds each of the 64 codes for four periods and measures the last rising edge
of CKD and of CKE against the I clock at the pins. The deck starts every
switch gate at its logic level with ``.nodeset`` lines (see the operating
point entry above). The transient step is limited to 5 ps. Against a 2 ps
limit at tt this moved every printed phase figure by at most 0.11 ps (largest
step 3.847 ps against 3.882 ps, hand runs of the sign-off deck of commit
c8164d8) and took 436 s of CPU. The 2 ps run took 650 s with reltol 1e-3,
which printed the same figures as the project's 1e-4 because the step limit,
not the tolerance, sets the step. A 10 ps limit moved the figures by up to
0.31 ps.

The project's clkdiv hangs on CKD, as in the lane, so that the boundary
tests also show whether the first divide-by-two skips. It has its own vcc
source, so vcc_ma stays the interpolator's, and a 50 µA bias current on an
estimated 45 fF bias line. Its ck4, ck2 and ck1 outputs carry an estimated
40 fF a side. The latch bank is not in the testbench, so CKD also carries
15 fF a side for the latch bank's clock buffer (its half of the earlier
30 fF estimate for both clock inputs), and CKE keeps 30 fF. The lane's
150 µm clock wire (22 fF and 15 ohm a side) is not in the testbench. A small-signal
AC run at tt, by a deck that is not committed, put the CKD input of either
block near 15 fF a side at 8 GHz. The dividers start from their balanced
operating point, because an ``.ic`` on them made every operating-point method
fail. The first ck4 edge came at 0.26 ns at tt and 0.27 ns at ss_cold, ahead
of the first count at 0.625 ns.

Every rising CKD edge must toggle ck4 exactly once. For each boundary test,
from the start of its baseline to one period before the next preset, the
post-processing counts the rising CKD edges and the ck4 edges, both with
50 mV of hysteresis on the differential voltage. The ck4 count window is
shifted by the divider's delay (modulo the period) and reaches half a period
beyond the first and last counted CKD edge, so each of its ends falls midway
between two expected ck4 edges. The difference of the two counts is printed
as ck4_skips for each test and in total, and any missing or extra edge makes
``python3 -m kerla.pibench`` exit non-zero. The device stress figures of this
testbench cover the interpolator alone (``kerla.stress --dut-only``), because
clkdiv has its own bench and rows.

The table gives the figures that moved when the divider was added, from
``signoff sim`` runs of the pi testbench on the schematic at tt and ss_cold,
with the 30 fF loads on CKD (before) and with clkdiv (after). Each pair ran
side by side on the same shared machine. The other figures moved by no more than
0.002 in their printed units. The CPU time grew by 24 % at tt and 42 % at ss_cold,
and every pi run of a sign-off, mismatch samples included, pays it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - max_step_ps
     - 3.872
     - 3.87
     - 4.852
     - 4.847
   * - boundary_step_ps
     - 2.273
     - 2.322
     - 3.018
     - 2.992
   * - inl_ps
     - 1.197
     - 1.182
     - 1.8
     - 1.764
   * - ckd_phase0_ps
     - 34.79
     - 33.11
     - 39.31
     - 37.39
   * - curve_difference_ps
     - 0.5833
     - 0.6033
     - 0.842
     - 0.8809
   * - ck4_skips
     - not measured
     - 0
     - not measured
     - 0
   * - cpu_s
     - 509
     - 631.2
     - 517.9
     - 733.5

CKD's code-0 phase came 1.7 ps (tt) and 1.9 ps (ss_cold) earlier, so clkdiv
loads CKD less in large signal than the 15 fF that it replaced.

``python3 -m kerla.pibench`` reads the waveforms that the deck writes and
prints the figures below. The deck itself is generated by
``python3 -m kerla.pibench deck``, and a test keeps the two in step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - max_step_ps, max_step_e_ps
     - largest step between adjacent codes, 63 to 0 included
   * - reversals, reversals_e
     - code steps whose phase goes backward
   * - codes_per_period, codes_per_period_e
     - 64 when the codes span one 125 ps period exactly once
   * - inl_ps, inl_e_ps
     - half the spread of the phase about a line of slope 125 ps / 64
   * - boundary_step_ps
     - largest change of a CKD half-period, of its own kind, from before the
       boundary steps began
   * - ckd_phase0_ps
     - delay of CKD's rising edge after the I clock's at code 0
   * - vcc_ma, ibias_v
     - mean vcc current and ibias pin voltage
   * - ck4_skips_16, ck4_skips_32, ck4_skips_48, ck4_skips_0
     - missing or extra ck4 edges in the test across the boundary below that
       code (15 to 16, 31 to 32, 47 to 48, 63 to 0)
   * - ck4_skips
     - their sum, at most 0
