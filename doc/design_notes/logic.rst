Lane logic
==========

kerla_logic takes deser8's 128-bit load register on ck250, restores bit order, votes on the
phase of every half word, filters the votes into a 6-bit interpolator code and drives the
steering and sign lines of both interpolators. A sequencer on ck125 takes the lane from
signal detect through a frequency check and phase lock to locked. A PRBS checker and an
APB register port complete it. The RTL is in rtl/, one module a file, in the SystemVerilog
that both Icarus 13 (``iverilog -g2012``) and Yosys ``read_slang`` accept.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Does
   * - word_1to2
     - ck250, ck125
     - orders each load in time and pairs two loads into data_word and edge_word
   * - phase_detector
     - ck250
     - pattern-enabled Alexander decisions, one vote a load, word figures for the sequencer
   * - popcount
     - none
     - shift-and-add population count used by the detector and the PRBS checker
   * - loop_filter
     - ck250
     - phase and integral accumulators, gears, integral limit, start-code walk
   * - pi_decode
     - ck250
     - Johnson steering and signs of one interpolator, one line a cycle
   * - frequency_counter
     - refclk, ck125
     - refclk count in its own domain, crossed into ck125 in Gray code
   * - sequencer
     - ck125
     - signal detect, frequency check, phase lock, locked, time-outs and events
   * - prbs
     - ck125
     - self-synchronising PRBS7 and PRBS31 checker and generator, saturating error count
   * - registers
     - ck125
     - APB registers
   * - reset_sync
     - each
     - asynchronous assertion, release on the second edge of the domain's clock
   * - kerla_logic
     - all
     - top level

Ports
-----

The ports are those of the fixed interface, with no deviation.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Use
   * - ck250, ck125
     - in
     - 1 each
     - load clock and word clock from deser8, related
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released in each domain by reset_sync
   * - refclk
     - in
     - 1
     - 156.25 MHz reference, asynchronous
   * - samples
     - in
     - 128
     - deser8 load, samples[8 s + k] is stream s, sample k
   * - data_word, edge_word
     - out
     - 128 each
     - recovered bits and edge samples on ck125, bit 0 earliest
   * - steer_d, sign_d_i, sign_d_q
     - out
     - 16, 1, 1
     - data interpolator lines
   * - steer_e, sign_e_i, sign_e_q
     - out
     - 16, 1, 1
     - edge interpolator lines
   * - locked
     - out
     - 1
     - sequencer in the locked state
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 8, 32
     - APB on ck125
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - registered at the end of the setup phase and held until the next transfer's setup, so the
       access phase reads flops with no wait state; pready is always 1, pslverr marks an
       unmapped address

Capture and bit order
---------------------

Within one load, data bit 8k + 2o comes from stream 8 + o and bit 8k + 2o + 1 from stream o,
both at sample k. The edge sample just ahead of data bit 8k + 2o comes from stream 4 + o and
the one ahead of bit 8k + 2o + 1 from stream 12 + o. This is the map of
``kerla.bitmap.reassemble``, and a test drives random loads through word_1to2 and finds every
word in that function's output. The edge after a load's last data bit is the first edge of the
next load, so each half word leaves its capture register one load late.

ck125 is sampled on the falling edge of ck250, 2 ns from either of its own edges, and registered
once more on the rising edge so that the wide fan-out of the result has a whole cycle. The pair
of loads that forms a word is copied to a holding register on the ck250 edge where ck125 falls,
and data_word and edge_word take it on the next ck125 rising edge. No register that ck125
reads changes on a ck125 rising edge, so the pairing does not depend on the order in which a
simulator updates the two clocks.

Detector
--------

The detector judges every data pair of a load with the edge sample between them. Its 64
decisions are regrouped to end three bits before the load's end, so that the two bits after
each edge are already in the load and no decision waits for the next one. A rising pair
(0 then 1) is enabled when the mask bit of its pattern is set, where the pattern is
8 before2 + 4 before1 + 2 after1 + after2 as in ``kerla.loop.word_vote``. With CONTROL
bit 1 set, falling pairs are enabled through the same mask, and with the mask all ones the
detector is the plain Alexander detector of the datasheet's comparison. An enabled decision
is early when the edge sample equals the first bit. The load's vote is +1 when more than half
of its enabled decisions are early (the code must move later), -1 when fewer are, and 0 when
exactly half are or none is enabled.

The 64 decisions are counted in eight groups of eight, and the group counts are registered
where the vote used to be. In the next cycle the counts are summed and the vote is formed, and
the filter selects its candidates with it (see below), so the loop keeps its cycle count. The
mask and the falling-edge enable are taken into ck250 once, so a write reaches the detector one
ck250 cycle later.

For the sequencer the detector also reports, once a word, the sum of the word's two votes,
whether either half had an enabled decision, whether the data changed anywhere in it, and
whether any edge sample differed from two equal data samples on either side (a slip). It also
reports whether a run of equal votes was longer than SLEW_RUN at either load. The run starts
again at every update whose vote the loop filter ignores (signal detect, a cleared integral and
the start-code walk).

Loop filter
-----------

The filter updates once a ck250 cycle on the vote of one load:

  step = clamp(min(Kp, 1 - \|f\|) v + f, -1, +1) codes, phase += step, f = clamp(f + Ki v, -L, +L)

The code is the integer part of the phase, so it moves by at most one step an update. Phase
and integral carry 16 fraction bits. The proportional gain min(Kp, 1 - \|f\|) is registered
from the integral of the previous update, and each step is registered and reaches the phase one
update later.

