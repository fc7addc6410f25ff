Lane top level and lane bench
=============================

``circuits/lane.spice`` joins the blocks from the receiver pads to the sixteen 2 Gb/s CMOS
streams and the ck1g converter. It holds no devices of its own, only the blocks and their
estimated wire loads (1 µm Metal2 and Metal3 at 0.15 fF/µm and 0.1 ohm/µm, with a series
resistor split as a pi section from 100 µm up). Every block has its own vcc pin, so that the
testbench can read each block's current from its own supply source. The decks include this
file, and signoff lists only the leaf blocks as cells.

``python3 -m kerla.lane`` is one script for two benches. ``blocks`` measures the blocks at the
corner (``kerla/characterise.py``) and runs the model and the loop. ``lane`` takes the codes
that the loop finds at 0 ppm on the same corner's block figures, and then simulates the whole
transistor lane with PRBS7.

The lane does not measure the blocks again. It reads them from ``characterisation/CORNER.json``,
which ``make characterisation`` writes from blocks runs at the four corners. Each file holds a
SHA-256 stamp of the corner's model header, the cells without their comment lines, and the
scripts and netlists that the block runs read (``STAMPED`` in ``kerla/characterise.py``). The
lane bench computes the same stamp from its own run and fails when the two differ, so you must
run ``make characterisation`` after any change to a cell or to those files and commit the four
files. Reading the committed figures saves the lane 5 to 8 minutes of CPU in block runs at each
corner.

Every blocks run writes its own ``characterisation.json``. At a corner it compares the committed
file with it and prints ``characterisation_differs``, 0 when the stamp and every figure are
equal and 1 otherwise, and the project row ``characterisation_equal`` holds that figure at 0 at
the four corners. A missing committed file prints 1. A figure counts as equal within 10^-9 of
its field's largest value (``EQUAL_SHARE``). ngspice repeats a deck bit for bit on one host:
blocks runs at tt, ss_hot and ss_cold of commit 852dc99, with only a print of each deck's CPU
time added, rebuilt every figure of the committed files of commit baceaaf exactly. The
tolerance admits rounding in the last bits of a figure, such as the shorter edge sweep left in
E0's instant. A blocks run at tt of commit bf2287e, whose file ``python3 -m kerla.characterise``
then committed, and a second run on that file printed 1 and then 0. Any change to a cell or a stamped file fails that row at every corner until
``make characterisation`` runs again, as the lane does. A mismatch sample compares nothing,
because no file is committed for it.

Block runs
----------

The block runs give the model its inputs at the corner being signed off.

============  ===========================================================================
Run           What it measures
============  ===========================================================================
pi_phase      CKD rising crossing for each of the 64 data codes, swept up from 0 to 63
              and over the wrap to code 0, four clock periods a code, read in the last
              period, with the interpolator loaded by latch_bank and clkdiv
step          step response at the latch inputs through channel, pads, ctle and limamp,
              one copy with a small step for the linear part and one with the full swing
              for the limiter level, both loaded by a clocked latch_bank
latch_offset  D0 decision level from a slow ramp up and down at the pins, and the data
              buffer's gain and offset, which refer it to the sampler inputs
latch_coarse  D0 sampling instant against the CKD crossing, 20 mV edges, 5 ps apart, and
              E0's against the CKE crossing, 10 ps apart
latch_fine    D0 sampling window at 25, 50 and 75 % of the edge, and E0's instant at
              50 %, narrowed to 0.7 ps
============  ===========================================================================

Every latch sweep point takes three clock periods: the rising edge under test, a settled
high bit and a settled low bit, so that the old bit of every tested edge has settled for at
least 60 ps and the latch's last decision is always a 0. The edge may lie from 60 ps before
to 80 ps after the CKD crossing. The sampling delay, aperture and offset are referred to the
latch bank pins, where the model's step is read, and the edge's delay through the data buffer
and the offset at the sampler inputs are printed beside them. A bracket whose decisions do not
pass the threshold moves by its own width towards it, and the bench fails, naming the level,
when the threshold lies outside that span, because the latch then does not decide there. The
offset ramp spans ±8 mV first, and ±16.3 mV on the same grid where the latch does not flip
within that. The bench prints each deck's CPU time on a ``cpu:`` line.

