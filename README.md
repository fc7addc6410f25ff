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

The whole data path from the pads to the sixteen CMOS streams is transistors from the kit. You
will find one hand-written SPICE subcircuit a block in `circuits/`, instantiated with estimated
wire loads by `circuits/lane.spice`. The latch bank is drawn: `make layout` builds its GDS from
the kit's device PCells with `layout/latch_bank.py`, its own configuration
(`signoff/latch_bank.toml`) judges its DRC, LVS and bench, and every bench that holds it
simulates its extracted netlist. deser8 is a netlist of kit standard cells
(`circuits/deser8.v`, with its SPICE view generated from it), and the logic is SystemVerilog in
`rtl/`. The blocks bench closes the logic's loop through the model of its own corner on
Verilator under cocotb (`kerla/rtlloop.py`), and the lane bench drives the transistor lane with
the steering lines that the logic held at lock on its corner's model. `kerla/loop.py` is the
Python reference of that loop, used by the tests. The datasheet (`doc/datasheet.rst`) tells you
how to use the slice and gives its figures at every corner. The design of each block and the
failures met on the way are in `doc/design_notes/`, and the review findings with the test that
covers each in `doc/design_review.rst`.

## Results

The table gives every row of the specification and every project row at each corner where it
is judged, from the last whole sign-off run, the CI run of commit ae83ebc. In that run the
benches that hold the latch bank (lane, blocks, latch_bank, timing) simulated its extracted
netlist, and every other block was a schematic netlist with estimated wire loads. The rows
marked (model) come from kerla_logic on Verilator with its loop closed through the model of
that corner. A row whose
status is open stands on `signoff/pending` with its best figure and the reason. To run one
bench yourself, use `make bench BENCH=name CORNER=corner`.