The vote is formed in the filter's own cycle from the detector's group counts, so the filter
forms every value that a vote can lead to at the same time and the vote only selects: the
three steps (f + P, f - P and f, the first two clamped to one code) and the three integrals
(f + Ki, f - Ki and f, each compared with the limit ahead of the add). The gain, Ki and the
limit are taken into ck250 once (the limit's four bounds with Ki in a second stage), so a
register write or a gear change reaches the filter one or two ck250 cycles later. The limit
flag and the start-code flag reach the sequencer from registers, a ck250 cycle late, so that
the ck125 registers hold against ck125's later edge.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - one code
     - 1/32 UI, 1.953 ps
   * - largest step
     - one code an update, 488 ppm at one update each 4 ns
   * - Kp, acquisition gear
     - 1 code a vote (256/256)
   * - Kp, tracking gear
     - 1/16 code a vote (16/256)
   * - Ki
     - 1/1024 code an update a vote (64/65536)
   * - integral limit L
     - 0.75 code an update (0xC000/65536), 366 ppm
   * - integral at ±200 ppm
     - ±0.41 code an update
   * - latency, load register to steering lines
     - 4 ck250 cycles (counts, step, code, line)

Because the proportional gain is held to 1 - \|f\|, an integral near the limit leaves less room
for the proportional term in both directions alike. The limit lies above the ±220 ppm that the
frequency check passes and below the 488 ppm that the step allows. An input that the loop
cannot follow either rails the integral or, where the votes average out as the data slides
past the samplers, slips, and either fails the check. At +1000 ppm the model loop and the
closed-loop testbench below both failed on slips with the integral far from its limit.

Interpolator decode
-------------------

Each interpolator has its own pi_decode. Its target is the loop's code for the data
interpolator and the data interpolator's present code + 16 + EDGE_TRIM (mod 64) for the edge
interpolator, with 16 + EDGE_TRIM taken into ck250 once. The line patterns of code + 1 and
code - 1 are registered beside the code, so a step only chooses between them. Every ck250 cycle it changes exactly one line or none, whatever the cause (a
loop step, the start-code walk or an edge trim write). While the present code differs from the
target it first sets the sign that the next code needs on a pair that carries no cell, and
otherwise moves one cell towards the next code, the shorter way round and forward on a tie.
At the target it sets the sign of an empty pair to the quadrant's value. A sign therefore only
changes while its pair carries no cell, and a quadrant boundary costs one extra cycle. The
static lines of every code equal ``kerla.pi_decode.decode``. rtl/pi_decode_vectors.txt holds
them as dumped from the RTL by ``python3 -m kerla.pi_vectors`` (``make pi-vectors``), and the
interpolator bench takes its static codes from that file.

Loop latency
------------

The samples that the latches take in ck250 cycle k reach deser8's first rank about 1 ns later,
and deser8's load register (the ``xe`` and ``xl`` flip-flops of ``circuits/deser8.v``, clocked
by its own ck250 output) takes them at edge k + 1. Its outputs change a clock-to-output delay
after that edge, so the logic's first registers take the load at edge k + 2. word_1to2 only
rewires ``samples`` into ``load_data`` and ``load_edge`` in front of the detector, and its own
capture registers feed the words for ck125, not the loop. Counted from the edge at which deser8
loads it (E = k + 1), a load moves the data interpolator's lines as follows:

.. list-table::
   :header-rows: 1

   * - Edge
     - Register
     - Block
   * - E
     - load register ``w``
     - deser8
   * - E + 1
     - the eight group counts
     - phase_detector
   * - E + 2
     - ``held_step`` and the integral, selected by the vote formed from the counts
     - loop_filter
   * - E + 3
     - ``phase``, so ``loop_code``
     - loop_filter
   * - E + 4
     - ``steer``, ``sign_i``, ``sign_q`` (the first line of a move, a sign where the pair is empty)
     - pi_decode, data interpolator

The edge interpolator's target follows the data interpolator's code register, so its lines move
one edge later. From deser8's load to the first change of the lines is therefore 4 ck250 cycles
(``kerla.rtlloop.LOAD_TO_LINES_CYCLES``). The lines set at edge k + 5 steer the samples of cycle
k + 5, except the first 16 UI of that load, which were taken before the new phase reached the
latches and deser8. The vote of load n thus first moves load n + 5 from its 17th sample on,
5.25 loads later counted in bits.

``tests/test_rtlloop.py::test_phase_step_moves_the_lines_as_deser8_and_the_logic_do`` checks this
count in the logic bench's harness on Verilator. Both gears are set to one code a vote and Ki to
0, so that every vote moves the code at once and nothing else moves it. The source has no rising
edge in the six loads before load 400, and the model's phase steps by 0.25 UI at that load. The
test counts the edges from deser8's load of load 400 to the first change of the data lines and
requires ``LOAD_TO_LINES_CYCLES``. ``tests/test_loop.py::test_reference_loop_moves_the_lines_four_edges_after_deser8s_load``
makes the same count on ``kerla.loop.Loop``, whose ``LATENCY_LOADS`` is the constant that
``LOAD_TO_LINES_CYCLES`` takes.

Sequencer
---------

The sequencer counts words (ck125 cycles). Each wait has a time-out from a register, which
sets a sticky flag in STATUS.

