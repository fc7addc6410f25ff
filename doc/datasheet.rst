Kerla datasheet
===============

Kerla recovers clock and data from a 16 Gb/s NRZ signal at the end of a module trace. You feed
it the differential signal at its pads, quadrature 8 GHz clocks and a 100 uA reference current,
and it gives you the recovered data and edge samples as two 128-bit words every 8 ns, with the
phase tracked by its own logic. The analog slice is npn13G2 CML at 2.5 V in IHP SG13G2, the
1:8 stage (deser8) is kit flip-flops and the logic (kerla_logic) is synthesisable
SystemVerilog at 1.2 V. The latch bank is drawn. The tables of bench figures below are from
the CI run of commit ae83ebc, in which the benches that hold the bank (lane, blocks, latch_bank,
timing) simulated its extracted netlist and every other block its schematic with estimated
wire loads. Model figures come from the model built from the netlists of the same run and
corner. Every figure names its run.

Ports
-----

.. list-table:: Analog slice (``lane`` in circuits/lane.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pad_p, pad_n
     - in
     - line input, 400 mV peak to peak differential at the transmitter, AC coupled ahead of the
       pads (100 nF in the testbenches)
   * - cki_p, cki_n, ckq_p, ckq_n
     - in
     - 8 GHz clocks in quadrature, CML
   * - sd0 to sd15, sdi, sdq
     - in
     - data interpolator's unit lines and I and Q signs, from kerla_logic (steer_d, sign_d_i,
       sign_d_q)
   * - se0 to se15, sei, seq
     - in
     - edge interpolator's lines and signs, from kerla_logic (steer_e, sign_e_i, sign_e_q)
   * - iref
     - in
     - 100 uA reference current into the bias block
   * - s0 to s15
     - out
     - sixteen 2 Gb/s CMOS streams, the four samplers (D0, E0, D1, E1) each demultiplexed 1:4,
       to deser8
   * - ck1g
     - out
     - 1 GHz CMOS clock to deser8
   * - vcc_term to vcc_bias
     - supply
     - 2.5 V, one pin a block group (term, ctle, limamp, pi, latch, clkdiv, demux, c2c, bias)
   * - vdd, vss
     - supply
     - 1.2 V for the converters' outputs and deser8, and ground

