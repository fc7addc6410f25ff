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
and the odd stage count of ckf0 is balanced by the larger second stage of ckr0. The ck1g
pin is three cell inputs, 31 fF in the typical Liberty, and with its wire it takes three
times a stream's load, so the ck1 converter is the stream converter at ``mult=3`` (see the CML
to CMOS converter note).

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
outputs change on ck2 rising and ck1 toggles on ck2 falling, so in the lane each ck1g edge
comes about 260 ps after one stream transition and about 240 ps before the next
(ck1g_to_data_ps). The first rank has its own light nets (see Clocks), and the bit is wide
enough that no delay is added to the streams or the clock.

If the stream transitions at the pins fall between D - a and D + b after a ck1g edge, a
first-rank net that follows ck1g by I has a hold slack of D - a - I - hold and a setup slack
of I + 500 ps - D - b - setup. At ss_hot the lane gives D = 243 ps, the deser testbench shows
transitions from about 45 ps ahead of the median to about 50 ps after it, and the slow
Liberty gives a setup of 188.3 ps and a hold of -46.5 ps. I may then lie between about -20 and
245 ps, and the middle of that window is near 110 ps. The nets follow ck1g by 80 to 120 ps
there (see Results), inside the window by 100 ps or more on either side, so neither the tree nor
the ck2 edge is changed. The other ck2 edge would move ck1g by 250 ps, bring the stream
transitions to within about 50 ps of the ck1g edges, and leave the first rank less than the
188 ps setup time after a transition at ss_hot. At tt, with the typical Liberty's 114.9 and
-31.8 ps, the window is about -105 to 235 ps, and the nets at 60 to 90 ps sit on its early side.

Results
-------

The deser testbench (``benches/deser.spice``) drives sixteen PRBS7 streams and ck1 from
sources shaped like the demux4 output buffer: 0.19 V a side under a 0.12 V drop from vcc,
40 ps edges, through the buffer's own 1.9 kohm rppd load and 20 um of wire, into sixteen
``cml2cmos`` converters and the ck1 converter at ``mult=3``, with 15 fF of wire on each output
and 3 fF more on ck1g inside deser8, as in the lane. Each stream changes a fixed delay after
the ck1 edge. That delay is the lane's ck1g-to-data delay at deser8's pins (``lane_ns`` in the
deck) plus this bench's own skew between the ck1g converter and the median stream converter,
so that the pins see the lane's delay:

=========  ===============  ==========================  ===========  ===============
Corner     Lane's delay     From                        Bench skew   At deser8's pins
=========  ===============  ==========================  ===========  ===============
tt         243.02 ps        lane run                    11.3 ps      242.5 ps
ss_hot     242.72 ps        lane run                    24.4 ps      243.6 ps
ss_cold    244.51 ps        lane run                    13.0 ps      244.1 ps
ff_cold    244.79 ps        lane run                    5.7 ps       243.6 ps
=========  ===============  ==========================  ===========  ===============

The lane runs are the lane bench at tt and ss_hot (schematic, the cells of commit 66b7086) and
at ss_cold and ff_cold (schematic, the same cells at commit 21996d5), each on characterisations
built from blocks runs of the same cells. The deck first set estimates at ss_cold and ff_cold
(243.50 and 240.12 ps, the lane's delays on the cells of commit e49445d plus the shift of a
converter-only deck), which the lane runs then replaced, 1.0 and 4.7 ps later. The skews are from deser testbench
runs with no skew added, made with three joined converters on ck1g, which the single cell at
``mult=3`` matches within 1 ps in the converter-only deck (see Design problems met).

The post script (``kerla/deser_check.py``) reads the 128
outputs in the middle of every load whose samples were all taken after the reset, rebuilds
each stream from ``w[8 s + k]``, aligns all streams to the sent bits once and counts every
differing bit. It takes the first rank's setup and hold slack from the crossings of the
stream pins and of the two first-rank nets (ckr0 and ckf0), less the setup and hold of ``sg13g2_dfrbp_1`` in
the kit Liberty of the same process at its fastest slews (tt: 114.9 and -31.8 ps, ss: 188.3
and -46.5 ps, ff: 73.4 and -22.0 ps). It prints the median delay from a ck1g edge to the next
stream transition at deser8's pins (``ck1g_to_data_ps``), the lane's delay that the deck sets
(``lane_ck1g_to_data_ps``) and their difference (``ck1g_delay_mismatch_ps``). The figures below
are from the schematic of ``cml2cmos`` and the kit cell SPICE of ``circuits/deser8.spice``.

The run lasts 13.5 ns. ck1 starts toggling at 0.5 ns, the reset is released at 1.375 ns, the
divider starts on the next ckr0 edge, and the first load whose samples all follow the reset
comes 6.3 to 6.7 ns in, so the two loads that are compared (256 bits, the least the post
script accepts) are read by 12.3 to 12.7 ns. The step may grow to 25 ps between edges, reltol
is 1e-3, and ngspice solves the matrix with KLU (see Design problems met).