.. list-table::
   :header-rows: 1

   * - State
     - Loop
     - Leaves when
     - Time-out
   * - 0 signal detect
     - held, integral kept
     - four words in a row with a data edge: to the frequency check, or to phase lock when
       CONTROL bit 2 skips the check
     - SIGNAL_TIMEOUT words: flag, keeps waiting
   * - 1 frequency check
     - acquisition gear
     - a window passes: to phase lock. A failed window sets its flag, clears the integral and
       starts again
     - FREQUENCY_TIMEOUT words: flag, back to signal detect
   * - 2 phase lock
     - walks to the start code if enabled, then the acquisition gear, quartered on each passing block
     - a passing lock block whose next quarter would reach the tracking gain: to locked
     - LOCK_TIMEOUT words from the end of the walk or from the return: flag, back to signal detect
   * - 3 locked
     - tracking gear
     - a failing block: lock-lost flag, back to phase lock in the acquisition gear
     - none

In every state after signal detect, two words in a row with no data edge return the sequencer
to signal detect and set the loss-of-signal flag. Clearing CONTROL bit 0 holds it in signal
detect.

The frequency check counts refclk in its own domain and crosses the count into ck125 in Gray
code through two registers. A window is FREQUENCY_WINDOW ck125 cycles (2^16 by default, which
holds 81,920 refclk cycles, so one count is 12.2 ppm). It passes when the count is within
FREQUENCY_TOLERANCE (18, ±220 ppm) of FREQUENCY_TARGET, the integral did not reach its limit
during the window, and no slip was seen in the last SLIP_WINDOW words. The loop runs through
the check, so the integral holds the frequency offset at its end.

On entry to phase lock with START_CODE bit 8 set, the code walks to START_CODE one step an
update with the votes ignored and the integral kept. The lock timer starts when it arrives.
Lock is judged on blocks of LOCK_WINDOW words: a block passes when at least LOCK_ACTIVE of its
words had an enabled decision, the sum of its half-word votes is within ±LOCK_BALANCE, it saw no
slip, and no run of equal load votes grew longer than SLEW_RUN (a zero vote neither starts nor
extends a run, and a run starts again at the end of the walk). With the defaults, 24 of 32
words must carry a decision, and a run of more than 16 votes (8 words, 16 codes in the
acquisition gear) marks the loop as slewing.

The gain steps down one passing block at a time. Phase lock starts in gear 0 with Kp acquisition
(1 code a vote). Each passing block quarters it (STATUS bits [18:17] show the gear), and the
passing block after which a further quarter would reach Kp tracking or less declares lock and sets
the tracking gear. With the reset gains the loop thus runs blocks at 1 and 1/4 code a vote and
locks at 1/16, so lock takes at least two blocks. A failing block in phase lock returns to gear 0.
The quartering stops after three steps whatever the gains.

