Limiting amplifier
==================

``limamp`` has two CML gain stages with a pair of emitter followers between them. The first
stage is an Nx=2 pair on a 1.0 mA tail with 250 ohm rppd loads, driven at collector level by
the CTLE. Its outputs sit only 0.13 V below vcc, because the followers and the second pair
stack two Vbe under them. The followers (Nx=1, 0.48 mA from 3.2 kohm pull-downs) drive an
Nx=2 pair on a 2.1 mA tail. That pair works through two Nx=1 cascodes, whose bases share one
node fed from vcc through 1 kohm, into 140 ohm loads, and the outputs swing 0.58 Vppd at tt around a common mode 0.14 V
below vcc. The outputs drive the latch bank at collector level.

The cascodes are there for the device limits. A pair fed by a follower has its emitters two
Vbe below vcc, so a switched-off device would see about 1.8 V from collector to emitter at
ff_cold. The cascode holds the pair's collectors one Vbe below vcc, which leaves the pair
near 1.0 V. Note that a base this close to vcc puts the conducting cascode's collector up to
0.29 V below its base. This saves a bias leg; a cascode bias further below vcc has not been
tried.

Both tails mirror the 50 µA on ``ibias`` from a diode-connected Nx=1 device over 0.2 V of
emitter degeneration. As in the CTLE, the tail base current comes out of the reference, so
the tails are 16% below typical at ss_hot.

=========  ==========================================
Port       Use
=========  ==========================================
in_p       positive input, from the CTLE
in_n       negative input, from the CTLE
out_p      positive output to the latch bank, collector level
out_n      negative output to the latch bank, collector level
ibias      50 µA into the block, pin at 0.90 to 1.05 V
vcc        2.5 V supply
vss        ground
=========  ==========================================

Testbench
---------

The limiting amplifier testbench drives the inputs through 50 ohm per side from a source at
vcc - 0.25 V, the output level of the CTLE. The latch bank is represented by 60 fF per side
on cparasitic, the estimate for four sampler input pairs at about 8 fF per side and 28 fF of
wire. The AC part prints the differential gain at 100 MHz (``gain_db``), the -3 dB
bandwidth (``bw_ghz``) and the input capacitance per side at 8 GHz (``cin_ff``). The
transient part sends PRBS7 at 16 Gb/s with 20 ps edges and 200 mVppd. It prints the eye at
the output, folded on the sent pattern at 32 phases per UI, and the peak-to-peak swing over
the compared bits (``swing_mvppd``). ``kerla.stress`` then prints ``vce_max_v`` and
``tail_min_v``. The block has no MOS device, so ``mos_max_v`` is not printed.

Results
-------

From ``signoff sim signoff/kerla.toml limamp --corner CORNER``, schematic:

=========  =======  ======  ======  ========  ======  =======  ======  ======
Corner     gain_dB  bw_GHz  cin_fF  swing_mV  eye_mV  vcc_mA   vce_V   tail_V
=========  =======  ======  ======  ========  ======  =======  ======  ======
tt         20.5     16.8    25.4    585       573     4.07     1.343   0.678
ss_hot     16.5     13.7    24.6    519       502     3.42     1.280   0.655
ss_cold    23.8     14.1    30.9    697       675     4.16     1.240   0.410
ff_cold    24.6     20.9    26.2    608       595     4.61     1.411   0.706
=========  =======  ======  ======  ========  ======  =======  ======  ======

The eye width reads 1.0 UI at every corner, which means that no crossing spreads over
more than one of the 32 phases. The lowest tail is ``tail2`` at ss_cold. The highest Vce is
on the first tail source, whose collector sits at the first pair's emitters.

Design failures
---------------

Gain half the hand estimate
   The first sizing, with Nx=1 pairs, gave 14.9 dB against about 27 dB by hand. Each npn13G2
   of Nx=1 has 28.5 ohm of emitter resistance, more than half of 1/gm at 0.5 mA. Both pairs
   are now Nx=2, which gave 19.7 dB, with the bandwidth moving from 17.9 to 17.3 GHz.

Output common mode at the edge of collector level
   With a 2.0 mA second tail and 136 ohm loads, the output common mode sat 0.113 V below
   vcc at ss_hot, close to the 0.1 V limit of collector level, and the swing was 453 mVppd.
   The tail was raised to 2.1 mA and the loads to 140 ohm, which gives 0.13 V and 519 mVppd.

Cascode bases on the supply rail
   The whole lane's operating point at ss_cold failed in dynamic and true gmin stepping and in
   source stepping, and converged only in ngspice's transient start (lane bench, ss_cold, last
   sign-off run). A deck of the front end alone (bias, termination, CTLE and this block behind
   the channel, as in the lane) failed gmin stepping at ss_cold too, and converged when self-
   heating was turned off in the two cascodes alone, but not when it was turned off in any
   other single device of this block. A base tied straight to vcc has nothing to limit its
   junction current while the gmin steps pull the collector or emitter low, and the current
   and the device temperature then run away together. The bases now share one node fed from
   vcc through 1 kohm of rppd. The two base currents drop it by a few mV, and the differential
   base currents cancel on the shared node, so it needs no bypass. The front-end deck then
   converged by dynamic gmin stepping at ss_cold, and this block's testbench figures changed
   by at most 3 mV.