The lane run's steering lines are those that kerla_logic holds when it first locks at
0 ppm with no asymmetry, its loop closed on Verilator through the model of the same corner
(``kerla.rtlloop.lock_lines``), with its reset registers: rising data edges only, every
pattern enabled and no edge trim. The lane drives the data and edge codes of those lines.
The blocks bench runs the same logic for rows 4 to 6 (``kerla.lane.rtl_loop_figures``).

Lane run
--------

The source sends 266 PRBS7 bits after a lead-in of 66 UI at the PRBS mean, through the
channel, the 200 fF far-end load and the real ``rx_term``. The steering lines are held low
through the operating point and step to the two codes 100 ps later (see below). The
testbench recovers the sixteen streams at vdd/2 on their common 500 ps grid, restores bit
order with ``kerla.bitmap``, aligns the data with the bits sent and compares every recovered
bit that falls on a sent bit.

======================  ==================================================================
Figure                  Meaning
======================  ==================================================================
bits                    data bits compared with those sent
bit_errors              data errors plus edge samples that differ from two equal data
                        bits on either side of them
eye_width_ui            widest gap between the folded zero crossings at the sampler
                        inputs inside latch_bank over the compared bits
eye_height_mv           inner opening at the centre of that gap, differential
eye_width_pin_ui        the same at the latch_bank input pins (eye_height_pin_mv)
model_eye_width_ui      peak-distortion eye of the model at the latch_bank pins
eye_width_error_pct     model against the pin eye, as a share of its width
pad_mean_pct            mean differential pad voltage over the compared bits, as a share
                        of the 400 mV swing
energy_pj_per_bit       all supply power over the compared bits at 16 Gb/s
i_<block>_ma            mean current of each block's own supply over the compared bits
ck1g_to_data_ps         median delay from the latest ck1g edge, either direction, to a
                        stream transition, and its spread (ck1g_to_data_spread_ps), at
                        the ck1g and stream nodes that carry deser8's input load
lane_cpu_s              CPU time of the lane transient, failed operating-point tries
                        included
cpu_s                   CPU time of the whole bench command, its ngspice runs included
                        (printed by the blocks bench as well)
======================  ==================================================================

The eye and training plots of a lane run are written into its own run folder.
``make plots`` runs the lane bench at tt and copies them to ``doc/eye_tt.png`` and
``doc/training_tt.png``.

CPU of the lane transient
-------------------------

The lane transient, the longest run of a CI run, integrates at ngspice's default reltol of
1e-3 instead of the sign-off's 1e-4. Unlike the block decks, whose time steps are held by the
bench clocks' corners, its 4 ps output step leaves the steps to the truncation error, so the
looser tolerance takes about a third off its CPU time. The change was run side by side with the
deck as committed, at ss_cold, the slowest corner, and then at tt, ff_cold and ss_hot against the
CI run of commit acdd9ba (lane bench, latch bank extracted, scripts of commit e68f3e6 with only the
tolerance changed):

===============================  =========  =========  =========  =========  =========  =========  =========  =========
Figure                           ss_cold    ss_cold    tt         tt         ff_cold    ff_cold    ss_hot     ss_hot
                                 1e-4       1e-3       1e-4       1e-3       1e-4       1e-3       1e-4       1e-3
===============================  =========  =========  =========  =========  =========  =========  =========  =========
bit errors in 266 bits           0          0          0          0          0          0          0          0
eye width at the samplers (UI)   0.9439     0.9440     0.9500     0.9506     0.9633     0.9683     0.9305     0.9318
eye height at the samplers (mV)  455.1      456.2      420.5      421.5      407.6      408.6      424.8      424.7
eye width at the pins (UI)       0.9405     0.9390     0.9504     0.9525     0.9610     0.9599     0.9360     0.9378
eye height at the pins (mV)      679.2      679.4      577.5      577.5      599.9      599.8      503.5      503.8
eye width error (%)              1.402      1.252      1.594      1.810      1.072      0.959      1.462      1.655
pad mean (%)                     0.0124     0.0129     0.0136     0.0145     0.0101     0.0108     0.0164     0.0174
energy (pJ/bit)                  8.871      8.872      9.756      9.757      10.95      10.95      8.591      8.591
ck1g to data (ps)                244.3      244.3      243.0      242.7      239.9      240.0      242.4      242.6
transient CPU (s)                1228       869        1512       755        1895       893        1534       618
===============================  =========  =========  =========  =========  =========  =========  =========  =========