Blocks are still judged once locked, on the same words, decisions and slips, and on a balance
bound half as wide again (48 load votes with the reset LOCK_WINDOW). With the acquisition bound
in force once locked, the tracking loop lost lock 18 to 25 times in 10^6 bits in mismatch sample 4
at tt and 5 to 20 times in sample 3, and each relock in the acquisition gear took its wander to
0.43 UI, with no PRBS error (CI run of commit f9a69b6). Its blocks there reach 38 load votes of
imbalance while it follows the curve's large steps, where a real loss, such as a 0.5 UI phase
step, piles up far more. With the wider bound the same samples kept lock and wandered 0.14 to
0.21 UI (RTL loop runs on those samples' committed model blocks, commit f9a69b6 with the bound),
and the slip case below still loses lock. A failing block returns the sequencer to phase lock in gear 0, with the walk off and the lock timer started
again, and sets the sticky lock-lost flag (STATUS bit 16). The slewing run is judged in gear 0
alone. At a quarter of the acquisition gain or less, a run of more than 16 equal votes moves the
code by 4 codes or fewer and is the loop's normal dither, and a loop that cannot follow shows as
an imbalance or a slip instead. The reference loop (``kerla.loop.Loop``) steps its gain and judges
its blocks by the same rules. At tt and 0 ppm, from the locked code and from 16 codes away twice,
``kerla.loop.lock_words`` (seed 600) gave 64, 96, 64 and 96 words and the logic bench case
dr5_lock_from_locked_code 128, 192, 128 and 192 ck250 cycles, which are the same times.

PRBS checker
------------

The checker tests each word against the recurrence of the selected pattern, b[n] = b[n-7] ^
b[n-6] for PRBS7 or b[n] = b[n-31] ^ b[n-28] for PRBS31 (as ``kerla.model.prbs``), using the
received bits themselves. The first word that agrees throughout, and whose last bits are not
all zero, seeds a generator with its last 31 bits, and STATUS bit 6 shows the checker in step.
From then on each word is compared with the generator, which runs free, so each wrong bit
counts once. Each predicted bit is an XOR of the 31 seed bits through a mask computed at
elaboration, so the generator is a few XOR levels deep. The error count of a word is registered
before it is added, so the count lags the word by two words. A word with more than 16 errors
drops the checker out of step, and it seeds again from the received data. A constant input
never seeds it. ERROR_COUNT counts only while the checker is in step, saturates at 2^32 - 1
and is cleared by any write. When the input stops after lock, the words of the stop count
until the checker drops out of step (98 errors in the testbench run below).

Register map
------------

Registers are 32 bits at byte addresses on multiples of 4. Any other address, or an address
above 0x44, sets pslverr and reads 0. The mask and edge trim have one reset value each,
because the chip does not know its corner. At every corner every rising pattern lies within
0.030 UI of the mean (characterisation of commit 21996d5), far inside the 0.25 UI limit, so the
mask enables every pattern and the
trim is 0. ``make mask-pick`` searches other masks and trims against the tables of all four
corners. None of them lowered the wander at every corner within the offset limit (see Timing
model and loop, Design failures), so these values are kept.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] run, [1] falling edges too, [2] skip the frequency check, [3] PRBS31 (0 PRBS7),
       [4] count PRBS errors
     - 0x19
     - RW
   * - 0x04
     - GAINS
     - [8:0] Kp acquisition, [24:16] Kp tracking, in 1/256 code a vote
     - 0x0010_0100
     - RW
   * - 0x08
     - INTEGRAL
     - [7:0] Ki in 2^-16 code an update a vote, [31:16] integral limit in 2^-16 code an update
     - 0xC000_0040
     - RW
   * - 0x0C
     - MASK
     - [15:0] enable of each pattern
     - 0x0000_FFFF
     - RW
   * - 0x10
     - EDGE_TRIM
     - [5:0] signed trim of the edge code (reads sign-extended)
     - 0
     - RW
   * - 0x14
     - SIGNAL_TIMEOUT
     - [23:0] words
     - 4096
     - RW
   * - 0x18
     - FREQUENCY_TIMEOUT
     - [23:0] words
     - 262,144
     - RW
   * - 0x1C
     - LOCK_TIMEOUT
     - [23:0] words
     - 4096
     - RW
   * - 0x20
     - FREQUENCY_WINDOW
     - [23:0] ck125 cycles
     - 65,536
     - RW
   * - 0x24
     - FREQUENCY_TARGET
     - [23:0] nominal refclk count, [31:24] tolerance in counts
     - 81,920 and 18
     - RW
   * - 0x28
     - LOCK_WINDOW
     - [5:0] block length in words, [13:8] words with a decision, [22:16] balance (1.5 times once locked) in
       load votes, [28:24] slewing run in load votes
     - 32, 24, 32, 16
     - RW
   * - 0x2C
     - START_CODE
     - [5:0] forced start code, [8] enable
     - 0
     - RW
   * - 0x30
     - SLIP_WINDOW
     - [15:0] words without a slip at the end of a frequency window
     - 256
     - RW
   * - 0x34
     - STATUS
     - [1:0] state, [2] locked, [3] walking, [4] integral at its limit, [5] tracking gear,
       [6] PRBS checker in step, [18:17] gear in phase lock;
       sticky [8] signal time-out, [9] frequency time-out, [10] frequency check failed,
       [11] lock time-out, [12] loss of signal, [13] integral reached its limit, [14] slip seen,
       [15] frequency check passed, [16] lock lost (a failing block once locked)
     - 0
     - RO, sticky bits W1C
   * - 0x38
     - ERROR_COUNT
     - [31:0] PRBS errors
     - 0
     - RO, a write clears
   * - 0x3C
     - CODE
     - [5:0] data code, [13:8] edge code, [21:16] loop code
     - 0x0000_1000
     - RO
   * - 0x40
     - FREQUENCY_COUNT
     - [23:0] refclk count of the last window
     - 0
     - RO
   * - 0x44
     - INTEGRAL_VALUE
     - signed integral in 2^-16 code an update, sign-extended
     - 0
     - RO

Checks
------

``make rtl-check`` runs rtl/check.py. It reads every rtl/\*.sv with ``read_slang -Wextra`` and
fails on any warning, looks for latches after ``proc`` and again after ``synth -top
kerla_logic``, runs ``check -assert``, compiles the design with ``iverilog -g2012 -Wall`` and
fails on any message, and runs tb/reset_tb.sv. That testbench holds random samples and an
idle APB port with unknown address and data through reset, runs 100 words and prints
``unknown_outputs = N``, the number of output bits that are X or Z. tests/test_rtl.py runs the
check, plants a latch and a truncation in copies to see it fail, compares word_1to2 with the
bit map and the decode dump with the committed vectors and the model, and flips known bits of
PRBS7 and PRBS31 words for the checker (tb/prbs_tb.sv). It also drives 2048
recorded loads, whose edge samples side with the earlier bit on 90 % of the decisions for the
first half and then drift, through detector, filter and decode (tb/load_player_tb.sv, which also prints the words of the
capture test) and
through ``kerla.loop.Loop``. Votes, integral, code and lines agree exactly at fixed offsets,
with the integral at its limit on 381 loads and all 64 codes visited. A further 1024
loads replayed through Yosys netlists of the four modules (generic gates, each flattened) print
exactly what the RTL prints.

tb/loop_tb.sv closes the loop in Icarus around an ideal NRZ PRBS7 source with ±0.04 UI of
uniform jitter, whose sampling instant follows the data code unwrapped. It is a quick check
of the RTL, not the logic bench. Its frequency window is cut to 4096 words (5120 counts), and
refclk is offset by the input's ppm as if ck125 followed the input exactly. Runs of 6000 to
10,000 words on the RTL of commit a2c5812 (``vvp -n`` with the plusargs ppm, seed, start, skip,
stop and words) printed the following. Lock comes one block (32 words) later than with the
earlier single gain step.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - +200 ppm
     - check passed (5119 counts), locked at word 4176, integral 0.41 code a load, PRBS
       checker in step with no error after lock
   * - -200 ppm (seed 3)
     - check passed (5122 counts), locked at word 4176, integral -0.41, no PRBS error after lock
   * - -200 ppm, forced start code 40
     - locked at word 4180, no PRBS error after lock
   * - +1000 ppm
     - check-failed and slip flags set, integral 0.007 code a load at the end, never locked in
       10,000 words
   * - +1000 ppm, check skipped
     - lock time-out and slip flags set, never locked in 6000 words
   * - +200 ppm, source stopped at word 6000
     - locked at word 4176, then loss of signal and back to signal detect

