Phase interpolator
==================

The interpolator takes the I and Q bench clocks through two receivers and
mixes them in two identical interpolators, one for CKD and one for CKE. Each
receiver is a lightly degenerated HBT pair whose loads and the bases it
drives set its bandwidth, with its output common mode near vcc - 0.42 V. Each
interpolator has four HBT pairs (I and Q, each in both signs) over nMOS sign
switches, sixteen unit cells whose mirrored tail current is steered to the I
or the Q side by one CMOS line, a summing node with a capacitor across its
loads, and an output buffer at collector level. The pairs switch fully, and
the summing node integrates their square currents into near triangles, whose
crossing moves in proportion to the weights.

The bleeds of about 150 µA at tt on the four emitter nodes are rhigh, the kit's
high-resistance poly (1 µm by 6.2 µm). rhigh is a kit device outside the list
that the first lane's issue names; no other block uses it.

The logic drives the lines in Johnson order (``kerla.pi_decode``), so each
code step moves exactly one cell, and a sign line changes only while its pair
carries no cell. The decode function gives the lines of a code, and the
events function gives the sequence of single-line changes between two codes,
for example cell 15, then the I sign, then cell 0 from code 15 to code 17.

Results
-------

Figures from the pi testbench on the schematic of commit c9d4ca6, with the
limits of the specification, from ``signoff sim`` runs at the four corners
(the same figures again on commit a0115bb, after the blocks were characterised)
and at tt with its five fixed-seed mismatch samples. The samples column
gives the worst of the five. vcc_ma is the interpolator's own vcc current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, 5 samples
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - max_step_ps
     - 2.36
     - 2.60
     - 3.19
     - 3.28
     - 2.44
     - at most 5
   * - reversals
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - codes_per_period
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64
   * - boundary_step_ps
     - 2.78
     - 2.78
     - 3.16
     - 3.87
     - 2.77
     - at most 3.95
   * - ck4_skips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vce_max_v
     - 1.24
     - 1.24
     - 1.20
     - 1.29
     - 1.29
     - at most 1.6
   * - mos_max_v
     - 1.40
     - 1.41
     - 1.32
     - 1.23
     - 1.49
     - at most 1.6
   * - vds_max_v
     - 1.40
     - 1.40
     - 1.32
     - 1.23
     - 1.48
     - at most 1.5
   * - tail_min_v
     - 0.441
     - 0.429
     - 0.353
     - 0.316
     - 0.528
     - at least 0.3
   * - vcc_ma
     - 10.56
     - 10.58
     - 10.07
     - 9.73
     - 11.20
     -

Against the characterisation of commit baceaaf, the row pi_model_curve
reads 0.29, 0.86, 0.71 and 0.17 ps at tt, ss_hot, ss_cold and ff_cold
(pi testbench runs of commit a0115bb), so it is met at tt and ff_cold and
open at the slow corners (see the next section). The largest
boundary half-period change, 3.87 ps at ss_cold, is within 0.08 ps of its
limit, and the widest sg13_lv drain-source voltage, 1.48 V at ff_cold on the
receiver tail mirror, within 0.02 V of its limit.

Settled curve in the lane's load
--------------------------------

At ±200 ppm the loop sweeps every code, and the curve's deviation from a
line passes straight into the phase wander (finding C1). The curve that the
model uses is the settled one in the lane's load, read by the blocks bench
(``kerla.characterise.interpolator_phase``): the interpolator drives the
lane's CKD and CKE wires, latch_bank and clkdiv, the code goes through all
64 codes and over the wrap with four clock periods a code, and the last
period of each code is read. The bench prints the curve's peak-to-peak
deviation from uniform 125/64 ps steps (``pi_phase_inl_pp_ps``) beside its
largest step (``pi_phase_max_step_ps``). The project rows pi_settled_inl
and pi_settled_step hold them to 1.2 ps and 2.7 ps at every corner and in
the five mismatch samples at tt.

Three things bent the curve of commit 7e1084f, and each moved with the
corner. The interpolating pairs were one-finger devices carrying up to
2.15 mA against a knee current of 2.25 mA, so the pair carrying most of the
current gave less than its share, by an amount that grew from tt to the
slow corners. The receivers filtered the clocks with a pole near 8 GHz and
drove the pairs part way into switching, so the shape of the I and Q
signals, and with it the curve, followed the resistor, capacitor and HBT
corners. The pure-quadrant codes also sat 1 to 2 ps late, because the first
cell to reach a nearly empty pair counted for less than its width.

The pairs now switch fully and the summing node integrates. A switched pair
passes a square current whatever its current and corner, and a first-order
node whose time constant is comparable to the clock period turns the
weighted sum of the I and Q squares into near triangles, whose crossing
moves almost in proportion to the weights. In an ideal model of square
currents with 10 ps edges into a first-order node, worked out in a scratch
calculation, a change of 20 % in a time constant of 60 to 100 ps moves the
middle of a quadrant by 0.3 to 0.4 ps. The sizes and their reasons:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - Interpolating pairs
     - four one-finger npn13G2 a side
     - knee current 9 mA, four times the most a pair carries; the kit draws
       each device's area apart with 10 %, whatever its finger count, so
       separate devices halve the offset
   * - Summing capacitor
     - cap_cmim 9.3 µm square across the 250 ohm loads
     - time constant estimated near 80 ps
   * - Receiver
     - 0.8 mA tail, 200 ohm loads, 0.4 square of rppd per emitter, four
       one-finger devices a side, no filter capacitor
     - about 0.3 Vppd, estimated from its tail and loads, switches the
       pairs, while the collectors' small swing keeps the input devices out
       of saturation
   * - Receiver resistors
     - sixteen times the area of their first sizes
     - their mismatch moved the quadrant spans by up to 3 ps
   * - Bleeds
     - rhigh 1 µm by 6.2 µm on every emitter node, about 150 µA at tt
     - an empty pair keeps switching, and the two signs of a pair cancel
   * - Keep-alive
     - 50 µA on itail and qtail
     - an empty pair's common node stays defined
   * - Sign switches and dummies
     - 40 µm and 20 µm
     - less capacitance on the emitter nodes
   * - Cell switches and tail capacitor
     - 12 µm, and cap_cmim 5.8 µm square on every cell tail
     - the capacitor holds the tail while its current moves between the
       switches
   * - Receiver common resistor
     - rppd 4 µm by 5.4 µm
     - output common mode 0.42 V below vcc at tt, which lifts the emitter
       nodes and tails
   * - Output buffer
     - four one-finger devices a side, loads at four times their area
     - matching
   * - Wire loads
     - 15 fF on each receiver output, 10 fF on itail and qtail
     - about 100 µm to both interpolators and 70 µm along the cells, at
       0.15 fF/µm
   * - Cell widths
     - 3.2 to 12.4 µm
     - fitted to the four corners' curves together

