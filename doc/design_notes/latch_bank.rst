Latch bank
==========

``latch_bank`` samples the limiter output with CKD and CKE and hands four 8 Gb/s streams to
the demultiplexers, all changing just after the rising edge of CKD. It contains one data
buffer, a clock amplifier and level shifters for each clock, twelve CML latches and four
output buffers. Every latch is the same cell (``latch_bank_latch``): an Nx=1 HBT track pair
and an Nx=1 regeneration pair at collector level, their emitters switched by an sg13_lv nMOS
clock pair (10 µm, L 0.13 µm) over a 0.6 mA nMOS tail. The tails, sinks and buffers mirror
the 50 µA on ``ibias`` from one nMOS diode (1 µm by 1 µm).

Sampler inputs
--------------

The data buffer's outputs, ``sampler_p`` and ``sampler_n``, feed the four masters. They carry
labels in the drawn bank as well, because the lane bench reads its eye rows there. The pins
sit one buffer ahead, and the lane bench prints their eye beside the samplers'. The latch runs
of the lane bench (commit e36cf4a) measured a buffer gain of 1.8 at ss_hot and 2.3 at ss_cold
for edges of 20 mV at the pins. The masters kick back about 7 mV peak to peak onto these
nets, and the kickback changes with the data.

Latch chains
------------

The transparent phase of each latch is given in brackets. A capture from a CKE latch into a
CKD latch always has at least 0.5 UI on either side, and each hop between latches on the
same clock is an ordinary master-slave hop.

======  ==========================================================  ======
Stream  Chain                                                       Output
======  ==========================================================  ======
D0      master [CKD low], slave [CKD high]                          q0
E0      master [CKE low], slave [CKE high], retimer [CKD low],       q1
        retimer [CKD high]
D1      master [CKD high], slave [CKD low], retimer [CKD high]      q2
E1      master [CKE high], slave [CKE low], retimer [CKD high]      q3
======  ==========================================================  ======

The E0 slave output is valid from 0.5 UI to 2.5 UI and is taken at 2 UI, and the E1 slave
output is valid from 1.5 UI to 3.5 UI and is taken at 3 UI, so both cross-clock captures
have 1.5 UI of setup and 0.5 UI of hold. The testbench captured its pattern without error
on all four outputs at tt, ss_hot, ss_cold and ff_cold (table below), so the scheme was
kept as planned.

Levels
------

The drain of a clock-pair device follows the highest base of its HBT pair less one Vbe, and
that Vbe shrinks while the device is switched off. With an input at vcc the drain reached
1.63 V at ff_cold. Every latch therefore works 0.36 V below vcc (common-mode resistor), and
the collector-level ports are reached through buffers whose tails never switch:

- The data buffer (1.2 mA) takes the limiter output, which may sit at vcc, and drives the
  four masters. A 150 ohm resistor under its pair keeps its tail drain below 1.6 V.
- Each output buffer (0.45 mA) lifts a retimer output to collector level, 0.12 V below vcc.

Each clock is amplified to 0.36 V of swing at vcc (0.8 mA), then shifted by one Vbe and
0.15 V in an emitter follower with a series rppd and a 0.6 mA nMOS sink. The sink drain
hangs from the gate net through another 0.8 µm of rppd, whose 0.17 V drop keeps the sink
under the 1.5 V drain-source maximum of the LV MOS model card at ff_cold. The gate level must
keep the tail at or above 0.3 V at the clock crossing at ss_cold and the gate itself at or
below 1.6 V at ff_cold. The two limits leave a window only about 0.3 V wide, which the vcc
range nearly fills.

