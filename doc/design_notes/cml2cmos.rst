CML to CMOS converter
=====================

Each converter takes one 2 Gb/s stream (or the 1 GHz clock) at collector level from a
demultiplexer and drives one CMOS pin at vdd. Two npn13G2 emitter followers shift the inputs
down by one Vbe, and a 19.5 k over 4.9 k rhigh divider brings them to 0.23 to 0.34 V, the
input range of a pMOS pair. A 96 fF MIM capacitor across each upper resistor passes most of
every edge, and the divider sets the level once the edge has passed. The pMOS pair has a
resistor tail (``ptail``) and an nMOS mirror load, and two inverters square up its output.
No bias pin is needed.

Results
-------

The testbench drives 300 mVppd through 50 ohm a side at three common modes (vcc - 0.35 V,
vcc - 0.225 V, vcc - 0.1 V) and loads the output with 10 fF. Delay and duty cycle are the
worst over the three common modes of the 1 GHz clock. Errors are counted over 70 bits of PRBS7
at each common mode. Currents are the means over the PRBS7 run at vcc - 0.225 V.

======= ====== ====== ====== ======== ======== ====== ======= =======
Corner  Delay  Duty   Errors vcc      vdd      Cin    Vce max MOS max
======= ====== ====== ====== ======== ======== ====== ======= =======
tt      197 ps 48.2 % 0      0.123 mA 0.151 mA 2.1 fF 0.95 V  1.23 V
ss_hot  275 ps 50.4 % 0      0.108 mA 0.115 mA 2.4 fF 0.90 V  1.17 V
ss_cold 283 ps 51.7 % 0      0.075 mA 0.105 mA 2.2 fF 1.01 V  1.19 V
ff_cold 143 ps 47.4 % 0      0.146 mA 0.197 mA 1.8 fF 1.02 V  1.29 V
======= ====== ====== ====== ======== ======== ====== ======= =======

The tail node stays at 0.92 V or above at every corner. Cin is the capacitance of one input
pin under differential drive at 1 GHz.

Design failures
---------------

Complementary self-biased amplifier starved at ss_cold
   The first 1.2 V stage was a complementary self-biased differential amplifier. Its four
   stacked devices need an nMOS and a pMOS gate voltage plus two tail drops, which is more than
   1.14 V at ss_cold, so the stage drew a few µA and its output never switched. Its nMOS tail
   node also sat below 0.1 V. A pMOS pair with a resistor tail and an nMOS mirror replaced it,
   with the divider ratio lowered to 0.2 to suit the pMOS input range.

Divider too slow without capacitors
   With resistors alone the tap sees about 5 k against the gate capacitance of the pair, so at
   1 GHz it reached a third of its expected swing and the delay passed 1 ns with missed edges.
   The capacitor across each upper resistor fixed this. It was made about six times the gate
   capacitance, because a smaller one lets the edge decay within 150 ps and the pair then
   steers only part of its tail.

Current-source gain stage skewed the duty cycle
   A gain stage with a fixed pMOS load was tried so that the trip point would follow the
   mirror voltage. Its output rose only as fast as its load current allowed, which put the
   duty cycle at 66 to 83 %. Two plain inverters replaced it. The first is nMOS heavy
   (1.5 µm over 2 µm) so that it trips near the balance level of the mirror output, which gives
   47.4 to 51.7 % over every corner and common mode.