Logic bench
-----------

The logic bench (``python3 -m kerla.logicbench``) closes the loop through the model lane of one
corner under cocotb. It runs on Verilator 5.046 by default. Set ``KERLA_SIMULATOR=icarus`` to run
it on Icarus, which takes several times the CPU time. The reset test always runs in Icarus.

The bench top (tb/logic/kerla_logic_bench.sv) makes ck250 and ck125 itself. The harness
(tb/logic/harness.py) wakes 1 ns after a rising edge, reads the interpolator lines, samples the
model at the codes they carry, and writes the low time that places the next rising edge. It
holds each load back one cycle and writes it at the wake-up after the cycle in which it was
sampled, which is where deser8 presents it (see Loop latency). The first 16 UI of each load are
sampled at the previous cycle's code (``kerla.rtlloop.LAG_BITS``), which stands for the delay
from the lines to the samples at deser8's pins and is kept apart from deser8's cycle. While the
APB is idle the harness covers two cycles on one wake-up. The lines of the second cycle follow
from the code and target registers of both pi_decode instances, and the bench top takes the
second load 0.5 ns after the next rising edge. The harness compares those predicted
lines with the lines the logic then sets and fails the case on any difference.
tests/test_rtl_simulators.py runs a short loop on both simulators and with one cycle a wake-up,
and requires the same code on every cycle and the same results.
While it records data words, around each run of identical digits, the harness takes one cycle a
wake-up and reads data_word at every wake-up where ck125 has just risen, so each word is read
once. It also keeps the sequencer's state and walk flag for every cycle, from which the training
plot shades the states.

The harness takes the latch decisions of the model lane from kerla/sampler.c, which adds up the
step of ``kerla.model.Waveform`` over the transitions of each sample's taps. ``kerla.rtlloop``
compiles it with ``cc -O2`` the first time it is needed, under build/sampler. It needs a step
sampled at a whole fraction of a UI and a single delay for the falling edges, and refuses any
other. Its decisions follow the levels of ``kerla.model.Waveform`` to within 1e-8 V, the rounding
of sample times up to 0.53 ms (the end of the longest case), at tt.

Three cases start past the frequency check with CONTROL bit 2: dr5_lock_from_locked_code,
stop_after_lock and skip_check_then_track_+200ppm. Every other case runs the check with its
default window of 2^16 words.

Judges
~~~~~~

Every case fails on a line that breaks the one-line rule, on lines that no code sets and on
unknown lines. Beyond that each kind of case has its own judge. With the reset test and the
lane's replayed streams the bench counts 63 cases, and all 63 passed in
``signoff sim signoff/kerla.toml logic`` on commit 21f26e5 (298 CPU s).

.. list-table::
   :header-rows: 1

   * - Cases
     - Pass when
   * - track_* (8), restart_then_track_+200ppm
     - the check passes, the loop locks, and the tracking run of 256,000 bits makes no PRBS error,
       keeps lock throughout, and reads the checker in step (STATUS bit 6) both before the error
       count is cleared and after it is read at the end
   * - skip_check_then_track_+200ppm
     - the same tracking judge after a lock from reset with the check skipped, so that the
       integral starts at zero at +200 ppm
   * - cid72_+200ppm
     - each of the 24 runs of 72 identical digits lies inside the locked tracking run, the
       recovered bits (data_word, read on every ck125 cycle from 6 loads before the run) equal
       the bits sent through the run and the 1000 bits after it, and the sampling phase of every
       bit of those loads stays within half the eye's opening at 1e-12 of its centre
   * - slip_after_lock_+200ppm
     - the samples step by 0.5 UI against the data once locked, the lock falls, the sequencer
       passes through phase lock alone and locks again within 8704 cycles, the lock-lost flag is
       set by the step and not before, and 64,000 bits of tracking then pass the tracking judge
   * - dr5_lock_from_locked_code
     - lock from 16 codes away takes at least 16 updates longer than from the locked code
   * - check_*, forced_past_check_+1000ppm, no_edges, stop_*
     - the check passes at ±200 ppm (40 seeds) and reads 81,920 within one at 0 ppm, and is
       flagged as failed without a lock at ±1000 and +5000 ppm, phase lock times out past the
       check at +1000 ppm, and the signal-detect time-out is flagged without a lock once the
       input stops

The phase bound of the CID case is the half opening of ``kerla.model.statistical_eye`` for the
case's asymmetry at the blocks' corner (0.345 UI at tt and +0.1 UI), because a sampling phase
beyond it lies where the model expects more than 1e-12 errors a bit. The recovered bits are
aligned once, by the only exact match of the first data word read within 1024 bits before the
run, and are then compared bit for bit, so a slip of one UI shows as wrong bits from where it
occurs. The phase is unwrapped from the mean of the 6 loads before the run, so a whole-UI slip
cannot fold back inside the bound. LOCKED needs two words without a data change to fall on
loss of signal, and a failing block to fall otherwise, so the state bit alone would never fall
in a 72-bit run. The specification's CID row therefore reads cid72_lock_losses as the number of
runs through which the loop lost the data (a wrong recovered bit or a phase beyond the bound),
plus any exit from LOCKED. On the cid_slip patch below it is no longer 0.