CKD has two shifters (samplers on ``sd``, retimers on ``rt``). CKE has its samplers' shifter
(``se``) and a dummy (``sx``) loaded with four dummy clock pairs (``latch_bank_dummy``), so both
clock amplifiers carry two shifters and every shifter output carries four clock pairs. A
dummy pair is a latch's clock pair with drain, source and bulk on vss. It draws no current,
because four pairs running from their own tails would add 2.4 mA and the lane holds the bank
under 18 mA. In the latch_bank testbench of commit cccf903 the bank drew 3 to 5 µA more than
in the CI run of commit a951e08 (17.39 mA at tt, 17.87 mA at ff_cold). The dummy's gates stay inverted over the whole
swing, which loads the shifter a little more than a switching pair does. In scratch decks of
commit f71b4d8's schematic with each load added and CKD and CKE driven alike, sx crossed this
long after the CKE amplifier's output:

==========================================  =========  =========  =========
Load on sx                                  tt (ps)    ss_cold    ff_cold
                                                       (ps)       (ps)
==========================================  =========  =========  =========
none (before)                               1.9
four dummy pairs to vss                     16.6       17.1       15.8
four running latches, as the retimers       16.0       17.0       14.8
rt, loaded by the retimers                  15.4       16.2       14.5
==========================================  =========  =========  =========

With either load on sx the two amplifier outputs crossed within 0.03 ps of each other at each corner,
and 0.21 ps apart with none, because the followers isolate the amplifiers from their loads.
Dummy pairs with drain and source on a floating node (11.5 ps at tt) or on a fixed 0.7 V
(14.7 ps) loaded less, and an off tail under the pair pulled the node to vss and gave 16.7 ps.

=========  ============================================================
Port       Use
=========  ============================================================
d_p, d_n   data from the limiter, collector level, 400 mVppd or more
ckd_p/n    CKD from the interpolator, collector level, 500 mVppd or more
cke_p/n    CKE, CKD delayed by 0.5 UI, same levels
q0 .. q3   D0, E0, D1, E1 retimed to CKD rising, collector level
ibias      50 µA into the block, pin near 0.8 V
vcc, vss   2.5 V supply and ground
=========  ============================================================

Layout
------

The bank is drawn by layout/latch_bank.py (``make layout``), which places the kit's npn13G2,
sg13_lv_nmos, rppd and ptap1 PCells and draws every wire, via, label and pin at explicit
coordinates into build/layout/latch_bank.gds. The GDS is built in CI and never committed. The
block measures 172 µm by 117 µm (20,176 µm²). Each circuit of circuits/latch_bank.spice has its
own layout cell (latch, clock amplifier, level shifter, output buffer), and the data buffer
and the bias diode share one. The kit's rppd cannot be drawn shorter than 0.5 µm, so the data
buffer's loads and series resistor are 2 µm wide at the same resistance.

.. image:: ../latch_bank_layout.png
   :alt: Latch bank layout, Metal1 to Metal5

The plot is drawn by layout/render.py (``make layout-plot``) from the built GDS.

The bank is mirror-symmetric about its vertical centre line, with the data samplers on the
left and the edge samplers on the right. The phase-0 masters and slaves form the row above
the centre channel, and the phase-1 row below is flipped so that every sampler's clock pins
face the channel. The channel holds the data buffer in the middle and each clock amplifier
between its two shifters. The top row holds E0's two retimers and the D0 and E0 output
buffers, and the bottom row D1's and E1's retimers and the other two buffers. The four dummy
clock pairs stand right of the four rows, each on its row's vss rail. Routing between
the cells runs on Metal4 across and Metal5 up and down, so it never meets the cells' own
Metal1 to Metal3.

The paths that set the sampling phase are matched:

- Every latch is the same cell, with the track pair outside and the regeneration pair inside,
  mirror-symmetric about its centre. Its cross-coupling paths differ by 1.2 µm of Metal2,
  the same in all twelve latches.
- The data buffer feeds the four masters through one H: Metal4 across the channel, Metal5
  up and down 2 µm either side of each master's centre, and Metal4 taps of 10.9 µm to its
  inputs. Every master sees the same path. Within a master, sampler_p and sampler_n differ by
  3 µm of Metal5.
