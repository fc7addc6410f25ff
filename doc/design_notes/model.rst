Timing model and loop
=====================

The model builds the waveform at the latch inputs from one step response per corner. Every
transition of the bit stream adds a signed copy of the step, and a falling transition is
delayed by the rise/fall asymmetry, so the asymmetry enters exactly. The source is AC-coupled,
so the pattern's mean level (including the part that the asymmetry adds) is taken off. The
functions are in ``kerla/model.py`` and ``kerla/loop.py``.

Eye and margin
--------------

``model.eye`` computes the periodic PRBS7 waveform on a 256-point-per-UI grid, so each of the
127 bit positions is seen with its whole history, and folds the zero crossings on one UI.
The width is the largest gap between folded crossings and the centre is the middle of that gap.
The height is the inner opening at the centre. Timing comes from the linear step. Where the
settled linear level (half the step's final value) exceeds ``swing_v``, the height is scaled
by ``swing_v`` over that level.

``model.statistical_eye`` takes the crossing of every PRBS7 transition at the latch threshold
and widens it by Gaussian random jitter. The latch decides on its input averaged over a window
as wide as its aperture, so the step is averaged over that window first (``Blocks.sampled``),
and the loop's samplers see the same averaged input. Each transition can corrupt the sample before it and the sample after it, and the
error rate is counted per bit. The opening is the range of sampling phase where the rate is at
or below the target. ``model.margin`` takes that opening with the threshold at +offset and at
-offset, keeps the smaller, and subtracts the wander. A transition that has no crossing within
half a UI of its nominal time closes the eye.

``model.crossing_times`` gives the crossing of each edge pattern relative to the mean crossing
of its direction. The pattern index is the one that the logic's mask register uses.

=====  ==========================================================
Bit    Meaning for the edge between b[n] and b[n+1]
=====  ==========================================================
3      b[n-2]
2      b[n-1]
1      b[n+2]
0      b[n+3]
=====  ==========================================================

Loop
----

``loop.run`` samples one 64-bit load (half a word) at a time and updates once a load, as the
logic does on ck250. The data samplers sit at the interpolator's phase for the current code,
and the edge samplers at the phase of the code plus 16. The first 16 samples of each load
(``loop.LAG_BITS``) keep the code of the load before, because they left the latches before the
new phase reached them. Each sample gets 0.015 UI rms of
seeded Gaussian jitter and is decided against its own samplers' threshold: the data samples
against D0's offset and the edge samples against E0's, both referred to the latch bank pins. A positive ``ppm`` means that
the sampling clock runs fast against the data, so the samples drift earlier and the code
advances to follow. The post-processed detector counts early and late decisions on enabled
rising edges only, and the load's vote is the sign of the count. The plain detector counts
every edge. The ``mask`` and ``edge_trim`` arguments stand for the logic's mask and edge trim
registers. A trim of -1 moves the data samplers one code later against the locked edge
samplers.

The loop filter adds ``Kp v + f`` to the phase accumulator and ``Ki v`` to the integral ``f``.
The code is the accumulator's integer part. Every update moves the accumulator by at most one
code, and the proportional gain is cut to ``1 - |f|`` where that is smaller than the gear's
gain, so that both vote directions stay inside the one-code step. The interpolator lines follow
the code one line a load, as pi_decode does, so a quadrant boundary costs one extra load.

The frequency check runs the loop for a window of words. It fails when the code's rotation
reads more than 220 ppm, when the integral reaches its limit, or when a slip (an edge sample
that differs from equal data samples on either side) falls in its last 256 words. On entry to
phase lock the code walks to a forced start code one step a load with the votes ignored and
the integral kept. Lock is then judged on blocks of 32 words. A block passes when at least 24
words had an enabled decision, the sum of its load votes is within ±32, and it saw no slip and
no run of more than 16 equal load votes, counted from the end of the walk. The loop then enters
the tracking gear.

=======================  ==================  ===============================
Parameter                Value               Note
=======================  ==================  ===============================
Update                   one a load (4 ns)   one code a load is 488 ppm
Kp, acquisition gear     1 code/load
Kp, tracking gear        1/16 code/load
Ki                       1/1024
Integral limit           ±0.75 code/load     366 ppm
Vote latency             5 loads             samples of load n move load n + 5 from bit 17
Lock block               32 words            24 with a decision, balance 32
Slewing run              16 load votes
Frequency check          8192 words          slip window 256 words
Settling before record   256 words
=======================  ==================  ===============================

These are the reset values of the logic's registers (see the lane logic note), so that the
model's lock times and wander apply to it.

Lower tracking gains were tried on the model with the post-processed detector, the four runs
of ±200 ppm and ±0.1 UI asymmetry and 10^6 bits each, on the blocks of the sign-off run of
commit c8164d8 (tt from tests/cases/logic/blocks_tt.json). The worst wander at tt was
0.171 UI with the gains above, 0.164 UI with Kp = 1/32, 0.187 UI with Kp = 1/8, 0.160 UI
with Ki = 1/2048, 0.142 UI with Kp = 1/64 and Ki = 1/4096, 0.135 UI with Kp = 1/128 and
Ki = 1/4096, and 0.177 UI with Kp = 1/256. With Kp = 1/128 and Ki = 1/4096 it was 0.158 UI
at ss_hot and 0.168 UI at ss_cold, against 0.178 UI and 0.202 UI. No setting reached the
specification's 0.125 UI. Those gains were not adopted, because the model's lock from the
locked code then took two lock blocks at 0 ppm, as long as the lock from 16 codes away, so the
lock time no longer shows the walk (DR5).

``loop.lock_time_us`` runs the frequency check once, locks, and finds the locked code from a
short tracking run. It then walks from there to each of the 64 codes at that same moment with
the integral kept, restarts the acquisition gear, and returns the worst time to lock from the
end of the walk at 8 ns a word.

Loop latency
------------

deser8 loads the samples of a ck250 cycle at the next edge, and the logic moves the lines 4
edges after that (see the lane logic note, Loop latency). The RTL loop of the blocks bench and
the logic bench present every load at that edge, and both take the first 16 samples of a load at
the previous cycle's code. The vote of load n therefore first moves load n + 5 from its 17th
sample, as in the chip. Until commit 3cda89a the harness presented each load one edge early, so
the bench's votes moved load n + 4. The blocks bench at tt read these worst figures over its four
runs before and after that change:

.. list-table::
   :header-rows: 1

   * - Figure
     - Load n moves n + 4 (before)
     - Load n moves n + 5 (after)
   * - phase offset (UI)
     - 0.070
     - 0.070
   * - wander over 10^6 bits (UI), limit 0.125
     - 0.126
     - 0.130
   * - timing margin (UI)
     - 0.616
     - 0.612
   * - lock time from 64 codes (us)
     - 0.77
     - 1.28
   * - plain loop: phase offset, wander (UI)
     - 0.044, 0.127
     - 0.044, 0.137

The figures before are from the make characterisation run of commit e49445d, and those after
from one blocks bench run at tt on commit 3cda89a (``signoff sim signoff/kerla.toml blocks
--corner tt --samples 0``), both on the schematic. The latency costs 0.004 UI of wander in
Kerla's loop and 0.010 UI in the plain loop. The lock time grew at -200 ppm. There the worst
start codes needed four and five lock blocks (256 and 320 cycles) against at most three before,
while at +200 ppm no start code needed more than three. The other three corners were not run on that
commit.

Interpolator linear over the corners
------------------------------------

With the interpolator reworked for a settled curve near a line at every corner (the
interpolator's design note, finding C1), the blocks bench ran at the four corners and in the
five mismatch samples at tt on commit baceaaf, all with the chip's latency. The worst of the
four runs:

==============================  =======  =======  =======  =======
Figure                          tt       ss_hot   ss_cold  ff_cold
==============================  =======  =======  =======  =======
settled curve INL (ps)          0.52     1.20     1.24     1.23
phase offset (UI)               0.064    0.074    0.069    0.065
wander over 10^6 bits (UI)      0.093    0.122    0.111    0.103
timing margin (UI)              0.650    0.602    0.616    0.654
lock time from 64 codes (us)    1.28     2.30     1.28     1.28
plain loop: wander (UI)         0.089    0.113    0.110    0.102
==============================  =======  =======  =======  =======

The wander row is met at every corner, against 0.130 UI at tt on the earlier interpolator with
the same latency. The review's estimate of the straight curve's floor, 0.071 to 0.085 UI at tt
and ss_cold, with about 0.017 UI for each picosecond of INL, puts the corners where they are
read. In the five mismatch samples the curve's INL of 2.01 to 4.98 ps takes the wander to
0.122 to 0.211 UI, which no row holds yet; the settled curve's own mismatch row is open.

Gain steps and locked blocks
----------------------------

The logic now quarters its gain on each passing lock block and declares lock at the tracking
gain, and it keeps judging blocks once locked (the lane logic note, Sequencer). The blocks bench
at tt read these worst figures over its four runs before and after that change:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - phase offset (UI), limit 0.1
     - 0.064
     - 0.064
   * - wander over 10^6 bits (UI), limit 0.125
     - 0.093
     - 0.093
   * - timing margin (UI)
     - 0.650
     - 0.650
   * - lock time from 64 codes (us)
     - 1.28
     - 1.28
   * - plain loop: phase offset, wander (UI)
     - 0.038, 0.089
     - 0.038, 0.090
   * - plain loop: timing margin (UI)
     - 0.654
     - 0.653

The figures before are from the blocks bench run at tt of commit baceaaf, and those after from
one blocks bench run at tt on commit a2c5812 (``signoff sim signoff/kerla.toml blocks --corner tt
--samples 0``), both on the schematic. No locked block failed in the tracking run of any of the
eight runs, and the checker stayed in step with no error, so the tracking figures stand where
they were. Most start codes now lock in two blocks (0.51 us), the least that the gain steps
allow. The worst is still 1.28 us, five blocks, for one start code of Kerla's loop at -200 ppm and
+0.1 UI. The other three corners were not run on that commit.

The mismatch samples were not run on that commit either, and in the CI run of commit f9a69b6
they showed what the corners did not. At the acquisition bound of 32 load votes the locked
blocks of samples 2 to 4 failed up to 25 times in 10^6 bits, each relock started again at 1 code
a vote, and the wander of samples 3 and 4 rose to 0.43 and 0.44 UI against 0.17 and 0.21 UI
before, their margin to 0.31 UI. Their locked blocks reach 38 load votes of imbalance while the
loop follows the curve's large steps. Locked blocks are now judged against 48 load votes, and in
the CI run of commit 5df1e7b no run lost lock and the samples read as before the gain steps:
wander 0.122 to 0.211 UI, margin 0.534 to 0.620 UI, offset 0.082 to 0.138 UI.

Slips that reach the model's rows
---------------------------------

The blocks bench characterises the data interpolator (CKD), the D0 sampler and the E0 sampler.
The model places every edge sample 16 codes on along the CKD curve, later by the edge skew:
E0's sampling delay after its CKE crossing less D0's after its CKD crossing, each found by a
50 % sweep of a 20 mV edge centred on that sampler's own offset. The loop sets the edge samples on the rising crossings, so a
skew moves the data samples the other way by the same time, and the phase offset with them.
A curve error on the CKE side alone is still not characterised, and neither are D1 and E1,
the samplers on the falling clock edges: the model gives them D0's delay, E0's skew and the
thresholds of D0 and E0.

Before the edge sampler was characterised, the edge samplers' level shifter driven from the
CKD clock amplifier, which puts the edge samplers on the data instants, gave a phase offset of
0.045 UI against 0.048 UI at tt, because the model never saw it. With the edge sweep in place,
the latch sweeps at tt (bench clock levels) gave a skew of -2.5 ps on the circuit of commit
2e06383, where the CKD amplifier drove two shifters and the CKE amplifier one. The dummy shifter
on CKE brought it to -1.1 ps. With the four retimers clocked from ``se`` instead of ``rt``
(tests/faults/retimers_on_edge_clock.patch) it was +5.0 ps, and the blocks bench at tt on that copy (commit 3b4647b with the patch,
schematic) put the phase offset at 0.121 UI, over the 0.1 UI row, against 0.070 UI on the
clean circuit (make characterisation runs of commit 3b4647b). The committed characterisation
reads a skew of -1.4 ps at tt and ss_cold and -1.1 ps at ss_hot and ff_cold, which is what
lifts the offset from 0.048 UI to 0.065 to 0.071 UI.

Before commit 4d60fb2 the edge sweep was centred on D0's offset, so E0's own threshold turned into
time at the slope of the 20 mV test edge, about 1 ps a millivolt, where the lane's eye moves its
crossing by well under 0.1 ps a millivolt. The offset ramp drives both samplers, and it now
reads E0's flips as well as D0's, and each sampler's sweep is centred on its own offset. The
table gives the five mismatch samples at tt before, from the CI run of commit a951e08, and
after, with the edge sweeps of that run's decks simulated again on the new code and every
other deck read back from that run's raw files (``kerla.blocksfile.Replay``), then Kerla's four
RTL loop runs with the forced starts.

.. list-table::
   :header-rows: 1

   * - Sample at tt
     - D0, E0 offset (mV)
     - Skew before, after (ps)
     - Phase offset before, after (UI)
     - Wander before, after (UI)
   * - 1
     - -9.03, -12.65
     - +2.5, -1.4
     - 0.083, 0.066
     - 0.143, 0.139
   * - 2
     - -0.52, +1.55
     - -4.3, -1.8
     - 0.114, 0.074
     - 0.172, 0.175
   * - 3
     - -6.97, -4.13
     - -5.0, -1.8
     - 0.124, 0.073
     - 0.177, 0.177
   * - 4
     - -4.90, -1.29
     - -8.2, -3.9
     - 0.174, 0.106
     - 0.208, 0.208
   * - 5
     - -1.29, -5.94
     - +2.1, -2.5
     - 0.071, 0.086
     - 0.122, 0.123

The skew now spreads over -1.4 to -3.9 ps against -1.8 ps at nominal tt, which is the mismatch
of the two clock paths. With the dummy clock load of the latch bank as well (its design note),
the blocks runs of commit e7a07f5 read phase offsets of 0.050, 0.067, 0.084, 0.090 and
0.046 UI in samples 1 to 5, which hold row 4's offset, and wanders of 0.146, 0.173, 0.183,
0.208 and 0.120 UI, which four samples miss. The wander hardly moved, because the settled interpolator curves of
2.0 to 5.0 ps INL set it. tests/test_characterise.py drives ``latch_figures`` with a modelled
latch: E0 3.6 mV above D0 with no skew reads a skew of 0.0 ps (the former centring on D0's offset
reads -1.8 ps there), and a skew of 3 ps with no offsets reads 3.2 ps, within the 0.7 ps pitch
of the fine sweep.

The patch is the circuit fault of the model, and every sign-off plants it. Its check, ``make
skew-check`` (bench ``skew``, ``python3 -m kerla.lane skew``), runs the blocks bench's latch
sweeps alone at tt, on the clock levels, common mode and offset that the committed tt
characterisation recorded. It takes every other block figure from that file, even when its stamp
is stale, runs Kerla's four RTL loop runs without the forced starts, and prints the phase offset,
which the sign-off holds to the specification's 0.1 UI in the project row skew_phase_offset at
tt. The fault names that row. In skew runs
at tt of commit bf2287e, with the committed tt file given those levels, the clean copy read the
blocks bench's own sweeps (D0 at 12.70 ps, skew -1.1 ps) and a phase offset of 0.0639 UI, and
the patched copy read D0 at 12.30 ps, a skew of +4.3 ps and 0.1096 UI, over the row. Each
took about 115 s of CPU. The clean offset differs from the blocks bench's 0.0641 UI because a
run without forced starts is shorter and draws its jitter differently.

An interpolator curve error reaches the phase offset only in second order, because the loop
visits every code at 200 ppm and the data and edge codes read the same curve. It reaches the
wander in first order wherever it differs between codes 16 apart. With xqqp1 of the positive
Q pair drawn with two emitters, codes 0 to 31 moved by up to 15 ps, and the blocks bench at tt
gave a wander of 0.471 UI, a margin of 0.271 UI, a phase offset of 0.057 UI and a lock time of
3.84 us. At ss_hot the same slip leaves CKD with no rising crossing at code 13, and the bench
stops while it reads the curve. At ss_cold the curve is read (largest step 5.49 ps), but the
RTL loop does not lock after the frequency check at +200 ppm, and the bench stops with no
figures. With three emitters the differential CKD at tt stays above
37 mV at codes 13 and 14, and the bench stops there too, as it does with four.

The latch offset enters as a threshold on the linear step, whose settled level is about 4.5 V
at tt. On the committed tt figures, with the wander of the loop in kerla/loop.py, an offset of
30 mV took 0.01 UI off the model's margin. The characterisation's offset ramp spans 16.3 mV
either side at the pins, and a larger offset stops the bench.

CPU of the blocks bench
-----------------------

The blocks bench took 3258 of the 9683 CPU seconds of the CI run of commit 852dc99, about a
third. Its decks were run once each at tt, ss_hot and ss_cold on the circuits of commit 852dc99,
before the cut with only a print of each deck's CPU time added, and after it with the scripts of
commit bf2287e (``signoff sim signoff/kerla.toml blocks --corner C --samples 0``, schematic; the
runs after differed from that commit in one comment of kerla/characterise.py, and a run at tt of
the commit itself read the same figures). CPU seconds of each deck:

==================  =======  =======  =======  =======  =======  =======
Deck                tt       tt       ss_hot   ss_hot   ss_cold  ss_cold
                    before   after    before   after    before   after
==================  =======  =======  =======  =======  =======  =======
pi_phase            121.3    117.6    115.0    118.1    169.8    147.5
step                18.3     17.3     17.3     15.8     14.1     14.0
latch_offset        22.6     10.6     15.8     8.8      23.9     11.8
latch_data (all)    58.5     50.2     97.9     87.4     110.3    114.0
latch_edge (all)    33.2     25.7     33.3     27.8     38.6     30.1
whole bench         319.9    289.3    344.6    324.6    424.9    382.0
==================  =======  =======  =======  =======  =======  =======

The whole bench includes the Verilator build and the eight RTL loop runs (53 to 56 s). The
machine ran other simulations beside these, so a deck that did not change still moved
by up to 13 % (pi_phase at ss_cold) between the two runs. The two decks that changed saved
19.1, 13.0 and 19.4 s at tt, ss_hot and ss_cold, 4 to 6 % of the bench, or about 150 s of
CPU over the nine blocks runs of a CI run. Two cuts are kept:

* The edge sampler's coarse sweep has 13 points 10 ps apart instead of 25 points 5 ps apart.
  Its fine sweep holds the 50 % level alone, and its ±10 ps bracket still contains that
  threshold, so the last fine sweep and the instant are unchanged. The instant moved only in
  floating-point rounding, from 11.600000000000012 to 11.599999999999998 ps at tt.
* The offset ramp spans ±8 mV in 32 levels first, on the grid of the ±16.3 mV ramp, and takes
  the wide ramp only where the latch does not flip within it. The flips, and so the offset and
  every later deck, are unchanged at the corners. The offset referred to the sampler inputs,
  which is only printed, reads 1.49 mV at tt instead of 1.15 mV, because the data buffer's line
  is fitted over the narrower ramp.

Every model and characterisation figure that the blocks bench prints is unchanged by them, to
the printed digit, at the three corners:

=================================  =======  =======  =======
Figure, before and after           tt       ss_hot   ss_cold
=================================  =======  =======  =======
phase offset (UI)                  0.0641   0.0740   0.0688
wander over 10^6 bits (UI)         0.0925   0.1219   0.1107
timing margin (UI)                 0.650    0.602    0.616
lock time from 64 codes (us)       1.28     2.30     1.28
settled curve INL (ps)             0.521    1.200    1.236
settled curve largest step (ps)    2.281    2.416    2.551
aperture (ps)                      24.34    33.02    26.67
D0 instant, E0 skew (ps)           12.7,    13.4,    11.6,
                                   -1.1     -1.8     -1.4
=================================  =======  =======  =======

The runs before also rebuilt the committed tt, ss_hot and ss_cold characterisations of commit
baceaaf, and with them the figures of the table in Interpolator linear over the corners, exactly.

The tolerance set for a cut was 0.002 UI on the phase offset, wander and margin, no change of
the lock time, and 0.02 ps on the settled curve's INL and largest step. These cuts were tried
and withdrawn, because they moved judged figures beyond it:

* An offset ramp of 32 levels 1.05 mV apart over ±16.3 mV read 1.57 mV at tt instead of
  1.03 mV. The sampling sweeps sit on that offset, and the aperture moved from 24.3 to 29.5 ps,
  the wander from 0.0925 to 0.0944 UI, the margin from 0.650 to 0.645 UI and the lock time from
  1.28 to 1.54 us.
* A data coarse sweep 10 ps apart put the 75 % level outside its first fine bracket at tt, and
  the two extra decks cost more than the 8 s saved.
* Sweeping again only the levels not yet found at the final pitch, with a missed final bracket
  moved by its whole span, saved 26 s at ss_hot and 30 s at ss_cold, but moved the aperture
  from 33.0 to 39.4 ps at ss_hot and from 26.7 to 33.1 ps at ss_cold, the data sampler's instant
  at ss_hot from 13.4 to 12.7 ps, the phase offset at ss_hot from 0.0740 to 0.0619 UI and its
  lock time from 2.30 to 2.05 us (see Design failures).
* Skipping the plain loop's forced starts saved about 0.7 s of a 6.6 s run, and a shorter run
  draws its jitter differently, so it was not kept.

These were not cut:

* pi_phase, the largest deck. The last period of a code differs from the one before by up to
  0.73 ps at tt and 1.06 ps at ss_hot (``pi_phase_settling_ps``), so fewer periods a code move
  the settled curve, whose INL at ss_hot (1.20 ps) sits on its row's 1.2 ps. Its 5 ps time step
  was already chosen against 2 ps (0.14 ps at tt).
* The front-end step. Its linear part is still 1.2 to 2.2 % from its final value 2.5 ns after
  the step at the four corners (committed characterisations of commit baceaaf), so a shorter run
  changes the step's final level, which the model's levels and margin read.
* The RTL loop. The frequency check and the 10^6 bits that the wander row needs take most of
  each run, and the forced starts, which the lock time row needs, about 0.7 s of it.

The blocks bench therefore stays about a third of a CI run's CPU time. Its decks are as fine as
the rows that read them.

Solver settings were then tried on the decks at ss_cold, the slowest corner, each against the
same decks as committed (``signoff sim`` of commit e68f3e6 and a script that ran the bench's own
decks with one setting changed, latch bank extracted). The runs shared the machine with up to
eight other simulations, so the CPU seconds move by about 15 % between runs of one deck:

=============================  =========  =========  =========  ==========  =========
Deck and setting               pi_phase   latch      settled    settled     aperture
                               CPU (s)    decks (s)  INL (ps)   step (ps)   (ps)
=============================  =========  =========  =========  ==========  =========
as committed                   398.6      330.1      1.2300     2.5607      35.24
reltol 1e-3 in every deck      416.0      334.9      1.2393     2.5686      35.24
Gear on pi_phase               546.1      -          1.3033     2.6883      35.84
10 ps step on pi_phase         523.1      -          1.2103     2.5211      35.24
2 ps step on the latch sweeps  -          317.8      -          -           34.10
=============================  =========  =========  =========  ==========  =========

None saved CPU beyond the spread between runs, and the step and Gear changes moved the settled
curve by up to 0.13 ps, so none was adopted. The decks' time steps are held by the bench
clocks' corners, not by the truncation error: a latch offset deck ran the same 6356 time points
at reltol 1e-4 and 1e-3, under Gear and with vntol raised tenfold, with 4.0 against 3.5 Newton
iterations a point at the two tolerances. The pi, clkdiv and timing benches, run at reltol 1e-3
at their slowest corners of the CI run of commit acdd9ba (ss_cold, ss_hot and ff_cold), took
889 against 929, 691 against 694 and 812 against 836 CPU seconds, so they keep the sign-off's
1e-4 as well. Only the lane transient, whose steps are set by its truncation error, runs at
1e-3 (the lane's design note, CPU of the lane transient).

Design failures
---------------

The aperture depends on the path of the sampling sweeps
   The sampling sweeps find each level's threshold on a final grid 0.7 ps apart, and each fine
   sweep holds every level of the sampler. Sweeping again only the levels that a final bracket
   had missed put the thresholds on other grids, and the spread of the ±25 % levels changed by
   up to 3.2 ps. The aperture, that spread over half the edge, moved by up to 6.4 ps (ss_hot,
   above), and the phase offset with it. Decisions near a threshold repeat to about 1 ps only,
   and which other points share a level's deck was not isolated as a cause. The sweep path is
   therefore kept as it was, so that the characterisation repeats and the committed files can
   be held equal to a run's.

Acquisition gear winds up the integral at 200 ppm
   At +200 ppm the integral holds 0.82 codes a word. With a proportional step of one code, a
   late vote asks for 1.82 codes, which the one-code limit cuts to 1, while an early vote moves
   -0.18. The votes could then balance only with five late votes to one early, so the integral
   ran on to 1.17 codes a word and the loop never locked in 4096 words. Cutting the
   proportional gain to ``1 - |f|`` keeps both directions equal (±0.18 codes a word against
   the data at 200 ppm), and the integral settles to the offset within 1 ppm. Acquisition is
   slower at the offset, and the worst lock takes about 160 words (1.3 µs).

Lock declared while slewing
   A lock detector that cleared its count when one run of votes had moved the phase by more
   than a few codes declared lock at +200 ppm from start codes that were still slewing,
   because a slew of 0.18 codes a word needs 30 words to move 6 codes. Runs are now counted in
   words, and the count stays clear until the votes reverse, so no slewing word counts towards
   lock. Lock from the locked code plus 16 then takes 18 words longer than from the locked code
   at 0 ppm and about 100 words longer at 200 ppm.

Rising crossings split by intersymbol interference
   On a synthetic step with a 25 ps rise, a 60 ps pole and 450 ps of delay (PRBS7 eye
   0.56 UI), the rising crossings fall into four clusters by the two bits ahead of the edge, at
   -0.19, -0.08, +0.09 and +0.18 UI from their mean, and every pattern is within the 0.25 UI
   limit. Between -0.08 and +0.09 UI the early and late decisions cancel, and the mean vote
   stays near -0.13 over 0.1 UI of phase, so the post-processed loop has no gain there. At
   +200 ppm and 0.1 UI asymmetry it wandered 0.22 UI over 10^6 bits, against 0.10 UI for
   the plain loop, whose falling crossings fill the gap. The default mask is kept. With the
   mask set to one cluster (patterns 4 to 7) and an edge trim of -3 codes, the same run
   wandered 0.085 UI with the mean phase 0.011 UI from the eye centre. You should therefore
   read the rising crossing table of each corner before you set the mask, and set the trim
   with it.
   With the loop updated once a load, the loop tests run the same step over 40,000 bits at
   +200 ppm and 0.1 UI asymmetry. The default loop locked 0.050 UI after the mean rising
   crossing, inside the gap, and wandered 0.160 UI, against 0.083 UI for the plain loop and
   0.070 UI for the one-cluster loop with a trim of -3 codes.

Reset mask and trim against the wander at the slow corners
   With the reset values (every rising pattern, trim 0) the blocks bench's RTL loop wanders
   0.125 UI at tt, 0.158 UI at ss_hot, 0.164 UI at ss_cold and 0.138 UI at ff_cold, so row 4
   is unmet at three corners. ``make mask-pick`` (``python3 -m kerla.maskpick``) reads the
   rising-crossing tables of the four committed characterisations (blocks bench, schematic,
   commit f44f37a). No pattern crosses more than 0.031 UI from the mean at any corner or at
   ±0.1 UI asymmetry, so the four-cluster gap of the synthetic step above does not occur. At
   tt, ss_hot and ss_cold the patterns with b[n-1] = 1 cross up to 0.03 UI after the mean, and
   all but one of those with b[n-1] = 0 before it.

   The search ran the Python loop with 16 masks at trim 0, then with trims of -3 to +2 codes on
   the best four masks and on every pattern. Each of the 41 settings ran at the four corners,
   ±200 ppm and ±0.1 UI asymmetry, over 150,000 bits after a 2500-word check, seed 7. At a given
   trim no mask moved the worst wander more than 0.01 UI from that of every pattern. A negative
   trim lowered it (0.164 UI at 0, 0.150 UI at -1 and 0.145 UI at -2 codes, every pattern) and
   moved the offset by 0.031 UI a code. The RTL loop of the blocks bench (Verilator, the four runs, 64 forced starts
   and 10^6 bits each, the setting written into the registers) then read these worst figures:

   .. list-table::
      :header-rows: 1

      * - Mask, trim
        - tt wander, offset (UI)
        - ss_hot
        - ss_cold
        - ff_cold
      * - 0xFFFF, 0 (reset)
        - 0.1246, 0.0478
        - 0.1584, 0.0477
        - 0.1637, 0.0484
        - 0.1384, 0.0482
      * - 0xFFFF, -1
        - 0.1242, 0.0790
        - 0.1531, 0.0787
        - 0.1637, 0.0791
        - 0.1335, 0.0792
      * - 0xFFFF, -2
        - 0.1208, 0.1102
        - 0.1440, 0.1096
        - 0.1555, 0.1098
        - 0.1248, 0.1102
      * - 0x0F0F (b[n-1] = 0), -2
        - 0.1235, 0.1010
        - 0.1453, 0.0906
        - 0.1523, 0.0896
        - 0.1271, 0.1104
      * - 0xD8AA (eight tightest patterns), -1
        - 0.1263, 0.0819
        - 0.1563, 0.0840
        - 0.1706, 0.0857
        - 0.1399, 0.0794

   The reset values locked in at most 4.61 µs at every corner, and their margin was 0.563 UI at
   ss_cold. A trim of -2 lowered the wander at every corner, with every pattern or with the mask
   0x0F0F, but it put the offset over the specification's 0.1 UI: 0.110 UI at every corner with
   every pattern, and 0.101 UI at tt and 0.110 UI at ff_cold with that mask. A trim of -1 with
   every pattern left ss_cold, the worst corner, at 0.16371 UI against 0.16367 UI. The reset
   values are therefore kept, and row 4 stays unmet at ss_hot, ss_cold and ff_cold. If the
   offset came down by 0.011 UI, a trim of -2 with every pattern would meet the offset row and
   the wander at tt and ff_cold (0.1208 and 0.1248 UI), but not the wander at ss_hot and
   ss_cold.

   The RTL loop reads offsets 0.012 to 0.014 UI larger than the Python loop, so the generator
   passes over a setting whose Python offset leaves less room than that, after the first offset
   failure on the RTL. It tries settings with the specification's mask first and keeps the reset
   values unless a setting meets offset, margin and lock at every corner with no corner's wander
   higher. Its full run tried the reset values, then trims of -2, -1 and +1 with every pattern,
   and kept the reset values. A trim of +1 read 0.1246, 0.1553, 0.1637 and 0.1410 UI of wander
   at tt, ss_hot, ss_cold and ff_cold. The crossings spread too little for a mask to matter, so
   the remaining wander has to come out of the loop's update and the interpolator's steps.

Largest interpolator step
   At 200 ppm the code sweeps every code, so the largest step above a code adds to the wander
   once. On an ideal interpolator curve with one 4.9 ps step (the other 63 steps shortened to
   keep the period), the loop tests read an excess wander of 0.0494 UI over 60,000 bits at
   +200 ppm, the mean of three seeds, against (4.9 - 1.95) / 62.5 = 0.047 UI expected.

Aperture taken as random jitter
   The first model spread every crossing by a uniform window as wide as the latch aperture, as
   if the aperture were random. The latch bank measured 44 ps (lane bench, tt, schematic), and
   the statistical eye then opened only 0.07 UI. A window that averages the input is a filter,
   not a random spread, so the step is now averaged over the aperture before the crossings are
   taken. On the same tt block figures the opening became 0.73 UI.
