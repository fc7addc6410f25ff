1:8 deserialiser
================

``deser8`` turns the sixteen 2 Gb/s CMOS streams and ck1g from the converters into a 128-bit
word every 4 ns. Each stream is sampled on both edges of ck1g, rising samples into one 4-deep
shift register and falling samples into another. A 128-bit load register takes all sixteen
pairs of registers at once on ck250, and ck125 is ck250 divided by two. Every cell is an
sg13g2 standard cell of the kit: 259 ``sg13g2_dfrbp_1`` flip-flops, six buffers, an
inverter and a delay gate. Every register-to-register path inside a shift register, a
divider or the load register has a whole ck1g period (1 ns) or more.

The structural Verilog ``circuits/deser8.v`` is the source. ``kerla/deser8_netlist.py``
writes ``circuits/deser8.spice`` from it with the kit's SPICE port order (``make deser8``),
so both views hold the same cells and nets. Icarus simulates the Verilog with the kit's cell
Verilog, and the benches simulate the SPICE view with the kit's cell SPICE.

Ports
-----

=============  =====  ==============================================================
Port           Dir    Use
=============  =====  ==============================================================
s0 .. s15      in     2 Gb/s streams from the converters, stream s = 4 q + o
ck1g           in     1 GHz CMOS clock from the ck1 converter
rst_n          in     asynchronous reset of every flip-flop, active low
w0 .. w127     out    load register: w[8 s + k] is stream s, k-th sample in time of the
                      load (k = 0 earliest)
ck250          out    load clock; w changes on its rising edge
ck125          out    ck250 divided by two; it rises on every other ck250 rising edge
vdd, vss       in     1.2 V logic supply and ground
=============  =====  ==============================================================

Clocks
------

ck1g drives two nets through one stage each: ``sg13g2_buf_8`` to the rising net (64
sampling flip-flops and the two-stage Johnson divider) and ``sg13g2_inv_8`` to the falling
net (64 sampling flip-flops). One stage keeps the first rank's clock insertion short, and
every shift register sits on one net, so its hold margin is a flip-flop's clock-to-Q. The
input pin is about 31 fF.

The Johnson divider divides the rising net by four. Its output passes through
``sg13g2_buf_2``, ``sg13g2_dlygate4sd1_1`` and ``sg13g2_buf_16`` to ck250, which clocks the
load register and the ck125 divider. A load must take the rising samples of the ck1g edge
that clocked the divider and the falling samples of the edge before it, because both ranks
can't be stable at a ck1g edge. The rising samples change a clock-to-Q after the rising net's
edge, and the falling samples change half a period after that. The delay gate puts the ck250
edge between the two, so the setup margin from the rising registers is the ck250 delay less a
setup time, and the hold margin from the falling registers is half a period less that delay.
This is the only path of deser8 that is timed within half a period.

At ck250's rising edge, stream s's registers hold (earliest first) the falling samples 3.5,
2.5, 1.5 and 0.5 ns back and the rising samples 3, 2, 1 and 0 ns back, interleaved. The load
register stores them in that order, w[8 s] to w[8 s + 7].

Sampling instant
----------------

The first rank samples at ck1g's edges plus the insertion delay of its net. Inverting ck1g
only swaps the two ranks, so the instants are set by the ck2 edge that clocks the last
divider of ``clkdiv`` (see the clock divider note), never by ck1g's polarity. The demux4
outputs change on ck2 rising and ck1 toggles on ck2 falling, so each ck1g edge comes about
210 ps after one stream transition and about 290 ps before the next. The first-rank
insertion delay eats into the 290 ps, so it is kept to one buffer stage.

Results
-------