Two planted bugs prove these judges, each a patch in tests/cases/logic/ that
tests/test_logicbench.py applies to a copy of kerla/, rtl/, tb/ and characterisation/ before it
runs one case with ``--jobs 1 --strict``. The same test runs the case on a clean copy. The
results below are from ``pytest tests/test_logicbench.py`` on commit 21f26e5.

.. list-table::
   :header-rows: 1

   * - Patch
     - Bug
     - Case
     - Clean copy
     - Patched copy
   * - cid_slip.patch
     - the detector counts a load with three enabled decisions or fewer as inactive, and the loop
       filter adds 32 codes to its phase on every inactive load, which under PRBS31 practically
       only a run of identical digits leaves
     - cid72_+200ppm
     - passed
     - failed at 9 of the 24 runs, with 35 to 71 wrong bits and the phase 0.544 to 0.580 UI from the centre
   * - prbs_never_seeded.patch
     - the checker seeds only from a word that ends in 31 ones, so under PRBS31 it never comes
       into step and counts no error
     - skip_check_then_track_+200ppm
     - passed
     - failed, the checker out of step at both ends of the tracking run with 0 errors counted

The figures below are CPU times of commit 6700d00 on Verilator at tt (tests/cases/logic/blocks_tt.json),
taken while the machine's load average stood between 4 and 6 on 8 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
   * - all 59 cases, ``--jobs 2`` (7.27 million ck250 cycles), with the build and the reset test
     - 1622 s, 13.7 min of wall time
   * - one check case at ±200 ppm (131,329 cycles)
     - 20 to 32 s, about 210 us a cycle
   * - ``kerla.rtlloop.loop_runs``: ±200 ppm, ±0.1 UI, both detectors, each with the check, 64
       forced start codes and 10^6 bits (1.4 million cycles)
     - 330 s
   * - ``kerla.rtlloop.lock_lines``
     - 30 s
   * - Verilator build
     - 58 s

Over the first 30,000 cycles of a check case, a cycle took 189 us: 61 us in the C sampler and
its call, 26 us preparing its inputs, 26 us following and checking the lines, 35 us in the rest
of the harness and about 40 us in cocotb, Verilator and the case's polling. The run of all 59 cases
failed restart_then_track_+200ppm (286 PRBS errors while locked) and dr5_lock_from_locked_code
(128 updates to lock from both start codes).

Place and route
---------------

The flow bench (``python3 -m kerla.flow``, ``make flow``) runs the kit's stock OpenROAD flow on
kerla_logic from ``flow/config.mk`` to a routed, filled design, in the bench's run folder. It
reads the worst setup and hold slack at the slow and fast Liberty corners from a report that the
final step writes for each corner (``flow/corner_report.tcl``), the derate from the constraints
that the flow writes with the finished design, and the router's violations from its log, held
equal to the entries of its DRC report. A missing report, section or line fails the bench.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value and reason
   * - corners
     - slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C), both repaired in one run
   * - derate
     - 5 % early and late on every cell and net
   * - clock tree
     - at most 8 sinks a buffer, the Liberty's fanout limit, and a buffer every 100 um
   * - repair after the tree
     - the constraints read again with propagated clocks, then setup and hold repair with
       0.05 ns and 0.1 ns of margin, on the worst 5 % of the failing endpoints
   * - tracks
     - 0.48 um across and 0.42 um up on Metal1 to Metal5, the cells' grid
   * - global routing
     - capacity reduced by 0.5 on Metal2, the pin-access layer, 0.3 on Metal3 and 0.1 on
       Metal4 and Metal5
   * - fill
     - filler cells only; the kit's decap cells are left out
   * - threads
     - four (``FLOW_THREADS``) that wait passively (``OMP_WAIT_POLICY``), beside the
       one-thread benches of the sign-off, and a time-out of 95 minutes in the script (100 for
       the bench)

The constraints (``flow/kerla_logic.sdc``) give ck250 at 4 ns and ck125 at 8 ns as related
clocks. ck125 comes 0.1 to 0.6 ns after ck250 from deser8's divider, which the SDC gives as its
source latency. refclk (6.4 ns) is bounded into ck125 by a maximum delay of one refclk period
without clock latency and no hold check, because its Gray-coded count is the only crossing, and
the reset input is bounded the same way. The ports count from the mean clock arrival at the
block's registers: samples 0.1 to 0.6 ns after ck250 (deser8's load register), APB inputs
0.2 to 3.2 ns and outputs 3.2 ns outside on ck125, the words and the lock flag 3.2 ns outside
on ck125, and the interpolator lines 1 ns outside on ck250 for their level shifters and wire.
The word registers of word_1to2 and the detector's word figures load only on the ck250 edge
where ck125 falls, so their hold into ck125 counts from the ck125 edge before (a multicycle
hold of one).

The logic was changed for timing without adding a cycle to the loop: the detector registers
eight group counts where the vote was registered, the filter forms every step and integral a
vote can choose beside the vote and compares the integral with its limit ahead of the add, the
settings reach ck250 through registers, pi_decode registers the line patterns of code + 1 and
code - 1, the sequencer bounds its block sum on both sides instead of taking its size, and the
APB read data is registered at the end of the setup phase. The logic bench passes every case
and the latency test counts 4 edges as before.