<!-- results: written by python3 -m kerla.results from a whole sign-off run; do not edit -->
From the CI run of commit ae83ebc.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | 5 samples at tt | Status |
|---|---|---|---|---|---|---|---|
| Channel insertion loss at 8 GHz, between 50 ohm ports, pads excluded | at least 7 dB | 7.078 |  |  |  |  | met |
| Pad, ESD and termination capacitance at each receiver pad | at least 200 fF | 220.7 | 239.2 | 235.9 | 201.6 |  | met |
| Eye width at the latch inputs, PRBS7, symmetric edges (transistors) | at least 0.5 UI |  | 0.9318 | 0.944 |  |  | met |
| Eye height at the latch inputs, differential peak to peak (transistors) | at least 120 mV |  | 425 | 456.5 |  |  | met |
| Largest phase step between adjacent interpolator codes, over all 64 (transistors) | at most 5 ps | 2.364 | 3.186 | 3.28 | 2.442 |  | met |
| Interpolator codes whose phase steps backward, over all 64 (transistors) | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Interpolator codes that span one 125 ps clock period (transistors) | at least 64, at most 64 | 64 | 64 | 64 | 64 |  | met |
| Largest step of the settled interpolator curve under mismatch, five fixed-seed samples (transistors) | at most 5 ps |  |  |  |  | 2.295 to 2.63 | met |
| Codes whose settled interpolator phase steps backward under mismatch, five fixed-seed samples (transistors) | at most 0 |  |  |  |  | 0 | met |
| Distance of the locked phase's mean from eye centre, 0.1 UI asymmetry, +-200 ppm (model) | at most 0.1 UI | 0.06486 | 0.06328 | 0.05609 | 0.05451 |  | met |
| Peak-to-peak wander of the locked phase over 10^6 bits, 0.1 UI asymmetry, +-200 ppm (model) | at most 0.125 UI | 0.09291 | 0.1132 | 0.1119 | 0.1028 |  | met |
| Distance of the locked phase's mean from eye centre under latch and interpolator mismatch, five fixed-seed samples (model) | at most 0.1 UI |  |  |  |  | 0.04567 to 0.08968 | met |
| Peak-to-peak wander of the locked phase over 10^6 bits under latch and interpolator mismatch, five fixed-seed samples (model) | at most 0.125 UI |  |  |  |  | 0.1201 to 0.2081 | open |
| Bits over which the wander is taken (model) | at least 1e+06 bit | 1e+06 | 1e+06 | 1e+06 | 1e+06 |  | met |
| Bathtub opening at an estimated 1e-12 less phase wander, 0.015 UI rms RJ, +-200 ppm (model) | at least 0.1 UI |  | 0.5978 | 0.6069 |  |  | met |
| Timing margin with latch and interpolator mismatch, five fixed-seed samples (model) | at least 0.1 UI |  |  |  |  | 0.5248 to 0.6083 | met |
| Stretch: timing margin of 0.2 UI (model) | at least 0.2 UI |  | 0.5978 | 0.6069 |  |  | stretch met |
| Phase lock time after the frequency check, worst over all 64 start codes (model) | at most 8 us | 1.28 | 1.28 | 1.28 | 1.28 |  | met |
| Stretch: phase lock within 2 us (model) | at most 2 us | 1.28 | 1.28 | 1.28 | 1.28 |  | stretch met |
| Energy from pad to the 2 Gb/s CMOS outputs, clock buffers included (transistors) | at most 12 pJ/bit | 9.759 |  |  |  |  | met |
| Bit errors of PRBS7 through pads, channel and the transistor lane, typical corner | at most 0 | 0 |  |  |  |  | met |
| Bit errors of PRBS7 through pads, channel and the transistor lane, every corner | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Bits compared with those sent in each lane run | at least 254 bit | 266 | 266 | 266 | 266 |  | met |
| Model against transistors on eye width at the latch inputs | at most 20 % | 1.585 | 1.723 | 1.285 | 0.9786 |  | met |
| Bit errors through the shift-and-load 1:8 stage from 2 Gb/s to 250 MHz (transistors) | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Bits compared in each run of the 1:8 stage | at least 256 bit | 256 | 256 | 256 | 256 |  | met |
| Failed cases of the logic's self-checking bench | at most 0 | 0 |  |  |  |  | met |
| Cases run by the logic's self-checking bench | at least 6 | 63 |  |  |  |  | met |
| Losses of lock through 72 consecutive identical digits | at most 0 | 0 |  |  |  |  | met |
| Signal-detect time-out flagged on an input with no edges (1 = flagged) | at least 1 | 1 |  |  |  |  | met |
| Failure flagged in the case where calibration can't succeed (1 = flagged) | at least 1 | 1 |  |  |  |  | met |
| Outputs that are unknown after reset, in Icarus | at most 0 | 0 |  |  |  |  | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 ns | -1.347 |  |  |  |  | open |
| Worst hold slack at the slow corner, 5% derate | at least 0 ns | 0.2893 |  |  |  |  | met |
| Worst setup slack at the fast corner, 5% derate | at least 0 ns | 1.526 |  |  |  |  | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.0493 |  |  |  |  | met |
| On-chip variation derate applied early and late | at least 5 % | 5 |  |  |  |  | met |
| Violations left by the detailed router | at most 0 | 0 |  |  |  |  | met |
| Worst npn13G2 collector-emitter voltage in ctle | at most 1.6 V | 1.384 | 1.355 | 1.307 | 1.425 |  | met |
| Lowest tail node voltage in ctle | at least 0.3 V | 1.032 | 0.9572 | 0.8619 | 1.108 |  | met |
| Worst npn13G2 collector-emitter voltage in limamp | at most 1.6 V | 1.343 | 1.28 | 1.24 | 1.411 |  | met |
| Lowest tail node voltage in limamp | at least 0.3 V | 0.6779 | 0.6551 | 0.4099 | 0.7063 |  | met |
| Worst npn13G2 collector-emitter voltage in pi | at most 1.6 V | 1.239 | 1.198 | 1.289 | 1.289 |  | met |
| Worst voltage between two terminals of an sg13_lv device in pi | at most 1.6 V | 1.404 | 1.317 | 1.232 | 1.492 |  | met |
| Worst drain-source voltage of an sg13_lv device in pi | at most 1.5 V | 1.403 | 1.317 | 1.232 | 1.483 |  | met |
| Lowest tail node voltage in pi | at least 0.3 V | 0.4408 | 0.3527 | 0.316 | 0.5281 |  | met |
| Worst npn13G2 collector-emitter voltage in latch_bank | at most 1.6 V | 1.233 | 1.213 | 1.336 | 1.26 |  | met |
| Worst voltage between two terminals of an sg13_lv device in latch_bank | at most 1.6 V | 1.478 | 1.427 | 1.268 | 1.562 |  | met |
| Worst drain-source voltage of an sg13_lv device in latch_bank | at most 1.5 V | 1.395 | 1.286 | 1.183 | 1.497 |  | met |
| Lowest tail node voltage in latch_bank | at least 0.3 V | 0.5976 | 0.482 | 0.3288 | 0.7087 |  | met |
| Worst npn13G2 collector-emitter voltage in clkdiv | at most 1.6 V | 1.329 | 1.312 | 1.458 | 1.346 |  | met |
| Worst voltage between two terminals of an sg13_lv device in clkdiv | at most 1.6 V | 1.498 | 1.413 | 1.325 | 1.567 |  | met |
| Worst drain-source voltage of an sg13_lv device in clkdiv | at most 1.5 V | 1.388 | 1.291 | 1.173 | 1.475 |  | met |
| Lowest tail node voltage in clkdiv | at least 0.3 V | 0.6699 | 0.5753 | 0.4223 | 0.742 |  | met |
| Worst npn13G2 collector-emitter voltage in demux4 | at most 1.6 V | 1.121 | 1.091 | 1.221 | 1.161 |  | met |
| Worst voltage between two terminals of an sg13_lv device in demux4 | at most 1.6 V | 1.476 | 1.42 | 1.266 | 1.552 |  | met |
| Worst drain-source voltage of an sg13_lv device in demux4 | at most 1.5 V | 1.368 | 1.275 | 1.259 | 1.455 |  | met |
| Lowest tail node voltage in demux4 | at least 0.3 V | 0.5082 | 0.3842 | 0.3187 | 0.6398 |  | met |
| Worst npn13G2 collector-emitter voltage in cml2cmos | at most 1.6 V | 0.9539 | 0.8967 | 1.014 | 1.016 |  | met |
| Worst voltage between two terminals of an sg13_lv device in cml2cmos | at most 1.6 V | 1.233 | 1.173 | 1.194 | 1.294 |  | met |
| Worst drain-source voltage of an sg13_lv device in cml2cmos | at most 1.5 V | 1.233 | 1.173 | 1.194 | 1.294 |  | met |
| Lowest tail node voltage in cml2cmos | at least 0.3 V | 0.9364 | 0.9241 | 0.941 | 0.9495 |  | met |
| Worst voltage between two terminals of an sg13_lv device in bias | at most 1.6 V | 1.068 | 1.113 | 1.109 | 1.277 |  | met |
| Worst drain-source voltage of an sg13_lv device in bias | at most 1.5 V | 1.068 | 0.8579 | 0.8742 | 1.277 |  | met |
| Wrong bits on the four retimed latch bank outputs, known pattern | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Missing or extra edges of ck4, ck2 and ck1 | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Wrong bits on the four demux4 outputs, known pattern | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Wrong bits at the CMOS output, 2 Gb/s PRBS7 at three input common modes | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Worst bias output error over a 0.6 to 1.3 V pin voltage | at most 5 % | 0.3021 | 1.235 | 0.5522 | 0.6374 |  | met |
| Largest change of a CKD half-period while the code crosses a quadrant boundary, 100 ps line skew | at most 3.95 ps | 2.78 | 3.164 | 3.869 | 2.775 |  | met |
| Missing or extra ck4 edges of clkdiv on CKD while the code crosses the four quadrant boundaries, 100 ps line skew | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Largest difference at one code between the model's interpolator curve and the static curve, mean offset removed | at most 0.5 ps | 0.2969 | 0.8664 | 0.6653 | 0.1811 |  | open |
| Peak-to-peak deviation of the settled interpolator curve from uniform steps, lane's load | at most 1.2 ps | 0.5205 | 1.244 | 1.228 | 1.204 |  | open |
| Peak-to-peak deviation of the settled interpolator curve from uniform steps under mismatch, five fixed-seed samples | at most 1.2 ps |  |  |  |  | 2.035 to 4.996 | open |
| Largest step of the settled interpolator curve, lane's load | at most 2.7 ps | 2.323 | 2.418 | 2.559 | 2.334 |  | met |
| Largest step of the settled interpolator curve under mismatch, five fixed-seed samples | at most 2.7 ps |  |  |  |  | 2.295 to 2.63 | met |
| Largest code-by-code difference of the settled interpolator curve started from a supply ramp against the regular start, common shift removed | at most 0.1 ps |  |  | 0.06333 |  |  | met |
| Largest code-by-code difference of the settled interpolator curve started from a supply ramp against the regular start under mismatch, five fixed-seed samples | at most 0.1 ps |  |  |  |  | 0.02023 to 0.08616 | met |
| Committed characterisation of the corner that is stale, missing or differs from the blocks run's | at most 0 | 0 | 0 | 0 | 0 |  | met |
| Worst setup slack of the sixteen streams at deser8's first rank, less the kit Liberty's setup | at least 25 ps | 168.2 | 111.1 | 101.9 | 196.1 |  | met |
| Worst hold slack of the sixteen streams at deser8's first rank, less the kit Liberty's hold | at least 25 ps | 151.3 | 128.4 | 127.2 | 166.3 |  | met |
| Difference between the deser bench's ck1g-to-data delay at deser8's pins and the lane's, which it sets | at most 10 ps | 0.5 | 0.9 | 0.4 | 1.2 |  | met |
| Worst setup slack of the four streams at the first demux latch | at least 25 ps | 34.5 | 39.5 | 39 | 28 |  | met |
| Worst hold slack of the four streams at the first demux latch | at least 25 ps | 74 | 68.5 | 69 | 80 |  | met |
| Shortest pulse on the sixteen demultiplexer outputs, whose bits last 500 ps | at least 450 ps | 499.1 | 499 | 498.9 | 499.9 |  | met |
| Mean differential pad voltage over the compared bits, as a share of the 400 mV swing | at most 2 % | 0.01452 | 0.01715 | 0.0129 | 0.01081 |  | met |
| Largest phase step between adjacent interpolator codes at tt, the interpolator fault's row (transistors) | at most 5 ps | 2.364 |  |  |  |  | met |
| Distance of the locked phase's mean from eye centre, both samplers measured again at tt (model) | at most 0.1 UI | 0.06451 |  |  |  |  | met |
<!-- end of results -->