Every figure moved by less than 0.6 % of its value (the sampler eye width at ff_cold, 0.3 ps),
and the eye width error and the pad mean, which are small differences of such figures, by at
most 0.22 and 0.001 percentage points, against limits of 20 and 2 %. The CPU times at 1e-4 for
tt, ff_cold and ss_hot are the CI run's, on a machine that ran slower, so only the ss_cold pair, run
together on one machine, shows the saving (29 %). The tt run at 1e-3 also spent about half of its
CPU on an operating point that failed under gmin alone before the shunt set reached it, so tt
now tries the shunt set first, as ss_cold and ff_cold do, which leaves its deck as it was.

Design failures met
-------------------

Interpolator operating point with a stiff data level
   The pi_phase deck set the latch bank's data inputs with ideal voltage sources. Its
   operating point then failed in ``pi`` (``xpi.xrxi.xq1``) with every option tried, while
   the same deck without latch_bank converged. The data now comes through 50 ohm per side,
   as from the limiter, and the operating point converges.

Operating points that depend on the numerical options
   ngspice's HBT self-heating limiter can be handed NaN on the first iteration, and gmin
   and source stepping then fail. ``gmin=1e-10`` is needed by every deck that holds ``pi``
   (its own testbench needs it too). A 1 Tohm shunt on every node was needed by the
   interpolator deck but made the coarse latch sweep fail, and a change in ``clkdiv`` made the
   interpolator deck converge only without the shunt. A deck whose operating point fails
   is therefore run again with the next option set, and the log of the failed try is kept
   beside it (``NAME.op0.log``). This is a workaround. The fix belongs in the blocks, whose
   operating point should converge under default options.

Interpolator phase lost at the period boundary
   The phase of a code was read from the one rising crossing in the last clock period of
   its segment. A code whose phase sat at 125 ps put that crossing 0.3 ps past the segment
   end, and the run stopped at code 47. A code's last crossing is now taken up to 1/8 of a
   period after its end, before the next code's lines have had any effect.

First latch decisions after the operating point
   The first decision of a fine sampling sweep, 0.5 ns after the start, took the old bit
   where the next one took the new one, and the sweep was refused as out of order. Each
   sweep now begins with three warm-up pairs that are not judged.

Phase offset taken over a closed eye
   With a latch aperture of 44 ps the statistical eye at 1e-12 closed for -0.1 UI
   asymmetry, so the loop runs at that asymmetry had no eye centre and returned a NaN
   offset. ``max()`` skipped the NaN and printed the offset of the other runs. The bench now
   fails when any loop run has no finite offset or wander.

Latch sampling window that does not repeat
   Near the 10 and 90 % levels the old bit is only 2 mV from the threshold, and the same
   sweep gave thresholds 1.3 ps apart from one run to the next. Narrowing a bracket by four
   at each step then missed the threshold for good. A bracket now never gets narrower than
   four final pitches (2.8 ps either side), and a miss widens it by three about the same
   centre.

Lane transient too slow
   ``tran 1p`` capped every step at 1 ps, and the lane ran at about 2 minutes of CPU a
   nanosecond. The output step, and with it the largest internal step, is now 4 ps, and
   the transient took about 1100 s. With the interpolator whose sign drivers hold their level
   in a CMOS latch it took 1992 s, over the 20 minutes allowed. The lane deck now integrates
   with Gear's method: the first 7 ns of the lane at tt took 226 s of CPU against 502 s with
   the trapezoidal rule, and the latch-input crossings of the two runs lie at most 0.72 ps
   apart (0.17 ps on average), the CKD crossings at most 0.29 ps. The whole lane transient at
   tt now takes 790 s (lane bench, tt, schematic).

Runt pulses on the 2 Gb/s streams
   With the interpolator above, outputs o0 and o1 of every demux4 carried runt pulses of 74
   to 211 ps (lane bench, tt, schematic), so some transitions lay 0.42 of a 500 ps period off
   the common grid and no bit was compared. A run of the lane deck to 7 ns with the first
   demux4's nodes saved showed a 2 GHz master passing data into its slave while ck2 crossed
   slowly. The fix is in the demux4 latches (see the demultiplexer note), and the timing
   testbench now checks the shortest pulse on all sixteen outputs.

