Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases through it and reported the faults that they
could show. A second reading of the plan and the specification added the cases R1 to R5, which were found
by reading alone and are checked here by the shortest run that shows them.

Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where the
covering part is not built yet, the row says so, and the item stands on the pending list
(signoff/pending).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A binary-to-thermometer decode changes 15 unit lines and both signs at a quadrant boundary, and
       skewed lines leave transient weights up to 0.48 UI away, so CKD jumps or the divider skips.
     - high
     - One steering bit per unit cell in Johnson order (kerla/pi_decode.py), so each event moves one line,
       and a sign changes only while its pair carries no cell.
     - The pi bench steps the code across 15/16, 31/32, 47/48 and 63/0 both ways with 100 ps of skew on
       the lines and prints boundary_step_ps (row pi_boundary). clkdiv hangs on CKD in the same bench,
       and the bench counts ck4 edges against the CKD edges of each boundary test (row pi_ck4_skips,
       no skip): 0 skips at tt and ss_cold (pi bench, schematic, commit ddd621b).
   * - DR2
     - refclk sampled in ck125 aliases, and a pass band of exactly 200 ppm rejects inputs on the limit.
     - high
     - Count refclk in its own domain, cross a Gray count, window of 2^16 cycles; the pass band is
       +-18 counts of 81,920 after L7 (rtl/frequency_counter.sv, rtl/sequencer.sv).
     - The logic bench (kerla/logicbench.py) runs refclk on an incommensurate period from a seeded phase:
       +-200 ppm on 20 seeds, +-1000 and +5000 ppm, 0 ppm within one count. It runs on Verilator in every
       sign-off run (bench logic).
   * - DR3
     - One 4 GHz phase cannot capture four streams that change 31.25 ps apart.
     - high
     - The latch bank retimes E0, D1 and E1 onto CKD's rising edge. Every capture window of the retiming
       chains is at least 0.5 UI wide (circuits/latch_bank.spice).
     - The timing bench (latch_bank, clkdiv and four demux4) prints the setup and hold slack of each stream
       at the first demux latch at every corner (rows timing_setup and timing_hold, at least 25 ps), and the
       shortest pulse on the sixteen demux4 outputs (row timing_pulse, at least 450 ps). That row came after
       the whole lane showed runt pulses from a 2 GHz master passing data into its slave on the slow ck2.
   * - DR4
     - A follower ahead of a stacked latch leaves 0.275 V for the clock pair and tail at ss_cold, and a
       follower-fed pair sees Vce above the model's 1.6 V.
     - high
     - Samplers and demultiplexer latches are driven at collector level, followers only ahead of single
       pairs with a collector resistor, level shifts sized for ff_cold and ss_cold.
     - Every CML block's bench prints vce_max_v, mos_max_v and tail_min_v from kerla/stress.py at every
       corner, held by the project's rows (at most 1.6 V, tails at least 0.3 V).
   * - DR5
     - The frequency check outlasts every start code, so the lock-time row would time only the window.
     - high
     - A forced start code is loaded into the phase accumulator on entry to phase lock, keeping the
       integral and setting the acquisition gear.
     - The blocks bench times lock from each of the 64 forced codes (lock_time_us), and tests/test_loop.py
       checks that lock from the locked code plus 16 takes at least 16 words longer. The register is
       START_CODE in rtl/registers.sv. In the logic bench's case dr5_lock_from_locked_code, lock takes
       64 updates from the locked code and 128 from 16 codes away (logic bench run of commit 99de5f7).
   * - DR6
     - A source that starts on its first bit charges the 100 nF coupling capacitors to the 1 level, and the
       eye closes on one side.
     - high
     - The bench source sits at its differential mean through the operating point and the lead-in.
     - The lane bench prints pad_mean_pct over the compared bits (row pad_mean, at most 2 %).
       tests/test_lane.py runs a source that starts on a 1 and shows the offset.
   * - DR7
     - ESD capacitance falls at the cold corners, so a pad sized to 200 fF at tt reads about 198 fF there.
     - high
     - The pad load is sized so that the least value over the four corners is at least 200 fF.
     - The termination bench at every corner (row pad_capacitance).
   * - DR8
     - A 1:8 stage at 2 GHz has no margin in sg13g2_dfrbp_1, and a binary counter's carry takes 0.6 ns.
     - high
     - deser8 samples on both edges of a 1 GHz clock into two 4-deep shift registers with Johnson dividers.
     - The deser bench at every corner (rows deser_errors and deser_bits), 0 errors in 256 bits at
       each (commit 66b7086), and ``make deser-sweep`` to 2.2 Gb/s at ss_hot, 0 errors in 256 bits
       at 2.0, 2.1 and 2.2 Gb/s with a setup slack of 111.1, 81.6 and 58.4 ps (deser bench, ss_hot,
       schematic, commit d9580c7).
   * - DR9
     - The hand-off from cml2cmos into deser8 has no bench, and the wrong clock polarity crosses the next
       transition at ss_hot.
     - medium
     - The clock edge into deser8 is chosen so that the first rank samples mid-bit (see R2), and the
       first rank has a clock net of its own for each edge with a short insertion delay.
     - The deser bench feeds its streams and ck1 through seventeen cml2cmos cells from sources like the
       demux4 output buffer and prints the first rank's setup and hold slack. The first deser8 sampled
       at the next transition at ss_hot (setup slack -186.6 ps, 63 of 384 bits wrong). With the first
       rank on its own light clock nets and the ck1 converter at mult=3 (C5), no bit is wrong at any
       corner, and the setup and hold slack are at least 103.0 and 126.1 ps (deser bench, schematic,
       commit 66b7086, 256 bits each).
   * - DR10
     - The wander budget left out the hold drift at 200 ppm and the interpolator INL.
     - medium
     - Unit cells sized for equal phase steps, an eye-width design target of 0.6 UI at the slow corners,
       and the timing budget written term by term.
     - The blocks bench prints wander and margin with both signs of offset and asymmetry, and
       tests/test_loop.py runs a synthetic arctangent interpolator whose wander is known.
   * - DR11
     - The energy budget left out level shifters, followers and the retiming latches.
     - medium
     - The budget was itemised again, 9.8 pJ/bit against the 12 pJ/bit limit.
     - The lane bench prints energy_pj_per_bit and each block's current against its line at tt.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - D0 leaves the latch bank 2 UI ahead of the other three streams, so a natural bit map scrambles the
       data and pairs edges with the wrong bits.
     - high
     - The slot order is E0, D1, E1, D0, kept in one map (kerla/bitmap.py) that every bench uses.
     - The lane bench maps its sixteen streams through kerla/bitmap.py and compares data and edges with
       the bits sent. The logic bench's case r1_replay_lane_tt replays the lane's streams at tt
       (tests/cases/replay/lane_tt.txt) through the Verilog view of deser8 and word_1to2 in Icarus
       (tb/logic/replay.py) and compares the recovered words with the bits sent. A synthetic replay
       case in tests/test_replay.py recovers all 1088 bits it sends, and fails with two streams
       swapped. It had failed after deser8's clock nets were split, because the zero-delay Verilog
       view changed ck250 in the same time step as the first rising rank, and it passes since the
       Johnson divider shares that rank's net ckr0.
   * - R2
     - Inverting ck1g swaps its edges but cannot move deser8's sampling instants.
     - high
     - The rule for deser8: select the ck2 edge that clocks the last divider, not ck1g's polarity, and
       drive the deser bench with the ck1g-to-data delay measured in the lane at the same corner.
     - The timing bench prints the delay from ck1 to the demux4 output transitions and back
       (data_to_ck1_ps, ck1_to_data_ps), at least 237.5 and 255 ps at every corner (runs of commit
       e49445d), so every ck1 edge lies more than 200 ps from a transition.
       The lane bench prints ck1g_to_data_ps at every corner, and the deser bench takes it from lane
       runs: 239.87 ps at tt, 233.41 ps at ss_hot, 239.50 ps at ss_cold and 238.52 ps at ff_cold
       (lane bench runs on the cells of commit e49445d). With those delays the deser bench at
       ss_hot read a setup slack of -187.6 ps (CI run of commit 235c325): the first rank clocks
       one stream at its transition, which is open in signoff/pending.
   * - R3
     - The edge samples are never checked on transistors, although they feed the detector.
     - high
     - In every lane run each edge sample that lies between two equal data bits is compared with them.
     - The lane bench adds edge mismatches to bit_errors (kerla.measure.edge_check).
   * - R4
     - Nothing checks the RTL's steering decode against the interpolator over all 64 codes.
     - high
     - The pi bench takes its vectors from the decode, today kerla/pi_decode.py.
     - The pi bench takes its static vectors from rtl/pi_decode_vectors.txt, which kerla/pi_vectors.py
       dumps from rtl/pi_decode.sv in Icarus. tests/test_rtl.py checks that a fresh dump equals the
       committed file and kerla/pi_decode.py.
   * - R5
     - Only one sign of rise/fall asymmetry is run, which can hide a phase offset above the limit.
     - medium
     - Row 4 is run with the falling edge slowed and again with the rising edge slowed, at both signs of
       the frequency offset.
     - The blocks bench runs the loop at +200 and -200 ppm with +0.1 and -0.1 UI and prints the
       worst absolute offset and wander of the four runs. A negative asymmetry slows the rising
       edge of the lane's source.