- Each sampler clock runs as an H from its shifter on the channel's centre line: Metal5 up
  and down, a Metal4 track pair under each row, and taps 1.2 µm and 6 µm from each latch's
  centre. The CKD and CKE trees are mirror images, so the data and edge samplers see the same
  paths. From the shifter, ck_p runs 37.9 µm and ck_n 44.3 µm to each phase-0 sampler, and
  41.9 µm and 40.3 µm to each phase-1 sampler, about 0.6 fF at most between any two pins.
  The extraction holds no wire resistance, so only each net's total reaches the simulations.
- The dummy shifter's outputs (sx) run as rt does, mirrored: Metal5 trunks from the shifter,
  and Metal4 tracks 3.3 µm apart across both retimer rows to x = -47.7 µm, the mirror image
  of rt's farthest tap, so each track is as long as rt's. The tracks use the free lanes
  outside the retimers' links (y = ±54.5 µm and ±57.8 µm), so the trunks are 30 µm longer than
  rt's. The dummy pairs have no room under the far ends of the tracks and hang on 1.4 µm and
  3.4 µm Metal4 stubs from the trunks. On silicon rt's gates therefore sit behind about
  120 µm of Metal4 and sx's do not, a difference that the capacitance-only extraction does
  not show.
- The p and n wires of every pair run 3 to 4 µm apart. At the 0.5 µm gap first drawn, their
  coupling was two thirds of each net's capacitance, and the bank failed its bench at ss_hot
  (see below).

The master-to-slave wires are not matched (q_p runs 23.5 µm and q_n 38.5 µm), but every
sampler has the same pair, 7.5 fF and 8.9 fF.

``signoff extract layout/extract.toml latch_bank`` at commit cccf903 gives the wiring
capacitance below (capacitance only, to substrate and to other nets, after the merge described
below). For a differential net, the load is its total plus its coupling to its partner once
more, because the partner swings the other way. The drawn wiring replaces the
estimates that the schematic carried inside the block.

==================  ===========  ============  ==================  ===================
Net                 Total (fF)   p to n (fF)   Differential load   Estimate replaced
                                               (fF)                (fF)
==================  ===========  ============  ==================  ===================
sampler_p/n         16.4, 15.8   1.9           18.3, 17.7          10 each
sd_p/n              14.9, 16.1   3.0           17.9, 19.0          8 each
se_p/n              14.9, 16.1   3.0           17.9, 19.0          8 each
rt_p/n              27.7, 29.1   5.3           33.0, 34.5          8 each
sx_p/n              29.7, 28.2   4.7           34.4, 32.9          none
ckdc_p/n            6.4, 5.9     1.3           7.7, 7.2            none
d_p/n (inputs)      4.8, 4.7     0             4.8, 4.7            none
ckd_p/n (inputs)    2.9, 3.7     0.9           3.9, 4.6            none
cke_p/n (inputs)    2.9, 3.7     0.9           3.8, 4.6            none
==================  ===========  ============  ==================  ===================

The wires between the blocks stay estimates in circuits/lane.spice: 15 fF and 10 ohm from the
limiter to d_p/n, and 22 fF and 15 ohm on each clock from the interpolator.

The committed characterisation (characterisation/CORNER.json) was written by make
characterisation of commit d408e61, with the extracted bank in every blocks deck. A blocks run
then took 1092 to 1377 CPU seconds a corner, of which the interpolator deck took 396 to 658 s
and the latch decks 380 to 610 s.

