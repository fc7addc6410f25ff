# Kerla

Kerla is a 16 Gb/s NRZ clock-and-data-recovery receiver slice in IHP SG13G2. It takes the
signal of an optical module's TIA from the module trace at its pads and delivers sixteen
2 Gb/s CMOS streams, which a 1:8 stage and the logic turn into a 256-bit word every 8 ns. The
front end is npn13G2 CML at 2.5 V and the logic sg13_lv CMOS at 1.2 V. A post-processed
Alexander phase detector, which votes on rising data edges only and holds its votes on patterns
whose pattern-dependent jitter exceeds 0.25 UI, steers a 64-code phase interpolator fed by
quadrature 8 GHz clocks. Sampling is half rate.

```
 bench source -- channel --+ pads                                                 CMOS 1.2 V
 400 mVppd      7 dB @8GHz |
 20 ps edges               rx_term -> ctle -> limamp --+--> latch_bank --> demux4 x4 --> cml2cmos x17
                                                        |   D0 E0 D1 E1     1:4 each      16 x 2 Gb/s + ck1g
 I/Q 8 GHz --> pi (clock receivers,          CKD, CKE   |   retimed to CKD                    |
               data and edge interpolators) -----------+--> clkdiv (4, 2 and 1 GHz)           v
                    ^                                                              deser8 (kit flip-flops)
                    |  steering lines and signs                                          |
                    +------------------- kerla_logic (rtl/) <------------------------------+
```

The whole data path from the pads to the sixteen CMOS streams is transistors from the kit,
one hand-written SPICE subcircuit a block in `circuits/`, instantiated with estimated wire
loads by `circuits/lane.spice`. deser8 is a netlist of kit standard cells (`circuits/deser8.v`,
with its SPICE view generated from it), and the logic is SystemVerilog in `rtl/`. The blocks
bench closes the logic's loop through the model of its own corner on Verilator under cocotb
(`kerla/rtlloop.py`), and the lane bench drives the transistor lane with the steering lines that
the logic held at lock on its corner's model. `kerla/loop.py` is the Python reference of that
loop, used by the tests. The design of each block and the failures met on the way are in
`doc/design_notes/`, the review of the plan in `doc/design_review.rst`, and the figures in
`doc/datasheet.rst`.

## Results

Every figure below comes from the schematic netlists with estimated wire loads (nothing is
drawn yet) or from the model built from them at the same corner. Each names the bench that
printed it and the run; run a bench with `make bench BENCH=name CORNER=corner`.
"Sign-off 0899328" is the sign-off run of that commit on a clean clone with an empty HOME.
"CI run of commit 235c325" is .ci/run on a clean clone of that commit with an empty HOME; it
ended in SIGNOFF FAIL because mismatch sample 4 lost the latch offset deck's operating point,
which commit 27a5a21 mends, and its other figures stand. The
model rows come from kerla_logic on Verilator, its loop closed through the model of each corner.