.. list-table:: Logic (``kerla_logic`` in rtl/kerla_logic.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ck250, ck125
     - in
     - 250 and 125 MHz clocks from deser8's dividers
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously
   * - refclk
     - in
     - reference clock for the frequency check, asynchronous (156.25 MHz nominal)
   * - samples[127:0]
     - in
     - deser8's load register, one 128-bit load every 4 ns
   * - data_word[127:0], edge_word[127:0]
     - out
     - recovered data and edge bits in time order, every 8 ns on ck125
   * - steer_d, sign_d_i, sign_d_q, steer_e, sign_e_i, sign_e_q
     - out
     - interpolator lines and signs, one unit line per step in Johnson order
   * - locked
     - out
     - the sequencer is in its locked state
   * - psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr
     - APB
     - register port on ck125; read data is registered at the end of the setup phase, with no
       wait state

Bringing up a lane
------------------

After you release rst_n with the data running, the logic trains the lane by itself. It waits
for four words in a row with a data edge (signal detect) and checks the recovered frequency
against refclk over one window of 2^16 ck125 cycles (±220 ppm), with the loop running. It then
locks the phase. Phase lock starts at 1 code a vote and quarters the gain on each passing lock
block of 32 words, so with the reset gains it runs one block at 1 and one at 1/4 code a vote
and declares lock at 1/16. Blocks are still judged once locked, against a balance bound half as
wide again so that the loop's dither on the interpolator's large steps is not taken for a loss.
A failing block returns the
logic to phase lock at 1 code a vote and sets the lock-lost flag, and the locked output falls
until the gain has stepped down again. The reset values suit every corner, so you need no
register write for normal operation. You poll STATUS (0x34) for the states and events below,
read the codes in CODE (0x3C) and the PRBS checker's error count in ERROR_COUNT (0x38). The
whole register map and the sequencer's time-outs are in the logic's design note.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
   * - [1:0]
     - state: 0 signal detect, 1 frequency check, 2 phase lock, 3 locked
     - RO
   * - [2], [3], [4], [5]
     - locked, walking to a forced start code, integral at its limit, tracking gear
     - RO
   * - [6]
     - PRBS checker in step (ERROR_COUNT counts only while it is set)
     - RO
   * - [8], [9], [10], [11]
     - signal time-out, frequency time-out, frequency check failed, lock time-out
     - sticky, write 1 to clear
   * - [12], [13], [14], [15]
     - loss of signal, integral reached its limit, slip seen, frequency check passed
     - sticky, write 1 to clear
   * - [16]
     - lock lost: a lock block failed once locked
     - sticky, write 1 to clear
   * - [18:17]
     - gear in phase lock: the acquisition gain is divided by 4 to this power
     - RO

The training plot shows a run of the logic bench at tt from reset through lock and tracking.

.. image:: training_tt.png

Lane at every corner
--------------------

The lane bench runs the whole transistor lane with the steering lines that kerla_logic held at
lock at 0 ppm on the model of the same corner, and compares the sixteen recovered streams with
the PRBS7 sent. The eye is read at the samplers' inputs inside latch_bank (nets sampler_p and
sampler_n, behind the bank's data buffer), with the eye at the pins beside it. Every corner
runs the same deck. The simulation is noiseless, so the bit errors prove the function and the
eye, not a low error rate.

.. lane: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit ae83ebc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bits compared
     - 266
     - 266
     - 266
     - 266
   * - bit errors
     - 0
     - 0
     - 0
     - 0
   * - eye width at the samplers (UI)
     - 0.9507
     - 0.9318
     - 0.944
     - 0.9683
   * - eye height at the samplers (mV)
     - 421.9
     - 425
     - 456.5
     - 408.7
   * - eye width at the pins (UI)
     - 0.9525
     - 0.9378
     - 0.939
     - 0.9599
   * - eye height at the pins (mV)
     - 577.5
     - 503.7
     - 679.4
     - 599.8
   * - model eye width (UI)
     - 0.9374
     - 0.9216
     - 0.9269
     - 0.9505
   * - eye width error (%)
     - 1.585
     - 1.723
     - 1.285
     - 0.9786
   * - pad mean (%)
     - 0.01452
     - 0.01715
     - 0.0129
     - 0.01081
   * - energy (pJ/bit)
     - 9.759
     - 8.592
     - 8.872
     - 10.95
   * - ck1g to data at deser8's pins (ps)
     - 241.2
     - 242.6
     - 244.3
     - 240
   * - transient CPU (s)
     - 526.6
     - 631.8
     - 715.1
     - 843

.. end of lane

The supply currents of the lane at tt, each against its line of the plan, are in the README's
supply budget table.

Interpolator
------------

The pi testbench steps the data interpolator through its 64 static codes, then across the four
quadrant boundaries with 100 ps of skew on its lines and clkdiv hung on CKD, so that a skipped
ck4 edge would show. The model curve difference compares its static curve with the settled
curve that the blocks bench reads in the lane's load, with the mean offset removed. The pi
testbench runs at the four corners only: the interpolator under mismatch is judged on the blocks
bench's settled curve in the five samples: its largest step is in the loops table below, and
it steps backward at no code in any sample (the README's results table).

.. pi: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit ae83ebc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest step (ps)
     - 2.364
     - 3.186
     - 3.28
     - 2.442
   * - reversals
     - 0
     - 0
     - 0
     - 0
   * - codes a period
     - 64
     - 64
     - 64
     - 64
   * - boundary step (ps)
     - 2.78
     - 3.164
     - 3.869
     - 2.775
   * - ck4 skips
     - 0
     - 0
     - 0
     - 0
   * - model curve difference (ps)
     - 0.2969
     - 0.8664
     - 0.6653
     - 0.1811
   * - worst Vce (V)
     - 1.239
     - 1.198
     - 1.289
     - 1.289
   * - worst sg13_lv Vds (V)
     - 1.403
     - 1.317
     - 1.232
     - 1.483
   * - lowest tail (V)
     - 0.4408
     - 0.3527
     - 0.316
     - 0.5281
   * - vcc current (mA)
     - 10.56
     - 10.07
     - 9.734
     - 11.2

.. end of pi

Retiming into the demultiplexers
--------------------------------

The timing testbench drives latch_bank, clkdiv and demux4 together and measures the slack of
the four streams at the first demux latch and the shortest pulse on the sixteen outputs,
whose bits last 500 ps.

.. sampling: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit ae83ebc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - setup slack at the first demux latch (ps)
     - 34.5
     - 39.5
     - 39
     - 28
   * - hold slack at the first demux latch (ps)
     - 74
     - 68.5
     - 69
     - 80
   * - shortest demux4 output pulse (ps)
     - 499.1
     - 499
     - 498.9
     - 499.9
   * - demux4 output to ck1 (ps)
     - 240.5
     - 238.5
     - 237.5
     - 242.5
   * - ck1 to demux4 output (ps)
     - 256.5
     - 258
     - 258.5
     - 255

.. end of sampling

Latch bank layout
-----------------

latch_bank is drawn from the kit's device PCells by layout/latch_bank.py, and its own
configuration (signoff/latch_bank.toml) judges it: DRC with no error, an LVS match against
circuits/latch_bank.spice, and its bench on the extracted netlist (capacitance only, each
device's fingers merged into one instance) at the four corners. It measures 172 µm by 117 µm (20,176 µm²).

.. image:: latch_bank_layout.png
   :alt: Latch bank layout

The extracted wiring replaces the estimates that the schematic carried inside the bank. For a
differential net the load below is its capacitance plus its coupling to its partner counted
again, because the partner swings the other way. The figures are from ``signoff extract
signoff/latch_bank.toml latch_bank`` at commit 3559b49.

.. list-table::
   :header-rows: 1

   * - Nets
     - Extracted load (fF)
     - Estimate replaced (fF)
   * - sampler_p/n, data buffer to the four masters
     - 18.3, 17.7
     - 10
   * - sd_p/n and se_p/n, shifters to the eight samplers
     - 17.9, 19.0
     - 8
   * - rt_p/n, shifter to the four retimers
     - 33.0, 34.5
     - 8
   * - d_p/n, data inputs
     - 4.7, 4.6
     - none
   * - ckd_p/n and cke_p/n, clock inputs
     - 3.7 to 4.6
     - none

The wires from the limiter and the interpolator into the bank keep their estimates in
circuits/lane.spice. The table below gives each row of a bench that holds the bank, first on
the schematic and then with the bank extracted.

.. changes: written by python3 -m kerla.results from a whole sign-off run; do not edit

Schematic from the CI run of commit 5df1e7b, extracted from the run named above.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Eye width at the latch inputs, PRBS7, symmetric edges (transistors)
     -
     - 0.9322 to 0.9305
     - 0.9446 to 0.9439
     -
   * - Eye height at the latch inputs, differential peak to peak (transistors)
     -
     - 416.9 to 424.8
     - 457.2 to 455.1
     -
   * - Distance of the locked phase's mean from eye centre, 0.1 UI asymmetry, +-200 ppm (model)
     - 0.06412 to 0.07628
     - 0.07402 to 0.06339
     - 0.06879 to 0.06764
     - 0.06545 to 0.06551
   * - Peak-to-peak wander of the locked phase over 10^6 bits, 0.1 UI asymmetry, +-200 ppm (model)
     - 0.09284 to 0.09607
     - 0.1219 to 0.1169
     - 0.1107 to 0.12
     - 0.1028 to 0.1037
   * - Bits over which the wander is taken (model)
     - 1e+06 to 1e+06
     - 1e+06 to 1e+06
     - 1e+06 to 1e+06
     - 1e+06 to 1e+06
   * - Bathtub opening at an estimated 1e-12 less phase wander, 0.015 UI rms RJ, +-200 ppm (model)
     -
     - 0.6022 to 0.5944
     - 0.6162 to 0.5998
     -
   * - Stretch: timing margin of 0.2 UI (model)
     -
     - 0.6022 to 0.5944
     - 0.6162 to 0.5998
     -
   * - Phase lock time after the frequency check, worst over all 64 start codes (model)
     - 1.28 to 1.792
     - 1.28 to 1.792
     - 1.024 to 1.024
     - 1.28 to 1.28
   * - Stretch: phase lock within 2 us (model)
     - 1.28 to 1.792
     - 1.28 to 1.792
     - 1.024 to 1.024
     - 1.28 to 1.28
   * - Energy from pad to the 2 Gb/s CMOS outputs, clock buffers included (transistors)
     - 9.763 to 9.756
     -
     -
     -
   * - Bit errors of PRBS7 through pads, channel and the transistor lane, typical corner
     - 0 to 0
     -
     -
     -
   * - Bit errors of PRBS7 through pads, channel and the transistor lane, every corner
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - Bits compared with those sent in each lane run
     - 266 to 266
     - 266 to 266
     - 266 to 266
     - 266 to 266
   * - Model against transistors on eye width at the latch inputs
     - 0.6383 to 1.594
     - 1.098 to 1.462
     - 1.497 to 1.402
     - 0.8149 to 1.072
   * - Worst npn13G2 collector-emitter voltage in latch_bank
     - 1.267 to 1.264
     - 1.252 to 1.246
     - 1.373 to 1.366
     - 1.287 to 1.286
   * - Worst voltage between two terminals of an sg13_lv device in latch_bank
     - 1.479 to 1.479
     - 1.427 to 1.427
     - 1.268 to 1.268
     - 1.57 to 1.562
   * - Worst drain-source voltage of an sg13_lv device in latch_bank
     - 1.405 to 1.395
     - 1.305 to 1.286
     - 1.196 to 1.183
     - 1.498 to 1.497
   * - Lowest tail node voltage in latch_bank
     - 0.597 to 0.5978
     - 0.4826 to 0.482
     - 0.3279 to 0.3291
     - 0.7062 to 0.7089
   * - Wrong bits on the four retimed latch bank outputs, known pattern
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - Peak-to-peak deviation of the settled interpolator curve from uniform steps, lane's load
     - 0.521 to 0.5205
     - 1.2 to 1.244
     - 1.236 to 1.23
     - 1.23 to 1.204
   * - Largest step of the settled interpolator curve, lane's load
     - 2.281 to 2.323
     - 2.416 to 2.418
     - 2.551 to 2.561
     - 2.32 to 2.334
   * - Committed characterisation of the corner that is stale, missing or differs from the blocks run's
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - Worst setup slack of the four streams at the first demux latch
     - 44 to 34.5
     - 49 to 40
     - 49 to 39.5
     - 37.5 to 28.5
   * - Worst hold slack of the four streams at the first demux latch
     - 67 to 74
     - 61.5 to 68.5
     - 61.5 to 69
     - 73.5 to 80
   * - Shortest pulse on the sixteen demultiplexer outputs, whose bits last 500 ps
     - 498.9 to 499.1
     - 498.7 to 499
     - 498.6 to 498.9
     - 499.8 to 499.9
   * - Mean differential pad voltage over the compared bits, as a share of the 400 mV swing
     - 0.01388 to 0.01362
     - 0.01628 to 0.01644
     - 0.0126 to 0.01237
     - 0.01032 to 0.01006

.. end of changes

Kerla against a plain Alexander loop
------------------------------------

Both loops are kerla_logic on Verilator, closed through the model of each corner, over 10^6
bits at +200 and -200 ppm with +0.1 and -0.1 UI of rise/fall asymmetry, each after a frequency
check and lock from every one of the 64 forced start codes. The logic takes each load one
ck250 cycle after its samples, as deser8 presents it. The plain loop is the same logic with the
mask open and falling edges enabled. Each figure is the worst of the four runs.

.. loops: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit ae83ebc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 5 samples at tt
   * - phase offset, Kerla (UI)
     - 0.06486
     - 0.06328
     - 0.05609
     - 0.05451
     - 0.04567 to 0.08968
   * - phase offset, plain loop (UI)
     - 0.03773
     - 0.03697
     - 0.03385
     - 0.02333
     -
   * - wander, Kerla (UI)
     - 0.09291
     - 0.1132
     - 0.1119
     - 0.1028
     - 0.1201 to 0.2081
   * - wander, plain loop (UI)
     - 0.09083
     - 0.1164
     - 0.1102
     - 0.102
     -
   * - margin at 1e-12, Kerla (UI)
     - 0.6378
     - 0.5978
     - 0.6069
     - 0.6478
     - 0.5248 to 0.6083
   * - margin at 1e-12, plain loop (UI)
     - 0.6398
     - 0.5945
     - 0.6087
     - 0.6486
     -
   * - lock time from 64 codes (us)
     - 1.28
     - 1.28
     - 1.28
     - 1.28
     - 1.28 to 3.072
   * - settled interpolator INL (ps)
     - 0.5205
     - 1.244
     - 1.228
     - 1.204
     - 2.035 to 4.996
   * - settled interpolator largest step (ps)
     - 2.323
     - 2.418
     - 2.559
     - 2.334
     - 2.295 to 2.63
   * - latch aperture (ps)
     - 34.15
     - 44.2
     - 35.84
     - 25.72
     - 33.35 to 35.78
   * - D0 offset (mV)
     - 0.7742
     - 1.29
     - 1.032
     - 1.29
     - -7.742 to 7.484
   * - E0 offset (mV)
     - 1.032
     - 1.032
     - 1.032
     - 1.29
     - -5.419 to 7.226
   * - edge sampler skew (ps)
     - -1.1
     - -1.1
     - -0.7
     - -0.4
     - -2.9 to 0.7

.. end of loops

Both loops meet the wander row at every corner, and Kerla's loop wanders as the plain loop
does. The CTLE restores most of the loss, so every rising pattern crosses within 0.030 UI of
the mean at every corner (the crossing tables of ``kerla.maskpick`` on the characterisation of
commit 21996d5), and the plain loop has no split
cluster to wander between. For the same reason the mask's reset value enables all 16 rising
patterns. The plain loop centres better. Kerla votes on rising edges alone, so it locks its
edge samplers on the rising crossings and its data samplers sit half the remaining split
between rising and falling crossings from the eye centre, while the plain loop averages both.
That split at the samplers is smaller than the source's 0.1 UI, because the AC coupling's
baseline shift moves the threshold against it. The edge sampler skew (E0's sampling delay
after its CKE crossing less D0's after its CKD crossing) moves the data samples by the same
amount in both loops. Where a loop's dither falls below the gap between the crossing clusters,
the post-processing can show its gain. A trim that places the data samplers between the two
clusters from the falling edges' own votes is a later mode.

The mismatch samples move the sampler skew and the interpolator curve much further than the
corners do. With each sampler's own threshold in the model and the dummy clock load in the
latch bank, the phase offset holds in all five samples, but the wander of four samples lies
over the specification's limit, because their settled interpolator curves carry 2.0 to 5.0 ps
of INL. Trims of the interpolator's clock receivers took the wander of four samples under the
limit and were taken out again (the interpolator's design note, Receiver trims). A sampler skew
calibration through the edge trim (one code is 1.95 ps) is an open item of the design. The
margins are estimates from 0.015 UI rms random jitter.

1:8 stage
---------

deser8 (circuits/deser8.v, kit flip-flops) is fed by sixteen PRBS7 streams through sixteen
cml2cmos cells and by ck1g through one cml2cmos cell at ``mult=3``, timed like the lane's
demux4 outputs. The deck sets the lane's ck1g-to-data delay at deser8's pins and prints the
delay it measures there beside it. The rows require 25 ps of setup and hold slack and the two
delays within 10 ps at every corner. The slack is that left after the kit Liberty's setup and
hold of ``sg13g2_dfrbp_1``, in a simulation without noise. Its design note has the clocking.
The deck solves with KLU, because the flip-flops' stack nodes in reset are held only by leakage
at ss_cold, below the pivot limit of ngspice's default solver.

.. deser: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit ae83ebc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bits compared
     - 256
     - 256
     - 256
     - 256
   * - bit errors
     - 0
     - 0
     - 0
     - 0
   * - first-rank setup slack (ps)
     - 168.2
     - 111.1
     - 101.9
     - 196.1
   * - first-rank hold slack (ps)
     - 151.3
     - 128.4
     - 127.2
     - 166.3
   * - ck1g to data at deser8's pins (ps)
     - 242.5
     - 243.6
     - 244.1
     - 243.6
   * - lane's ck1g to data, set by the deck (ps)
     - 243
     - 242.7
     - 244.5
     - 244.8
   * - difference of the two (ps)
     - 0.5
     - 0.9
     - 0.4
     - 1.2

.. end of deser

``make deser-sweep`` raises the streams and ck1 together above 2 Gb/s at ss_hot, with the
delays of the 2 Gb/s deck, so the bit shrinks on the side ahead of the ck1g edge and the setup
slack falls first:

===========  ====  ==========  ==============  =============
Rate (Gb/s)  bits  bit errors  setup slack     hold slack
===========  ====  ==========  ==============  =============
2.00         256   0           111.1 ps        128.4 ps
2.10         256   0           81.6 ps         130.7 ps
2.20         256   0           58.4 ps         127.4 ps
===========  ====  ==========  ==============  =============

These are from the deser bench at ss_hot (schematic, commit d9580c7, ``make deser-sweep``).

Changes from the published full-rate design
-------------------------------------------

Kerla's detector is the one of *An MLSE Receiver for Electronic Dispersion Compensation of
OC-192 Fiber Links* (section V-A, Phase Detector): Alexander decisions, enabled only on one
kind of data edge and held on isolated patterns whose pattern-dependent jitter exceeds
0.25 UI. What changed:

=============================  ===========================  ===============================
Item                           Published design             Kerla
=============================  ===========================  ===============================
Rate and sampling              10 to 12.5 Gb/s, full rate   16 Gb/s, half rate (D0, E0, D1,
                                                            E1 on CKD and CKE)
Process and supply             0.18 µm SiGe BiCMOS, 3.3 V   SG13G2 npn13G2 at 2.5 V, sg13_lv
                                                            CMOS at 1.2 V
Clock source                   LC VCO in a bang-bang PLL    64-code interpolator on
                                                            quadrature 8 GHz clocks
Where the detector runs        in CML at line rate          in logic on deserialised words
Loop filter                    off-chip loop capacitor      second-order digital filter,
                                                            one vote per 4 ns half word
Demultiplexer                  1:8 CML trees at 1.25 GHz    1:4 CML, then 1:8 of kit
                                                            flip-flops (deser8)
=============================  ===========================  ===============================

Because the detector runs on deserialised samples, its votes reach the interpolator four
ck250 cycles after the load register takes them, and the loop can move at most one code
(1/32 UI) a ck250 cycle. The published loop
updates at line rate. The headroom at 2.5 V rules out two stacked Vbe over a current
source, so every latch switches its clock with an sg13_lv nMOS pair under HBT pairs driven
at collector level, where the published flip-flops stack bipolar pairs at 3.3 V.