Magic writes each MOS finger as its own device, 289 in all against the schematic's 60, and
ties each of 74 floating conductors (pieces of metal and poly that touch no device) to ground
through 1e15 ohm. ``make layout`` therefore runs ``python3 -m kerla.extraction``, which joins
the fingers of each device into one instance of m fingers with their mean diffusion areas, and
takes each floating conductor out by the star-mesh transform (each pair of its neighbours
gains Ca Cb / sum C, exact for a node that holds no charge of its own). The four dummy pairs
become one device on each sx net, because their devices are in parallel, so the netlist holds
54 devices. At commit cccf903 it keeps 819.5 fF of Magic's 835.6 fF as capacitor values, and
the capacitance between the remaining nets is unchanged. Both configurations simulate that
netlist (the ``extracted`` key, which signoff matches against the schematic and against
Magic's capacitance).

Results
-------

The figures below are from the CI run of commit acdd9ba (.ci/run on a clean clone with an
empty HOME), in which the lane, blocks, latch_bank and timing benches simulated the extracted
bank and every other block its schematic. The lane carried its 266 PRBS7 bits without error at
every corner, with an eye at the samplers of 0.950 UI and 421 mV at tt, 0.931 UI and 425 mV at
ss_hot, 0.944 UI and 455 mV at ss_cold and 0.963 UI and 408 mV at ff_cold. The datasheet's
table of changes gives every row of the four benches on the schematic (CI run of commit
5df1e7b) and on the extracted bank.

The latch_bank testbench drives CKD and CKE from 50 ohm sine sources, 0.5 UI apart, and a
16 Gb/s pattern whose bit boundaries sit between the data and edge samplers' gate crossings,
so that all four outputs can be checked. Four demultiplexers load the outputs. It checks 13
slots on each of the four outputs (52 bits). ck_to_q_ps is the delay from a CKD rising
crossing to the next q0 change.

=========  ======  =========  ===========  ==========  ==========  ==========  ==========
Corner     errors  ck_to_q    ck_to_q,     vce_max_v   mos_max_v   vds_max_v   tail_min_v
                   (ps)       schematic
                              (ps)
=========  ======  =========  ===========  ==========  ==========  ==========  ==========
tt         0       39.5       33           1.264       1.479       1.395       0.598
ss_hot     0       44.5       38.5         1.246       1.427       1.286       0.482
ss_cold    0       43.5       36.5         1.366       1.268       1.183       0.329
ff_cold    0       35         28.5         1.286       1.562       1.497       0.709
=========  ======  =========  ===========  ==========  ==========  ==========  ==========

With the dummy clock pairs (``signoff run signoff/latch_bank.toml`` at commit cccf903, SIGNOFF
PASS) the table repeated to the digits shown except for mos_max_v at tt (1.478 V) and
vce_max_v, which fell to 1.233, 1.213, 1.336 and 1.260 V.

ck_to_q is 5 to 8 ps longer than on the schematic, about 5 ps of it from the drawn clock wiring
(see the design problems below). The schematic column is the table that this note gave before
the layout, from latch_bank bench runs on the schematic whose ss_hot, ss_cold and ff_cold runs
still had 4 µm clock pairs in the 4 GHz stage of the demultiplexer loads.

The lane bench measured 17.33 mA into the bank at tt, under its 18 mA line. The tightest
margins are the latch tails at ss_cold (29 mV) and the clock gate nets at ff_cold (38 mV). Both
are set by the output level of ``latch_bank_shift``, which sits in the same window as the
divider's.

Timing into the demultiplexers
------------------------------

The timing testbench joins the latch bank, the divider and four demultiplexers, with the
lane's ck4 and ck2 spine wires, and times each stream at the input of the first
demultiplexer latch against the ck4 crossing at the demultiplexer pins that samples it.
Setup and hold slack are taken after a latch setup time of 9 ps and a hold time of 2 ps,
and each must be at least 25 ps.

=========  ==================  =================  ==================  =================
Corner     setup_slack_min_ps  hold_slack_min_ps  setup, schematic    hold, schematic
=========  ==================  =================  ==================  =================
tt         34.5                74                 44                  67
ss_hot     40                  68.5               49                  61.5
ss_cold    39.5                69                 49                  61.5
ff_cold    28.5                80                 37.5                73.5
=========  ==================  =================  ==================  =================

The first two columns are from the CI run of commit acdd9ba with the bank extracted, the
schematic columns from the CI run of commit 5df1e7b. Setup slack fell 9 to 9.5 ps and hold
slack rose 6.5 to 7 ps, as the drawn bank delays the streams against the ck4 crossing. Setup at
ff_cold keeps 3.5 ps over its 25 ps.

On the schematic the four streams lay within 1 ps of each other at every corner, as the
retiming intends. That spread was not read again on the extracted bank.

Edge-sampler skew
-----------------

The skew is the instant at which E0 samples after its CKE crossing less the instant at which D0
samples after its CKD crossing, from the latch sweeps of the skew bench (``make skew-check``)
or the blocks bench, on the extracted bank. The loop's phase offset moves with it.

=======  ======  =====  ======  =========  ======  ===========
Corner   Skew (ps)      Phase offset (UI)  Gate crossings (ps)
-------  -------------  -----------------  -------------------
\        before  after  before  after      before  after
=======  ======  =====  ======  =========  ======  ===========
tt       -1.8    -1.1   0.0760  0.0648     -0.47   +0.02
ss_hot   -1.1    -0.7   0.0634  0.0565     -0.60   +0.03
ss_cold  -1.4    -0.7   0.0676  0.0561     -0.44   +0.03
ff_cold  -1.1    -0.4   0.0655  0.0543     -0.33   +0.01
=======  ======  =====  ======  =========  ======  ===========

The before columns are from the CI run of commit a951e08, at tt from the skew bench and at the
other corners from the blocks bench (D0 sampled 12.7, 13.4, 11.6 and 12.7 ps after CKD). The
after columns are from ``signoff sim signoff/kerla.toml skew --corner C --samples 0`` at commit
cccf903, one corner at a time, which found D0's instant unchanged at every corner. The phase
offset is the worst of the four post-training loop runs (±200 ppm, ±0.1 UI asymmetry) of the
RTL loop. The blocks bench runs that loop with forced starts and the skew bench without, and
at tt before the change they gave 0.0763 and 0.0760 UI.

E0's instant moved by one step of the sweeps (0.7 ps) at every corner. Because that step is as
large as the change, the last two columns measure the load
mismatch alone: the se crossing less the sd crossing in scratch decks of the extracted bank
(commit a951e08's and commit cccf903's), with CKD and CKE driven by one source at the skew
bench's levels. There the CKE amplifier's output led the CKD amplifier's by 0.19 to 0.35 ps
before and by 0.01 ps after. The remaining skew of -0.4 to -1.1 ps does not come from the clock
loads.

Skew under mismatch
~~~~~~~~~~~~~~~~~~~

In the five mismatch samples at tt the skew reads -1.4, -1.8, -1.8, -3.9 and -2.5 ps, against
-1.1 ps at nominal tt with each sampler's sweep centred on its own offset (commit 4d60fb2, the
latch decks of the CI run of commit a951e08 simulated again, before the dummy clock pairs).
Sample 4's mismatch was switched off group by group in scratch runs of ``latch_figures`` on that
sample's decks, with the offsets measured again in each run. The kit's ``mm_ok=0`` skips an
instance's random draws and so draws every later device anew, so the runs used a copy of the
kit's models in which a switched-off device still draws but with a negligible spread. With
nothing switched off the copy reproduced the sample (D0 14.1 ps, E0 10.2 ps).

