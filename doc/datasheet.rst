Kerla datasheet
===============

Kerla recovers clock and data from a 16 Gb/s NRZ signal at the end of a module trace and
delivers sixteen 2 Gb/s CMOS streams. This first cut has every block of the data path as
transistors from the IHP SG13G2 PDK, simulated from the schematic netlists with estimated
wire loads. Nothing is drawn yet, so no figure here comes from an extracted layout. The
deserialiser (deser8) and the logic are not built yet, so the lane's interpolator codes come
from the model's loop in Python.

Every figure names the bench that printed it and the corner. Benches are run with
``signoff sim signoff/kerla.toml BENCH --corner CORNER`` on the schematic.

Lane at the typical corner
--------------------------

The lane bench at tt (``signoff sim signoff/kerla.toml lane --corner tt``, schematic) runs the
whole transistor lane with data code 13 and edge code 29, which the model's loop held at
0 ppm with Kerla's detector, and compares the sixteen recovered streams with the PRBS7 sent.

======================  ===========  ==========================
Figure                  Value        Limit
======================  ===========  ==========================
bits compared           266          at least 254
bit errors              0            0 (data and steady edges)
steady edges checked    136          
eye width               0.950 UI     at least 0.5 (slow corners)
eye height              583 mV       at least 120 (slow corners)
model eye width         0.940 UI
eye width error         1.1 %        at most 20 %
pad mean                0.014 %      at most 2 %
energy                  9.40 pJ/bit  at most 12
lane transient CPU      1023 s       at most 1200 s
ck1g to data            267 ps       spread 74 ps
======================  ===========  ==========================

The eye rows belong to ss_hot and ss_cold, where the lane bench does not yet reach its
transient (see ``signoff/pending``); the tt figures are given for the model comparison. The
CPU time of the same deck varies from run to run on this machine: an earlier run with codes
14 and 30 took 790 s for the same 14,100 time points.

Supply currents against the plan
--------------------------------

From the same run:

==========  ============  ============
Supply      Measured mA   Budget mA
==========  ============  ============
rx_term     0.21          0.2
ctle        2.80          3.5
limamp      4.12          4.5
pi          9.38          10
latch_bank  16.26         18
clkdiv      6.93          5.0
demux4      16.49         16
cml2cmos    2.07          2.55
bias        0.60          0.8
vdd (CMOS)  2.73          5
==========  ============  ============

clkdiv is 1.93 mA and demux4 0.49 mA over their lines, rx_term 0.01 mA. Both clock followers
of clkdiv drive the gates of all four demultiplexers and need their sink current to pull those
nets down. The excess is paid by latch_bank (1.74 mA under), ctle (0.70 mA), pi (0.62 mA),
cml2cmos (0.48 mA), limamp (0.38 mA) and bias (0.20 mA), so the vcc total of 58.9 mA stays
under the plan's 60.6 mA.

Blocks at every corner
----------------------

The figures below come from each block's own testbench (schematic). The DR4 columns are the
worst npn13G2 collector-emitter voltage, the worst voltage between two terminals of an
sg13_lv device, and the lowest tail node, against 1.6 V, 1.6 V and 0.3 V.

.. list-table:: Interpolator (bench pi)
   :header-rows: 1

   * - Figure
     - tt
     - tt, worst of 5 samples
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - max_step_ps
     - 3.88
     - 4.95
     - 4.09
     - 4.87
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
     - 2.30
     - 3.43
     - 1.99
     - 3.04
     - 2.08
     - at most 3.95
   * - vce_max_v / mos_max_v / tail_min_v
     - 1.22 / 1.31 / 0.475
     - 1.23 / 1.32 / 0.459
     - 1.19 / 1.24 / 0.376
     - 1.30 / 1.25 / 0.338
     - 1.26 / 1.39 / 0.561
     -