Interpolator phase read on a drifting clock
   Swept up only, the pi_phase curve at tt spanned 117.9 ps over its 63 steps, which left a
   step of 7.1 ps from code 63 back to code 0, where the interpolator's own testbench reads
   3.9 ps. In that run (lane bench, tt, schematic, sign-off run of commit edad82d) code 0,
   held to the end of the 3 ns settling segment, still moved by -0.04 ps a period, and a
   code read after a quadrant boundary moved by up to 3.2 ps between its two periods. The
   phase therefore both drifts after the operating point (the interpolator testbench traced
   a drift of the CKD duty cycle to the self-heating left by the operating point) and lags a
   step. The sweep now runs up and back down and takes the mean of each code's two readings,
   which straddle the same instant, so a drift that is linear in time and the lag of the last
   step cancel. The two readings of a code differ by -2.5 to +2.8 ps, the curve spans
   119.7 ps and the step back to code 0 is 5.3 ps (blocks bench, tt, schematic). The drift is
   not linear over the 35 ns of the sweep, so part of it stays.

Source asymmetry of the wrong sign
   ``source_points`` slowed the falling edge by 2 x asymmetry, so a negative asymmetry gave a
   falling edge faster than 20 ps. A negative asymmetry now slows the rising edge instead.

Whole-lane operating point with the new interpolator
   The interpolator whose sign drivers hold their level in a small CMOS latch made the
   whole-lane operating point fail with every option set, stopping at
   ``xlane.xfront.xctle.xqin_p``. From an all-zero first guess every driver output floats,
   the switches push the emitter and tail nodes far off, and the HBT self-heating goes to
   NaN. The lane deck and the pi_phase deck now start the interpolator's switch gates at the
   levels of their lines (``kerla.pibench.gate_nodesets``). The lane's operating point then
   converges at tt, ss_hot and ss_cold with ``gmin=1e-10`` alone.

Latch sweeps that never pass a threshold
   At ss_hot, ss_cold and ff_cold (blocks bench, commit a377431) the fine sweeps at the 10
   and 90 % levels never crossed their thresholds. At ss_hot the 10 % sweep took the new bit
   even for an edge 84 ps after the CKD crossing, and at ss_cold it found the threshold only
   near 55 ps, where the 50 % point lay at 16 ps and the 90 % point at 2.5 ps. The offset ramp
   of the same runs flipped at +3.1 and -1.6 mV (ss_hot) and +2.1 and -0.5 mV (ss_cold), so
   D0 carries a decision memory of about 3.6 and 1.5 mV at the pins beyond one period of
   latency. At 10 and 90 % the old bit was only 2 mV from the decision level, so the memory
   of the last decision, not the edge, decided the sample. Each miss widened the bracket
   threefold about the same centre, and with two periods a point the edges of a 270 ps
   bracket overlapped their neighbours. That gave the empty crossing list at ss_hot, the
   decisions that read 1 1 1 1 1 1 0 1 1 at ss_cold (the 0 and the 1s after it were resolved
   to only 55 to 190 mV) and the lost settled bits at ff_cold. The sweeps now use 20 mV
   edges read at 25 and 75 % (10 mV from the decision level at the pins), three periods a
   point, and a bracket that moves by its own width towards a missed threshold within a
   fixed span. With the interpolator's clock levels the window was then found at ss_hot and
   ss_cold without a single decision out of order (lane bench, commit e36cf4a, where the
   figures were referred to the sampler inputs): sampling delay 20.3 and 18.4 ps, aperture
   19.2 and 9.8 ps, offset 0.98 and 0.95 mV.

Operating points at 85 °C
   The front-end step deck at ss_hot failed with the 1 Tohm shunt and converged without it,
   and with a third copy it failed under both sets. At 85 °C the kit's HBT model hands NaN to
   its self-heating limiter on the first Newton step of every operating point, even for one
   npn13G2 between two resistors; at 25 and -40 °C the same circuit converges in that step.
   gmin stepping then starts from the NaN and fails behind the channel ladder. The step and
   latch decks now begin with gmin stepping (``noopiter``), which gives the same solution,
   and the three-copy step deck's operating point at ss_hot converged so in 14 s. The 1 Tohm
   set stays behind it as a retry.