===========================================  =======  =======  =========
Mismatch switched off                         D0 (ps)  E0 (ps)  Skew (ps)
===========================================  =======  =======  =========
nothing                                       14.1     10.2     -3.9
the whole latch bank                          12.7     11.6     -1.1
both clock amplifiers                         13.4     10.9     -2.5
the clock pairs of the four masters           12.7     10.2     -2.5
D0 and E0 masters                             12.7     10.9     -1.8
the shifters onto sd and se                   14.8     9.8      -5.0
the slaves, the data buffer, the masters'     14.1     10.2     -3.9
HBTs and resistors (each alone)
===========================================  =======  =======  =========

The skew moves with the clock paths, not with the latches' data side. D0's master clock pair
(a 13.6 mV threshold difference between its two devices, 2.8 sigma at 10 µm by 0.13 µm) makes
-1.4 ps, the CKD amplifier's input pair -0.7 ps and the CKE amplifier's loads +0.7 ps, while
the sampler shifters take back about 1.1 ps. A sigma of either master clock pair is worth about
0.5 ps of skew, and one of either amplifier's input pair about 0.46 ps. Master clock pairs of
twice the width read a deviation of -2.1 ps against -2.8 ps in sample 4 and four times the width
-1.4 ps, but they add 5.0 and 10.7 ps of sampling delay, and the timing into the demultiplexers
keeps only 28.5 ps of setup slack against its 25 ps row. Clock amplifier HBTs of Nx=2 took the
amplifiers' part from -0.7 to -0.4 ps for 1.4 ps of delay on both paths. Neither change is in
the circuit. The loop's edge trim moves the data samplers against the edge samplers in steps
of 1.95 ps, and a bring-up calibration of it from the chip's own decisions would take the
skew's spread out without a sizing change.