| Row (limit) | Figure | Bench, corner, run |
|---|---|---|
| Channel loss at 8 GHz (at least 7.0 dB) | 7.08 dB | channel, tt, channel model |
| Pad capacitance (at least 200 fF) | 201.6 to 239.2 fF | termination, all four corners, sign-off 0899328 |
| Interpolator largest step (at most 5 ps) | 2.36 to 3.28 ps; 2.60 ps worst of 5 samples | pi, all four corners and 5 samples at tt, runs of commit a0115bb |
| Interpolator reversals (0), codes a period (64) | 0, 64 | pi, all four corners and 5 samples at tt, runs of commit a0115bb |
| DR1 ck4 skips across the quadrant boundaries with clkdiv on CKD (project row, 0) | 0 | pi, all four corners and 5 samples at tt, runs of commit a0115bb |
| L3 model curve against the static curve (project row, at most 0.5 ps) | 0.29, 0.86, 0.71, 0.17 ps at tt, ss_hot, ss_cold, ff_cold, unmet at the slow corners | pi against the characterisation of commit baceaaf, runs of commit a0115bb |
| DR3 setup and hold slack at the first demux latch (project rows, at least 25 ps) | 37.5 to 49 ps, 61.5 to 73.5 ps | timing, all four corners, one run a corner of commit e49445d |
| DR3 shortest pulse on the sixteen demux4 outputs (project row, at least 450 ps) | 498.6 to 499.8 ps | timing, all four corners, one run a corner of commit e49445d |
| DR4 device limits of every CML block (project rows) | met | each block's bench, all four corners; pi runs of commit a0115bb, the others sign-off 0899328 |
| L5 sg13_lv drain-source voltage (project rows, at most 1.5 V) | met in every block; highest 1.498 V (latch_bank), 1.483 V (pi), 1.475 V (clkdiv), 1.455 V (demux4), all at ff_cold | each block's bench, all four corners; pi runs of commit a0115bb, clkdiv and demux4 one run a corner of commit e49445d, the others sign-off 0899328 |
| Phase offset (at most 0.1 UI) | 0.064, 0.074, 0.069 and 0.065 UI at tt, ss_hot, ss_cold and ff_cold; 0.082 to 0.138 UI in 5 mismatch samples at tt (not held there) | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| Phase wander over 10^6 bits (at most 0.125 UI) | 0.093, 0.122, 0.111 and 0.103 UI at tt, ss_hot, ss_cold and ff_cold; 0.122 to 0.211 UI in 5 mismatch samples at tt (not held there) | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| Timing margin (at least 0.1 UI, slow corners) | 0.602 UI at ss_hot, 0.616 UI at ss_cold; 0.534 to 0.620 UI in 5 mismatch samples at tt | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| Lock time from any code (at most 8 us) | 1.28 us at tt, ss_cold and ff_cold, 2.30 us at ss_hot; 1.28 to 1.79 us in 5 mismatch samples at tt | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| C1 settled interpolator curve in the lane's load, INL (project rows, at most 1.2 ps peak to peak) | 0.52, 1.20, 1.24 and 1.23 ps at tt, ss_hot, ss_cold and ff_cold; 2.01 to 4.98 ps in 5 mismatch samples at tt; unmet at ss_cold, ff_cold and in the samples | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| C1 settled interpolator curve, largest step (project rows, at most 2.7 ps) | 2.28, 2.42, 2.55 and 2.32 ps; 2.26 to 2.59 ps in 5 mismatch samples at tt | blocks, model, runs of commit baceaaf at the four corners and in 5 samples at tt |
| PRBS7 through the whole transistor lane (0 errors over at least 254 bits) | 0 errors over 266 bits at every corner | lane, all four corners, runs of commits fc4f5af, 3ae9258 and 8e91d38 |
| Eye at the samplers inside latch_bank (at least 0.5 UI and 120 mV at ss_hot and ss_cold) | 0.932 UI, 417 mV at ss_hot; 0.945 UI, 457 mV at ss_cold; 0.947 UI, 428 mV at tt; 0.960 UI, 431 mV at ff_cold | lane, all four corners, runs of commits fc4f5af, 3ae9258 and 8e91d38 |
| Model against transistors on eye width (at most 20 %) | 0.64, 1.10, 1.50 and 0.81 % at tt, ss_hot, ss_cold, ff_cold | lane, all four corners, runs of commits fc4f5af, 3ae9258 and 8e91d38 |
| Mean differential pad voltage, DR6 (project row, at most 2 %) | 0.010 to 0.016 % | lane, all four corners, runs of commits fc4f5af, 3ae9258 and 8e91d38 |
| Energy (at most 12 pJ/bit) | 9.70 pJ/bit at tt, 8.55 to 10.87 at the other corners | lane, all four corners, runs of commits fc4f5af, 3ae9258 and 8e91d38 |
| 1:8 stage bit errors (0 over at least 256 bits) | 0 over 256 at every corner; at ss_hot the first rank clocks one stream 0.7 ps after its transition (open item) | deser, all four corners, CI run of commit 235c325 |
| Logic bench | 61 of 61 cases pass | logic, tt model, CI run of commit f784f5d |
| Logic checks | no Yosys warning, no latch, 0 unknown outputs after reset | `make rtl-check` (tests/test_rtl.py) |

The lane runs of those commits took 703, 484, 587 and 785 s of CPU in their transients at tt,
ss_hot, ss_cold and ff_cold, the tt figure with two failed operating-point tries, beside
other runs on the eight cores.

## Supply budget

The lane bench measures each block's supply current in the whole lane. At tt (lane run of
commit 3ae9258, schematic), against the plan's line for each block:

| Supply | Measured (mA) | Budget (mA) |
|---|---|---|
| rx_term | 0.21 | 0.2 |
| ctle | 2.78 | 3.5 |
| limamp | 4.09 | 4.5 |
| pi | 10.48 | 10.6 |
| latch_bank | 17.36 | 18 |
| clkdiv | 6.77 | 5.0 |
| demux4 | 16.40 | 16 |
| cml2cmos | 2.08 | 2.55 |
| bias | 0.60 | 0.8 |
| vdd (CMOS) | 2.71 | 5 |

The interpolator's line grew from 10 to 10.6 mA for the reworked interpolator, whose bleeds of
about 150 uA on its eight emitter nodes and 50 uA keep-alives keep every pair switching; it
draws 10.48 mA in the lane, 1.2 mA more than before. clkdiv is 1.77 mA and demux4 0.40 mA over
their lines, because both clock followers of clkdiv drive the gates of all four
demultiplexers and need their sink current to pull those nets down. The rest of the lane is
under its lines, so the vcc total of 60.8 mA stays under the plan's 61.2 mA, and the energy
at tt is 9.70 pJ/bit against the 12 pJ/bit limit.

The CI run of commit f784f5d (.ci/run on a clean clone with an empty HOME, 1862 s on eight
cores) printed every blocks, pi and lane figure above to the same digits, with 67 of 76 sign-off
items passed and the other nine on the open list.

Figures not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

![Channel loss](doc/channel_loss.png)

![Eye at the samplers inside latch_bank, lane bench, tt](doc/eye_tt.png)

