Continuous-time linear equalizer
================================

``ctle`` is one npn13G2 pair (Nx=1) driven straight from the pads. Each emitter has its own
1.4 mA tail source, and an rppd resistor with a 12 µm by 12 µm cap_cmim in parallel joins the
two emitters. The resistor sets the DC gain near 0 dB against the 184 ohm rppd loads, and the
capacitor shorts it at high frequency, so the gain rises by about 7 dB at 8 GHz. That restores
the 7 dB of channel loss together with the roll-off of the pad capacitance. The outputs sit
0.23 to 0.30 V below vcc, which is collector level for the limiting amplifier.

The tails mirror the 50 µA on ``ibias`` from a diode-connected Nx=1 device over 5.1 kohm of
emitter degeneration. Each tail device is Nx=2 over 108 ohm. The base current of the tails is
taken from the reference, so the tail current falls with the current gain. At ss_hot it is
16% below typical.

=========  ==========================================
Port       Use
=========  ==========================================
in_p       positive input, straight from pad_p
in_n       negative input, straight from pad_n
out_p      positive output, collector level
out_n      negative output, collector level
ibias      50 µA into the block, pin at 0.95 to 1.10 V
vcc        2.5 V supply
vss        ground
=========  ==========================================

Testbench
---------

The CTLE testbench runs the real data path in front of the block and behind it: a 50 ohm
source per side AC-coupled through 100 nF, 200 fF of far-end pad, the channel model,
``rx_term``, the CTLE and the real limiting amplifier. The latch bank is represented by
60 fF per side on cparasitic at the limiter output. The AC part prints the CTLE's own gain
from pad to output (``dc_gain_db`` at 100 MHz, ``gain_8g_db``, and ``peaking_db`` as the
peak less the DC gain), the gain from source EMF to CTLE output (``through_dc_db``,
``through_8g_db``) and the input capacitance per side at 8 GHz (``cin_ff``). The transient
part sends PRBS7 at 16 Gb/s with 20 ps edges and 400 mVppd into a matched load. It folds
the CTLE output and the limiter output on the sent pattern at 32 phases per UI, and prints
the eye height (inner opening at the best phase) and the eye width (widest run of open
phases). ``kerla.stress`` then prints ``vce_max_v`` and ``tail_min_v``. The block has no
MOS device, so ``mos_max_v`` is not printed.

Results
-------

From ``signoff sim signoff/kerla.toml ctle --corner CORNER``, schematic:

=========  ======  =======  =======  ======  ======  =======  =======  ======  ======
Corner     dc_dB   8G_dB    peak_dB  cin_fF  eye_mV  eye_UI   vcc_mA   vce_V   tail_V
=========  ======  =======  =======  ======  ======  =======  =======  ======  ======
tt         0.12    6.71     7.58     10.2    334     0.97     2.77     1.384   1.032
ss_hot     -0.35   6.19     6.94     12.0    371     0.94     2.32     1.355   0.958
ss_cold    0.15    7.13     7.39     11.0    328     0.94     2.98     1.307   0.862
ff_cold    0.53    6.89     8.28     8.3     270     0.97     3.14     1.425   1.109
=========  ======  =======  =======  ======  ======  =======  =======  ======  ======

The eye columns are at the CTLE output. ``vce_max_v`` covers the limiting amplifier in the
bench too. An AC run of source, channel, rx_term and CTLE with the limiter as its load,
turned into a 1 UI pulse response by an inverse transform, gives post-cursors within 3.1% of
the main cursor and pre-cursors under 0.5% at every corner. That run is not part of the
testbench.

Design failures
---------------

DC gain 6 dB low
   The first sizing gave -5.8 dB at DC. The hand estimate left out the 28.5 ohm emitter
   resistance of an Nx=1 npn13G2 and the 35 ohm of contact resistance in each rppd
   resistor. Shortening the degeneration resistor restored 0 dB.

Output common mode below collector level
   With loads of about 240 ohm the outputs sat 0.395 V below vcc at ss_cold, where the
   tails are 8% above typical and rppd is 10% high. Loads and degeneration were lowered
   together to 184 ohm and 250 ohm, which keeps the DC gain and leaves at most 0.30 V of
   drop.

Coupling capacitors charged to the first bit
   With the pattern source AC-coupled, the eye width read 0 at a 324 mV eye height. The
   transient's own operating point takes the PWL value at time zero, not the source's DC
   value, so the capacitors charged to the first bit and held a 0.4 V differential offset.
   The pattern now starts at its mean and ramps into the first bit.

False operating point with the channel
   In a separate AC deck of source, channel, rx_term and CTLE at ss_hot, the operating point
   failed with NaN on the first iteration. With ``gmin`` lowered it converged to a false
   state, with the pads at 0.21 V and both tails off. A 1 Gohm resistor added anywhere on
   ``ibias`` gave the right state, so the outcome depends on the netlist and not on the
   circuit. The testbench converges at every corner, and it prints ``out_cm_drop_v``,
   ``ibias_v`` and ``dc_gain_db``, so a false state shows in the figures. Check the same
   figures in any deck that joins the channel to the CTLE.