Findings of the first lane review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The blocks and lane benches stop in their characterisation at ss_hot, ss_cold and ff_cold and in
       the mismatch samples, so twelve locked rows have no figure there.
     - high
     - The latch sweeps mistook the D0 latch's memory of its last decision for its threshold: a slow
       offset ramp flipped 1.5 to 3.6 mV apart, and the 10 mV test edges were read at 10 and 90 %, only
       2 mV from the decision level. Each sweep point now takes three periods (the edge, a settled
       high and a settled low), the edge is 20 mV, the window is read at 25 and 75 %, and a bracket
       that misses moves towards its threshold within -60 to +80 ps, outside which the bench fails and
       names the level (kerla/characterise.py). At 85 °C the kit's HBT model hands NaN to its
       self-heating limiter on the first Newton step, even for one transistor between two resistors,
       so the step and latch decks start with gmin stepping. Junction currents that ran away
       thermally while the operating point was found are bounded in the circuits: a base resistor on
       the limiter's cascodes, base resistors in the interpolator's clock receivers, and source
       degeneration in the bias mirrors (doc/design_notes/lane.rst). The characterisation's bench
       clocks start from their common mode. The lane refuses a transient that starts from ngspice's
       transient fallback, which at ss_cold had left the coupling capacitors uncharged and stopped the
       transient at 5.89 ns. At ss_cold the divider stages and demux4 latches rest at their balanced
       state, from which the whole lane's operating point failed every stepping method; the lane deck
       started them off balance there by nodesets, which at ff_cold broke the source stepping that
       converges there. With the divider's resistor sinks (commit e49445d) the ss_cold deck
       reaches its operating point without them, and a lane run at ss_cold on the sign-off's own
       codes 5 / 21 (cells of commit 852dc99) gave 0 errors over 266 bits and the same eye, so the
       nodesets were removed and one lane deck serves every corner. The block decks try a fourth option set last, with a 10 Gohm shunt on
       every node, because mismatch sample 4 at tt lost the latch offset deck's operating point
       under the other three once the divider and demultiplexer changes had moved its draws (CI
       run of commit 235c325); that deck converged with it by gmin stepping. The latch offset
       ramp spans 16.3 mV after a mismatch sample's offset of 8.26 mV lay outside its 8 mV.
     - The blocks and lane benches at all four corners and in every mismatch sample, in every sign-off
       run; each prints its CPU time. tests/test_lane.py holds the sweep's decision and threshold
       cases. In the sign-off run of commit 0899328 the blocks bench and the lane ran to their end
       at all four corners, the lane with 0 errors over 266 bits at each, and four of the five
       mismatch samples of the blocks bench at tt; sample 5 stopped in the latch offset ramp, which
       was then widened (commit c476f25).
   * - L2
     - The loop wanders over the limit at tt, and the plain loop does as well as Kerla's.
     - high
     - The loop of L7 to L10 is in the RTL (rtl/), and the blocks bench closes it on Verilator through
       the model of its corner (kerla/rtlloop.py). kerla/loop.py is its reference in the tests. With
       the settled interpolator curve of L3 the wander fell to the limit at tt. The mask and trim
       defaults come from the search of L6.
     - The blocks bench prints both loops' offset, wander and margin at every corner. In the sign-off
       run of commit 0899328 Kerla's loop wanders 0.130, 0.151, 0.168 and 0.140 UI at tt, ss_hot,
       ss_cold and ff_cold, and the plain loop 0.128, 0.152, 0.171 and 0.149 UI. With the
       interpolator of C1 and the latency of C2 (runs of commit baceaaf) Kerla's loop wanders
       0.093, 0.122, 0.111 and 0.103 UI and the plain loop 0.089, 0.113, 0.110 and 0.102 UI, and
       the row is met at every corner.
   * - L3
     - The model's interpolator curve is read before the interpolator settles, up to 4.2 ps apart
       between the two readings of one code.
     - medium
     - The blocks bench steps the code once up through all 64 codes and over the wrap, holds each for
       four clock periods as the pi testbench does, and reads the last. Its bench clocks start from
       their common mode, which took the drift of code 0 over the sweep from 2.98 ps to 0.68 ps at
       tt, and what remains is removed as linear in time (kerla/characterise.py).
     - The pi bench compares its static curve with the committed model curve of its corner and prints
       curve_difference_ps (row pi_model_curve, at most 0.5 ps): 0.61, 1.17, 0.96 and 0.53 ps at tt,
       ss_hot, ss_cold and ff_cold in the sign-off run of commit 0899328, and 0.29, 0.86, 0.71 and
       0.17 ps on the interpolator of C1 (pi testbench runs of commit a0115bb), so the row is open
       at the slow corners (pending).
   * - L4
     - The eye rows are read at the latch bank's pins, ahead of its data buffer.
     - medium
     - The data buffer's outputs are the nets sampler_p and sampler_n of circuits/latch_bank.spice,
       labelled on Metal4 in the drawn bank, and the lane bench reads eye_width_ui and eye_height_mv
       there in the extracted netlist. The model's step stays at the pins, because the masters kick
       back about 7 mV peak to peak onto sampler_p/n.
     - The lane bench prints the sampler eye and the pin eye (eye_width_pin_ui, eye_height_pin_mv) at
       every corner where it runs.
   * - L5
     - The DR4 rows hold every sg13_lv terminal pair to 1.6 V, where the model's SOA check warns,
       but the LV MOS model card states 1.5 V as the drain-source maximum of its data. Follower
       sinks on the clock gate nets of the divider and the latch bank reach 1.55 to 1.59 V at
       ff_cold.
     - medium
     - Every sg13_lv drain-source voltage within 1.5 V at every corner. The latch bank has a
       resistor between each gate net and its sink drain (0.8 µm of rppd). The divider's
       followers sink into rppd resistors to ground instead of sg13_lv devices, with amplifier
       loads lengthened to keep the clock swing, and the demultiplexer's input buffer and the
       divider's ``xamp4`` have longer series resistors under their pairs. The divider's
       earlier mend, a resistor above each mirrored sink, cost the whole lane its operating
       point at tt and ss_hot together with the latch bank's resistors, so it was withdrawn (the
       clock divider's design note). The resistor sinks leave a slower clock edge, on which the
       divider's 1 GHz stage oscillated at ff_hot_low and the demultiplexer's 4 GHz stage passed
       a runt in the lane at ss_hot, so both stages now have hold devices wider than their
       track devices. With the resistor sinks the lane deck reached its operating point at all
       four corners (lane bench runs on the cells of commit e49445d).
     - Each block bench with sg13_lv devices prints vds_max_v from kerla/stress.py, held by the
       rows pi_vds, latch_bank_vds, clkdiv_vds, demux4_vds, cml2cmos_vds and bias_vds (at most
       1.5 V). ctle and limamp hold no sg13_lv device and print no vds_max_v. The latch_bank
       testbench gives 1.405, 1.305, 1.196 and 1.498 V at tt, ss_hot, ss_cold and ff_cold with its
       resistors (sign-off run of commit 0899328). The clkdiv testbench gives 1.388, 1.292, 1.173
       and 1.475 V (runs of commit e49445d), each on a demultiplexer load's input buffer tail.
   * - L6
     - With every rising pattern within 0.25 UI enabled, the loop can settle in the gap between two
       crossing clusters with no gain.
     - high
     - The MASK and EDGE_TRIM registers have one reset value each (rtl/registers.sv), chosen by
       kerla/maskpick.py (make mask-pick) from the crossing tables of the four committed
       characterisations: every rising pattern crosses within 0.031 UI of the mean at every corner,
       no mask moved the worst wander by more than 0.01 UI, and the trims that lowered it moved the
       offset past 0.1 UI (trim -2: 0.110 UI). The reset values stay every pattern and trim 0
       (doc/design_notes/model.rst).
     - tests/test_loop.py::test_default_mask_locks_in_the_gap_between_clusters runs the four-cluster
       synthetic step: the default loop wanders 0.160 UI, one cluster with a trim of -3 wanders 0.070 UI.
       The blocks bench runs the RTL loop with the reset values at every corner; the search's RTL runs
       with the candidates are in the model note, and tests/test_maskpick.py checks its ranking and
       adoption rules.
   * - L7
     - The frequency check sees only the code's rotation, which the one-step limit caps, so +1000 ppm
       passes.
     - high
     - Pass within +-18 counts of 81,920; fail also when the integral reaches its limit, or on a slip
       (an edge sample unlike two equal data samples on either side) over the end of the check.
     - tests/test_loop.py::test_frequency_check_fails_where_the_loop_cannot_follow, and the logic bench
       cases at +-1000 and +5000 ppm with ck125 derived from the code's rotation. At +1000 ppm the
       integral does not reach its limit in either the model or the RTL; the check fails on slips.
   * - L8
     - Loading the forced start code jumps the interpolator by up to 32 codes.
     - high
     - The code walks to the start code one step an update with votes ignored, and pi_decode moves at
       most one line a ck250 cycle on each interpolator for every cause.
     - A monitor in every logic bench case (tb/logic/harness.py) fails a case on two lines changing in a
       cycle or a sign changing while its pair carries a cell; tests/test_rtlloop.py checks the monitor
       and tests/test_loop.py::test_start_code_walk_moves_one_line_a_load the walk.
   * - L9
     - The lock detector declares lock on words with no votes.
     - medium
     - A 32-word block counts towards lock only with at least 24 words that had an enabled decision;
       two words with no data edge in any state after signal detect return to signal detect and set a
       sticky flag.
     - tests/test_loop.py::test_no_lock_without_enabled_decisions, and the logic bench cases with the
       source stopping halfway through the check and after lock.
   * - L10
     - The wander budget has no line for quantisation and the largest step.
     - medium
     - The loop updates on ck250, one step an update at most, which halves the hold drift.
     - tests/test_loop.py::test_largest_interpolator_step_adds_to_wander: one 4.9 ps step adds
       0.0494 UI of wander at +200 ppm (three seeds), against 0.047 +- 0.006 UI.
   * - XC
     - The locked corners never cross slow transistors with a high supply, fast ones with a low supply,
       or passives against transistors.
     - medium
     - Two crossed corners, ss at -40 °C with vcc 2.625 V and res and cap bcs, and ff at 85 °C with
       vcc 2.375 V and res and cap wcs, in crossed/crossed.toml outside the sign-off.
     - make crossed runs every block bench at both (doc/design_notes/corners.rst). Every block works
       there and every row holds. Three cases failed on the way and were mended in their blocks:
       the latch bank's drain-source row at the slow cold corner (1.542 V, mended by its sink
       resistors to 1.464 V), the divider's drain-source row there (1.570 V on a follower sink,
       mended by the resistor sinks to 1.452 V), and the first sizing of those sinks, on which
       the divider's 1 GHz stage lost its count at the fast hot corner (mended by longer
       amplifier loads and then made robust by skewed clock pairs in that stage). A row's at key cannot set the res, cap and HBT corners, so the cases stay
       in crossed/crossed.toml rather than in the sign-off.