The cell widths come from a linear program on the four corners' curves,
with each cell's step taken as proportional to its width and the
pure-quadrant codes held where they are. It chooses the widths that make the
worst corner's peak-to-peak deviation least. Its answer overshot at one
corner each time, so the committed widths lie halfway between its last two
solutions (attempts 13 to 15 below). The curve then reads 0.52, 1.20, 1.24
and 1.23 ps at tt, ss_hot, ss_cold and ff_cold, over the 1.2 ps row by
0.04 ps at ss_cold and 0.03 ps at ff_cold, with no step above 2.55 ps.
Cell 15 is the smallest, because the keep-alive's flip at each boundary
adds to its step, and cell 0 is among the largest, because the first cell
on a pair that carries only its bleed counts for somewhat less.

The interpolator draws 10.56 mA of vcc in the pi testbench at tt, against
9.38 mA for commit 7e1084f. The difference is the eight emitter-node bleeds
and the larger keep-alives, and the lane's budget line for the interpolator
is 10.6 mA.

The pi testbench's static curve, from its runs at the four corners on this
circuit, differs from the settled curve of attempt 15 at the
same corner by at most 0.28, 0.86, 0.70 and 0.18 ps at tt, ss_hot, ss_cold
and ff_cold, mean offset removed, against 0.61, 1.17, 0.96 and 0.53 ps for
the model's curve of commit 7e1084f. The row pi_model_curve, run against
the characterisation of commit baceaaf, reads 0.29, 0.86, 0.71 and 0.17 ps.
At the slow corners the static curve still sits up to 0.9 ps from the settled
one, whose last period of each code moves up to 1.06 ps from the period
before at ss_hot (pi_phase_settling_ps, blocks bench, commit baceaaf).

Design attempts
~~~~~~~~~~~~~~~

Every figure in the table comes from a scratch settled-curve deck, the deck
of ``kerla.characterise.interpolator_phase`` run alone with one ngspice
thread, on the schematic with the corner's models. The attempts are cumulative:
each keeps what the row before it had unless it says otherwise. The first row is
the circuit of commit 7e1084f, attempt 8 is the circuit of commit fdc9966,
attempt 11 that of commit 1ca352e, and the others were scratch variants of
the working tree between those commits. INL and largest step are in ps,
given for tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - INL peak to peak
     - Largest step
     - Quadrant spans, least to most
   * - 0, commit 7e1084f
     - 2.33, 3.78, 4.62, 2.41
     - 3.66, 4.46, 4.99, 2.90
     - 30.55 to 32.22
   * - 1, four-finger pairs, 100 µA mirrors on the emitter nodes in place of
       the keep-alive and the rhigh bleeds
     - 3.87, 4.31, 3.66, 4.65
     - 3.12, 3.89, 3.48, 2.95
     - 30.93 to 31.77
   * - 2, widths refitted to attempt 1
     - 2.91, 3.42, 3.36, 1.92
     - 4.82, 5.37, 5.31, 3.03
     - 30.93 to 31.77
   * - 3, 50 µA keep-alive back on itail and qtail, 40 µm sign switches
     - 2.46, 2.91, 3.09, 1.76
     - 3.56, 3.54, 3.72, 3.22
     - 30.99 to 31.55
   * - 4, widths refitted at tt
     - 0.65, 1.63, 1.33, 1.48
     - 2.46, 3.06, 3.04, 2.37
     - 31.00 to 31.54
   * - 5, wire loads, rhigh bleeds, output buffer and summing loads
       matched
     - 0.77, 1.76, 1.64, 1.11
     - 2.60, 2.93, 3.07, 2.29
     - 31.03 to 31.53
   * - 6, receiver at 1.6 mA into 250 ohm loads without filter capacitor,
       summing capacitor
     - 1.40, 2.29, 2.16, 0.51
     - 2.44, 2.80, 2.83, 2.32
     - 30.85 to 31.70
   * - 7, receiver back to 0.8 mA into 200 ohm loads, 0.4 square
       emitter resistors at four times their area, 6 µm cell switches,
       widths refitted
     - 0.63, 1.06, 1.14, 1.37
     - 2.29, 2.40, 2.64, 2.27
     - 30.97 to 31.54
   * - 8, widths refitted on the four corners (commit fdc9966)
     - 0.43, 1.28, 1.14, 0.84
     - 2.17, 2.28, 2.51, 2.11
     - 30.98 to 31.53
   * - 9, widths refitted again
     - 0.39, 1.22, 1.09, 0.90
     - 2.11, 2.21, 2.44, 2.13
     - 30.98 to 31.53
   * - 10, widths from the linear program
     - not run, 1.07, 0.96, 1.07
     - not run, 2.21, 2.44, 2.23
     - 30.98 to 31.53
   * - 11, one-finger devices in the pairs and receivers, receiver
       resistors at sixteen times their area (commit 1ca352e)
     - 0.35, 1.13, 1.01, 1.07
     - 2.09, 2.19, 2.30, 2.17
     - 31.00 to 31.59
   * - 12, 8 µm cell switches, receiver common resistor 5.4 µm long
     - 0.39, 1.22, 1.12, 1.05
     - 2.14, 2.24, 2.38, 2.18
     - 30.96 to 31.65
   * - 13, 12 µm cell switches with 50 fF on every cell tail, widths from
       the linear program
     - 0.57, 1.32, 1.29, 1.17
     - 2.29, 2.43, 2.56, 2.34
     - 30.84 to 31.49
   * - 14, widths from the linear program on attempt 13
     - 0.64, 1.09, 1.19, 1.34
     - 2.30, 2.40, 2.54, 2.39
     - 30.84 to 31.48
   * - 15, widths halfway between attempts 13 and 14 (the circuit in
       circuits/pi.spice)
     - 0.52, 1.20, 1.24, 1.23
     - 2.28, 2.42, 2.55, 2.32
     - 30.84 to 31.49