The slow corner's setup slack is not met. One 19-bit add or compare takes 2.5 to 3 ns from a
register at the slow corner, and clock-to-output, setup, uncertainty and the derate take about
0.8 ns of the 4 ns, so a cycle holds one add and one selection. The loop's update needs an
add or compare whose result the vote of the same update selects, and the vote itself is a sum
of eight group counts. The attempts, each a run of the flow script on this machine:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst setup slack, slow corner
     - Worst paths
   * - the RTL of commit 7bd5361 with budgets at the ideal clock
     - -4.61 ns routed
     - APB read through the integral's limit flag, the vote, the integral; hold buffers on the
       APB inputs
   * - group counts, candidates selected by the vote, registered read data, budgets at the
       mean arrival, the word multicycle hold
     - -1.62 ns routed
     - vote to the integral and the step register, vote to the run of equal votes
   * - the vote registered after the counts, the filter forming the three phase sums in one
       cycle with the integral one update behind
     - -1.96 ns after global routing
     - integral and proportional term to the phase through two adds
   * - the phase sums as one carry-save stage and one add
     - -2.32 ns after the clock tree
     - the clamp tests ahead of the phase sums

The second arrangement gave the best slack and is the one in rtl/. With the settings' bounds in
a second register stage and the limit flag registered it gave -1.61 ns routed, 0 router
violations, +1.51 ns at the fast corner, +0.21 ns of hold at the slow corner and -0.08 ns of
hold at the fast corner, on the start-code flag into ck125, which is now registered too. Closing
the slow corner without more loop latency needs the filter's arithmetic in carry-save form with
its clamps looked ahead over two votes. In the CI run of commit a951e08, with the routing and
repair settings above, the flow bench read -1.35 ns of setup and +0.29 ns of hold at the slow
corner, +1.53 ns of setup and +0.05 ns of hold at the fast corner, a 5 % derate and 0 router
violations, so only the slow corner's setup row stands on signoff/pending.

Design failures
---------------

The first detector waited a whole load for the edge after a load's last bit and the two bits
after it, which added a load of latency to every vote. Regrouping the decisions to end three
bits early keeps every input inside the present load and the four history bits.

The decision counts and PRBS error counts were first written as loops in always_comb blocks.
Icarus re-ran each loop whole on every change of any input bit, and the closed-loop testbench
took 8 ms a word. Adder trees of continuous assignments (popcount) brought that to about 3 ms.
The tree kept its nodes in one array, which Verilator reports as a combinational loop
(UNOPTFLAT) and refuses to build. popcount now adds neighbouring fields of the whole word in
log2(width) steps, and the detector's pair decisions and the checker's recurrence and generator,
which were one continuous assignment a bit, are written as vector expressions. Yosys ``equiv_induct``
proves the new prbs equal to the old, tests/test_rtl.py still agrees with the model exactly, and
the logic bench case forced_past_check_+1000ppm took 10 CPU s of Icarus instead of 19.

A latch on a net that drives nothing was removed by synthesis before the latch check saw it.
The check now also looks for latches right after ``proc``.

