1:8 deserialiser
================

``deser8`` turns the sixteen 2 Gb/s CMOS streams and ck1g from the converters into a 128-bit
word every 4 ns. Each stream is sampled on both edges of ck1g, rising samples into one 4-deep
shift register and falling samples into another. A 128-bit load register takes all sixteen
pairs of registers at once on ck250, and ck125 is ck250 divided by two. Every cell is an
sg13g2 standard cell of the kit: 259 ``sg13g2_dfrbp_1`` flip-flops, six buffers and three
inverters. Every register-to-register path inside a shift register, a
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

ck1g drives four sampling nets. The first rank (the sixteen flip-flops that take the streams
on each edge) has a net of its own for each edge, the rising one shared with the Johnson
divider, and the three later ranks share a second pair:

=========  ==========================================  ===========  =====================
Net        Driver                                      Flip-flops   Liberty slow (ps)
=========  ==========================================  ===========  =====================
ckf0       ``sg13g2_inv_4`` from ck1g                  16           124 to 129
ckr0       ``sg13g2_inv_4`` then ``sg13g2_inv_8``      18           162 to 166
ckr        ``sg13g2_buf_8`` from ck1g                  48           240 to 241
ckf        ``sg13g2_buf_8`` from the ckr0 inverter     48           300 to 307
=========  ==========================================  ===========  =====================

The delays are from the kit Liberty at slow 1.08 V 125 C with a 130 ps ck1g slew, 2.6 fF a
clock pin and the bench's wire estimates, worked out while the divider's two flip-flops were
still on ckr (16 and 50 clock pins). They have not been worked out again. The first version
drove one net per edge with all 66 and 64 flip-flops (270 and 201 ps in the same Liberty), and
it took the next bit at ss_hot (see below). The first rank's nets are kept light so that their insertion delay is short,
and the odd stage count of ckf0 is balanced by the larger second stage of ckr0. The input
pin is three cell inputs, about 29 fF, as before.

A later rank's clock arrives after the first rank's by 60 to 180 ps, so the hold of the path
from the first rank into the second is a clock-to-Q less that skew. Every other path is timed
within one net.

The Johnson divider divides ckr0 by four. Its output passes through ``sg13g2_buf_2`` and
``sg13g2_buf_16`` to ck250, which clocks the load register and the ck125 divider. A load must
take the rising samples of the ck1g edge that clocked the divider and the falling samples of
the edge before it, because both ranks can't be stable at a ck1g edge. The rising samples
change a clock-to-Q after the ckr0 and ckr edges, and the falling samples change half a period
after that. The two buffers put the ck250 edge between the two (398 to 404 ps in the slow Liberty,
265 to 269 ps in the typical one), so the setup margin from the rising registers is that
delay less a setup time, and the hold margin from the falling registers is half a period
less that delay. This is the only path of deser8 that is timed within half a period.

The divider is on ckr0 so that the Verilog view keeps this order in a zero-delay simulation.
Icarus gives every kit cell zero delay, so only the order of events within one time step puts
the load after the first rising rank's change. With the divider on ckr, one cell nearer ck1g
than ckr0, Icarus at times ran the load first and loaded that rank's previous sample (see
Design problems met).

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
insertion delay eats into the 290 ps, so the first rank has its own light nets (see Clocks),
and the bit is wide enough that no delay is added to the streams.

At ss_hot the earliest stream transitions reach deser8's pins about 200 ps after a ck1g edge,
and the latest about 180 ps before it (deser testbench, commit fe7276f). With the slow
Liberty's setup of 188 ps and hold of -46 ps, the first rank's clock may follow ck1g by 6 to
246 ps there, so an insertion delay near 126 ps samples mid-bit. At tt the same window is
about -80 to 220 ps.

Results
-------

The deser testbench (``benches/deser.spice``) drives sixteen PRBS7 streams and ck1 from
sources shaped like the demux4 output buffer: 0.19 V a side under a 0.12 V drop from vcc,
40 ps edges, through the buffer's own 1.9 kohm rppd load and 20 um of wire, into seventeen
``cml2cmos`` converters and 15 fF of wire each, as in the lane. Each stream changes a fixed
delay after the ck1 edge, so that ck1g leads the data at deser8's pins as it does in the lane:

=========  ==============
Corner     ck1g to data
=========  ==============
tt         239.87 ps
ss_hot     233.41 ps
ss_cold    239.50 ps
ff_cold    238.52 ps
=========  ==============