Single-corner trials beside them: bleeds of 250 and 500 µA in attempt 2
changed nothing at tt (2.78 and 2.77 ps against 2.91 ps). In attempt 6 at
ss_hot, with its widths refitted (1.20 ps), bleeds of 400 µA gave 1.18 ps
and 6 µm cell switches 0.95 ps. A summing capacitor twice as large in
attempt 8 gave 1.96 ps at ss_hot against 1.28 ps.

The pi testbench's lowest tail, always the tail of the edge interpolator's
cell 0 during the first boundary test, set the cell switches and the tail
capacitor. At ss_cold it read 0.227 V in attempt 11 (0.266 V at ss_hot),
0.255 V with 8 µm cell switches, 0.283 V with 12 µm, 0.290 V with 12 µm and
64 µm sign switches, 0.256 V in attempt 12, 0.288 V and 0.302 V with 25 fF
and 50 fF on every cell tail in attempt 12, and 0.319 V in attempt 13.
Half a further step of the linear program from attempt 15 read 0.53, 1.14,
1.17 and 1.25 ps at the four corners, no better at its worst corner, and was
not kept.

Mismatch
~~~~~~~~

The curve in the mismatch samples still misses the rows. The pure-quadrant
codes land where the receiver and the pairs put the crossings of I, Q and
their inverses, and no cell width moves them. In mismatch sample 2 at tt
the mismatch was switched off device group by device group (the kit's
mm_ok parameter) in scratch decks of attempts 5 and 7:

.. list-table::
   :header-rows: 1

   * - Mismatch left in
     - Attempt 5 INL
     - Attempt 7 INL
   * - every device
     - 8.35
     - 6.60
   * - receivers, resistors and HBTs
     - 9.66
     - not run
   * - receiver resistors
     - 6.45
     - 1.72
   * - receiver HBTs
     - 2.41
     - 2.01
   * - interpolating pairs
     - 2.92
     - 1.59
   * - output buffer, summing loads and summing capacitor
     - 0.76
     - not run
   * - sg13_lv devices of the interpolators
     - 0.74
     - not run

The latch bank and clkdiv kept their mismatch in every run. The receivers'
resistors and HBTs and the pairs set the spans, so attempt 11 draws the
receiver resistors at sixteen times their first area and splits every pair
and receiver device into one-finger devices. Sample 2 fell from 6.60 ps
(attempt 7) to 3.44 ps (attempt 11). The five samples of attempt 15, the
circuit in circuits/pi.spice:

.. list-table::
   :header-rows: 1

   * - Sample at tt
     - INL peak to peak
     - Largest step
     - Quadrant spans
   * - 1
     - 2.40
     - 2.26
     - 32.10, 31.25, 29.35, 32.30
   * - 2
     - 3.61
     - 2.45
     - 29.14, 31.05, 30.42, 34.38
   * - 3
     - 4.12
     - 2.39
     - 30.11, 33.82, 32.61, 28.45
   * - 4
     - 4.98
     - 2.59
     - 29.18, 36.06, 27.59, 32.17
   * - 5
     - 2.01
     - 2.35
     - 31.60, 30.17, 33.02, 30.21

Every step is under 2.7 ps, but no sample holds the INL row. The spans still
move by up to 4.8 ps, about half as far as in commit 7e1084f (22.0 to
39.6 ps). Holding 1.2 ps takes spans within about 0.3 ps of 31.25 ps, which
needs the receiver and pair offsets several times smaller again against the
slope at the pairs' bases: larger devices in parallel, a faster receiver,
or the offset taken out at the receiver outputs, none of which was tried.
Attempt 4 read 3.18 ps in sample 1 (spans 28.49 to 33.44 ps), and attempt
11 read 2.01, 3.44, 3.98, 4.50 and 1.85 ps in samples 1 to 5.

The blocks bench on commit baceaaf, the committed circuit, read the same settled curves as
the scratch decks of attempt 15: INL 0.521, 1.200, 1.236 and 1.230 ps at tt, ss_hot, ss_cold
and ff_cold, and 2.40, 3.61, 4.12, 4.98 and 2.01 ps in the five samples at tt. The same
invocation also started the five samples at ss_hot, because ``signoff sim`` with a list of
corners runs the samples at each of them. Their runs were stopped after the interpolator deck,
which read 4.86, 7.02, 7.57, 9.03 and 3.50 ps of INL with steps up to 3.02 ps, so mismatch
moves the spans further at the slow hot corner. No row holds the samples there.

Receiver trims
^^^^^^^^^^^^^^

This attempt is not in the circuit. The trims were in circuits/pi.spice
from commit 5827636 to commit e6b7364 and were taken out in commit
e7a07f5, for the reasons at the end of this section.

The four spans have three free parameters, and three trims take them
out. With d0 to d3 the spans of quadrants 0 to 3 less
31.25 ps, the I receiver's duty error is (d0 + d1)/2, the Q receiver's is
(d1 + d2)/2, and Q leads I by (d0 + d2)/2. A duty trim moves its receiver's
rising and falling crossings in opposite directions, and a delay trim moves
both crossings of one receiver the same way. Each receiver therefore gets
two trims, placed after every other device of the block so that a mismatch
sample draws the same values for the receivers and interpolators as it did
without them.

.. list-table::
   :header-rows: 1

   * - Trim
     - Circuit
     - Code
   * - Duty, I and Q (tdi0 to tdi4, tdq0 to tdq4)
     - sink of up to 15 units (2 µm at L = 10 µm each) under vdd
       cascodes on the receiver outputs
     - bits 0 to 3 the magnitude, bit 4 puts the sink on out_p, so
       codes 0 and 16 are the centre and draw no current
   * - Delay, I and Q (tli0 to tli4, tlq0 to tlq4)
     - binary cap_cmim of 1.14 µm to 4.56 µm on both bases, behind the
       250 ohm base resistors, over nMOS switches
     - binary, 0 at the centre; only one of the two receivers is
       delayed at a time

The delay trim sits at the bases, because the receiver restores the edge
that it slows, so the signal at the pairs keeps its shape. The same
capacitors on the receiver outputs would slow the pairs' drive and bend the
curve within each quadrant. Sign and magnitude keep the duty trim's current
at zero at the centre code, where the block draws what it drew before
(10.56 mA in the pi testbench, not rerun on the trims). At full scale a duty
trim sinks 15 units, nominally 37.5 µA, so with both duty codes at full
scale the block would exceed the 10.6 mA budget line by up to 0.04 mA.