Eye read ahead of the latch bank's data buffer
   The eye rows were read at the latch_bank pins, so a slow or offset data buffer could close
   the samplers' eye while the rows passed. The buffer's outputs are now labelled
   ``sampler_p`` and ``sampler_n``, and the lane deck reads the eye rows there and prints the
   pin eye beside them. A model step read at the same node failed: the four masters kick
   back about 7 mV peak to peak onto it, and a copy of the deck without a step cancels that
   only until the data moves, so the linear step at ss_hot carried 7.4 mV of ripple on a
   10.8 mV response (4.5 and 7.0 mV against 34 mV at ss_cold). The statistical eye of the
   model then closed at 1e-12 at ss_hot and the loop runs at ss_cold locked 0.5 UI off
   (lane bench, commit e36cf4a). The model's step, and with it the agreement figure, is
   therefore still read at the pins; a step at the samplers needs the buffer's own small-
   signal response applied to the pin step, which is not built yet.

Operating points at the slow corners
   The whole lane's operating point failed under both option sets at ss_hot, and at ss_cold it
   converged only in ngspice's transient start (lane bench, ss_hot and ss_cold, last sign-off
   run). That start holds the sources at their first values for 10 µs, which leaves the
   bench's 100 nF coupling capacitors far from charged, so the ss_cold transient began with
   the pads at 0.04 V and the CTLE drawing 1.4 µA. The transient that stopped at 5.89 ns in
   ``xlane.xfront.xctle.xqtail_p`` therefore started far from the operating point. Hand-run
   decks of parts of the lane found three circuits whose junction or output currents nothing
   bounded while the gmin steps pulled their nodes low: the limiter's cascode bases on vcc,
   the interpolator's clock receiver bases on the 50 ohm clock pins, and the bias block's
   undegenerated output mirrors. Each is mended in its block (see the limiter, interpolator
   and bias notes). The lane's operating point at ss_hot then converged by dynamic gmin
   stepping with the first option set, and its transient ran to its end at 23.18 ns in 2269 s
   of CPU. The lane bench's own comparison, applied to those waves with the front-end delay of
   the last sign-off run, found no error in 266 bits and 136 steady edges, and an eye of 0.93
   UI and 417 mV at the samplers (hand-run lane deck, ss_hot). At tt the operating point still
   converges by dynamic gmin stepping, and the transient ran to its end in 1498 s of CPU with
   no error in 266 bits and an eye of 0.95 UI and 429 mV at the samplers (hand-run lane deck,
   tt, compared the same way).

Balanced latches at the ss_cold operating point
   The coupling capacitors are open at DC, so the pads sit at one level and the data is
   balanced through the whole lane, and the bench clocks are static. A CML latch that holds
   is bistable, and its balanced state is a DC solution as well. In ngspice's transient start
   of the ss_cold lane every divider stage, every latch_bank output and every demux4 latch sat
   at that balanced state, after the operating point had failed dynamic and true gmin stepping
   and source stepping (lane bench, ss_cold, last sign-off run). At ss_cold the lane deck now
   starts the divider stages (each output with its p side 0.2 V high, its master the other way
   round) and the 60 demux4 latch outputs (p side 0.2 V high) off balance by nodesets
   (``kerla.lane.latch_nodesets``). The transient clocks new data into every latch during the
   lead-in, so either state is a valid start.

   Hand-run operating-point decks of the lane with the first option set gave the following
   (analysis time of one ngspice thread).

   ==================  ==============================  ==============================
   Nodesets            ss_cold                         other corners
   ==================  ==============================  ==============================
   none                every method failed             not run
   divider only        dynamic gmin stepping failed    not run
   demux4 only         dynamic gmin stepping, 98 s     tt: dynamic gmin stepping failed
   divider and demux4  dynamic gmin stepping, 105 s    tt: dynamic gmin stepping, 163 s;
                                                       ss_hot: the same, 286 s;
                                                       ff_cold: every method failed
   ==================  ==============================  ==============================

   The two runs that failed dynamic gmin stepping were stopped in true gmin stepping, and the
   divider-only run set its levels 0.02 V lower than the others. Every converged solution
   still has the divider balanced (ck4, ck2 and ck1 below 1 µV), and the demux4 latches settle
   0.19 to 0.23 V apart. With the demux4 nodesets alone their polarity came out opposite to
   the nodesets, so the stepping, not the nodeset value, picks the state. The ff_cold lane
   converges without these nodesets by source stepping (lane bench, ff_cold, last sign-off
   run). With them source stepping stopped on a singular matrix in a latch_bank clock
   transistor (``xlane.xlatch.xd1r.xmch``) after about 29 minutes, so the nodesets are set at
   ss_cold only.

   With them the lane bench at ss_cold ran to its end (commit 7c7258f, whose ss_cold deck
   differs from the present one only in a comment). Its operating point converged by dynamic
   gmin stepping, and the transient ran through the 15.64 ns where it had stopped before.

   ==========================  ============
   Figure                      ss_cold
   ==========================  ============
   bit_errors                  0
   bits                        266
   steady edges checked        136
   eye_width_ui                0.945
   eye_height_mv               459
   eye_width_pin_ui            0.941
   eye_height_pin_mv           680
   model_eye_width_ui          0.927
   eye_width_error_pct         1.44
   pad_mean_pct                0.012
   energy_pj_per_bit           8.63
   lane_cpu_s                  1890
   cpu_s                       1968
   ==========================  ============