.. list-table:: Sampling and division (benches latch_bank, clkdiv, demux4, timing)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - latch_bank errors, ck-to-q
     - 0, 33 ps
     - 0, 38.5 ps
     - 0, 36.5 ps
     - 0, 28.5 ps
   * - latch_bank vce / mos / tail (V)
     - 1.236 / 1.478 / 0.594
     - 1.219 / 1.427 / 0.480
     - 1.342 / 1.269 / 0.324
     - 1.260 / 1.568 / 0.703
   * - clkdiv skips, current
     - 0, 6.88 mA
     - 0, 6.65 mA
     - 0, 7.14 mA
     - 0, 7.16 mA
   * - clkdiv vce / mos / tail (V)
     - 1.335 / 1.505 / 0.672
     - 1.311 / 1.398 / 0.550
     - 1.445 / 1.291 / 0.371
     - 1.361 / 1.592 / 0.761
   * - demux4 errors, current
     - 0, 4.05 mA
     - 0, 3.75 mA
     - 0, 4.09 mA
     - 0, 4.21 mA
   * - demux4 vce / mos / tail (V)
     - 1.121 / 1.476 / 0.508
     - 1.091 / 1.420 / 0.384
     - 1.221 / 1.266 / 0.318
     - 1.161 / 1.552 / 0.639
   * - timing setup / hold slack (ps), at least 25
     - 43.5 / 67.5
     - 47 / 63.5
     - 45.5 / 66
     - 39.5 / 72
   * - demux4 output transition to ck1 / ck1 to transition (ps)
     - 210 / 286
     - 203 / 293
     - 209.5 / 287
     - 217 / 280.5
   * - shortest demux4 output pulse (ps), at least 450
     - 498.5
     - 498.8
     - 498.8
     - 499.3

The front end (benches termination, ctle, limamp), the converters (cml2cmos) and the bias
block have their corner tables in their design notes. In short: pad capacitance 201.6 to
239.2 fF against at least 200 fF; CTLE peaking 6.9 to 8.3 dB; limiter swing 519 to
697 mVppd; cml2cmos delay 143 to 283 ps with no errors; bias mirror error at most 1.27 %.
The rsil termination moves from 34.6 to 67.3 ohm per side over the corners, because of the
sheet resistance spread and its 3100 ppm/K temperature coefficient in the PDK models.

Kerla against a plain Alexander loop
------------------------------------

Both loops run on the same model at tt (blocks bench, tt, model from the schematic), over
10^6 bits at +200 and -200 ppm with +0.1 and -0.1 UI of rise/fall asymmetry. The worst of
the four runs is given.

=================================  ===========  ==============
Figure                             Kerla        Plain Alexander
=================================  ===========  ==============
phase offset from eye centre       0.032 UI     0.009 UI
peak-to-peak wander                0.155 UI     0.149 UI
timing margin at 1e-12 (estimate)  0.58 UI      0.59 UI
=================================  ===========  ==============

On this channel, with the CTLE restoring most of the loss, the crossings of the rising and
falling edges spread only about 0.03 UI, so the plain loop has no split cluster to wander
between, and both loops wander alike. The wander of both is set by the model's interpolator
curve, whose sweep leaves a 5.3 ps step at the wrap (see the lane design note). Kerla's
offset is larger because it locks to the rising crossings alone, while the eye centre moves
by half the asymmetry. The error rates are estimates from 0.015 UI rms random jitter; the
lane simulation itself is noiseless and proves no low error rate.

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
                                                            one vote per 8 ns word
Demultiplexer                  1:8 CML trees at 1.25 GHz    1:4 CML, then 1:8 of kit
                                                            flip-flops (deser8, not built)
=============================  ===========================  ===============================

Because the detector runs on words, its votes reach the interpolator two words after their
samples, and the loop can move at most one code (1/32 UI) a word. The published loop
updates at line rate. The headroom at 2.5 V rules out two stacked Vbe over a current
source, so every latch switches its clock with an sg13_lv nMOS pair under HBT pairs driven
at collector level, where the published flip-flops stack bipolar pairs at 3.3 V.