Each is ck1g_to_data_ps of the lane bench at that corner (schematic), the median delay from a
ck1g edge to the next stream transition, from lane bench runs on the cells of commit e49445d.
The first table below is from the CI run of commit 235c325 with these delays. The tables
after it come from earlier delays (262 to 269 ps).

The post script (``kerla/deser_check.py``) reads the 128
outputs in the middle of every load whose samples were all taken after the reset, rebuilds
each stream from ``w[8 s + k]``, aligns all streams to the sent bits once and counts every
differing bit. It takes the first rank's setup and hold slack from the crossings of the
stream pins and of the two first-rank nets (ckr0 and ckf0), less the setup and hold of ``sg13g2_dfrbp_1`` in
the kit Liberty of the same process at its fastest slews (tt: 114.9 and -31.8 ps, ss: 188.3
and -46.5 ps, ff: 73.4 and -22.0 ps). The figures below are from the schematic of
``cml2cmos`` and the kit cell SPICE of ``circuits/deser8.spice``.

The run lasts 13.5 ns. ck1 starts toggling at 0.5 ns, the reset is released at 1.375 ns, the
divider starts on the next ckr0 edge, and the first load whose samples all follow the reset
comes 6.3 to 6.7 ns in, so the two loads that are compared (256 bits, the least the post
script accepts) are read by 12.3 to 12.7 ns. The step may grow to 25 ps between edges, reltol
is 1e-3, and ngspice solves the matrix with KLU (see Design problems met).

=========  =====  ==========  ==============  =============  ===============  ========
Corner     bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps  CPU (s)
=========  =====  ==========  ==============  =============  ===============  ========
tt         256    0           214.1           101.6          211.1            362
ss_hot     256    0           -187.6          50.4           184.7            357
ss_cold    256    0           168.3           60.3           203.4            381
ff_cold    256    0           232.4           128.5          217.8            441
=========  =====  ==========  ==============  =============  ===============  ========

These are from the deser testbench in the CI run of commit 235c325 (schematic), two loads
each. CPU is the post script's cpu_s, the ngspice time of the run, with the other benches of
the sign-off on the same machine. ``ck1g_to_data_ps`` is the median
delay from a ck1g edge to the next stream transition at deser8's pins. In the deser testbench
runs of commit 02b6bb8, with the earlier delays, its spread over all transitions was 77.2 ps at tt, 114.8 ps at ss_hot, 166.1 ps at ss_cold and 69.6 ps at ff_cold.
The largest delays at ss_hot and ss_cold (293 to 316 ps) are those of the first transitions
after the reset, near 2.1 ns, while ck1g's half periods are still settling (525, 486 and 508
ps at ss_cold, then 495 to 504 ps). Later on, a transition after a single bit comes about 60
ps later than one after four or more equal bits at both slow corners, 44 ps at tt and 29 ps at
ff_cold. The worst setup is on ckf0 and the worst hold on ckr0 at every corner. The sampling
nets follow ck1g as follows in the same runs (ps, edges after 3 ns):

=========  =======  =======  =======  =======
Corner     ckf0     ckr0     ckr      ckf
=========  =======  =======  =======  =======
tt         79-80    99-100   138-139  179-181
ss_hot     112      139      192      249
ss_cold    107      136-137  185-186  239-240
ff_cold    57-58    72-73    99-100   130-132
=========  =======  =======  =======  =======

Both first-rank nets sample mid-bit at the slow corners, although ckr0 at 136 to 139 ps is
above the 100 ps aimed for. The load's own timing is not printed by the post script. From the
same runs, the ck250 edge follows ckr by 658 ps at ss_hot, 652 ps at ss_cold and 473 to 475 ps
at tt, that is 230 to 243 ps, 205 to 227 ps and 45 to 52 ps after the ckf0 edge whose samples
it must not take. The falling first rank changes a clock-to-Q after ckf0 (about 250 ps at
ss_hot from the slow Liberty scaled to the nets above), so the load's hold margin at ss_hot
is estimated at about 60 ps. It has not been measured. At ff_cold the ck250 edge comes 93 to
97 ps ahead of the ckf0 edge (340 to 342 ps after ckr).

Divider on ckr0
~~~~~~~~~~~~~~~

