CML to CMOS converter
=====================

Each converter takes one 2 Gb/s stream (or the 1 GHz clock) at collector level from a
demultiplexer and drives one CMOS pin at vdd. Two npn13G2 emitter followers shift the inputs
down by one Vbe, and a 19.5 k over 4.9 k rhigh divider brings them to 0.23 to 0.34 V, the
input range of a pMOS pair. A 96 fF MIM capacitor across each upper resistor passes most of
every edge, and the divider sets the level once the edge has passed. The pMOS pair has a
resistor tail (``ptail``) and an nMOS mirror load, and two inverters square up its output.
No bias pin is needed.

Loads
-----

Each data converter drives about 100 um of wire to deser8 (15 fF) and two first-rank D pins
(1.5 fF each in the typical Liberty). The ck1g pin of deser8 is two ``sg13g2_inv_4`` and one
``sg13g2_buf_8``, 31 fF in the typical Liberty (29 fF slow, 33 fF fast), which with its 100 um
of wire and about 20 um inside deser8 makes 49 fF, three times a stream's load. The ck1
converter is therefore the same cell with ``mult=3``, which multiplies every device (the npn
emitter count, the resistors, the MIM width and the MOS multiplier), so its bias points are a
stream converter's and it drives three times the load with the same delay and edges. It draws
three times a stream converter's bias current and loads the ck1 pair from the divider with
three times the input capacitance. In the lane at tt the seventeen converter cells draw
2.32 mA from their vcc supply (lane bench, tt, schematic, commit 66b7086). The lane deck and
the deser testbench both load ck1g this way, the lane with a 34 fF lump for deser8's cells
and inner wire, the testbench with deser8 itself.

The output stage alone was not widened for ck1g. A converter-only deck at ss_hot (the deser
testbench's ck1 source, cells of commit 852dc99, not kept) gave these delays from the source's
crossing to the output at vdd / 2, with the 20 to 80 % edge time, over the steady ck1g edges:

=================================================  ========  =========
ck1g driver into 49 fF                             Delay     Edge
=================================================  ========  =========
one converter (into 25 fF, the lane's old load)    283 ps    58 ps
one converter                                      311 ps    92 ps
one converter, 4 um / 8 um output stage            323 ps    69 ps
two converters in parallel                         282 ps    57 ps
three converters in parallel                       275 ps    47 ps
=================================================  ========  =========

The wider stage sharpens the edge but loads the small nMOS-heavy inverter ahead of it, so the
crossing comes later. At tt the same deck gave 207, 227, 237, 207 and 202 ps. One converter at
``mult=3`` matched three in parallel within 1 ps at every corner, and deser8's real cells in
place of the 34 fF lump moved its output by 2 to 4 ps.

Results
-------

The testbench drives 300 mVppd through 50 ohm a side at three common modes (vcc - 0.35 V,
vcc - 0.225 V, vcc - 0.1 V) and loads the output with 10 fF, lighter than the 16 to 18 fF
that each converter drives in the lane. Delay and duty cycle are the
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

One converter on ck1g
   A single converter drove ck1g, with an output stage sized for 10 fF, and the lane deck put
   10 fF on ck1g for deser8 where its three clock cells take 31 fF. The lane's ck1g was about
   28 ps earlier at ss_hot than deser8 would see it (converter-only deck above), and the deser testbench, which has deser8's
   real cells, put the first rank's clock on a stream transition at ss_hot (see the 1:8
   deserialiser note). The ck1 converter now runs at ``mult=3``, and the lane deck carries
   deser8's real load.

Three converters joined at ck1g
   Three whole converters with their outputs joined gave the same timing, but the lane at tt
   then lost its operating point under all three option sets, the last included (lane bench,
   tt, schematic, commit 852dc99 with three converters on ck1g). The same deck with two converters, or
   with one at ``mult=3``, reached it with the last set in an op-only run. One cell at
   ``mult=3`` has the node count of a single converter and no outputs fighting through
   mismatch, so it replaced the three. With it the lane ran at tt and ss_hot, and op-only runs
   of the lane deck with the tt codes reached the operating point at ss_cold (first option set,
   with that corner's nodesets) and at ff_cold (second set, the first failing there on the
   deck of commit 852dc99 as well).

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
