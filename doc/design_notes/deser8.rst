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
so both views hold the same cells and nets. The SPICE view lists vdd and vss ahead of the
signal ports. Icarus simulates the Verilog with the kit's cell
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

The deser testbench (``benches/deser.spice``) drives sixteen PRBS7 streams and ck1 from
sources shaped like the demux4 output buffer: 0.19 V a side under a 0.12 V drop from vcc,
40 ps edges, through the buffer's own 1.9 kohm rppd load and 20 um of wire, into seventeen
``cml2cmos`` converters and 15 fF of wire each, as in the lane. Each stream changes a fixed
delay after the ck1 edge, so that ck1g leads the data at deser8's pins as it does in the lane:

=========  ==============  ==============================================================
Corner     ck1g to data    Source of the delay
=========  ==============  ==============================================================
tt         267.3 ps        ck1g_to_data_ps of the lane bench at tt (schematic), the median
ss_hot     293 ps          ck1_to_data_ps of the timing bench (schematic), the least
ss_cold    287 ps          ck1_to_data_ps of the timing bench (schematic), the least
ff_cold    280.5 ps        ck1_to_data_ps of the timing bench (schematic), the least
=========  ==============  ==============================================================

The lane bench has run only at tt, so the other corners take the timing bench's figures
from the clock divider note. The post script (``kerla/deser_check.py``) reads the 128
outputs in the middle of every load whose samples were all taken after the reset, rebuilds
each stream from ``w[8 s + k]``, aligns all streams to the sent bits once and counts every
differing bit. It takes the first rank's setup and hold slack from the crossings of the
stream pins and of the two sampling nets, less the setup and hold of ``sg13g2_dfrbp_1`` in
the kit Liberty of the same process at its fastest slews (tt: 114.9 and -31.8 ps, ss: 188.3
and -46.5 ps, ff: 73.4 and -22.0 ps). The figures below are from the schematic of
``cml2cmos`` and the kit cell SPICE of ``circuits/deser8.spice``.

=========  =====  ==========  ==============  =============  ===============
Corner     bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps
=========  =====  ==========  ==============  =============  ===============
tt         384    0           223.7           79.5           238.2
ss_hot     384    63          -186.6          51.8           256.5
ss_cold    not run
ff_cold    not run
=========  =====  ==========  ==============  =============  ===============

These are from the deser testbench at commit fe7276f (schematic). ``ck1g_to_data_ps`` is
the median delay from a ck1g edge to the next stream transition at deser8's pins, and the
spread of that delay over all transitions was 76.8 ps at tt and 118.3 ps at ss_hot.
deser8 misses at ss_hot: the first rank samples at the next transition. In the same runs
the rising sampling net follows ck1g by 142 to 154 ps at tt and 195 to 213 ps at ss_hot,
and the falling net by 106 to 116 ps and 145 to 161 ps. At ss_hot the earliest stream
transitions arrive about 200 ps after ck1g, so the worst setup window left at the rising
rank is 1.7 ps against a setup time of 188.3 ps (stream s0 at 14.011 ns). This is the
failing case of the design review's DR9, and it is open. The sampling instant has to move
earlier by about 150 ps at ss_hot while keeping the hold side at tt, which leaves three
ways to go, none of them run yet: the other ck2 edge for the last divider of ``clkdiv``
(250 ps earlier), a first rank of its own on a lightly loaded net, or a matched buffer in
each stream ahead of the first rank.

Rate sweep
----------

``make deser-sweep`` runs the deser testbench at ss_hot with the streams and ck1 raised
together to 2.2 Gb/s and writes ``build/deser_sweep/table.rst``. The ck1g-to-data delay stays
at 293 ps, as the CML delays would, so the bit shrinks on the side ahead of the ck1g edge.

The sweep has not been run yet.

Replay of the lane
------------------

``tests/cases/replay/lane_tt.txt`` holds the sixteen streams at every ck1g edge of the lane
bench at tt (schematic) as bits, written by ``kerla/replay_case.py`` from the lane's raw
file, together with the 266 PRBS7 bits that the lane sent. ``tb/logic/replay.py`` clocks
the Verilog view of deser8 and ``word_1to2`` with them in Icarus, each stream settled
250 ps ahead of the edge that samples it, and compares the data words with the bits sent
after one alignment. All 266 sent bits were recovered with no error, and none of the 136 edge samples that lie between two equal data bits differs from them (replay run in Icarus 13 with ``word_1to2`` of the RTL as written so far).

Design problems met
-------------------

- A single load clock taken straight from a divider on either sampling net races one of
  the two ranks, because that rank changes a clock-to-Q after the same edge. Found in the
  timing budget before any run. The delay gate in the ck250 path places the load between
  the two ranks' changes.
- The first deser runs at tt and ss_hot started with every deser8 node near 0 V. With vdd as
  the 151st subcircuit port, ngspice took the port for the parameter ``vdd`` and connected
  the kit cells to a floating node named ``{vdd}``. A test deck showed the same with 120
  ports and none with 80. The netlist writer now lists vdd and vss first.
- A transient of 28 ns with a 2 ps step and the project's reltol of 1e-4 ran more than
  18 minutes of CPU without finishing (with deser8 unpowered, see above). The testbench now
  runs 40 stream bits with a 5 ps step and a reltol of 1e-3, so that at least three loads
  (384 bits) are compared.