Shunt set first at ss_cold
   With the dummy shifter on latch_bank's CKE amplifier, the ss_cold lane lost its operating
   point under the first option set (gmin alone) after about ten minutes of dynamic gmin, true
   gmin and source stepping, and the second set (the 1 Tohm shunt) reached it by source
   stepping. The transient then ran with 0 errors over 266 bits (lane run of commit 2cabb4d).
   The ss_cold deck now tries the shunt set first (``kerla.lane.SHUNT_FIRST_CORNERS``).

Lane transient at ff_cold
   In the sign-off run of commit 56e266c the lane at ff_cold took 4168 s of CPU and 76 minutes
   of wall time, against 1823 s at tt, with about as many timepoints. Over its first 3 ns the
   ff_cold deck needed 5.0 Newton iterations a timepoint against 3.9 at tt, rejected 210
   timepoints against 5, and spent 16 ms a factorisation against 4.7 ms, because the sparse
   solver kept reordering its matrix. With KLU the same whole deck took 1582 s of analysis, and
   its sampler crossings lay within 0.04 ps and its sixteen streams within 0.06 ps of the
   sign-off run's (hand-run lane deck, ff_cold). KLU's operating point at tt took 13,104
   iterations against 1,312, so the lane deck uses KLU at ff_cold only. In the sign-off run of
   commit 0899328 the lane transient at ff_cold took 1635 s with 0 errors over 266 bits. The
   divider's ck1 started in the other state than in the sparse run, which moves ck1g by half a
   period and not the sampling instants (the clock divider's note, R2).

Operating point on the reworked interpolator
   With the interpolator reworked for a linear curve (the interpolator's design note, C1) the
   lane lost its operating point at tt under both option sets and at ff_cold under both sets
   with KLU, each time with the HBT self-heating limiter handed NaN on the first iteration and
   every stepping failing after it (lane runs of commit fc4f5af). ss_hot and ss_cold converged
   on their first sets. Hand-run copies of the deck with other sets showed that a 10 Gohm shunt
   on every node reaches the operating point at tt, and at ff_cold the 1 Tohm shunt set and
   the 10 Gohm set do so by source stepping once KLU is left out, while every KLU set tried,
   with or without the latch nodesets and noopiter, fell back on ngspice's transient operating
   point, which the bench refuses. The deck now tries the 10 Gohm set last at every corner,
   ff_cold starts with the 1 Tohm shunt set, and no corner uses KLU. The whole ff_cold deck
   with the sparse solver took 865 s of CPU (hand-run lane deck of commit a0115bb), against
   1635 s with KLU on the earlier interpolator.

One deck for every corner
   With the divider's resistor sinks the ss_cold lane no longer needs the latch nodesets. A lane
   run at ss_cold without them (cells of commit 852dc99, shunt set first) reached its operating
   point and gave 0 errors over 266 bits, an eye of 0.945 UI and 457 mV at the samplers and
   8.84 pJ/bit, the figures of the run with the nodesets, in 387 s of transient CPU against
   587 s. The nodesets and ``latch_nodesets`` were removed, so the deck differs between corners
   only in its corner parameters and in the order in which it tries its option sets.