The first timing estimate found the PRBS checker 24 ns over its 8 ns cycle, because the free
generator was written as its recurrence, a chain of more than 20 XORs for PRBS7, followed by the
error count and the sum in the same cycle. Masks computed at elaboration and two registers
brought it to +0.9 ns. The same estimate showed the loop filter's integral, gain limit, step
clamp and phase add in one cycle, which the registered gain and step split in two. The step
register adds one load to the loop's delay, and the limit cycle of the acquisition gear then
reached runs of 13 equal votes at 0 ppm in the model, so that the first lock block from the
locked code failed as slewing. The slewing run was raised from 12 to 16 votes, which a 16-code
slew (16 votes and the loop's delay) still exceeds.

The detector first counted its run of equal votes through signal detect and the start-code
walk, where the loop ignores the votes. A restart holds the code for about ten loads in signal
detect, and a code held beside the lock point draws votes of one sign, so the run entered phase
lock at 14, 17, 8 and 24 votes in the four restarts of the logic bench case
dr5_lock_from_locked_code. In the first restart from the locked code it reached 21 votes in the
second word, and that block failed as slewing alone, with 32 active words, a balance of -3 and
no slip. Lock from the locked code took 128 and 64 updates, and from 16 codes away 128 and 128,
so the case failed (commit 2e06383, Verilator, tt model, with probes of the sequencer and
detector in a copy of the bench top). The run now starts again while the loop ignores the
votes, and the model's walk does the same. Lock from the locked code then took 64 updates at
both restarts, and from 16 codes away still 128, because its first block failed on its own
pull-in as slewing, with a slip and a balance of -20 and -16 (commit 99de5f7, run with
``python3 -m kerla.logicbench --only dr5_lock_from_locked_code --jobs 1``). The whole bench then
failed none of its 61 cases (``signoff sim signoff/kerla.toml logic --samples 0``, commit 99de5f7).

The loop filter first cleared its integral whenever the sequencer sat in signal detect. A
restart from a forced start code passes through signal detect with the check skipped, so the
loop entered phase lock with no frequency offset learned, locked in the acquisition gear and
then could not follow +200 ppm in the tracking gear: the logic bench case
restart_then_track_+200ppm made 101 PRBS errors while locked and wandered 0.54 UI (Verilator,
tt model, sign-off run of commit 56e266c). Signal detect now holds the integral and only a
failed frequency window clears it, as the model's restarts always did. The same case then
made no error and wandered 0.108 UI (logic bench, tt model, ``--only restart_then_track``).

The first lock policy judged the slewing run in every block. In the reference loop at tt, 10^6
bits at each sign of ±200 ppm and ±0.1 UI then lost lock once to three times at three of the four
pairs, each time on a locked block with 32 active words, a balance within ±10, no slip and a
slewing run, and the wander rose to 0.25 UI. Locked blocks were then judged without the run. In
the logic bench the gear of 1/4 code a vote still failed blocks on the run alone, and
dr5_lock_from_locked_code took 256, 576, 640 and 960 cycles to lock and failed. The run is now
judged in gear 0 alone, and the same case took 128, 192, 128 and 192 cycles (logic bench,
``--only dr5``, tt model, the RTL of commit a2c5812).

The first planted CID slip added its UI on loads with no enabled decision at all, and the
cid72_+200ppm case passed on it. The channel's delay puts a few PRBS bits at the head of every
load that holds a run of identical digits, so each such load carried one to three rising edges
(``kerla.rtlloop.Source`` at tt, code 5). The patch now counts a load with three enabled
decisions or fewer as empty.

The logic bench's case runner waited for any child with ``os.wait4`` but dropped each Popen
object once the next case started. Python's subprocess module then reaped a finished case
itself, and the bench stopped with ChildProcessError after its last case. The runner now keeps
every Popen object until it has waited for it.

The harness first wrote each load at the wake-up 1 ns after the edge that opened its cycle, so
the logic took load k at edge k + 1, where the logic in the chip takes it at edge k + 2. The bench
then closed the loop one load sooner than the chip, and the vote of load n moved load n + 4. The
phase step test counted 3 edges from deser8's load to the lines on that harness and 4 once each
load was held back a cycle (Verilator, tt model, commit 3cda89a and the same tree with the hold
taken out). The Python reference loop already applied a vote five loads on, but took every
sample of a load at one code. It now takes the first 16 UI at the previous code, as the harness does.

The first flow run counted every port budget from the ideal clock. After the clock tree the
registers see their clock about 1 ns later, so the hold repair put 1,387 delay cells on the APB
inputs and on the word registers' way into ck125, and the delay cells on the APB write path cost
it 1.5 ns of setup. The budgets now count from the mean clock arrival at the registers, the APB
inputs hold for at least 0.2 ns (a master's clock-to-output), and the word registers carry the
multicycle hold that their mid-word load allows; the next run repaired hold with 8 cells after
the tree.

The CI run of commit 606ab9f on the landing machine failed after 3,641 s. The part of its output
on record shows the kerla.toml sign-off failing, without its bench lines, so which run failed
is not known. The flow bench had a time-out of 60 minutes, and 3,641 s is that time-out after
the run's set-up. On this machine the flow took 1,545 s and 4,600 CPU-s on four threads alone,
and 52 of the 57 minutes of the CI run of commit 35044d6 beside the other runs. The detailed
router took three quarters of the CPU time: with one capacity reduction of 0.3 on
every layer, global routing left Metal2, the pin-access layer, full and Metal4 and Metal5 nearly
empty, and the router met 6,100 violations in its first pass. Runs of the stock flow on the RTL
of commit 606ab9f, four threads each, on this machine:

.. list-table::
   :header-rows: 1

   * - Change from the flow of commit 606ab9f
     - User CPU-s
     - First-pass violations
     - Slow setup / hold (ns)
     - Fast setup / hold (ns)
   * - none
     - 4,600
     - 6,100
     - -1.451 / +0.224
     - +1.524 / +0.021
   * - core utilisation 55 % and placement density 0.68
     - 6,179
     - 7,577
     - -1.660 / +0.301
     - +1.525 / +0.038
   * - reductions of 0.5, 0.3, 0.1 and 0.1 on Metal2 to Metal5
     - 3,054
     - 4,451
     - -1.432 / +0.248
     - +1.524 / +0.013
   * - repair on the worst 5 % of failing endpoints
     - 3,877
     - 6,123
     - -1.442 / +0.265
     - +1.522 / +0.060
   * - both of the last two
     - 2,706
     - 4,439
     - -1.347 / +0.289
     - +1.526 / +0.049
   * - reductions of 0.6 and 0.4 on Metal2 and Metal3, and the repair on 5 %
     - 2,828
     - 3,560
     - -1.351 / +0.259
     - +1.530 / +0.064

Every run routed with no violation left. The flow uses the fifth set, and its time-out is 95
minutes in the script and 100 minutes for the bench, within the 120 minutes of a landing.

The CI run of commit 2929f5c on this machine, which gave the flow eight threads, then failed
after 3,842 s. The pi bench's decks at ss_cold and ff_cold had not finished after signoff's
30 minutes. The sign-off ran 24 runs at once on eight cores, beside the latch bank's sign-off
on four and the flow's eight threads, so each ngspice process had about a third of a core. The
flow's OpenMP threads wait by spinning, and under that load its global placement took 730 CPU-s
against 74 alone and the whole flow 4,593 CPU-s against 3,236 alone; every other bench's CPU
time rose by a third against the CI run of commit 35044d6. The flow gave the same figures as
alone (-1.3474 ns of setup at the slow corner, 0 violations). The sign-off now starts as many
runs as cores and the latch bank's on two, and the flow takes four threads that wait passively
(``OMP_WAIT_POLICY=PASSIVE``).