`python3 -m kerla.results build/signoff/kerla --run "..."` rewrites this table, the supply table
and the datasheet's tables of bench figures from the folder that a whole sign-off run leaves.

## Supply budget

The lane bench measures the current of each supply group in the whole lane at tt, against the
plan's line for each block.

<!-- supplies: written by python3 -m kerla.results from a whole sign-off run; do not edit -->
From the CI run of commit ae83ebc.

| Supply | Measured (mA) | Budget (mA) |
|---|---|---|
| term | 0.207 | 0.20 |
| ctle | 2.780 | 3.50 |
| limamp | 4.092 | 4.50 |
| pi | 10.475 | 10.60 |
| latch_bank | 17.329 | 18.00 |
| clkdiv | 6.774 | 5.00 |
| demux4 | 16.402 | 16.00 |
| cml2cmos | 2.319 | 2.55 |
| bias | 0.601 | 0.80 |
| vdd | 3.078 | 5.00 |
<!-- end of supplies -->

clkdiv and demux4 run over their lines, because both clock followers of clkdiv drive the
gates of all four demultiplexers and need their sink current to pull those nets down, and
rx_term's bias draws a few microamperes over its 0.2 mA. The vcc total of the lane (61.0 mA in
the CI run of commit f9a69b6) stays under the plan's 61.2 mA.