The dummy clock pairs added devices to the bank, so every device after them in the extracted
netlist draws a different mismatch in each sample. In the blocks runs of commit e7a07f5 the
five samples read skews of +0.7, -1.4, -2.5, -2.9 and 0.0 ps, against -1.1 ps at nominal tt,
and phase offsets of 0.050 to 0.090 UI.

Design problems met
-------------------

- The kit's rppd PCell draws no body shorter than 0.5 µm, and the data buffer's loads
  (1 µm by 0.38 µm) and series resistor (1 µm by 0.31 µm) were shorter. They are now 2 µm wide
  and 1.03 µm and 0.95 µm long, 168 ohm and 158 ohm at tt.
- LVS refused the schematic's gate-wiring capacitors on the shifter outputs as ideal
  elements. They went, with the data-wiring capacitors on sampler_p/n, because the extraction
  now supplies that wiring.
- The first drawn shifter failed DRC on Metal2 spacing between its bias via and the inner
  source drops of its two sinks. The inner drops went, and each sink reaches vss from its
  outer strip.
- The first drawn routing ran each pair's p and n wires at a 0.5 µm gap. Their coupling was
  two thirds of each net's capacitance (13.4 fF between sampler_p and sampler_n, 9.9 fF
  between sd_p and sd_n), and the bank's bench gave 4 wrong bits at ss_hot with a ck_to_q of
  98.5 ps (``signoff run signoff/latch_bank.toml``, commit 30915e7). With the pairs 3 to 4 µm
  apart the coupling fell to 1.9 and 3.0 fF, and one wrong bit remained at ss_hot, on D1
  (``signoff sim``, commit 54a75db).
- That bit showed that the bench's data phase had been set for the schematic. The bench puts
  the bit boundaries a quarter UI after the data samplers, but the data samplers' gate clocks
  crossed only 10 ps before the next boundary on the schematic at tt and 9 ps at ss_hot, and 6 to
  8 ps before it on the extracted bank at every corner, because the drawn clock wiring adds
  about 5 ps to the clock path and 2 ps to the data path. The bench now delays its data by
  8.5 ps, which centres the boundaries between the data and edge samplers' gate crossings at
  tt (about 15 ps each side). In the lane the loop sets this phase itself.