Feasibility with ideal trims
   Ideal differential current sources across each receiver's outputs and
   ideal capacitors on one receiver's bases were set once from the
   untrimmed settled spans of the CI run of commit a951e08 and the
   sensitivities of sample 4 (static decks of the four pure-quadrant
   codes: 0.174 ps/µA on I, 0.186 ps/µA on Q, 0.22 ps/fF on the bases).
   Scratch settled-curve decks on the circuit of commit f71b4d8 at tt gave:

.. list-table::
   :header-rows: 1

   * - Sample at tt
     - INL untrimmed
     - INL trimmed
     - Largest step trimmed
     - Spans trimmed
     - Ideal trims (I duty, Q duty, delay)
   * - 1
     - 2.43
     - 0.80
     - 2.37
     - 31.36, 31.16, 31.19, 31.29
     - 2.50 µA, -5.08 µA, Q by 2.5 fF
   * - 2
     - 3.67
     - 0.81
     - 2.27
     - 31.22, 31.01, 31.36, 31.41
     - -6.64 µA, -2.72 µA, Q by 6.4 fF
   * - 3
     - 4.12
     - 0.79
     - 2.22
     - 31.03, 31.60, 31.56, 30.82
     - 4.05 µA, 10.59 µA, I by 0.6 fF
   * - 4
     - 4.99
     - 0.80
     - 2.24
     - 31.40, 31.42, 31.22, 30.96
     - 7.82 µA, 3.28 µA, Q by 13.1 fF
   * - 5
     - 2.04
     - 1.01
     - 2.32
     - 31.27, 31.26, 31.23, 31.24
     - -2.05 µA, 1.82 µA, I by 4.8 fF

Trims of the receivers alone therefore hold the 1.2 ps row in all five
samples with a single setting, without touching the pairs. What is left,
0.8 to 1.0 ps, is the curve within the quadrants. Sample 5 reads 1.01 ps
with all four spans within 0.02 ps of 31.25 ps, because the pairs' own
offsets bend the mixed codes.

Trim circuit in the block
   The circuit of commit 5827636 carried the trims as kit devices. At the centre code (every trim line low) scratch
   settled-curve decks of that circuit read the nominal corners below,
   against the blocks bench of the CI run of commit a951e08 on the
   untrimmed block.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL untrimmed
     - INL at the centre code
     - Largest step untrimmed
     - Largest step at the centre code
   * - tt
     - 0.520
     - 0.501
     - 2.323
     - 2.185
   * - ss_hot
     - 1.244
     - 1.223
     - 2.418
     - 2.426
   * - ss_cold
     - 1.230
     - 1.100
     - 2.561
     - 2.423
   * - ff_cold
     - 1.204
     - 1.203
     - 2.334
     - 2.414

The INL is no worse at any corner. The largest step grew by 0.08 ps at
ff_cold and by 0.01 ps at ss_hot, still within the 2.7 ps row, and its cause
(the open switches' junctions on the bases or the cascodes on the receiver
outputs) was not separated.

A first layout of the delay trim, 16 steps of about 2.5 fF at the centre
on both receivers, slowed the clocks at the bases so far that code 0 came
8.7 ps later and the INL at tt grew from 0.52 to 0.65 ps, because the
cell widths are fitted to the present edges. The centre code now puts no
capacitor on either base.

In sample 4 at tt (scratch settled-curve decks of the same circuit, with
the transient start, because the regular operating point failed), the
codes were found in rounds that stand for the bring-up search. Each round reads the four spans, takes the three errors
above and moves each code by its error over the step that the previous
round showed. The first round used the ideal trims' sensitivities.

.. list-table::
   :header-rows: 1

   * - Round
     - Codes (tdi, tdq, tli, tlq)
     - INL
     - Largest step
     - Spans
   * - untrimmed
     - 
     - 4.99
     - 2.62
     - 29.12, 36.10, 27.62, 32.16
   * - 1
     - 22, 18, 0, 16
     - 1.67
     - 2.34
     - 29.98, 32.24, 31.56, 31.22
   * - 2
     - 22, 21, 0, 19
     - 2.67
     - 2.45
     - 32.18, 29.94, 31.23, 31.65
   * - 3
     - 22, 19, 0, 17
     - 1.39
     - 2.35
     - 30.62, 31.57, 31.52, 31.29
   * - 3, second choice
     - 22, 20, 0, 18
     - 2.00
     - 2.40
     - 31.55, 30.59, 31.29, 31.56

Round 1 showed about 0.25 ps a duty unit and 0.15 ps a delay step at tt,
and round 2, moving the Q codes by three steps each, overshot: the Q duty
error went from 0.65 to -0.67 ps (0.44 ps a unit) and the Q delay error
from 0.48 to -0.46 ps (0.31 ps a step). A delay trim on a receiver also
moves its duty error, because the slower edge at the base turns the
receiver's offset into more time, so the steps depend on each other and
the search needs its rounds. Round 3 took each Q code a third and two
thirds of the way back. With the round-1 steps the ranges are about
±3.7 ps for the duty trims and 4.6 ps for each delay trim, against the
largest needs of the five samples, 2.0 ps of Q duty in sample 3 and 2.9 ps
of Q delay in sample 4. Samples 1, 2, 3 and 5 were not run on the trim
circuit, and neither were the corners other than tt with mismatch.

The best figure of the scratch rounds in sample 4 was 1.39 ps after
three rounds, against 0.80 ps for the ideal trims, and the two round-3
choices, with spans alike within 0.66 ps of 31.25 ps, read 1.39 and
2.00 ps, so the curve within the quadrants moves with the codes as well.

At bring-up the codes would come from the loop itself. While it tracks a
frequency offset, the code sweeps the curve at a steady rate of phase, so
the time it spends in each quadrant is proportional to that quadrant's
span. Counting clock cycles against the code's two top bits, the sign of
(n0 + n1) against (n2 + n3) steps the I duty code, (n1 + n2) against
(n3 + n0) the Q duty code, and (n0 + n2) against (n1 + n3) the delay
codes. kerla_logic was never given this count or a trim register.