## Plots

![Channel loss](doc/channel_loss.png)

![Eye at the samplers inside latch_bank, lane bench, tt](doc/eye_tt.png)

![Training of kerla_logic on the model, logic bench, tt](doc/training_tt.png)

The lane bench writes the eye plot in its run folder at tt, and the logic bench draws the
training plot from its case restart_then_track_+200ppm (`plot_training` in
`kerla/logicbench.py`). Both here come from the CI run of commit ae83ebc. The training plot
shows the sampling phase against the eye centre, unwrapped, from reset through signal detect,
the frequency check, the first lock, a restart's walk and lock, and tracking, with the
sequencer's states shaded. `make plots` runs both benches and copies the plots here.

![kerla_logic placed and routed by the kit's OpenROAD flow, flow bench](doc/logic_layout.png)

The flow bench places and routes kerla_logic with the kit's stock OpenROAD flow and judges its
slack at the slow and fast Liberty corners with a 5 % derate (the rows flow_*). The picture is
the flow's own, from the same CI run, and `make flow` copies it here. The slow corner's setup
slack is open; the logic's design note (Place and route) gives the attempts.

## CPU time

Every run prints its CPU time as `cpu_s`, counted in one thread. A deck bench counts the user and
system time of its ngspice process, which the deck's last line reads from /proc
(`kerla/cputime.py`), and a command bench its whole process with its ngspice and Verilator runs.
Up to the CI run of commit 7b7fc63 a deck bench printed ngspice's analysis time, which is elapsed
time and grows with the runs that share the machine, so deck benches of earlier tables read
high. The rows whose bench is named after a fault are that fault's reruns in a copy of the project.
`make cpu-table RUN=build/signoff/kerla` prints the same table for any sign-off run folder.
Rows that begin with latch_bank.toml come from the latch bank's own configuration.
The whole .ci/run of commit ae83ebc on a clean clone with an empty HOME took 57 minutes
(3,438 s) on an eight-core machine, tests included, with eight sign-off runs at once. The flow
bench started 31 minutes in and took 2,999 CPU-s on four threads.

<!-- cpu: written by python3 -m kerla.results from a whole sign-off run; do not edit -->
From the CI run of commit ae83ebc.

| Bench | tt | ss_hot | ss_cold | ff_cold | tt_sample_1 | tt_sample_2 | tt_sample_3 | tt_sample_4 | tt_sample_5 | Total |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| bias | 1 | 0 | 0 | 1 |  |  |  |  |  | 2 |
| blocks | 729 | 694 | 1684 | 794 | 1384 | 1305 | 1216 | 1278 | 1282 | 10367 |
| channel | 0 |  |  |  |  |  |  |  |  | 0 |
| clkdiv | 86 | 128 | 90 | 140 |  |  |  |  |  | 444 |
| cml2cmos | 16 | 16 | 17 | 18 |  |  |  |  |  | 67 |
| ctle | 17 | 19 | 17 | 16 |  |  |  |  |  | 70 |
| demux4 | 26 | 32 | 26 | 24 |  |  |  |  |  | 107 |
| deser | 186 | 295 | 181 | 224 |  |  |  |  |  | 887 |
| flow | 2999 |  |  |  |  |  |  |  |  | 2999 |
| lane | 563 | 677 | 758 | 882 |  |  |  |  |  | 2880 |
| latch_bank | 108 | 73 | 82 | 78 |  |  |  |  |  | 341 |
| limamp | 3 | 3 | 3 | 3 |  |  |  |  |  | 12 |
| logic | 738 |  |  |  |  |  |  |  |  | 738 |
| pi | 287 | 263 | 325 | 357 |  |  |  |  |  | 1232 |
| skew | 378 |  |  |  |  |  |  |  |  | 378 |
| termination | 0 | 0 | 0 | 0 |  |  |  |  |  | 1 |
| timing | 180 | 183 | 198 | 212 |  |  |  |  |  | 773 |
| pi_cell_width: pi | 270 |  |  |  |  |  |  |  |  | 270 |
| retimers_on_edge_clock: skew | 331 |  |  |  |  |  |  |  |  | 331 |
| latch_bank.toml: latch_bank | 121 | 78 | 94 | 87 |  |  |  |  |  | 379 |
| Total | 7040 | 2460 | 3476 | 2835 | 1384 | 1305 | 1216 | 1278 | 1282 | 22276 |
<!-- end of cpu -->

## Running it

On a fresh machine with the tools below, you set up a Python environment in `build/venv`, draw
and extract the latch bank, and run the main job, the whole transistor lane at the typical
corner, with

    make lane

To run the tests and the whole sign-off, which ends by printing the open items, use

    make test

`.ci/run` installs what is missing (apt packages and the Python packages in
`requirements.txt`) and runs `make test`, which runs the tests beside the sign-off and prints
their log (build/pytest.log) at the end. `make signoff` builds the latch bank's layout, runs its
own configuration beside the lane's on two more runs, and starts as many runs as the machine has
cores (`JOBS`), each of one thread except the flow's four, so that each run has a core and its
wall time stays near its CPU time under the sign-off's time-outs.

| Target | What it does |
|---|---|
| `make bench BENCH=pi CORNER=ss_hot` | one bench at one corner |
| `make layout` | the latch bank's GDS in build/layout from `layout/latch_bank.py` |
| `make layout-plot` | the layout plot `doc/latch_bank_layout.png` from that GDS |
| `make blocks` | the block runs, model and loop at one corner (`CORNER`) |
| `make characterisation` | the blocks bench at the four corners, written to `characterisation/` |
| `make channel` | refit the channel model |
| `make plots` | redraw the eye plot at tt |
| `make crossed` | the block benches at the crossed corners, outside sign-off (doc/design_notes/corners.rst) |
| `make rtl-check` | Yosys and Icarus checks of the logic and its reset testbench |
| `make flow` | kerla_logic through the kit's OpenROAD flow (`flow/`), with its slack at the slow and fast corners and the router's violations |
| `make pi-vectors` | the interpolator vectors from the RTL decode |
| `make deser8` | deser8's SPICE view from its Verilog |
| `make deser-sweep` | the deser bench at ss_hot up to 2.2 Gb/s |
| `make replay` | the lane's recorded streams through deser8 and word_1to2 in Icarus |
| `make skew-check` | the samplers' skew at tt measured again and the phase offset of the loop on it, which the project row skew_phase_offset holds and the model's circuit fault must fail |
| `make cpu-table RUN=build/signoff/kerla` | the CPU time of every run in a sign-off run folder |

The logic bench, `python3 -m kerla.logicbench`, runs its cocotb cases on Verilator through the
typical corner's model (`KERLA_SIMULATOR=icarus` selects Icarus), and its reset test in Icarus.

The lane bench does not characterise the blocks again. It reads `characterisation/CORNER.json`,
which `make characterisation` writes from blocks runs at the four corners, and it fails when the
stamp in that file differs from its own cells and scripts. After you change a cell of the lane,
run `make characterisation` and commit the four files. Every blocks run at a corner compares the
committed file with the one it builds, and the project row `characterisation_equal` fails when
they differ in a figure or when the file is missing or stale.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | every simulation |
| `signoff` | the project's sign-off (`signoff help`) |
| KLayout 0.30 with its Python module | the latch bank's layout and its plot, from the kit's PCells |
| Python 3 with numpy, scipy, matplotlib, pytest, cocotb | model, loop, measurements, tests, RTL benches |
| Verilator 5.046 and a C compiler (`cc`) | the logic bench and the RTL loop of the blocks and lane benches |
| Icarus Verilog 13, Yosys with read_slang | the reset test, RTL checks (`make rtl-check`) |
| OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD and Yosys | the flow bench, which places and routes kerla_logic |

`signoff` is the sign-off command that this project needs. `signoff run signoff/kerla.toml`
runs every bench at every corner of the specification, judges each figure against its row and
plants each fault of the configuration in a copy of the project. `signoff run
signoff/latch_bank.toml` judges the drawn latch bank (DRC, LVS, its bench on the extracted
netlist and the layout fault), and `make signoff` runs both after `make layout`. Only SIGNOFF PASS, its last
line, is signed off. While rows stand on `signoff/pending` the run ends in SIGNOFF OPEN.