Findings of the review of the logic and corners
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The interpolator's curve, not the loop, set the wander. The settled curves in the lane's load
       had an INL of 2.3, 3.8, 4.6 and 2.4 ps peak to peak at tt, ss_hot, ss_cold and ff_cold and
       4.5 to 10.6 ps in the mismatch samples, with steps up to 4.9 ps, and the RTL loop wandered
       0.126 to 0.168 UI against 0.125 UI. The pairs ran at the knee current, the receivers' pole
       at 8 GHz moved with the corners, the boundary codes landed late, and the cell widths were
       fitted at tt alone.
     - high
     - Each interpolating pair has four one-finger devices a side, well below the knee, and
       switches fully into an integrating summing node (130 fF across its loads); the receivers
       have no filter capacitor, larger resistors and one-finger devices; bleeds of about 150 uA
       and a 50 uA keep-alive hold the emitter nodes; wire estimates sit on the receiver outputs
       and tails; the cell widths are fitted on the four corners together (the interpolator's
       design note, fifteen recorded attempts).
     - The blocks bench prints the settled curve's INL and largest step (rows pi_settled_inl,
       pi_settled_step and their mismatch rows). Runs of commit baceaaf: INL 0.52, 1.20, 1.24 and
       1.23 ps, steps 2.28 to 2.55 ps at the four corners, INL 2.01 to 4.98 ps and steps up to
       2.59 ps in the five samples. The INL rows stay open at ss_cold, ff_cold and in the samples
       (pending). The wander reads 0.093, 0.122, 0.111 and 0.103 UI at tt, ss_hot, ss_cold and
       ff_cold, within its row at every corner.
   * - C2
     - The logic bench's harness wrote load k about 1 ns after ck250 edge k, so the detector took
       its vote at edge k + 1. deser8 presents load k only at edge k + 1, so in the chip the vote
       register takes it at edge k + 2. The bench closed the loop one load sooner than the chip
       (the vote of load n moved load n + 4, against n + 5), and every model row comes from it.
     - high
     - The harness holds each load back one cycle and writes it where deser8 presents it
       (tb/logic/harness.py), which the blocks bench's RTL loop uses too. The lag of the first
       16 UI of a load behind the lines stays a term of its own (``LAG_BITS``). The Python
       reference loop, which already applied a vote five loads on, now takes that lag as well.
       From deser8's load to the lines is 4 ck250 cycles (vote, step, phase and line registers,
       see the lane logic note, Loop latency).
     - tests/test_rtlloop.py::test_phase_step_moves_the_lines_as_deser8_and_the_logic_do counts
       4 edges from deser8's load of a stepped load to the first data line change (3 on the old
       harness), and tests/test_loop.py::test_reference_loop_moves_the_lines_four_edges_after_deser8s_load
       counts the same on the reference loop. The logic bench passes 61 of 61 cases (commit
       3cda89a). The blocks bench at tt on that commit reads an offset of 0.070 UI, a wander of 0.130 UI, a
       margin of 0.612 UI and a lock time of 1.28 us, against 0.070, 0.126, 0.616 UI and 0.77 us
       before (Timing model and loop, Loop latency).
   * - C3
     - Two judges of the logic bench cannot fail. LOCKED is left only after two words with no data
       change, so a 72-bit run can never raise cid72_lock_losses even if the loop slips a whole UI
       in it, and the tracking cases pass on a zero error count while the PRBS checker counts only
       when it is in step, which no case reads.
     - high
     - The CID case reads data_word around each of its 24 runs and requires the recovered bits to
       equal the bits sent through the run and the 1000 bits after it, and the sampling phase to
       stay within half the eye's opening at 1e-12 of its centre (0.345 UI at tt). Every tracking
       run requires the checker's in-step bit (STATUS bit 6) before the error count is cleared
       and after it is read. The specification's CID row reads cid72_lock_losses as the runs through
       which the loop lost the data (a wrong bit or the phase past that bound) plus any exit from
       LOCKED, so the row can fail as well (the lane logic note, Judges).
     - tests/test_logicbench.py applies two patches from tests/cases/logic/ to a copy and runs one
       case each: cid_slip.patch (the loop slips one UI at a run) fails cid72_+200ppm at 9 of 24
       runs with 35 to 71 wrong bits and the phase up to 0.580 UI from the centre, and prints a
       nonzero cid72_lock_losses, and
       prbs_never_seeded.patch fails skip_check_then_track_+200ppm on the in-step bit. Both cases
       pass on a clean copy (commit 21f26e5).
   * - C4
     - A lock block passes while the acquisition gear can still carry 0.5 code an update (244 ppm),
       the gain then drops straight to 1/16 code, and once LOCKED no block is judged again, so
       locked stays high through slips.
     - medium
     - Each passing block quarters the gain (1, then 1/4, then locked at 1/16 code a vote), and
       blocks are judged once locked. A failing locked block returns to phase lock at 1 code a
       vote and sets the lock-lost flag (STATUS bit 16). Once locked the balance bound is half as
       wide again (48 load votes), because at the acquisition bound the tracking loop lost lock 18
       to 25 times in 10^6 bits in a mismatch sample while following the curve's large steps (CI
       run of commit f9a69b6). The slewing run is judged at 1 code a vote alone, because below it
       a long run of equal votes is the loop's dither. The reference loop
       follows the same rules (the lane logic note, Sequencer).
     - The logic bench cases skip_check_then_track_+200ppm (lock from reset with the check skipped,
       then 256,000 bits with no PRBS error and the checker in step) and slip_after_lock_+200ppm
       (a 0.5 UI phase step once locked: the lock falls after 21 cycles, the flag is set, the
       sequencer returns to phase lock and locks again after 192 cycles, then 64,000 bits pass)
       both pass, and the logic bench passes 63 of 63 cases (``signoff sim signoff/kerla.toml
       logic``, commit 21f26e5). On the RTL of commit 852dc99 the slip case fails (lock held
       through the step) and the skip case passes. The blocks bench at tt reads the same rows 4 to
       6 as before (Timing model and loop, Gain steps and locked blocks).
   * - C5
     - ck1g drives about 46 fF in deser8 from a cml2cmos stage sized for 10 fF, the lane deck puts
       10 fF on it, and at ss_hot deser8's first rank clocks stream s1 0.7 ps after its
       transition (setup slack -187.6 ps, deser bench, CI run of commit 235c325).
     - high
     - The ck1 converter is the stream converter at mult=3, every device multiplied, for ck1g's
       49 fF (31 fF of cell inputs in the typical Liberty and 18 fF of wire). The lane deck loads
       ck1g with 34 fF for deser8's cells and inner wire. The deser bench sets the lane's
       ck1g-to-data delay at deser8's pins and adds its own converter skew at the sources. The
       first-rank nets and the ck2 edge are unchanged, because with the delays equal they sample
       about 100 ps inside the window on both sides at ss_hot (the 1:8 deserialiser note,
       Sampling instant).
     - Rows deser_setup and deser_hold (at least 25 ps) and deser_ck1g_delay (at most 10 ps) on
       the deser bench. In the CI run of commit 5df1e7b: setup 168.2, 111.1, 101.9 and 196.1 ps,
       hold 151.3, 128.4, 127.2 and 166.3 ps, 0 errors in 256 bits each, and the delay at
       deser8's pins 0.5, 0.9, 0.4 and 1.2 ps from the lane's at tt, ss_hot, ss_cold and ff_cold.
       The lane printed 243.0, 242.7, 244.5 and 244.8 ps for ck1g_to_data_ps at the ck1g node
       that carries deser8's load in the same run, the delays that the deser bench sets, with 0
       errors in 266 bits at every corner.
   * - C6
     - CI never ran the circuit fault of the model or the interpolator fault (both release only),
       nothing failed when the blocks bench built figures other than the committed
       characterisation, and a whole CI run took 34 to 89 minutes depending on the machine.
     - high
     - Every sign-off plants all four faults, three in the lane's configuration and the
       crossed clock pair in the latch bank's own. The interpolator fault reruns the pi_step row
       alone, the pi bench at the four corners, where the patch reads 12.6 to 15.3 ps against
       5 ps. The model's circuit fault runs ``make skew-check``, the blocks bench's latch sweeps
       at tt on the committed tt figures and Kerla's loop offset from them, judged against the
       phase offset row. (B4 moved the interpolator fault to a row at tt, and B7 moved the skew
       check's judgement into a project row.) Every blocks run at a corner prints ``characterisation_differs``, held
       at 0 by the project row ``characterisation_equal``, and a missing or stale file prints 1.
       The edge sampler's coarse sweep and the offset ramp were shortened, which saves 13 to 19 s
       of a blocks run with every model figure unchanged at tt, ss_hot and ss_cold. The other
       decks are as fine as their rows need, so the bench stays about a third of a CI run's CPU.
       ``make cpu-table`` prints a run's CPU table, which the README holds for the CI run of
       commit 852dc99.
     - Skew check at tt (circuits of commit 852dc99): 0.0639 UI on the clean copy, 0.1096 UI on
       the patched one, about 110 s of CPU each. tests/test_characterise.py fails the row on a
       changed figure in a committed file and on a missing file, tests/test_skew.py judges the
       check, and tests/test_cputable.py reads a fixture run folder. The CI run of commit
       5df1e7b (.ci/run on a clean clone with an empty HOME) planted all three faults and caught
       each: the interpolator fault at 12.6 to 15.3 ps of step, the skew check over the offset
       row, and the decode fault's line check. characterisation_equal read 0 at every corner,
       and the whole run took 1430 s of wall time on eight cores (8889 CPU s in the README's
       table). The CI run of commit acdd9ba, with the latch bank extracted, caught all four
       (the crossed clock pair by LVS in the latch bank's configuration) with
       characterisation_equal at 0, and took 100.5 minutes of wall time, over the 75 minutes
       aimed at. Its CPU table in the README shows every bench slower than in the run of
       5df1e7b, the pi bench (which holds no latch bank) too. The blocks bench's cut and its
       figures before and after are in the timing model's note (CPU of the blocks bench).
   * - C7
     - The documents quoted runs of circuits that had changed since, disagreed with each other on
       the deser8 slack, and read as a log.
     - medium
     - The README's results, supply and CPU tables and the datasheet's tables of bench figures
       are written by ``python3 -m kerla.results`` from the folder of one whole sign-off run,
       which each table names, so every figure in them comes from that run. The open items are
       one or two plain sentences each. The training plot runs from reset through signal detect,
       the frequency check, lock, a restart's walk and tracking. The README and datasheet address
       the reader, with the ports, the bring-up and the status register in tables.
     - Read at the next review. tests/test_results.py checks the generator on a fixture run
       folder, and a figure that no run printed fails it. The training plot comes from the logic
       bench (case restart_then_track_+200ppm, run of commit 21f26e5, tt model).
   * - C8
     - The plain loop centres better than Kerla's at every corner (worst offset 0.070 against
       0.044 UI at tt, CI run of commit 7e1084f), with the same wander, because voting on rising
       edges alone locks on the rising crossings and the clusters are narrower than the loop's
       dither.
     - medium
     - None is needed for row 4, which both loops meet on offset. The datasheet states the
       comparison as measured at every corner and says why.
     - The blocks bench prints both loops at every corner (datasheet, Kerla against a plain
       Alexander loop).

Findings of the review of the interpolator and the drawn latch bank
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Row 4 fails in every mismatch sample. In the CI run of commit acdd9ba the five samples at tt
       lock 0.071 to 0.174 UI from eye centre and wander 0.126 to 0.204 UI, because the blocks
       bench finds E0's sampling instant on a 20 mV test edge centred on D0's offset, so E0's own
       threshold reads as about 1 ps of skew a millivolt, and the settled interpolator curves
       carry 2.0 to 5.0 ps of INL.
     - high
     - The offset ramp that drives both samplers reads E0's flips as well as D0's, each
       sampler's sweep is centred on its own offset, and the model decides the edge samples
       against E0's threshold (commit 4d60fb2). With that and the dummy clock load of B5, the
       nominal skew at tt reads -1.1 ps against -1.8 ps before, one step of the sweep. Receiver trims of the interpolator brought the settled INL of four samples
       under 1.2 ps and were taken out again for the pi testbench's failures (the interpolator's
       design note, Receiver trims), so the wander stays open with three recorded attempts.
     - tests/test_characterise.py drives the latch measurement with a modelled latch: E0 3.6 mV
       above D0 with no skew reads 0.0 ps of skew (the former centring read -1.8 ps), and a 3 ps
       skew with no offsets reads 3.2 ps. In the blocks runs of commit e7a07f5 the five samples
       read phase offsets of 0.046 to 0.090 UI, so phase_offset_mismatch is met, and wanders of
       0.120 to 0.208 UI, so phase_wander_mismatch stands on signoff/pending. The CI run of
       commit ae83ebc read the same figures.
   * - B2
     - The stock flow on kerla_logic gave -2.91 ns of setup slack at the slow corner on the 4 ns
       ck250, and one more register inside the loop costs about 0.005 UI of wander where ss_cold
       has 0.005 UI left.
     - high
     - The flow bench runs the stock flow at both corners with a 5 % derate. The detector
       registers group counts where the vote was, the filter selects candidates formed beside the
       vote, pi_decode registers the patterns of code + 1 and code - 1, settings reach ck250
       through registers and the APB read data is registered, with the loop's cycle count
       unchanged. The slow corner's setup slack is not met after three recorded attempts (the
       logic's design note, Place and route). The CI run of commit 606ab9f on the landing
       machine failed at the flow's 60-minute time-out after set-up, on a run that its record
       does not name; the flow or the pi decks (B4) can have caused it. Global routing now keeps
       wires off the pin layer Metal2 and the repair works on the worst 5 % of failing endpoints,
       which took the flow from 4,600 to 2,706 CPU-s on four threads (the logic's design note,
       Design failures). Its time-out is 95 minutes, and its four threads wait passively.
     - The CI run of commit a951e08: five flow rows met, flow_setup_slow at -1.35 ns on
       signoff/pending with its attempts, the flow at 2,706 CPU-s and the whole run in 49
       minutes; the latency test (4 edges), the logic bench (63 of 63 cases) and the blocks
       bench at ss_cold (wander 0.120 UI against 0.125) in the same run.
   * - B3
     - In mismatch sample 1 the interpolator deck reaches its operating point only from a held
       50 ns transient (ngspice's optran), and a start from zero volts left the clocks stopped.
     - high
     - Sample 1's settled-curve deck was run from a 100 ns ramp of vcc and vdd from 0 V with the
       clocks running, then 200 ns more at full supply (2,242 CPU-s). CKD starts switching when
       vcc passes about 1.2 V, and nothing holds the clocks, so no device was changed. The held
       start is not the steady state (31.45 mA against 35.04 mA on vcc, the HBTs of the latch
       bank's shifters 1.5 to 2.6 K cooler), but its curve equals the ramp start's within
       0.053 ps once a common shift of 0.30 ps is taken out (the interpolator's design note,
       Start from a supply ramp). The blocks bench now sweeps the curve again from a 5 ns supply
       ramp and 55 ns of running clocks at ss_cold and in every mismatch sample, and prints the
       largest code-by-code difference from the regular start's curve.
     - Rows pi_ramp_start (ss_cold) and pi_ramp_start_mismatch (five samples), at most 0.1 ps.
       The CI run of commit ae83ebc read 0.063 ps at ss_cold and 0.020, 0.046, 0.071, 0.086 and
       0.060 ps in the five samples.
   * - B4
     - CI of commit e68f3e6 took 107 minutes against the 120 minutes of a landing, which leaves
       no room for the flow.
     - high
     - The interpolator fault reruns a project row at tt alone (pi_step_tt, the pi bench's largest
       step) instead of pi_step at four corners. The locked limits judge the interpolator under
       mismatch on the blocks bench's settled curve, which now prints its backward steps
       (pi_phase_reversals), so the pi bench's five samples no longer run. The lane transient runs
       at reltol 1e-3 (the lane's design note, CPU of the lane transient), and tt tries the shunt
       set first, which it had reached only after a failed try under gmin alone. Mismatch sample
       1's interpolator deck tries the transient start first, the only set that reaches its
       operating point (B3), because the failed tries had made it the last run to finish. The
       tests and the latch bank's own sign-off run beside the lane's. signoff started three
       times as many runs as cores, so that every lane and blocks run started at once, until
       the CI run of commit 2929f5c: its pi decks at ss_cold and ff_cold, with a third of a core
       each, passed signoff's 30-minute time-out. It now starts as many runs as cores, and the
       flow's threads wait passively (the logic's design note, Design failures). Solver
       settings of the blocks bench's decks, the pi, clkdiv and timing benches were tried side
       by side at the slowest corner and not adopted (the timing model's note, CPU of the blocks
       bench). A deck bench now counts the CPU time of its ngspice process, because ngspice's
       analysis time, which it printed before, is elapsed time and tripled under the sign-off's
       load.
     - .ci/run on a clean clone of commit 018fe2d, with an empty HOME, took 43 minutes (2,583 s)
       on an eight-core machine, where CI of commit e68f3e6 had taken 107 minutes on the
       developers' machine and 55 minutes on another of this kind. The README's CPU table
       gives 17,172 CPU-s against 38,778 in the CI run of commit acdd9ba, whose deck benches
       counted elapsed time. Every row, corner, sample, bit count and fault ran: 73
       of 84 spec items passed with only the rows of signoff/pending failing, and the three
       faults were caught (pi_cell_width at 14.12 ps on pi_step_tt, the retimer fault at
       0.1191 UI on skew_phase_offset, the decode fault pi_sign_wrong_pair by the logic bench's
       line check). The lane's side-by-side runs at reltol 1e-4 and 1e-3 are in its design
       note. The closing note of the CI-room issue gives the run of the landed head.
   * - B5
     - CKD's amplifier drives the retimers' clock pairs and about 28 fF of wire through its second
       shifter while CKE's dummy shifter drives nothing, so the edge-sampler skew grew from
       -1.4 ps on the schematic to -1.8 ps extracted.
     - medium
     - Four dummy clock pairs (the retimers' clock-pair device, gates on sx, drain, source and
       bulk on vss, so no current) load the dummy shifter, and sx is routed like rt over both
       retimer rows. Extracted, sx carries 34.4 and 32.9 fF against rt's 33.0 and 34.5 fF (the
       latch bank's design note).
     - signoff run signoff/latch_bank.toml on commit cccf903: SIGNOFF PASS. The skew bench at
       the four corners on that commit read -1.1, -0.7, -0.7 and -0.4 ps at tt, ss_hot, ss_cold
       and ff_cold, against -1.8, -1.1, -1.4 and -1.1 ps in the CI run of commit a951e08, and a
       phase offset of 0.0648 UI at tt against 0.0760 UI.
   * - B6
     - ``make lane`` on a fresh clone stopped because no target built the extracted latch bank.
     - medium
     - Every Makefile target that runs a bench holding the latch bank (lane, blocks,
       characterisation, bench, skew-check, crossed and plots) depends on the extracted netlist,
       which is built again when the layout script, its extraction configuration, the latch
       bank's schematic or the finger merge change.
     - ``make lane`` on a fresh clone of commit 7b7fc63, with no build folder, made the Python
       environment, drew, extracted and merged the latch bank, and ran the lane at tt: 0 errors in
       266 bits, 9.757 pJ/bit.
   * - B7
     - kerla/skew.py compared the loop's offset with the specification's limit and printed the
       verdict that the retimer fault matched, so a project file judged a row.
     - medium
     - kerla/skew.py is gone. The skew bench prints the loop's offset, the project row
       skew_phase_offset holds it at tt to the specification's 0.1 UI, and the retimer fault
       names that row.
     - In the CI run of commit 018fe2d, skew_phase_offset read 0.0760 UI on the clean project
       and 0.1191 UI with the retimer fault's patch, so signoff failed the patched copy on that
       row.