The blocks bench of commits 0b9b618 to e6b7364 stood for that search
(kerla/pitrim.py in those commits). Each round held codes 0, 16, 32 and
48 in turn for 12 clock periods in one deck, took the three errors from
the four spans and moved each code by its error over a step measured by
the round before, for five rounds at most, and the settled curve then ran
at the round whose spans lay nearest a quarter period. The four corners
kept the centre code. In ``signoff sim signoff/kerla.toml blocks`` runs of
commit e6b7364:

.. list-table::
   :header-rows: 1

   * - Run
     - Codes (duty I, duty Q, delay)
     - INL
     - Phase offset (UI)
     - Wander (UI)
   * - tt
     - centre
     - 0.55
     - 0.065
     - 0.094
   * - sample 1
     - 3, -5, Q 8
     - 2.20
     - not run
     - not run
   * - sample 2
     - -4, -2, Q 7
     - 0.75
     - 0.068
     - 0.105
   * - sample 3
     - 2, 6, none
     - 0.85
     - 0.086
     - 0.102
   * - sample 4
     - 4, 2, Q 13
     - 0.93
     - 0.093
     - 0.101
   * - sample 5
     - -1, 1, I 4
     - 0.97
     - 0.046
     - 0.112

The corners read 1.18, 1.15 and 1.19 ps of INL at ss_hot, ss_cold and
ff_cold. Samples 2 to 5 met row 4 and the INL row, and sample 1 did not,
with its static spans within 0.39 ps of a quarter period. The circuit was
still taken out, because at its centre code the pi testbench (``signoff
sim signoff/kerla.toml pi`` on commit fb68fc3) lost CKD's edges at ss_cold
and at ss_hot read 2.0 V between two terminals of an sg13_lv device
against the 1.6 V row, most likely a duty-trim cascode whose source floats
when its sink is off, and 1.36 ps of model curve difference against
0.87 ps, and because the ramp start differed from the regular start by
0.36 ps at ss_cold and 0.21 to 1.50 ps in the samples (design failures
below). A trim that keeps every node defined at its centre code, a
search that reads the settled curve, and the count in kerla_logic are
what the next attempt needs.

Start from a supply ramp
------------------------

The blocks bench's settled curve starts from the operating point, and in
mismatch sample 1 at tt that operating point is found only by a transient
with every source held (finding B3). A transient start shows a state that
the deck can reach, not one that the circuit reaches at power-up, so the
bench also sweeps the codes from a supply ramp. ``pi_deck`` with a lead-in
raises vcc, vdd, the three bias currents, the data levels, the steering
lines at vdd and the bench clocks' common mode from 0 V together, with the
clocks switching from time zero, and the deck runs with ``uic`` and no
operating point. Code 0 is held through the lead-in, and the same sweep
follows. The bench runs it at ss_cold and in every mismatch sample and
prints the largest code-by-code difference from the regular start's curve
(``pi_ramp_start_difference_ps``). A shift common to every code is removed
first and printed on its own, because it moves the data and edge clocks
together and no row reads it. The rows pi_ramp_start and
pi_ramp_start_mismatch hold the difference to 0.1 ps.

Mismatch sample 1 from a 100 ns ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sample's settled-curve deck of the CI run of commit a951e08 was run by
hand from a 100 ns ramp of every source, followed by 200 ns at full supply
with the clocks running from time zero, and then the sweep (335 ns in all,
2242 CPU-s against the held start's 495 s). CKD starts to switch once vcc
passes about 1.2 V, 45 ns into the ramp, so the clocks run and no device
holds them. After the ramp, the vcc current, the bias lines and the HBT
temperatures go on rising with a time constant of 16 to 18 ns, and all are
steady from about 200 ns. Each row is the mean over 5 ns from the time given:

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - vcc current (mA)
     - ib0 (V)
     - nbias (V)
     - CKD phase at code 0 (ps)
   * - 100
     - 30.94
     - 0.791
     - 0.502
     - 58.130
   * - 120
     - 33.60
     - 0.806
     - 0.518
     - 57.890
   * - 140
     - 34.54
     - 0.811
     - 0.523
     - 57.823
   * - 160
     - 34.87
     - 0.813
     - 0.524
     - 57.803
   * - 200
     - 35.02
     - 0.814
     - 0.525
     - 57.796
   * - 295
     - 35.04
     - 0.814
     - 0.525
     - 57.795

The held start is not this steady state. Averaged over the last two periods
of code 0 (2.75 to 3.0 ns into the held deck, against 302.75 to 303.0 ns),
it draws 31.45 mA from vcc against 35.04 mA, its bias lines sit low (ib0
0.794 V against 0.814 V, ib1 0.767 V against 0.812 V, the interpolator's
nbias 0.506 V against 0.525 V), the receiver outputs sit 52 mV higher at
2.129 V, and the latch bank's level-shift HBTs run 1.5 to 2.6 K cooler.
Its sweep therefore starts while the circuit still warms up. Every sample
whose DC operating point converges draws 33.9 to 34.7 mA at tt (the held
start of sample 1 alone draws 30.8 mA), so the ramp start, not the held
one, is the sample's normal state.

The curve from the ramp is nevertheless the held start's within
0.053 ps (code 8) once the common shift of 0.30 ps is removed, with INL
2.418 ps against 2.429 ps and the largest step 2.293 ps against 2.290 ps.
The sample's figures on the held start therefore stand, and its INL is the
circuit's own (the mismatch section), not an artefact of the start.

Lead-in of the bench
~~~~~~~~~~~~~~~~~~~~

A 300 ns lead-in costs five to nine times the regular deck (259 to 424
CPU-s in the CI run of commit a951e08 where the DC operating point
converges), so the bench ramps the supplies over 5 ns and waits a shorter
time. What that time leaves of the warm-up tail bends the curve, because
the settled curve takes out the drift of code 0 as a straight line. The
ramp deck (``kerla.characterise.pi_ramp_start``) was run alone on the files
of each corner and sample of the CI run of commit a951e08, and once in the
blocks bench at ss_cold. The CPU ratio is to that run's regular deck (the
held start in sample 1):