The rows deser_setup and deser_hold require 25 ps of slack on either side at every corner, and
deser_ck1g_delay holds the delay at the pins within 10 ps of the lane's.

=========  =====  ==========  ==============  =============  ===============  =========  ========
Corner     bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps  Lane (ps)  CPU (s)
=========  =====  ==========  ==============  =============  ===============  =========  ========
tt         256    0           168.2           151.3          242.5            243.0      111
ss_hot     256    0           111.1           128.4          243.6            242.7      167
ss_cold    256    0           101.9           127.2          244.1            244.5      86
ff_cold    256    0           196.1           166.3          243.6            244.8      108
=========  =====  ==========  ==============  =============  ===============  =========  ========

These are from the deser testbench at commit 66b7086 (schematic) at tt and ss_hot, and with the
lane's measured delays at ss_cold and ff_cold on the cells of commit 21996d5, two loads each, two
runs at a time. CPU is the post script's cpu_s, the ngspice time of the run. After 3 ns the stream
transitions at the pins fall 204 to 281 ps after a ck1g edge at tt, 199 to 292 ps at ss_hot,
192 to 295 ps at ss_cold and 200 to 273 ps at ff_cold. The worst setup is on ckf0 and the
worst hold on ckr0 at every corner. The spans at ss_cold and ff_cold are from the first runs
there, with the estimated delays. The sampling nets follow ck1g as follows in those runs (ps,
edges after 3 ns):

=========  ===========  ===========  ===========  ===========
Corner     ckf0         ckr0         ckr          ckf
=========  ===========  ===========  ===========  ===========
tt         58 to 65     85 to 88     115 to 120   155 to 166
ss_hot     82 to 90     117 to 121   160 to 165   213 to 227
ss_cold    77 to 84     111 to 117   152 to 157   204 to 218
ff_cold    43 to 48     62 to 66     83 to 88     115 to 122
=========  ===========  ===========  ===========  ===========

The first-rank nets follow ck1g 10 to 30 ps sooner than with one converter on ck1g (below),
because ck1g's edges are sharper. The ck250 rising edge follows the ckr0 edge by 440
to 441 ps at tt, 609 ps at ss_hot, 598 to 600 ps at ss_cold and 317 to 318 ps at ff_cold, and
lies -21 to -18, 142, 124 to 125 and -144 to -140 ps from the nearest ckf0 edge, within 7 ps of
the runs with the divider on ckr0 below. The post script does not time the load itself.

Divider on ckr0
~~~~~~~~~~~~~~~

The runs before commit f47c510 had the divider on ckr, and all runs in this section had one
converter on ck1g. With the divider on ckr0, the deser testbench gave the following
(schematic, one run a corner on top of commit f47c510, with the bench's ck1g-to-data delays of
commit 9ce8577, set at the converters' inputs). The ck250 columns give the delay of its rising edge after the ckr0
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
together to 2.2 Gb/s and writes ``build/deser_sweep/table.rst``. The streams keep their lag in
ns, as the CML delays would, so the bit shrinks on the side ahead of the ck1g edge:

===========  =====  ==========  ==============  =============  ===============
Rate (Gb/s)  bits   bit_errors  setup_slack_ps  hold_slack_ps  ck1g_to_data_ps
===========  =====  ==========  ==============  =============  ===============
2.00         256    0           111.1           128.4          243.6
2.10         256    0           81.6            130.7          248.4
2.20         256    0           58.4            127.4          249.1
===========  =====  ==========  ==============  =============  ===============

These are from ``make deser-sweep`` at commit d9580c7 (deser testbench, ss_hot, schematic). The
setup slack falls by 30 and 23 ps over the two steps, about what the bit loses (24 and 22 ps),
and the stage still samples 2.2 Gb/s with 58 ps of setup slack.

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
- At ss_hot the first rank clocked stream s1 0.7 ps after its transition (setup slack
  -187.6 ps, hold slack 50.4 ps, deser bench, CI run of commit 235c325), with 0 errors only
  because the simulation has no noise. One converter drove ck1g, which carries deser8's three
  clock cells (31 fF) and 18 fF of wire, while the lane deck put 10 fF there. ck1g therefore
  came about 28 ps later in deser8 than in the lane, and the bench, which applied the lane's
  delay at the converters' inputs, saw 184.7 ps at the pins against the lane's 233.41 ps. The
  ck1 converter now runs at ``mult=3``, the lane deck carries deser8's real ck1g load, and the
  bench sets the lane's delay at the pins (see Results). With the delays at the pins equal, the
  existing first-rank nets sample 103 to 202 ps after the setup time and 126 to 158 ps ahead of
  the hold time at the four corners, so the tree and the ck2 edge were left as they were (see
  Sampling instant).
- The first try at ``mult=3`` was three whole converters with their outputs joined. They
  matched the single cell within 1 ps in the converter-only deck, but the lane at tt lost its operating
  point under all three option sets (see the CML to CMOS converter note), so the ck1
  converter is one cell with its devices multiplied.