The runs above had the divider on ckr. With the divider on ckr0, the deser testbench gave the
following (schematic, one run a corner on top of commit f47c510, with the bench's ck1g-to-data
delays of commit 9ce8577). The ck250 columns give the delay of its rising edge after the ckr0
edge and after the nearest ckf0 edge, a negative figure being ahead of it.

=========  =====  ==========  ==============  =============  ===============  =============  =============
Corner     bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps  ck250 - ckr0   ck250 - ckf0
=========  =====  ==========  ==============  =============  ===============  =============  =============
tt         256    0           192.6           123.4          233.7            442            -17
ss_hot     256    0           156.2           80.5           220.5            615            148
ss_cold    256    0           141.6           87.0           231.5            603 to 604     131 to 132
ff_cold    256    0           201.8           157.2          248.8            316            -143 to -144
=========  =====  ==========  ==============  =============  ===============  =============  =============

The same bench at ss_hot with the divider on ckr gave a setup slack of 155.8 ps, a hold slack of
83.3 ps and a ck250 edge 246 ps after the ckf0 edge. The move therefore brings ck250 about 98 ps
further from the falling rank's next change at ss_hot and costs the first rank 2.8 ps of hold,
because ckr0 carries two more clock pins (140.8 to 142.9 ps after ck1g against 137.9 to 140.5
ps). The sampling nets followed ck1g as follows in the runs with the divider on ckr0 (ps, edges
after 3 ns):

=========  ===========  ===========  ===========  ===========
Corner     ckf0         ckr0         ckr          ckf
=========  ===========  ===========  ===========  ===========
tt         76 to 80     102          130 to 137   172 to 181
ss_hot     102 to 120   141 to 143   179 to 192   231 to 257
ss_cold    100 to 114   138 to 140   173 to 185   226 to 247
ff_cold    53 to 59     74 to 75     95 to 98     125 to 132
=========  ===========  ===========  ===========  ===========

Cost of a run
~~~~~~~~~~~~~

Once KLU solves the matrix, about 80 % of a run's CPU goes to the PSP model of deser8's 5200
MOSFETs and the maths library it calls (profile of the tt run with KLU and a 10 ps step
limit), so the cost follows the number of time points. With a 25 ps limit the tt run takes
about 570 time points and 4.5 Newton iterations a point, and the step stays short wherever a
net switches. The tt figures compare as follows, all with 0 errors in 256 bits:

=================================  =======  ==============  =============  ========
Deck at tt                         Length   setup_slack_ps  hold_slack_ps  CPU (s)
=================================  =======  ==============  =============  ========
Sparse, 10 ps limit (c8164d8)      15 ns    187.5           134.3          951
KLU, 10 ps limit                   15 ns    187.5           134.3          712
KLU, 25 ps limit                   15 ns    186.5           130.3          406
KLU, 25 ps limit (02b6bb8)         13.5 ns  186.5           130.3          282, 358
=================================  =======  ==============  =============  ========

The first row is the sign-off run of commit c8164d8, with the CPU time of the same deck at
commit 527c94d. The two middle rows are that run's deck with only the solver and the step
limit changed, run in ngspice alone (CPU of ngspice). The slacks moved by 4 ps at most, less
than the old 10 ps step, and starting the stimulus 1 ns earlier moved nothing.

Earlier attempt
~~~~~~~~~~~~~~~

The first deser8 drove each edge's 66 and 64 flip-flops from one cell (see Design problems
met) and ran 40 stream bits with a 5 ps step:

=========  =====  ==========  ==============  =============  ===============  ========
Corner     bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps  CPU
=========  =====  ==========  ==============  =============  ===============  ========
tt         384    0           223.7           79.5           238.2            about 40 min
ss_hot     384    63          -186.6          51.8           256.5            about 40 min
=========  =====  ==========  ==============  =============  ===============  ========

These are from the deser testbench at commit fe7276f (schematic). The rising sampling net
followed ck1g by 142 to 154 ps at tt and 195 to 213 ps at ss_hot, and the falling net by
106 to 116 ps and 145 to 161 ps. At ss_hot the earliest stream transitions arrived about
200 ps after ck1g, so the rising rank sampled at the next transition (worst setup window
1.7 ps against a setup time of 188.3 ps, stream s0 at 14.011 ns).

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

