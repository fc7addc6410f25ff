Kerla datasheet
===============

Kerla recovers clock and data from a 16 Gb/s NRZ signal at the end of a module trace and
delivers sixteen 2 Gb/s CMOS streams. This first cut has every block of the data path as
transistors from the IHP SG13G2 PDK, simulated from the schematic netlists with estimated
wire loads. Nothing is drawn yet, so no figure here comes from an extracted layout. The
deserialiser (deser8) is built from kit flip-flops and has its own bench, and the logic is
written in SystemVerilog (doc/design_notes/logic.rst has its registers). The logic closes
the loop through the model of each corner on Verilator, and the lane is driven with the
steering lines that it held at lock.

Every figure names the bench that printed it and the corner. Benches are run with
``signoff sim signoff/kerla.toml BENCH --corner CORNER`` on the schematic.

Lane at every corner
--------------------

The lane bench (``signoff sim signoff/kerla.toml lane --corner CORNER``, schematic) runs the
whole transistor lane with the steering lines that kerla_logic held at lock at 0 ppm on the
model of the same corner, and compares the sixteen recovered streams with the PRBS7 sent. The
eye is read at the samplers' inputs inside latch_bank (nets sampler_p and sampler_n, behind the
bank's data buffer), with the pin eye beside it. The runs are those of commits fc4f5af (ss_hot,
ss_cold), 3ae9258 (tt) and 8e91d38 (ff_cold), on the same cells and characterisation; the
later commits changed only the deck's operating-point option sets.

======================  ===========  ===========  ===========  ===========  ======================
Figure                  tt           ss_hot       ss_cold      ff_cold      Limit
======================  ===========  ===========  ===========  ===========  ======================
data / edge code        5 / 21       4 / 20       5 / 21       5 / 21
bits compared           266          266          266          266          at least 254
bit errors              0            0            0            0            0
eye width, samplers     0.947 UI     0.932 UI     0.945 UI     0.960 UI     at least 0.5 (slow)
eye height, samplers    428 mV       417 mV       457 mV       431 mV       at least 120 (slow)
eye at the pins         0.950, 578   0.936, 505   0.941, 680   0.961, 600
model eye width         0.944 UI     0.926 UI     0.927 UI     0.953 UI
eye width error         0.64 %       1.10 %       1.50 %       0.81 %       at most 20 %
pad mean                0.014 %      0.016 %      0.013 %      0.010 %      at most 2 %
energy                  9.70 pJ/b    8.55 pJ/b    8.84 pJ/b    10.87 pJ/b   at most 12 (tt)
ck1g to data            240.3 ps     237.8 ps     239.2 ps     243.1 ps
lane transient CPU      703 s        484 s        587 s        785 s
======================  ===========  ===========  ===========  ===========  ======================

The locked codes moved from 16 / 32 and 15 / 31 to 4 / 20 and 5 / 21, because the reworked
interpolator's code 0 samples 21.6 ps later at tt (48.2 against 69.8 ps in the committed
characterisations before and after). At ss_cold the deck starts the divider stages
and the demux4 latches off balance and tries the shunt option set first, and ff_cold tries the
shunt set first too; tt reached its operating point only with the last set, a 10 Gohm shunt,
and its CPU time includes the two failed tries (the lane's design note has all three). With
the divider's resistor sinks an op-only run of the ss_cold deck also converged without its
nodesets, but the bench keeps them until a sign-off run confirms it. The runs shared the
machine's eight cores with other runs.

Supply currents against the plan
--------------------------------

The supply currents of the lane at tt, each against its line of the plan, are in the README's
supply budget table.

Blocks at every corner
----------------------

The figures below come from each block's own testbench (schematic). The DR4 columns are the
worst npn13G2 collector-emitter voltage, the worst voltage between two terminals of an
sg13_lv device, and the lowest tail node, against 1.6 V, 1.6 V and 0.3 V.

.. list-table:: Interpolator (bench pi, clkdiv on CKD, runs of commit a0115bb)
   :header-rows: 1

   * - Figure
     - tt
     - tt, worst of 5 samples
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - max_step_ps
     - 2.36
     - 2.60
     - 3.19
     - 3.28
     - 2.44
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
     - 2.78
     - 2.78
     - 3.16
     - 3.87
     - 2.78
     - at most 3.95
   * - ck4_skips (DR1)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - curve_difference_ps (L3)
     - 0.29
     -
     - 0.86
     - 0.71
     - 0.17
     - at most 0.5
   * - vce_max_v / vds_max_v / tail_min_v
     - 1.24 / 1.40 / 0.441
     - 1.24 / 1.40 / 0.429
     - 1.20 / 1.32 / 0.353
     - 1.29 / 1.23 / 0.316
     - 1.29 / 1.48 / 0.528
     -
   * - vcc_ma
     - 10.56
     - 10.58
     - 10.07
     - 9.73
     - 11.20
     -

The settled curve that the model uses, read by the blocks bench in the lane's load (runs of
commit baceaaf), deviates 0.52, 1.20, 1.24 and 1.23 ps peak to peak from uniform steps at tt,
ss_hot, ss_cold and ff_cold, and 2.01 to 4.98 ps in the five samples at tt, with no step above
2.59 ps. The project rows hold it to 1.2 ps and 2.7 ps, and the INL rows are open at ss_cold,
ff_cold and in the samples (signoff/pending).