.. list-table::
   :header-rows: 1

   * - Run
     - Clocks after the ramp (ns)
     - Difference (ps)
     - Common shift (ps)
     - CPU (s)
     - CPU ratio
   * - sample 1
     - 15
     - 0.49
     - 2.85
     - 380
     - 0.8
   * - ss_cold (blocks bench)
     - 30
     - 0.188
     - 0.64
     - 486
     - 1.4
   * - sample 1
     - 55
     - 0.017
     - -0.13
     - 599
     - 1.2
   * - sample 2
     - 55
     - 0.079
     - -0.03
     - 628
     - 1.8
   * - sample 3
     - 55
     - 0.070
     - 0.15
     - 626
     - 2.0
   * - sample 4
     - 55
     - 0.085
     - 0.17
     - 709
     - 2.3
   * - sample 5
     - 55
     - 0.060
     - 0.10
     - 702
     - 2.5
   * - ss_cold
     - 55
     - 0.037
     - 0.11
     - 736
     - 2.1

The bench waits 55 ns after the ramp. Shorter waits leave a bow (high at
both ends of the sweep), which is the warm-up tail. At 55 ns what is left
differs from sample to sample: in samples 3 and 4 the codes of the first
quadrant sit 0.04 to 0.08 ps early against the rest in the ramp start's curve, and the INL from the
ramp reads 4.216 and 5.123 ps against 4.121 and 4.988 ps from the DC
start, so that figure depends on the start by about 0.1 ps there. A wait
within 1.5 times the regular deck (about 35 ns) misses the row at ss_cold.

Design failures met
-------------------

Each entry gives what was seen in simulation, its cause and the fix that is
now in the circuit or testbench.

Cell tails below 0.3 V
   The first operating point put the cell tails at 0.27 V at tt. The sign
   switch carried the whole 2 mA at a large overdrive under a gate at vdd.
   The sign switches and cell switches were widened, and the current sources
   moved to a lower overdrive. The cell tails now sit near 0.36 V at ss_cold.

Mirror ratios off by up to 35 %
   Tails drawn with L = 0.5 µm and unequal finger widths carried 25 to 35 %
   more than their ratio, and the cell weights did not follow their widths.
   Every tail now has L = 1 µm and fingers near the reference's 2 µm.

CKD duty cycle off by 15 ps
   The clocks came from pulse sources, which hold one side of every pair on
   through the operating point. The self-heating left behind took many ns to
   decay and acted as an offset. The testbench clocks now start from their
   common mode.

Steps of 8 ps beside every quadrant boundary
   An empty pair's common node floated up, and it took about 0.8 ns to come
   back when the first cell arrived. A 25 µA keep-alive now flows through the
   selected sign switch, and the switches were made smaller to cut the node's
   capacitance. A sign flip moves only the keep-alive, which is worth about
   0.5 ps.

Half-period glitch of 8 ps at a sign flip
   The sign switches' gate overlap kicked the idle emitter nodes, and the
   pairs passed that charge to the output. Half-size dummy switches on the
   opposite gate now cancel it.

Steps of 5.7 ps at the ends of each quadrant
   Widths from sin/(sin + cos) assume sinusoidal I and Q, but the signals at
   the pairs are nearer triangles. The widths were fitted to the simulated
   curve at tt in two passes (step at each cell position over the median of
   the four quadrants).

Cell tails starved during a move
   With the Q switch on the line itself and the I switch behind a plain
   inverter, both switches were off for a few ps while a line fell, and the
   cell tail dropped to 0.11 V. The gate drivers now rise fast and fall
   slowly, so the switch turning on conducts before the other lets go.

Sign driver pushed above vdd
   A small inverter could not hold the 100 fF of sign switch and dummy
   gates, which pulled its output to 1.5 V through their overlap and lifted
   the idle emitter nodes to 1.72 V. Larger sign drivers replaced it.

Idle emitter nodes lifted to 1.67 V by a sign flip
   The inverted gate of a sign pair came from the true gate through a second
   driver, so the two gates moved about 90 ps apart. While the new switch
   turned on, its gate charge and the opposite dummy's went into the
   emitter and tail nodes of an empty pair, which only the 25 µA keep-alive
   and the 10 µA bleeds pull down again. The nodes reached 1.67 V, over the
   1.6 V device limit, on the drain to bulk of a sign switch at tt. Both
   gates now come from matched paths (an inverter on one side, an always-on
   transmission gate on the other, a weak cross-coupled pair between them,
   then equal drivers), and they cross within a few ps. The charge put in by
   one switch and dummy is taken out by the other two, and the widest
   terminal pair dropped to 1.31 V. The largest boundary half-period change
   fell from 3.74 ps to 2.2 ps as well.

Flat step after each quadrant boundary
   With matched sign gates the steps at every boundary were about 4 ps into
   the pure-quadrant code and about 0 ps out of it (-0.07 ps at 32 to 33, a
   reversal). The decode flips the sign of a pair as soon as its last cell
   leaves, so the keep-alive's move adds to the step of that last cell,
   and a pair that carries only tens of µA follows the 8 GHz clock weakly,
   so the first cell after the boundary counts for less than its current.
   Cell 15 was cut from 9.37 µm to 8 µm and cell 0 widened from 3.21 µm to
   5 µm.

Cell tails at 0.22 V during a move at ss_cold
   The Q gate of a cell came through one more inverter than the I gate. At
   ss_cold that stage outlasted the slow fall of the other gate, so both
   switches were nearly off for about 40 ps and the tail of cell 15 fell to
   0.22 V (0.27 V at ss_hot). The I gate now goes through an always-on
   transmission gate of about one inverter delay, so both gates start
   together and only their rise and fall rates set the overlap. The first
   boundary test alone then gave 0.34 V at ss_cold and 0.38 V at ss_hot.

Operating point fails in some steering states
   ngspice evaluates every OSDI MOS model at the all-zero starting guess, so
   on the first iteration every transistor is off. A driver output that
   feeds only gates then floats, and a switch's linearised current, gm times
   its gate voltage, drives emitter and tail nodes that see nothing but
   zero-bias channel conductance far away from any real level. On the next
   iteration the HBT self-heating equation gets a non-finite power
   ("temperature limiting function received NaN"), and gmin stepping, source
   stepping and the transient operating point often fail after it. Which
   states fail changes with the mismatch seed and the corner, and a
   ``gmin=1e-10`` option helped some states and broke others (three of the
   five tt samples failed with it). The NaN shows with four devices alone:
   an HBT emitter, a 64 µm switch with its gate at vdd and a 2 µm mirror.
   It goes away with self-heating turned off, with a resistor in place of
   the mirror or with 1 MΩ from the tail node to ground, and with
   self-heating turned off every state of the whole block converged.
   Circuit changes tried were a resistive keep-alive and 1 MΩ
   pull-downs on every driver output and tail node. They helped but still
   left some state and corner cases failing, so they were not kept. The
   testbench instead gives ngspice a starting guess for every switch gate at
   its logic level (``.nodeset`` lines from ``kerla.pibench.gate_nodesets``).
   With it and default options, every bench run since has converged (tt,
   its five samples, ss_hot, ss_cold and ff_cold), and so did the lane's
   interpolator deck at code 0 at tt and in two tt samples. Any other deck
   that includes this block needs the same starting guess. The NaN notice
   still appears and does no harm once the run converges.