- The blocks bench took 2100 to 2900 CPU seconds a corner on Magic's netlist (make
  characterisation of commit bb4a403), about seven times its time on the schematic, which would
  have taken a CI run past 75 minutes. One latch sweep deck (latch_data_fine0 at tt) ran in
  124 s on Magic's netlist, 110 s with the 74 floating resistor-body nodes and every capacitor
  under 5 aF dropped, 65 s with the fingers merged, and 60 s on the schematic. Every finger is
  a PSP instance, so the fingers were merged first. The CI run of commit 75f4edf still took
  1550 to 1960 CPU seconds a blocks run against 286 to 380 s on the schematic. Over the first
  3 ns of that deck ngspice spent 15.4 s factoring the matrix on the merged netlist against
  2.6 s on the schematic, because Sparse 1.3 pivots on the 1e-15 S ground ties of the floating
  conductors. With the conductors taken out the same 3 ns took 15.6 s in all against 16.4 s on
  the schematic and 31.6 s before, and the interpolator curve at tt moved by under 0.001 ps.
  The lane deck gained little (105 s against 110 s for its first 2 ns), because its time goes
  into loading the devices.
- In the first CI run with the extracted bank (.ci/run of commit 75f4edf on a clean clone),
  the blocks bench's interpolator deck in mismatch sample 1 at tt lost its operating point
  under all five option sets, with NaN in the HBT self-heating limiter. Run again by hand it
  failed with KLU, noopiter, 1 and 10 Gohm shunts, gmin at 1e-9 S, itl1 and itl6 at 1000,
  nodesets from the typical corner's solution and, on the netlist without floating
  conductors, reltol at 1e-3. A start from zero volts (uic) ran, but the clocks had not
  recovered 20 ns later. The deck now falls back on a transient operating point (ngspice's
  optran, 50 ns at 10 ps with the sources held), which reached it, and gave that sample a
  settled INL of 2.43 ps. At tt the same start differs from the regular one by 0.04 ps in INL,
  0.01 ps in the largest step and 0.28 ps in the phase of code 0, because the HBTs are still a
  few kelvin short of their steady temperature. The same run also showed the layout fault's
  build failing in the extraction, which refused the slip before LVS could judge it. The fault
  now builds the GDS alone (``make gds``) and LVS catches it.
- At ff_cold the data buffer's tail reached 1.506 V drain-source on the extracted bank,
  against 1.5 V, because the kit's 2 µm wide rppd runs 8 % under typical at that corner and the
  1 µm wide resistor it replaced ran 5 % under. Lengthening the series resistor from 0.89 µm to
  0.95 µm brought it to 1.497 V (``signoff sim``, commit 3559b49).

- Clock-pair drains at 1.63 V at ff_cold, with the latches and outputs at collector level.
  Fixed with the 0.36 V common-mode drop in every latch, the data buffer and the output
  buffers.
- Tails at 0.21 V at ss_cold during the clock crossing. Fixed with a wider clock pair (10 µm
  instead of 6 µm) and a smaller level shift, then trimmed so that the gates stay below
  1.6 V at ff_cold.
- Supply current of 19 mA at ff_cold. The follower sinks went from 0.8 to 0.6 mA and the
  clock amplifiers from 1.0 to 0.8 mA.
- The operating point failed at tt in gmin stepping (self-heating of the HBT model). The
  testbenches add 1 nS from every node to ground (``rshunt``).
- D0 remembers its last decision. A slow DC ramp up and then down at the pins flipped D0 at
  +3.1 and -1.6 mV at ss_hot and at +2.1 and -0.5 mV at ss_cold; one period of latency
  accounts for 1 mV of that gap, so the memory is about 3.6 and 1.5 mV at the pins (blocks
  bench, schematic, commit a377431). Against the data's swing it is small, but it decided
  every 10 mV test edge read 2 mV from the decision level, so the lane bench's latch runs now
  test 20 mV edges at 25 and 75 % and always after a settled 0.