.. list-table:: Sampling and division (benches latch_bank, clkdiv, demux4, timing; sign-off 0899328 unless noted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - latch_bank errors, ck-to-q
     - 0, 33 ps
     - 0, 38 ps
     - 0, 36.5 ps
     - 0, 28.5 ps
   * - latch_bank vce / mos / tail (V)
     - 1.235 / 1.476 / 0.597
     - 1.218 / 1.427 / 0.483
     - 1.341 / 1.267 / 0.327
     - 1.259 / 1.570 / 0.706
   * - latch_bank vds (V), at most 1.5
     - 1.405
     - 1.305
     - 1.196
     - 1.498
   * - clkdiv skips, current (runs of e49445d)
     - 0, 6.77 mA
     - 0, 6.20 mA
     - 0, 6.28 mA
     - 0, 7.44 mA
   * - clkdiv vce / mos / tail (V) (runs of e49445d)
     - 1.329 / 1.498 / 0.670
     - 1.312 / 1.413 / 0.575
     - 1.458 / 1.325 / 0.422
     - 1.346 / 1.567 / 0.742
   * - clkdiv vds (V), at most 1.5 (runs of e49445d)
     - 1.388
     - 1.292
     - 1.173
     - 1.475
   * - demux4 errors, current (runs of e49445d)
     - 0, 4.06 mA
     - 0, 3.78 mA
     - 0, 4.11 mA
     - 0, 4.22 mA
   * - demux4 vce / mos / tail (V) (runs of e49445d)
     - 1.121 / 1.476 / 0.508
     - 1.091 / 1.420 / 0.384
     - 1.221 / 1.266 / 0.319
     - 1.161 / 1.552 / 0.640
   * - demux4 vds (V), at most 1.5 (runs of e49445d)
     - 1.368
     - 1.275
     - 1.259
     - 1.455
   * - timing setup / hold slack (ps), at least 25 (runs of e49445d)
     - 44 / 67
     - 49 / 61.5
     - 49 / 61.5
     - 37.5 / 73.5
   * - demux4 output transition to ck1 / ck1 to transition (ps) (runs of e49445d)
     - 240 / 257
     - 238.5 / 258
     - 237.5 / 258.5
     - 243 / 255
   * - shortest demux4 output pulse (ps), at least 450 (runs of e49445d)
     - 498.9
     - 498.7
     - 498.6
     - 499.8

The front end (benches termination, ctle, limamp), the converters (cml2cmos) and the bias
block have their corner tables in their design notes. In short: pad capacitance 201.6 to
239.2 fF against at least 200 fF; CTLE peaking 6.9 to 8.3 dB; limiter swing 519 to
697 mVppd; cml2cmos delay 143 to 283 ps with no errors; bias mirror error at most 1.27 %.
The rsil termination moves from 34.6 to 67.3 ohm per side over the corners, because of the
sheet resistance spread and its 3100 ppm/K temperature coefficient in the PDK models.

Kerla against a plain Alexander loop
------------------------------------

Both loops are kerla_logic on Verilator, closed through the model of each corner (blocks
bench, runs of commit baceaaf at the four corners, model from the schematic), over 10^6 bits
at +200 and -200 ppm with +0.1 and -0.1 UI of rise/fall asymmetry, each after a frequency
check and lock from every one of the 64 forced start codes. The logic takes each load one
ck250 cycle after its samples, as deser8 presents it. The plain loop is the same logic with
the mask open and falling edges enabled. The worst of the four runs is given, Kerla first and
the plain loop second.

=======================================  ===============  ===============  ===============  ===============
Figure                                   tt               ss_hot           ss_cold          ff_cold
=======================================  ===============  ===============  ===============  ===============
phase offset from eye centre (UI)        0.064 / 0.038    0.074 / 0.048    0.069 / 0.044    0.065 / 0.033
peak-to-peak wander (UI), limit 0.125    0.093 / 0.089    0.122 / 0.113    0.111 / 0.110    0.103 / 0.102
timing margin at 1e-12, estimate (UI)    0.650 / 0.654    0.602 / 0.611    0.616 / 0.617    0.654 / 0.655
lock time from 64 codes (us)             1.28             2.30             1.28             1.28
settled interpolator INL (ps)            0.52             1.20             1.24             1.23
latch aperture (ps), offset (mV)         24.3, 1.03       33.0, 1.03       26.7, 1.03       18.6, 1.29
edge sampler skew (ps)                   -1.1             -1.8             -1.4             -1.1
=======================================  ===============  ===============  ===============  ===============

Both loops meet the wander row at every corner since the interpolator was made linear over
the corners (the interpolator's design note), against 0.126 to 0.168 UI on the earlier
interpolator. What wander is left is mostly the loop's own dither, and Kerla's loop wanders
as the plain loop does, within 0.009 UI. The CTLE restores most of the loss, so every rising
pattern crosses within 0.031 UI of the mean at every corner and the plain loop has no split
cluster to wander between. For the same reason the mask's reset value enables all 16 rising
patterns: a search of masks and edge trims over the corners' crossing tables of the earlier
characterisation (``make mask-pick``) found no mask that moved the worst wander by more than
0.01 UI. Kerla's offset is larger because it locks to the rising crossings alone, while the
eye centre moves by half the asymmetry. The edge skew is E0's sampling delay after its CKE
crossing less D0's after its CKD crossing. The loop sets the edge samples on the crossings,
so the data samples move by the skew too, which adds about 0.02 UI to both loops' offset at
the worst sign of the asymmetry.

Mismatch moves the skew and the interpolator curve much further. In the five fixed-seed
mismatch samples at tt the skew read -4.3, -5.7, -2.5, -2.5 and -2.5 ps, the settled
interpolator INL 2.40, 3.61, 4.12, 4.98 and 2.01 ps, Kerla's offset 0.118, 0.138, 0.083,
0.082 and 0.090 UI, its wander 0.142, 0.169, 0.172, 0.211 and 0.122 UI, and the timing margin
0.599, 0.569, 0.573, 0.534 and 0.620 UI (blocks bench, runs of commit baceaaf). The offset and
wander rows are held at the four corners only, but two samples lie over 0.1 UI of offset and
four over 0.125 UI of wander. A sampler skew calibration through the edge trim (one code is
1.95 ps) and an offset trim of the interpolator's clock receivers are open items of the
design. The error rates are estimates from 0.015 UI rms random jitter; the lane simulation
itself is noiseless and proves no low error rate.

The lock time counts from the end of the walk to each forced start code with the integral
that the frequency check left. Before commit 158645b the logic cleared the integral in signal
detect, so every restart had to learn the frequency again, and the lock time read 3.07 to
4.35 us (blocks runs of commit f44f37a).

Since the logic takes each load one ck250 cycle later, as deser8 presents it, the lock time
reads 1.28 us at tt against 0.77 us before (the model's design note, Loop latency), and
2.30 us at ss_hot, where some start codes at -200 ppm need four or five lock blocks.

1:8 stage
---------

deser8 (circuits/deser8.v, kit flip-flops) is fed by sixteen PRBS7 streams through sixteen
cml2cmos cells and by ck1g through one cml2cmos cell at ``mult=3``, timed like the lane's
demux4 outputs. The deck sets the lane's ck1g-to-data delay at deser8's pins and prints the
delay it measures there beside it. Its design note has the clocking. The deck solves with KLU,
because the flip-flops' stack nodes in reset are held only by leakage at ss_cold, below the
pivot limit of ngspice's default solver.

=========  =====  ==========  ============  ============  ====================  ====================
Corner     bits   bit errors  setup slack   hold slack    ck1g to data at pins  lane's ck1g to data
=========  =====  ==========  ============  ============  ====================  ====================
tt         256    0           168.2 ps      151.3 ps      242.5 ps              243.02 ps
ss_hot     256    0           111.1 ps      128.4 ps      243.6 ps              242.72 ps
ss_cold    256    0           103.0 ps      126.1 ps      242.8 ps              243.50 ps (estimate)
ff_cold    256    0           201.9 ps      158.4 ps      238.6 ps              240.12 ps (estimate)
=========  =====  ==========  ============  ============  ====================  ====================

These are from the deser bench (schematic, commit 66b7086). The lane's delays at tt and
ss_hot are from lane bench runs on the same cells, and those at ss_cold and ff_cold are
estimates from older lane runs until the lane runs there again. The rows require 25 ps of
setup and hold slack and the two delays within 10 ps at every corner. The slack is that left
after the kit Liberty's setup and hold of ``sg13g2_dfrbp_1``, in a simulation without noise.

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
