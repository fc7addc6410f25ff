Clock divider
=============

``clkdiv`` divides CKD by two three times and delivers ck4 and ck2 to the four
demultiplexers and ck1 to its converter. Each divide-by-two stage is a master-slave pair of
CML latches with the slave output fed back crossed to the master input. The latch
(``clkdiv_latch``) is the same topology as the latch bank's: Nx=1 track and regeneration
pairs over an sg13_lv nMOS clock pair and an nMOS tail mirrored from the 50 µA on ``ibias``.
The stages run at 0.5 mA (8 GHz input), 0.3 mA and 0.2 mA a latch, with clock pairs of
16 µm, 8 µm and 6 µm.

Every slave is transparent while its own clock is low, so each stage toggles on the falling
edge of the clock on its clock pins. The first stage gets CKD crossed and toggles on CKD
rising, the others on the falling edge of the clock before them:

- ck4 edges follow CKD rising edges by about 100 ps. The latch bank outputs change about
  45 ps after CKD rising at the demultiplexer latch inputs, so both ck4 edges sample near
  the middle of the 125 ps bits. A first try with the stage toggling on CKD falling put the
  samples only 24 ps ahead of the next bit. The extra 0.2 mA amplifier in the ck4 path adds
  about 20 ps to centre the samples.
- ck2 edges follow ck4 falling edges by about 100 ps. In the lane the 4 GHz stage outputs
  change about 40 ps after each ck2 edge (lane deck to 7 ns at tt, demux4 nodes saved), so
  the 2 GHz latches sample about 210 ps into each 250 ps bit, with 40 ps left before the
  next one.
- ck1 edges follow ck2 falling edges. The demultiplexer outputs change on ck2 rising, so
  every ck1 edge lands more than 200 ps from either end of a 2 Gb/s bit (see the table below).

The dividers start in either state, which shifts every stream alike.

Clock levels
------------

CKD enters through a 0.4 mA amplifier and a follower level shifter that drives the first
stage's clock pairs. ck4 and ck2 leave at gate level, ready for the nMOS clock pairs of the
demultiplexers and of the next stage. Each is amplified at vcc (ck4 through 0.2 mA and
0.3 mA stages, ck2 through 0.2 mA) and shifted by one Vbe and a small resistor drop in
emitter followers. The followers sink into rppd resistors to ground, which carry about
0.7 mA (ck4), 0.47 mA (ck2) and 0.35 mA (CKD) at tt. The sink current follows the gate level
and the sheet resistance, from about 0.57 mA at ss_cold to 0.84 mA at ff_cold on ck4. A
resistor sink is used because the gate nets sit up to 1.59 V above ground, more than an
sg13_lv device may hold across its drain and source. The shift and sink resistors divide the
swing by about 0.92, and the amplifier loads are longer by as much to make it up. ck1 leaves
at collector level from a 0.15 mA buffer, 0.19 V of swing a side with its common mode 0.22 V
below vcc.

The gate level has to meet two limits at once. At ss_cold the clock crossing must leave at
least 0.3 V on every tail, and at ff_cold the peak must stay at or below 1.6 V. Both corners
are cold, so the follower Vbe is high in both, but vcc differs by 0.25 V and the resistor
and HBT corners add about 0.1 V more. The shift resistors are therefore small, and the
amplifier loads were cut so that the swing (about 0.3 V peak to peak a side) fits the window.

=========  ================================================================
Port       Use
=========  ================================================================
ckd_p/n    CKD from the interpolator, collector level, 500 mVppd or more
ck4_p/n    4 GHz at gate level, to the four demultiplexers
ck2_p/n    2 GHz at gate level, to the four demultiplexers
ck1_p/n    1 GHz at collector level, to the ck1g converter
ibias      50 µA into the block, pin near 0.8 V
vcc, vss   2.5 V supply and ground
=========  ================================================================

Results
-------

The clkdiv testbench drives CKD from a 50 ohm sine source and loads ck4 and ck2 with four
demultiplexers. It counts edges from 1 ns to 5 ns. Figures are from the schematic.