Clock receiver bases on a stiff source
   The whole lane's operating point at ss_cold failed in every ngspice
   method but the transient start (lane bench, ss_cold, last sign-off
   run). In hand-run decks of the lane's front end and this block at
   ss_cold, with the limiter and bias block mended, dynamic gmin stepping
   still failed, and it converged when self-heating was turned off in the
   two receiver transistors alone, but not in the pairs or the output
   buffer. The receiver bases sat straight on the clock pins, which the
   lane drives from 50 ohm, so nothing but that limited a base junction's
   current while the gmin steps pulled the emitter or collector low, and
   the current and device temperature ran away together. Each base now
   takes its clock through 250 ohm of rppd, a pole with the base
   capacitance far above the 8 GHz clock, and the same deck then converged
   by dynamic gmin stepping. CKD at code 0 now comes 0.8 ps later at tt
   (ckd_phase0_ps 34.66 against 33.84, pi testbench), and the largest step
   grew by about 0.01 ps at every corner.

Pairs near the knee, receiver pole and late boundaries (C1)
   The settled curves of commit 7e1084f in the lane's load had an INL of
   2.3 to 4.6 ps peak to peak over the four corners (attempt 0 of the
   settled curve section). The pairs ran at the knee current, the receivers
   drove them part way into switching through a pole near 8 GHz, and the
   cell widths were fitted at tt alone. The pairs now have four one-finger
   devices a side and switch fully into an integrating summing node, and
   the widths are fitted on the four corners together.

First cell of quadrant 0 off by 2 ps
   With bleeds on the emitter nodes and no keep-alive (attempt 2), code 1
   sat 2 ps early while the first cell of the other three quadrants was on
   time. An empty pair's common node carried no current through its sign
   switch, so its voltage depended on what had happened before, and only
   quadrant 0 began without a sign flip just ahead of it. A 50 µA
   keep-alive on itail and qtail holds the node again. At 100 µA its flip
   made the boundary step 3.9 to 4.6 ps, which cell 15 could not take up.

Operating point lost in mismatch sample 2
   Attempt 4, with mirrors as the emitter-node bleeds, lost the operating
   point of the settled-curve deck in mismatch sample 2 at tt under all
   four option sets, with the HBT self-heating limiter handed NaN. Two
   later variants with part of the mismatch switched off failed the same
   way. The bleeds are resistors again, and the deck now ends its option
   sets with the 10 Gohm shunt that the latch offset deck already uses,
   with which both variants converged. In the committed circuit's runs,
   sample 1 needed the third set and every other run the first.

Receiver in saturation
   A receiver of 1.6 mA into 250 ohm loads (attempt 6) pulled its
   collectors 0.4 V below their common mode while the bench clock lifted
   its bases 0.125 V above theirs, about 0.6 V forward on the base-collector
   junction. Mismatch sample 2 then read an INL of 11.9 ps with spans of
   22.5 to 41.9 ps. The receiver is back to 0.8 mA into 200 ohm loads, with
   less emitter degeneration, so that it still switches the pairs.

Quadrant spans moved by the receivers in mismatch
   In mismatch sample 2 at tt the spans of attempt 5 ran from 24.6 to
   35.2 ps, and switching the mismatch off group by group showed the
   receivers' resistors and HBTs and the pairs as the causes (mismatch
   table of the settled curve section). The receiver resistors are drawn
   at sixteen times their first area, and every pair and receiver device
   is split into one-finger devices, because the kit draws each device's
   area apart with 10 % whatever its finger count. Sample 2 came down from
   8.35 ps to 3.44 ps, and reads 3.61 ps in the committed circuit, still
   over the 1.2 ps row.
   Receiver trims set at bring-up were tried next and taken out again
   (receiver trims, in the mismatch section).

Trim steps half their estimate
   The first trim circuit had 0.63 µA duty units and a least delay step of
   two minimum capacitors in series. In sample 4 at tt its codes, set from
   the ideal trims' sensitivities, took the INL only from 4.99 ps to
   2.97 ps (spans 29.73, 34.10, 29.15, 32.01 ps). The sinks at L = 10 µm
   carry less than their ratio to the reference, and the small capacitors
   lose part of their value to the switch junctions in series, so both
   steps came out near half their estimate and the ranges fell short. The
   duty units and the delay capacitors were made twice as large, and the
   delay trim got a fifth bit.

Ramp start apart from the regular start with the trims in
   In the first blocks runs with the trim search (commit 0b9b618, tt and its
   five samples, and ss_cold at the centre code), the ramp start's curve
   differed from the regular start's by 0.35 ps at ss_cold and by 0.83 to
   1.30 ps in samples 2, 4 and 5, against 0.04 to 0.09 ps in the hand runs
   of the untrimmed block, and moved by 1.5 to 3.0 ps as a whole. An open
   delay-trim switch leaves its capacitor plate floating, which a supply
   ramp can lift with the bases, so about 100 kohm of rhigh was put on
   every plate to hold it at vss. That did not close the gap: the blocks runs of commit
   e6b7364 read 0.36 ps at ss_cold and 0.86 to 1.50 ps in samples 2 to 5,
   with the curve moved by 2.0 to 3.5 ps as a whole, while the regular start
   gives the INL figures of the trimmed curve. The cause was not found
   before the trims were taken out (receiver trims, in the mismatch
   section).

INL at tt up by 0.13 ps from the delay trim
   The first delay trim put 16 steps on both receivers' bases at its
   centre code. Code 0 came 8.7 ps later, and the slower edges bent the
   curve within each quadrant, to which the cell widths are fitted (INL
   0.65 ps against 0.52 ps at tt). Each receiver was then given its own
   delay trim, zero at the centre code.

