Kerla datasheet
===============

Kerla recovers clock and data from a 16 Gb/s NRZ signal at the end of a module trace. You feed
it the differential signal at its pads, quadrature 8 GHz clocks and a 100 uA reference current,
and it gives you the recovered data and edge samples as two 128-bit words every 8 ns, with the
phase tracked by its own logic. The analog slice is npn13G2 CML at 2.5 V in IHP SG13G2, the
1:8 stage (deser8) is kit flip-flops and the logic (kerla_logic) is synthesisable
SystemVerilog at 1.2 V. The latch bank is drawn, and the benches that hold it (lane, blocks,
latch_bank, timing) now simulate its extracted netlist. The tables of bench figures below are
still from the CI run of commit 5df1e7b, on the schematic with estimated wire loads, because no
whole run with the extracted bank has finished. Model figures come from the model built from
the netlists of the same run and corner. Every figure names its run.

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
     - register port on ck125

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

From the CI run of commit 5df1e7b.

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
     - 0.9474
     - 0.9322
     - 0.9446
     - 0.9601
   * - eye height at the samplers (mV)
     - 428.1
     - 416.9
     - 457.2
     - 431.5
   * - eye width at the pins (UI)
     - 0.9503
     - 0.9365
     - 0.9411
     - 0.9608
   * - eye height at the pins (mV)
     - 577.6
     - 505.3
     - 679.5
     - 599.9
   * - model eye width (UI)
     - 0.9443
     - 0.9262
     - 0.927
     - 0.9529
   * - eye width error (%)
     - 0.6383
     - 1.098
     - 1.497
     - 0.8149
   * - pad mean (%)
     - 0.01388
     - 0.01628
     - 0.0126
     - 0.01032
   * - energy (pJ/bit)
     - 9.763
     - 8.599
     - 8.881
     - 10.96
   * - ck1g to data at deser8's pins (ps)
     - 243
     - 242.7
     - 244.5
     - 244.8
   * - transient CPU (s)
     - 411.5
     - 322.7
     - 377.7
     - 530.6

.. end of lane

The supply currents of the lane at tt, each against its line of the plan, are in the README's
supply budget table.

Interpolator
------------

The pi testbench steps the data interpolator through its 64 static codes, then across the four
quadrant boundaries with 100 ps of skew on its lines and clkdiv hung on CKD, so that a skipped
ck4 edge would show. The model curve difference compares its static curve with the settled
curve that the blocks bench reads in the lane's load, with the mean offset removed.

.. pi: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit 5df1e7b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 5 samples at tt
   * - largest step (ps)
     - 2.364
     - 3.186
     - 3.28
     - 2.442
     - 2.361 to 2.601
   * - reversals
     - 0
     - 0
     - 0
     - 0
     - 0
   * - codes a period
     - 64
     - 64
     - 64
     - 64
     - 64
   * - boundary step (ps)
     - 2.78
     - 3.164
     - 3.869
     - 2.775
     - 2.609 to 2.778
   * - ck4 skips
     - 0
     - 0
     - 0
     - 0
     - 0
   * - model curve difference (ps)
     - 0.285
     - 0.8621
     - 0.7086
     - 0.1734
     -
   * - worst Vce (V)
     - 1.239
     - 1.198
     - 1.289
     - 1.289
     - 1.241 to 1.242
   * - worst sg13_lv Vds (V)
     - 1.403
     - 1.317
     - 1.232
     - 1.483
     - 1.4 to 1.403
   * - lowest tail (V)
     - 0.4408
     - 0.3527
     - 0.316
     - 0.5281
     - 0.4285 to 0.4445
   * - vcc current (mA)
     - 10.56
     - 10.07
     - 9.734
     - 11.2
     - 10.5 to 10.58

.. end of pi

Retiming into the demultiplexers
--------------------------------

The timing testbench drives latch_bank, clkdiv and demux4 together and measures the slack of
the four streams at the first demux latch and the shortest pulse on the sixteen outputs,
whose bits last 500 ps.

.. sampling: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit 5df1e7b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - setup slack at the first demux latch (ps)
     - 44
     - 49
     - 49
     - 37.5
   * - hold slack at the first demux latch (ps)
     - 67
     - 61.5
     - 61.5
     - 73.5
   * - shortest demux4 output pulse (ps)
     - 498.9
     - 498.7
     - 498.6
     - 499.8
   * - demux4 output to ck1 (ps)
     - 240
     - 238.5
     - 237.5
     - 243
   * - ck1 to demux4 output (ps)
     - 257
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
.. end of changes

Kerla against a plain Alexander loop
------------------------------------

Both loops are kerla_logic on Verilator, closed through the model of each corner, over 10^6
bits at +200 and -200 ppm with +0.1 and -0.1 UI of rise/fall asymmetry, each after a frequency
check and lock from every one of the 64 forced start codes. The logic takes each load one
ck250 cycle after its samples, as deser8 presents it. The plain loop is the same logic with the
mask open and falling edges enabled. Each figure is the worst of the four runs.

.. loops: written by python3 -m kerla.results from a whole sign-off run; do not edit

From the CI run of commit 5df1e7b.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 5 samples at tt
   * - phase offset, Kerla (UI)
     - 0.06412
     - 0.07402
     - 0.06879
     - 0.06545
     - 0.08201 to 0.1376
   * - phase offset, plain loop (UI)
     - 0.03775
     - 0.0475
     - 0.04413
     - 0.03298
     -
   * - wander, Kerla (UI)
     - 0.09284
     - 0.1219
     - 0.1107
     - 0.1028
     - 0.1226 to 0.2106
   * - wander, plain loop (UI)
     - 0.09008
     - 0.1125
     - 0.1102
     - 0.1014
     -
   * - margin at 1e-12, Kerla (UI)
     - 0.65
     - 0.6022
     - 0.6162
     - 0.6536
     - 0.5341 to 0.6196
   * - margin at 1e-12, plain loop (UI)
     - 0.6528
     - 0.6116
     - 0.6168
     - 0.655
     -
   * - lock time from 64 codes (us)
     - 1.28
     - 1.28
     - 1.024
     - 1.28
     - 1.024 to 1.536
   * - settled interpolator INL (ps)
     - 0.521
     - 1.2
     - 1.236
     - 1.23
     - 2.008 to 4.984
   * - settled interpolator largest step (ps)
     - 2.281
     - 2.416
     - 2.551
     - 2.32
     - 2.265 to 2.59
   * - latch aperture (ps)
     - 24.34
     - 33.02
     - 26.67
     - 18.58
     - 23.52 to 25.54
   * - latch offset (mV)
     - 1.032
     - 1.032
     - 1.032
     - 1.29
     - -2.839 to 7.742
   * - edge sampler skew (ps)
     - -1.1
     - -1.8
     - -1.4
     - -1.1
     - -5.7 to -2.5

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
corners do, so the offset and wander of some samples lie over the specification's limits,
which hold at the four corners. A sampler skew calibration through the edge trim (one code is
1.95 ps) and an offset trim of the interpolator's clock receivers are open items of the
design. The margins are estimates from 0.015 UI rms random jitter.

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

From the CI run of commit 5df1e7b.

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
