Bias block
==========

The 100 µA reference sinks into two stacked diode-connected sg13_lv nMOS devices, so the iref
pin sits at 0.92 to 1.11 V. A cascoded nMOS mirror at half the width draws 50 µA from a pMOS
reference leg. That leg and each of the twelve outputs are low-voltage cascodes of two 10 µm
by 1 µm pMOS devices over a 4 kohm rppd source resistor. A 14.6 k rppd resistor in the
reference leg sets the cascode gate, which leaves 0.65 to 0.8 V across each mirror device.
Every cascode has its bulk on its own source, so no output device sees more than 1.6 V between
any two terminals with the output pin at 0.6 V and vcc at 2.625 V.

Results
-------

The testbench sweeps all twelve output pins together from 0.6 V to 1.3 V. The supply current
includes the 100 µA reference, which the testbench draws from vcc.

======= =========== ======== ======== =======
Corner  Worst error iref pin vcc      MOS max
======= =========== ======== ======== =======
tt      0.30 %      1.01 V   0.752 mA 1.07 V
ss_hot  1.24 %      1.11 V   0.743 mA 1.11 V
ss_cold 0.55 %      1.11 V   0.747 mA 1.11 V
ff_cold 0.64 %      0.92 V   0.754 mA 1.28 V
======= =========== ======== ======== =======

These figures carry no mismatch.

Design failures
---------------

Diode width counted once
   The first reference diodes were given ``ng=2`` at the mirror's width, which splits the same
   width into two fingers rather than doubling it. The mirror was then 1:1 and the output
   carried 106 µA. The diodes now have twice the mirror width.

nMOS cascode drain with a low reference
   With the reference well below 100 µA, the drop across the pMOS diode and the resistor
   shrinks, and the nMOS cascode drain rises toward vcc less one threshold. At 50 µA it reached
   1.54 V at tt, and during a step of the reference from zero 2.3 V. Note that the reference must
   therefore come up with vcc. The testbench steps the reference from 90 µA to 100 µA, where
   no device sees more than 1.44 V at any corner.

Output mirrors without degeneration
   The whole lane's operating point at ss_hot failed under both option sets (lane bench,
   ss_hot, last sign-off run). In a hand-run deck of the front end alone at ss_hot (this
   block, the termination, the CTLE and the limiter behind the channel), gmin stepping failed
   even with the limiter's cascode bases mended, and it converged once the mirrors here were
   degenerated. Without degeneration only the mirror gate limits an output's current, and in
   the first gmin steps, before the reference is up, that gate can sit far below its working
   level, so an output can pass many times its 50 µA into a block's reference and that block's
   tails follow. A 4 kohm rppd resistor now sits in the source of the reference leg's mirror
   device and of every output's, about 0.2 V at 50 µA. The front-end deck then converged in
   its first Newton iterations, and the whole lane's operating point at ss_hot converged by
   dynamic gmin stepping. The worst output error over the pin range fell from 1.27 to 1.24 %
   and the highest device voltage from 1.44 to 1.28 V.
