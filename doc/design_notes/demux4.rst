Demultiplexer
=============

``demux4`` splits one 8 Gb/s stream from the latch bank into four 2 Gb/s outputs that all
change just after one rising edge of ck2. An input buffer (0.3 mA) drives a one-to-two stage
at 4 GHz with 0.3 mA latches, whose two outputs each drive a one-to-two stage at 2 GHz with
0.16 mA latches. Four output buffers (0.1 mA) bring the results to collector level for the
converters. The latch (``demux4_latch``) has the same topology as the latch bank's: Nx=1
track and regeneration pairs over an sg13_lv nMOS clock pair and an nMOS tail mirrored from
the 50 µA on ``ibias``.

Each one-to-two stage takes the later bit with a flip-flop on ck rising and the earlier bit
with a latch closing on ck falling followed by two more latches, so both of its outputs
change on ck rising. The 4 GHz stage samples on both edges of ck4, and the 2 GHz stages
sample near the falling edges of ck4, where the 4 GHz outputs are settled.

The clocks arrive already shifted for the nMOS gates from the divider's followers, with
about 0.3 V of swing a side. In the clkdiv testbench at ff_cold (schematic) ck4 peaks at
1.55 V once the run has settled. The demultiplexer has no clock buffer of its own. The 4 GHz
latches have a 5 µm track device against a 7 µm hold device, and the 2 GHz latches a 2 µm
track device against a 4 µm hold device, so that each latch opens after its clock crossing
and closes before it (see below).

===========  =====================================================================
Port         Use
===========  =====================================================================
in_p, in_n   one stream from the latch bank, collector level
ck4_p/n      4 GHz clock at gate level, from the divider
ck2_p/n      2 GHz clock at gate level, from the divider
o0 .. o3     four bits in arrival order (o0 first), collector level, to cml2cmos
ibias        50 µA into the block, pin near 0.8 V
vcc, vss     2.5 V supply and ground
===========  =====================================================================

As in the latch bank, every latch works about 0.4 V below vcc so that no clock-pair drain
exceeds 1.6 V at ff_cold. The input buffer's tail never switches, and a 510 ohm resistor
under its pair keeps the tail drain below 1.5 V with its input at collector level. The
output buffers give a common mode 0.22 V below vcc.

Results
-------

The demux4 testbench drives one demultiplexer with an 8 Gb/s pattern through 50 ohm, gate-level
clocks at vcc - 1.3 V with 0.19 V of amplitude, and four cml2cmos converters as loads. It
checks 40 output bits. Figures are from the demux4 testbench runs of commit e49445d
(schematic).

=========  ======  =====  ==========  ==========  ==========  ==========
Corner     errors  vcc    vce_max_v   mos_max_v   vds_max_v   tail_min_v
                   (mA)
=========  ======  =====  ==========  ==========  ==========  ==========
tt         0       4.06   1.121       1.476       1.368       0.508
ss_hot     0       3.78   1.091       1.420       1.275       0.384
ss_cold    0       4.11   1.221       1.266       1.259       0.319
ff_cold    0       4.22   1.161       1.552       1.455       0.640
=========  ======  =====  ==========  ==========  ==========  ==========

Note that the testbench clocks peak at 1.515 V at ff_cold, below the divider's 1.55 V, so
mos_max_v there is not the worst case for the clock gates. The clkdiv testbench, which loads
the divider with four demultiplexers, covers them.

Design problems met
-------------------

- With the stream from the latch bank driving the first latches directly, their clock-pair
  drains would follow a base near vcc and exceed 1.6 V at ff_cold. Fixed with the input
  buffer and the 0.4 V common-mode drop in every latch.
- The latches cannot drive collector-level outputs for the same reason, so the output
  buffers were added. To hold the budget, the 2 GHz latches run at 0.16 mA instead of
  0.2 mA.
- Tails at 0.297 V at ss_cold in the 4 GHz latches (tail_min_v, demux4 testbench, ss_cold,
  schematic). The divider's own ck4 crossed at 0.96 V at ss_cold before its level was
  raised, lower than the testbench clocks, so the lane would have been worse. The clock-pair Vgs at the crossing was too large
  for the gate level available at -40 °C. The 4 GHz clock pairs were widened from 4 µm to
  5 µm, and the divider's ck4 and ck2 levels were raised (see the clock divider note).
- Runt pulses of 74 to 211 ps on outputs o0 and o1 of every demultiplexer in the whole lane
  (lane bench, tt, schematic), so the stream recovery found transitions 0.42 of a period off
  the common grid and compared no bit. A run of the same lane deck to 7 ns with the first
  demultiplexer's nodes saved showed the cause in the 2 GHz stage's early path: when ck2
  rises, the master (``xb1``) opens on data that arrived while it was shut and changes within
  15 ps, while its slave (``xb2``) is still half open. ck2 crosses at only about 3 mV/ps, a
  near sine from followers that pull 40 gates down with their sink current, so the slave kept
  tracking for tens of ps and followed the master. In the timing testbench at tt the same
  slave dipped from 0.196 V to 0.065 V without flipping (timing bench, tt, schematic, nodes
  saved by an extra save line), so the margin was thin there too. A stronger ck2 driver
  (twice the amplifier and follower currents) raised the edge to 4.9 mV/ps but still left a
  dip to 0.115 V. The fix is in the latch: a 2 µm track device against a 4 µm hold device
  puts each latch's balance point on its own hold side of the crossing, so a master and its
  slave are never both half open. The dip is now to 0.172 V, with no extra current, and the
  outputs leave about 37 ps later. The timing testbench now carries the lane's clock spine
  wires and checks the shortest pulse on all sixteen outputs (row ``timing_pulse``, at least
  450 ps). With the skewed pairs, the latch bank testbench's operating point at ff_cold was
  not found while the sine clocks of its four demultiplexer loads sat at their crossing
  (latch_bank testbench, ff_cold, schematic, in CI); those clocks now start with a phase
  instead of a delay, and every row of that testbench is met at the four corners again.
- The input buffer's tail drain reached 1.509 V at ff_cold in the clkdiv testbench, whose
  demultiplexer loads hold their inputs 0.1 V under vcc, over the 1.5 V of the LV MOS model
  card. The series resistor under the pair was lengthened from 1.29 to 1.7 µm (400 to
  510 ohm), and the same device now reads 1.475 V there (clkdiv testbench, ff_cold, commit
  8f22eb3) and 1.455 V in the demux4 testbench.
- A runt of 142 ps on the 4 GHz stage's early output (``sb``) of two demultiplexers, and so
  one bit error in 266, in the lane at ss_hot once the divider's followers sank into
  resistors (lane deck to 9.5 ns with the demultiplexer nodes saved). The latch bank outputs
  met the ck4 edges with 65 ps of setup and 56 ps of hold, so the data was not late. The ck4
  swing at the demultiplexers had fallen from 0.45 to 0.44 V peak to peak and its crossing
  slope from 4.8 to 4.6 mV/ps, and with equal clock devices the early path's master opened
  before its slave had shut, as in the 2 GHz stage above. A ck4 level 30 mV lower, with
  0.41 V of swing, made the runt 66 ps long in all four demultiplexers. The 4 GHz latches now
  have 7 µm hold devices against their 5 µm track devices (the track devices set the ss_cold
  tail, so they were kept). In the same deck the settled outputs of the 4 GHz stage then stay
  at least 129 mV from zero, where the earlier divider and demultiplexer left 81 mV.