![Training of kerla_logic on the model, lane bench, tt](doc/training_tt.png)

The eye and training plots are written by the lane bench (`kerla/lane.py`) in its run folder
at tt (these from the lane run of commit 3ae9258); `make plots` runs it and copies them here. The
training trace is kerla_logic's data code through its frequency check and lock on the model.

## CPU time

Every run prints its CPU time as `cpu_s`, and `make cpu-table RUN=build/signoff/kerla` prints
them for a whole sign-off run folder. A deck bench counts ngspice's analysis time, and a command
bench its whole process with its ngspice and Verilator runs. The table below is from the CI run
of commit 852dc99 (seconds, one thread a run, 1463 s of wall time on eight cores). That run
planted only the logic fault, whose two one-case runs print no `cpu_s`, so the two circuit
faults, which every sign-off now plants, are not in it.

| Bench | tt | ss_hot | ss_cold | ff_cold | tt_sample_1 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | Total |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| bias | 0 | 0 | 0 | 0 |  |  |  |  |  | 1 |
| blocks | 352 | 375 | 450 | 437 | 355 | 344 | 318 | 313 | 312 | 3258 |
| channel | 0 |  |  |  |  |  |  |  |  | 0 |
| clkdiv | 71 | 92 | 72 | 92 |  |  |  |  |  | 327 |
| cml2cmos | 2 | 2 | 2 | 2 |  |  |  |  |  | 7 |
| ctle | 2 | 2 | 2 | 2 |  |  |  |  |  | 7 |
| demux4 | 17 | 27 | 16 | 19 |  |  |  |  |  | 79 |
| deser | 173 | 165 | 177 | 194 |  |  |  |  |  | 709 |
| lane | 594 | 463 | 557 | 674 |  |  |  |  |  | 2288 |
| latch_bank | 57 | 48 | 90 | 69 |  |  |  |  |  | 264 |
| limamp | 1 | 1 | 1 | 0 |  |  |  |  |  | 3 |
| logic | 308 |  |  |  |  |  |  |  |  | 308 |
| pi | 218 | 200 | 272 | 277 | 239 | 225 | 218 | 221 | 215 | 2085 |
| termination | 0 | 0 | 0 | 0 |  |  |  |  |  | 0 |
| timing | 121 | 76 | 77 | 74 |  |  |  |  |  | 348 |
| Total | 1915 | 1452 | 1715 | 1840 | 594 | 569 | 536 | 534 | 527 | 9683 |

## Running it

On a fresh machine with the tools below, this sets up a Python environment in `build/venv`
and runs the main job, the whole transistor lane at the typical corner:

    make lane

This runs the tests and then the whole sign-off, and prints the open items:

    make test

`.ci/run` installs what is missing (apt packages and the Python packages in
`requirements.txt`) and runs `make test`. `make signoff` starts half again as many runs as the
machine has cores (`JOBS`), each of one thread. Other targets: `make blocks` (block runs, model
and loop at one corner), `make bench BENCH=pi CORNER=ss_hot`, `make skew-check` (the samplers'
skew at tt and the phase offset from it, which the model's circuit fault must fail), `make
cpu-table` (the CPU table above from a run folder), `make channel` (refit the
channel), `make plots` (redraw the eye and training plots at tt), `make crossed` (the block
benches at the crossed corners outside sign-off, doc/design_notes/corners.rst), `make
rtl-check` (Yosys and Icarus checks of the logic and its reset testbench), `make pi-vectors`
(the interpolator vectors from the RTL decode), `make deser8` (deser8's SPICE view from its
Verilog), `make deser-sweep` (the deser bench at ss_hot up to 2.2 Gb/s) and `make replay`
(the lane's recorded streams through deser8 and word_1to2 in Icarus).

The logic bench, `python3 -m kerla.logicbench`, runs its cocotb cases on Verilator through the
typical corner's model (`KERLA_SIMULATOR=icarus` selects Icarus), and its reset test in Icarus.

The lane bench does not characterise the blocks again. It reads `characterisation/CORNER.json`,
which `make characterisation` writes from blocks runs at the four corners, and it fails when the
stamp in that file differs from its own cells and scripts. After any change to a cell of the
lane, run `make characterisation` and commit the four files. Every blocks run at a corner
compares the committed file with the one it builds, and the project row `characterisation_equal`
fails when they differ in a figure or when the file is missing or stale.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every simulation |
| `signoff` | the project's sign-off (`signoff help`) |
| Python 3 with numpy, scipy, matplotlib, pytest, cocotb | model, loop, measurements, tests, RTL benches |
| Verilator 5.046 and a C compiler (`cc`) | the logic bench and the RTL loop of the blocks and lane benches |
| Icarus Verilog 13, Yosys with read_slang | the reset test, RTL checks (`make rtl-check`) |

`signoff` is the sign-off command that this project needs. `signoff run signoff/kerla.toml`
runs every bench at every corner of the specification and judges each figure against its row.
Only SIGNOFF PASS, its last line, is signed off. While rows stand on `signoff/pending` the
run ends in SIGNOFF OPEN.