=========  =====  ==========  =====  ==========  ==========  ==========  ==========
Corner     skips  ck1 period  vcc    vce_max_v   mos_max_v   vds_max_v   tail_min_v
                  (ps)        (mA)
=========  =====  ==========  =====  ==========  ==========  ==========  ==========
tt         0      1000        6.77   1.329       1.498       1.388       0.670
ss_hot     0      1000        6.20   1.312       1.413       1.292       0.575
ss_cold    0      1000        6.28   1.458       1.325       1.173       0.422
ff_cold    0      1000        7.44   1.346       1.567       1.475       0.742
=========  =====  ==========  =====  ==========  ==========  ==========  ==========

These are the clkdiv testbench runs of commit e49445d, one at each corner. The block draws
6.20 to 7.44 mA against its 5 mA line in the energy budget, so it is over that line at every
corner. The ck4 and ck2 followers need their sink currents to pull 20 and 40 demultiplexer
clock gates and the wire down at 4 and 2 GHz. The excess has to be paid for by another block
before the lane lands.

The ff_cold value of mos_max_v is the peak on the CKD gate net (gate to source of the first
stage's clock pair) in the first 0.1 ns of the run, while the bench clocks start. The worst
drain-source voltage is on the input buffer tail of a demultiplexer load at every corner.

Sampling instant of deser8
--------------------------

deser8 samples each 2 Gb/s stream on both edges of ck1g. Inverting ck1g only swaps which
edge is called rising, so the sampling instants stay where they are, and the polarity of
ck1g can never be used to move them. The only choice that moves them by half a bit is the
edge of ck2 that clocks the last divider. With the slave transparent on ck2 high (as
drawn), ck1 toggles on ck2 falling, well inside the demultiplexer bits. Crossing the
clock pins of ``xdiv1`` would make ck1 toggle on ck2 rising, next to the bit transitions.

The timing testbench prints the delay from the last transition of any of the sixteen
demultiplexer outputs to each ck1 crossing (``data_to_ck1_ps``) and from each ck1 crossing
to the next transition (``ck1_to_data_ps``), both taken as the least over the run and
measured at the converter inputs:

=========  ===============  ===============  ============
Corner     data_to_ck1_ps   ck1_to_data_ps   pulse_min_ps
=========  ===============  ===============  ============
tt         240              257              498.9
ss_hot     238.5            258              498.7
ss_cold    237.5            258.5            498.6
ff_cold    243              255              499.8
=========  ===============  ===============  ============

These are from the timing testbench runs of commit e49445d (schematic) with the skewed
2 GHz clock pairs of the demultiplexer and the lane's clock spine wires. ``pulse_min_ps`` is
the shortest pulse on any of the sixteen outputs after 1.5 ns, against 500 ps bits. Before
the skew, the same delays were 244 to 252.5 ps on either side. The skewed clock pairs of the
1 GHz stage (see below) toggle it about 27 ps later than equal pairs did, which brought the
two sides nearer each other.

These delays are at the CML level. The first rank of deser8 samples later by the insertion
delay of its ck1g tree beyond that of the data converters, so a tree delay above about
250 ps less the flip-flop setup time makes it take the next bit. Use these rules for deser8:

- Choose the ck2 edge of the last divider from the ck1g-to-data delay at the first rank's
  pins, never from the polarity of ck1g.
- Drive the deser testbench so that deser8's pins see the ck1g-to-data delay measured in the
  lane at the same corner, not a delay chosen for the bench, and load ck1g with deser8's real
  input in both.

Design problems met
-------------------

- Drain-source voltages above the 1.5 V maximum of the LV MOS model card on the sinks of the
  three follower shifters, whose drains are the clock gate nets: 1.505 V at tt and 1.592 V at
  ff_cold (vds_max_v, ``xckshift.xmsp``, clkdiv testbench, schematic), and 1.507 V on the tail
  of ``xamp4``. The DR4 rows passed because the model's SOA check warns only from 1.6 V. A
  resistor between each gate net and its sink drain (1.6, 1.2 and 0.8 µm of rppd) and a longer
  series resistor under ``xamp4`` (2.45 to 3.2 µm) gave 1.475 V at ff_cold with the clock
  levels unchanged and every clkdiv and timing row met at the four corners. That figure also
  had a longer series resistor in the demultiplexer's input buffer (1.29 to 1.7 µm). The mend
  was withdrawn, because with it the lane bench's pi_phase deck at tt lost its operating point
  under both option sets (``xpi.xrxi.xq1``, "Transient op failed"), while the same deck with
  the old divider converged.
- The divider's resistors and the latch bank's were tried again after the interpolator's clock
  receivers got their base resistors, without the demultiplexer change. With both blocks'
  resistors the whole lane lost its operating point at tt and ss_hot, so the divider's stay
  out and the row clkdiv_vds is open. The latch bank keeps its own, which the lane takes. With
  the divider's resistors the clkdiv testbench (schematic) gave vds_max_v of 1.424 V at tt
  and 1.509 V at ff_cold, skips 0, and the timing testbench at ff_cold met every row (setup
  slack 39.5 ps, hold slack 71.5 ps, shortest pulse 498.4 ps). At both corners the worst
  device is the input buffer tail of the demultiplexer loads (``xdm0.xin.xmtail``), whose
  inputs the testbench holds at vcc - 0.1 V. The divider's own devices peak at 1.347 V at tt
  and 1.445 V at ff_cold, on the tail of ``xamp4``, so the row needs the demultiplexer's input
  buffer mended as well as the divider.

  The operating points were run on the decks of the last sign-off run (commit 56e266c) with
  the resistors swapped into the cells. The blocks bench's interpolator deck ran as an ``op``
  analysis. The lane deck ran its own transient cut to two 4 ps steps, because an ``op``
  analysis of that deck failed source stepping at ff_cold where the transient's operating
  point converges. Each deck tried its bench's option sets in order. The lane's tt and ss_hot
  entries without resistors are from the sign-off run's own transients.

  ============  =======  ================  ================  ================  ================
  Deck          Corner   No resistors      Both blocks       Latch bank only   Divider only
  ============  =======  ================  ================  ================  ================
  interpolator  tt       dynamic gmin      dynamic gmin      dynamic gmin      not run
  interpolator  ss_hot   dynamic gmin      dynamic gmin      dynamic gmin      not run
  interpolator  ss_cold  dynamic gmin      dynamic gmin      source stepping   not run
  interpolator  ff_cold  source stepping   source stepping   source stepping   not run
  lane          tt       dynamic gmin      both sets fail    dynamic gmin      dynamic gmin
  lane          ss_hot   dynamic gmin      both sets fail    dynamic gmin      dynamic gmin
  lane          ff_cold  source stepping   source stepping   source stepping   not run
  ============  =======  ================  ================  ================  ================

  Every entry that converged did so with the first option set. Note that the interpolator
  deck at ss_cold with the latch bank's resistors alone needed source stepping after dynamic
  and true gmin stepping failed, where the other two variants converge in dynamic gmin
  stepping. A failed set failed dynamic gmin, true gmin and source stepping in turn and reached
  ngspice's transient fallback, which the lane bench refuses, and the run was stopped there.
  The lane was not run at ss_cold, where its operating point fails without the resistors as
  well (see the open items). With both blocks' resistors ngspice
  named ``xpi.xdata.xc15.xmtail`` as singular during source stepping at tt and
  ``xdiv.xamp4a.xmtail`` at ss_hot, both with the first set. The interpolator deck at tt,
  with both blocks' resistors but the clock receivers as they were before their base
  resistors, still fails every stepping and the transient fallback with the first set. The
  base resistors therefore settled the interpolator deck, and what remains is an operating
  point of the whole lane that each block's resistors alone keep at tt and ss_hot but both
  together lose.
- The third mend, which stands, takes the sg13_lv sinks out of the followers. Each follower
  now sinks into an rppd resistor to ground, so no MOS device sits on a gate net, and the
  demultiplexer's input buffer has the longer series resistor (1.7 µm) with ``xamp4``'s
  (3.2 µm). The first sizing (8.2, 12.6 and 17 µm for 0.6, 0.4 and 0.3 mA) met every clkdiv
  and timing row at the four corners (runs of commit 3f63008), but at the crossed corner
  ff_hot_low the 1 GHz stage lost its count in the timing testbench (ck1 crossings 6 ps from
  a demultiplexer output transition, shortest pulse 218 ps, where the same deck with the
  mirrored sinks gave 209 ps to the nearest transition). The resistor sinks carried less than the mirrored sinks, whose
  current rises with their drain voltage, so the gate nets sat 25 to 50 mV higher, and the
  shift and sink resistors divide the swing, which fell from 0.45 to 0.41 V peak to peak at
  ff_hot_low. Shorter sinks (7, 10.7 and 14.5 µm) and amplifier loads longer by the division
  (3.9, 6.1 and 2.95 µm) brought the 1 GHz stage back (209 ps to the nearest transition and a
  shortest pulse of 498.3 ps at ff_hot_low, commit 8f22eb3). vds_max_v is 1.388 V at tt and
  1.475 V at ff_cold, on a demultiplexer load's input buffer tail, and the divider's own
  devices stay below that at every corner.
- The 1 GHz stage was still marginal. With the ck2 level 30 mV lower than in that sizing (a
  longer shift resistor, tried against a runt in the demultiplexer) it oscillated near
  3 GHz at ff_hot_low in the timing testbench, its edges 300 to 390 ps apart. ck2 crosses at
  about 2.5 mV/ps, and with equal clock devices the master and the slave both stay half open
  long enough for the pair to run free. Its clock pairs now have a 4 µm track device against
  an 8 µm hold device, as the demultiplexer's 2 GHz latches do, and the same testbench with
  the lower ck2 level then counted cleanly (210 ps and 257 ps to the nearest transitions). The
  sizing of the item above was kept with the skew (timing testbench runs of commit e49445d at
  the four corners and both crossed corners).
- ck4 and ck2 each load 20 and 40 clock-pair gates in the demultiplexers plus wire, about
  150 fF and 250 fF a side. A follower pulls its net down only with its sink current, so
  the ck4 followers take about 0.7 mA a side and the ck2 followers 0.47 mA a side at tt,
  and the block draws more than its 5 mA line.
- With the real converter on ck1 and the four demultiplexers in place, the operating point
  did not converge in the testbench. The converter is represented there by 15 fF a side.
- At ss_hot the testbench counted one skip (skips 1, ck1 period 761 ps, clkdiv testbench,
  ss_hot, schematic). The divider works, but the transient has no noise, and a divider
  that starts from its balanced operating point kept an imbalance of about 1e-14 V until
  the 1 GHz stage left its metastable point at 1.4 ns, inside the counted window. The
  testbench now starts every divider in a set state with an 80 mV offset (``.ic``), which
  stands in for the noise that starts it in silicon. The timing testbench does the same.
- Tails at 0.21 V at ss_cold (tail_min_v 0.208 in ``xdiv2``, clkdiv testbench, ss_cold,
  schematic), with ck4 crossing at 0.96 V. The follower Vbe rises at -40 °C, and the
  first shift resistors (0.11 to 0.13 V) left the gates too low. The same ck4 level sat
  0.11 V under the vcc - 1.3 V that the demux4 testbench assumes, so the demultiplexer's
  4 GHz tails would have been lower still in the lane. Fixed by smaller shift resistors
  and amplifier loads, wider divider clock pairs and 5 µm clock pairs in the
  demultiplexer's 4 GHz stage. The tails are now 0.371 V at ss_cold, and the gates peak at
  1.59 V at ff_cold.