``tests/test_replay.py`` replays synthetic PRBS7 streams the same way, after 24 words at 0. With
the divider on ckr0, all 1088 sent bits were recovered with no error (Icarus 13). With streams
0 and 2 swapped, the same case fails, as it must.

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
  18 minutes of CPU without finishing (with deser8 unpowered, see above). The testbench then
  ran 40 stream bits with a 5 ps step and a reltol of 1e-3, and compared three loads
  (384 bits).
- At ss_hot the first rank took the next bit (63 of 384 bits wrong, setup slack -186.6 ps,
  deser testbench, ss_hot, commit fe7276f). Its nets carried all 66 and 64 sampling
  flip-flops and 40 fF of wire from one ``sg13g2_buf_8`` and one ``sg13g2_inv_8``, and they
  followed ck1g by 195 to 213 ps (rising) and 145 to 161 ps (falling). In the same runs the
  ck250 edge followed ckr by 878 ps at ss_hot and 628 ps at tt, which at ss_hot is after the
  falling rank's next change, so the load path through the delay gate was out of its window
  as well. The first rank now has its own nets (see Clocks), and the delay gate is gone.
- Each deser run took about 40 minutes of CPU. ngspice takes the step limit from the
  ``tran`` step when none is given, so the 5 ps step pinned all 4214 time points of the 21 ns
  run. The deck now lets the step grow to 10 ps between edges and stops after the two loads
  that are compared (256 bits, the least the post script takes), 15 ns in all.
- At ss_cold the operating point never finished. In the sign-off run of commit c8164d8 the
  log stopped after "Using SPARSE 1.3 as Direct Linear Solver", and the run was stopped at
  the bench's time limit after 29.6 min of CPU. The seventeen converters alone solved there in
  about a second, while deser8 alone, with its inputs held low, had not left the first Newton
  stage after 3.5 min of CPU. The reset state itself is unique, since the reset sets both
  latches of every ``sg13g2_dfrbp_1`` (read from the kit cell's netlist). In reset, the node
  between two off nMOS of each stack in the cell (net8 to net11) is tied only by leakage. One
  flip-flop in reset gave 7e-15 to 1e-14 S at these nodes at ss_cold and 3.5e-11 to 7e-11 S
  at tt, from the shift of the operating point with 1 fA injected into the node. Sparse 1.3
  refuses a pivot below its absolute limit (pivtol, 1e-13), and at ss_cold a profile put
  nearly all of the time in one short list walk inside ngspice rather than in the device
  models. With pivtol lowered to 1e-20, deser8 alone solved in 105 s of CPU, and with KLU in
  49 s. The testbench now selects KLU. The message about the temperature limiting function
  that comes just before in the log is printed at every corner, including those that finish.
- With the step limit at 10 ps, each run still took 951 to 1019 s of CPU. The testbench now
  lets the step grow to 25 ps between edges and starts ck1 at 0.5 ns instead of 1.5 ns,
  13.5 ns in all, and a run takes 273 to 358 s of CPU at the four corners (see Cost of a run).
- Once the run was shortened, ``stream_ui_ps`` printed 488.2 ps at tt. ck1g's half periods
  alternate near 483 and 518 ps, and the median of an odd number of them is one of the two.
  The post script now takes half the median period between rising edges.
- After the clock split of commit 527c94d, the synthetic replay of ``tests/test_replay.py``
  failed. At its load of 16.75 ns, 14 streams loaded the first rising rank's previous sample,
  so the first seven bits of the PRBS7 came out as zeros. In the zero-delay Verilog view, the
  divider on ckr changed ck250 in the same time step as the first rank on ckr0, one cell
  further from ck1g, and Icarus at times ran the load first. Over 200 random stream sets in a
  scratch Icarus testbench (not kept), 49 had loads that took that previous sample, and none
  did with the divider on ckr0. The lane's streams replayed without error either way. The
  divider now shares ckr0 with the first rising rank (see Divider on ckr0).
- At ss_hot the first rank clocks stream s1 0.7 ps after its transition (setup slack
  -187.6 ps, deser bench, CI run of commit 235c325). The divider's 1 GHz stage got skewed
  clock pairs in commit e49445d, which made ck1 about 30 ps later and cut the lane's
  ck1g-to-data delay at ss_hot from 269 to 233 ps, and the first rank's clock tree delay at
  ss_hot now matches it. The 0 errors there come from a noiseless simulation. This is open:
  by the rule of the clock divider's note the other ck2 edge on the last divider, or a shorter
  first-rank tree, is the mend.