- Drain-source voltages of 1.568 V at start-up and about 1.557 V settled at ff_cold on the
  sinks of all three clock shifters (``xshda``, ``xshdb`` and ``xshea``, latch_bank
  testbench, schematic), whose drains are the clock gate nets, and 1.542 V at the crossed
  corner ss_cold_high. The model's SOA check warns only from 1.6 V, but the LV MOS model card
  states 1.5 V as the drain-source maximum of its data. A 1 µm by 0.8 µm rppd between each
  gate net and its sink drain drops about 0.17 V with the gate levels unchanged, and met the
  row at the four corners. The first time it went in, the lane bench's interpolator run at tt
  lost its operating point under both option sets, as it did with the same mend in the
  divider, and it was withdrawn.
- The resistors went back in after the interpolator's clock receivers got their base
  resistors. The interpolator and lane decks then reach their operating points with the first
  option set at every corner tried, as without them, although the interpolator deck at ss_cold
  now needs source stepping where it otherwise converges in dynamic gmin stepping (see the
  clock divider's note). With the divider's sink resistors added as well, the lane's operating
  point failed at tt and ss_hot, although each block's resistors alone leave it converging
  there. The lane's operating point is therefore still close to failing, and you must check a
  further change to either block with the lane deck. With the resistors the latch_bank
  testbench gives these figures (schematic):

  =========  ======  =========  =====  ==========  ==========  ==========
  Corner     errors  ck_to_q    vcc    vce_max_v   vds_max_v   tail_min_v
                     (ps)       (mA)
  =========  ======  =========  =====  ==========  ==========  ==========
  tt         0       33         16.12  1.235       1.405       0.597
  ss_hot     0       38         15.64  1.218       1.305       0.483
  ss_cold    0       36.5       16.08  1.341       1.196       0.327
  ff_cold    0       28.5       16.56  1.259       1.498       0.706
  =========  ======  =========  =====  ==========  ==========  ==========

  The worst drain-source voltage is now on the data buffer tail ``xmdtail`` at tt, ss_hot and
  ss_cold, and at ff_cold the row holds by 2 mV. The timing testbench at ff_cold gives a setup
  slack of 39.5 ps, a hold slack of 71.5 ps and a shortest pulse of 499.3 ps.
- The edge samplers sampled ahead of the data samplers. The blocks bench's latch sweeps time
  E0 from its CKE crossing as they time D0 from CKD, and at tt (bench clock levels) E0 sampled
  10.2 ps after CKE and D0 12.7 ps after CKD, a skew of -2.5 ps. The CKD amplifier drove two
  shifters and the CKE amplifier one, and the second follower pair alone accounted for most of
  it. A dummy shifter on the CKE amplifier, with nothing on its outputs but their wire estimate,
  brought the skew to -1.1 ps in the same sweeps, for 1.2 mA more from vcc. The committed
  characterisation (make characterisation runs of commits 3b4647b and 8548975) reads -1.4 ps at tt and ss_cold and
  -1.1 ps at ss_hot and ff_cold, at the interpolator's own clock levels. The rest is within the
  sweeps' repeatability of about 1 ps, and the dummy's outputs carried no clock pairs, so the
  retimers' load on ``rt`` was not matched on the CKE side. On the extracted bank, where rt
  also carries 28 fF of wire, the skew grew to -1.8 ps at tt. Four dummy clock pairs and a wire
  drawn like rt's now load sx (see Edge-sampler skew above).
- The first route of sx ran sx_p on a lane 1 µm from the retimers' links (y = ±50 µm) and
  sx_n 3.4 µm from rt_p. sx_p then coupled 9 fF into retimer data nets (q3l_p 3.3 fF, q2l_p
  2.0 fF, e0r_p 1.9 fF) and sx_n 3.3 fF into rt_p, and the differential loads of sx were 36.3
  and 29.4 fF against rt's 33.0 and 34.5 fF (``signoff extract`` of the uncommitted drawing).
  The tracks now run outside the links, 3.3 µm apart as rt's do. Their coupling to any data
  net is at most 1.9 fF (q1l_n) and their loads are within 1.5 fF of rt's.