Cell tails below 0.3 V after the rework
   The pi testbench put the tail of the edge interpolator's cell 0 at
   0.227 V at ss_cold and 0.266 V at ss_hot in commit 1ca352e, during its
   move in the first boundary test. That cell carries about 150 µA now,
   against 62 µA before, and its switches had been cut to 6 µm. Wider
   switches and a lifted receiver common mode brought it only to 0.29 V.
   The cell switches are 12 µm again, and a 50 fF capacitor on every cell
   tail holds the node while the current moves between the switches.

Mismatch sample 1 reaches its operating point only by a held transient
   In mismatch sample 1 at tt every DC option set fails on the settled-curve
   deck, and the deck starts from a 50 ns transient with every source held
   (finding B3). That start is 3.6 mA short of the steady vcc current at
   the end of code 0, with its bias lines up to 45 mV low (the section on the
   start from a supply ramp), so it is not a state that the circuit holds.
   Why the DC iteration fails in this sample was not found. A ramp of every
   source from 0 V with the clocks running reaches the steady state, and
   its curve equals the held start's within 0.053 ps, common shift removed.
   The blocks bench now repeats the sweep from a ramp at ss_cold and in
   every mismatch sample (rows pi_ramp_start and pi_ramp_start_mismatch).

Testbench
---------

The testbench first steps the data code across each quadrant boundary and
back (15 to 17 and back, and likewise at 31, 47 and 63) while the clocks run.
The events are two clock periods apart, and in every code step the first line
is late by the full 100 ps skew, so a move and a sign change can come 150 ps
apart. The edge interpolator follows at the code plus 16. The testbench then
holds each of the 64 codes for four periods and measures the last rising edge
of CKD and of CKE against the I clock at the pins. The deck starts every
switch gate at its logic level with ``.nodeset`` lines (see the operating
point entry above). The transient step is limited to 5 ps. Against a 2 ps
limit at tt this moved every printed phase figure by at most 0.11 ps (largest
step 3.847 ps against 3.882 ps, hand runs of the sign-off deck of commit
c8164d8) and took 436 s of CPU. The 2 ps run took 650 s with reltol 1e-3,
which printed the same figures as the project's 1e-4 because the step limit,
not the tolerance, sets the step. A 10 ps limit moved the figures by up to
0.31 ps.

The project's clkdiv hangs on CKD, as in the lane, so that the boundary
tests also show whether the first divide-by-two skips. It has its own vcc
source, so vcc_ma stays the interpolator's, and a 50 µA bias current on an
estimated 45 fF bias line. Its ck4, ck2 and ck1 outputs carry an estimated
40 fF a side. The latch bank is not in the testbench, so CKD also carries
15 fF a side for the latch bank's clock buffer (its half of the earlier
30 fF estimate for both clock inputs), and CKE keeps 30 fF. The lane's
150 µm clock wire (22 fF and 15 ohm a side) is not in the testbench. A small-signal
AC run at tt, by a deck that is not committed, put the CKD input of either
block near 15 fF a side at 8 GHz. The dividers start from their balanced
operating point, because an ``.ic`` on them made every operating-point method
fail. The first ck4 edge came at 0.26 ns at tt and 0.27 ns at ss_cold, ahead
of the first count at 0.625 ns.

Every rising CKD edge must toggle ck4 exactly once. For each boundary test,
from the start of its baseline to one period before the next preset, the
post-processing counts the rising CKD edges and the ck4 edges, both with
50 mV of hysteresis on the differential voltage. The ck4 count window is
shifted by the divider's delay (modulo the period) and reaches half a period
beyond the first and last counted CKD edge, so each of its ends falls midway
between two expected ck4 edges. The difference of the two counts is printed
as ck4_skips for each test and in total, and any missing or extra edge makes
``python3 -m kerla.pibench`` exit non-zero. The device stress figures of this
testbench cover the interpolator alone (``kerla.stress --dut-only``), because
clkdiv has its own bench and rows.

The table gives the figures that moved when the divider was added, from
``signoff sim`` runs of the pi testbench on the schematic at tt and ss_cold,
with the 30 fF loads on CKD (before) and with clkdiv (after). Each pair ran
side by side on the same shared machine. The other figures moved by no more than
0.002 in their printed units. The CPU time grew by 24 % at tt and 42 % at ss_cold,
and every pi run of a sign-off, mismatch samples included, pays it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - max_step_ps
     - 3.872
     - 3.87
     - 4.852
     - 4.847
   * - boundary_step_ps
     - 2.273
     - 2.322
     - 3.018
     - 2.992
   * - inl_ps
     - 1.197
     - 1.182
     - 1.8
     - 1.764
   * - ckd_phase0_ps
     - 34.79
     - 33.11
     - 39.31
     - 37.39
   * - curve_difference_ps
     - 0.5833
     - 0.6033
     - 0.842
     - 0.8809
   * - ck4_skips
     - not measured
     - 0
     - not measured
     - 0
   * - cpu_s
     - 509
     - 631.2
     - 517.9
     - 733.5

CKD's code-0 phase came 1.7 ps (tt) and 1.9 ps (ss_cold) earlier, so clkdiv
loads CKD less in large signal than the 15 fF that it replaced.

``python3 -m kerla.pibench`` reads the waveforms that the deck writes and
prints the figures below. The deck itself is generated by
``python3 -m kerla.pibench deck``, and a test keeps the two in step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - max_step_ps, max_step_e_ps
     - largest step between adjacent codes, 63 to 0 included
   * - reversals, reversals_e
     - code steps whose phase goes backward
   * - codes_per_period, codes_per_period_e
     - 64 when the codes span one 125 ps period exactly once
   * - inl_ps, inl_e_ps
     - half the spread of the phase about a line of slope 125 ps / 64
   * - boundary_step_ps
     - largest change of a CKD half-period, of its own kind, from before the
       boundary steps began
   * - ckd_phase0_ps
     - delay of CKD's rising edge after the I clock's at code 0
   * - vcc_ma, ibias_v
     - mean vcc current and ibias pin voltage
   * - ck4_skips_16, ck4_skips_32, ck4_skips_48, ck4_skips_0
     - missing or extra ck4 edges in the test across the boundary below that
       code (15 to 16, 31 to 32, 47 to 48, 63 to 0)
   * - ck4_skips
     - their sum, at most 0
