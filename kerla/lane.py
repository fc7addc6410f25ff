# Block runs' model figures, and the transistor lane

import argparse
import dataclasses
import sys

import numpy as np

from kerla import bitmap, characterise, cputime, measure, model, pibench, prbs, rtlloop, streams
from kerla.deck import (BIT_RATE, BLOCK_OPTION_SETS, CLOCK_PERIOD, LANE_OPTION_SETS, STEER_DATA, STEER_EDGE, STREAM_PERIOD,
                        SWING_V, UI, Bench, bench_clock_levels, clock_lines, data_source, diff, figure, say,
                        source_points, static_steering)

RJ_RMS_UI = rtlloop.RJ_RMS_UI
ASYM_UI = 0.1
PPM = 200
MODEL_BITS = 1_000_000
MODEL_SEED = rtlloop.LOOP_SEED

# Lane run
LEAD_IN_UI = 66
SENT_BITS = 266
PIPELINE_MARGIN = 2e-9
ALIGN_BITS = 96
LANE_STEP = 4e-12
STEER_AT = 100e-12

SUPPLIES = ["term", "ctle", "limamp", "pi", "latch", "clkdiv", "demux", "c2c", "bias"]
BLOCK_NAMES = {"term": "term", "ctle": "ctle", "limamp": "limamp", "pi": "pi", "latch": "latch_bank",
               "clkdiv": "clkdiv", "demux": "demux4", "c2c": "cml2cmos", "bias": "bias"}
# The interpolator's bleeds and keep-alives of finding C1 took it from 9.4 to 10.6 mA at tt.
BUDGET_MA = {"term": 0.2, "ctle": 3.5, "limamp": 4.5, "pi": 10.6, "latch": 18.0, "clkdiv": 5.0,
             "demux": 16.0, "c2c": 17 * 0.15, "bias": 0.8, "vdd": 5.0}

# (d) model figures from the RTL loop

RUNS = [(ppm, asym, detector) for detector in ("post", "plain") for ppm in (PPM, -PPM) for asym in (ASYM_UI, -ASYM_UI)]


def rtl_loop_figures(bench, blocks, detectors=("post", "plain"), lock=True):
    """kerla_logic closed through this corner's model: Kerla's detector and the plain one, each at
    +-200 ppm with 0.1 UI asymmetry of either sign, with a frequency check, lock from every
    forced start code and 10^6 bits of tracking a run. A mismatch sample runs Kerla's detector
    alone, because no row reads the plain loop there. lock=False skips the forced starts, which
    shortens every run and so changes its jitter draws."""
    runs = [run for run in RUNS if run[2] in detectors and (run[2] == "post" or not bench.seed)]
    starts = tuple(range(64)) if lock else ()
    say(f"model: RTL loop on {rtlloop.SIMULATOR}, {len(runs)} runs of a frequency check, {len(starts)} forced starts "
        f"and {MODEL_BITS:.0e} bits")
    build_dir = rtlloop.build(bench.dir / "rtl" / "build")
    results, cpu = rtlloop.loop_runs(blocks, runs, bench.dir / "rtl", bits=MODEL_BITS, seed=MODEL_SEED,
                                     start_codes=starts, jobs=1, say=say, build_dir=build_dir)
    say(f"model: RTL loop runs took {cpu:.0f} CPU s")
    found = {detector: [] for _, _, detector in runs}
    for (ppm, asym, detector), result in zip(runs, results):
        figures = rtlloop.figures_of(result)
        if not starts:
            figures["lock_time_us"] = float("nan")
        say(f"{detector} loop {ppm:+d} ppm, asymmetry {asym:+.2f} UI: offset {figures['phase_offset_ui']:.4f} UI, "
            f"wander {figures['wander_pp_ui']:.4f} UI, lock {figures['lock_time_us']:.3f} us")
        found[detector].append(figures)

    # a closed statistical eye leaves no centre to measure the offset from; max() would skip it
    worst = {}
    for detector, runs in found.items():
        values = np.array([[run["phase_offset_ui"], run["wander_pp_ui"], run["lock_time_us"]] for run in runs])
        if not np.isfinite(values[:, :2 + bool(starts)]).all():
            raise RuntimeError(f"a {detector} loop run has no finite offset, wander or lock time")
        worst[detector] = dict(offset=float(np.max(np.abs(values[:, 0]))), wander=float(np.max(values[:, 1])),
                               lock=float(np.max(values[:, 2])), bits=min(run["wander_bits"] for run in runs))
    return worst


def model_figures(bench, blocks):
    worst = rtl_loop_figures(bench, blocks)
    post = worst["post"]
    figure("phase_offset_ui", post["offset"])
    figure("wander_pp_ui", post["wander"])
    figure("wander_bits", post["bits"])
    figure("margin_ui", model.margin(blocks, post["wander"], RJ_RMS_UI))
    figure("lock_time_us", post["lock"])

    # the plain Alexander loop is printed for the datasheet and judged by no row
    if "plain" in worst:
        plain = worst["plain"]
        figure("plain_phase_offset_ui", plain["offset"])
        figure("plain_wander_pp_ui", plain["wander"])
        figure("plain_margin_ui", model.margin(blocks, plain["wander"], RJ_RMS_UI))

    eye = model.eye(blocks, 0.0)
    figure("model_eye_width_ui", eye["width_ui"])
    figure("model_eye_height_mv", eye["height_mv"])
    return eye


def run_blocks(bench):
    blocks, delays = characterise.characterise(bench)
    characterise.write(bench, blocks, delays)
    eye = model_figures(bench, blocks)
    return blocks, eye, delays


def run_skew(bench):
    """Kerla's loop offset at the bench's corner with both samplers' instants measured again and
    every other block figure from the committed characterisation, which is read even when stale."""
    blocks, delays = characterise.committed(bench, stamped=False)
    if "latch_levels" not in delays:
        raise RuntimeError("the committed characterisation holds no latch levels; run make characterisation")
    pins = dict(data=blocks.offset_mv * 1e-3, edge=blocks.edge_offset_mv * 1e-3)
    data, edge = characterise.sampler_skew(bench, delays["latch_levels"], pins)
    figure("latch_delay_ps", data * 1e12)
    figure("edge_skew_ps", (edge - data) * 1e12)
    blocks = skewed_blocks(blocks, delays["latch"], data, edge)
    post = rtl_loop_figures(bench, blocks, detectors=("post",), lock=False)["post"]
    figure("phase_offset_ui", post["offset"])


def skewed_blocks(blocks, committed_delay, data, edge):
    """Blocks with the data samplers' instant moved from committed_delay to data, and the edge
    samplers' skew from it, all in seconds."""
    return dataclasses.replace(blocks, pi_phase_ps=blocks.pi_phase_ps + (data - committed_delay) * 1e12,
                               edge_skew_ps=(edge - data) * 1e12)


def lane_blocks(bench):
    """The committed characterisation of the lane's corner, and the model eye it gives."""
    blocks, delays = characterise.committed(bench)
    return blocks, model.eye(blocks, 0.0), delays


# Whole lane

# With the dummy shifter on latch_bank's CKE amplifier the ss_cold lane lost its operating point
# under gmin alone after about ten minutes of stepping, and reached it with the shunt set by
# source stepping (lane run of commit 2cabb4d), so that corner tries the shunt set first.
# With the interpolator reworked for a linear curve, the ff_cold lane lost its operating point
# under every set with KLU, which the deck had used there for its transient's speed, and reached
# it with the shunt set by source stepping without KLU, where gmin alone failed. The whole deck
# then took 865 s of CPU with the sparse solver (hand-run lane deck of commit a0115bb), against
# 1635 s with KLU on the earlier interpolator, so ff_cold tries the shunt set first too, and no
# corner uses KLU.
# At tt the lane lost its operating point under gmin alone after about eleven minutes, and reached
# it with the shunt set (lane run at reltol 1e-3 of commit e68f3e6), so tt tries the shunt set
# first as well, which leaves its deck as it was.
SHUNT_FIRST_CORNERS = {"tt", "ss_cold", "ff_cold"}

# The lane at tt lost its operating point under both sets on the reworked interpolator, the HBT
# self-heating limiter handed NaN, and reached it with a 10 Gohm shunt on every node, the set
# that the block decks fall back on last (lane runs of commit a0115bb), so every corner tries
# that set last.
LANE_LAST_SET = BLOCK_OPTION_SETS[-1] + " method=gear"


# The lane transient runs at ngspice's default reltol of 1e-3 instead of the sign-off's 1e-4. At
# ss_cold this took its CPU from 1228 to 869 s, and at ss_cold, tt and ff_cold it moved every
# figure by less than 0.6 % of its value and changed no bit (the lane's design note, CPU of the
# lane transient).
LANE_TOLERANCE = "reltol=1e-3"


def lane_option_sets(corner):
    sets = LANE_OPTION_SETS[::-1] if corner in SHUNT_FIRST_CORNERS else LANE_OPTION_SETS
    return [f"{entry} {LANE_TOLERANCE}" for entry in sets + [LANE_LAST_SET]]


def lane_deck(bench, data_code, edge_code, bits, stop):
    high, low = bench_clock_levels(bench.vcc)
    points, rest = source_points(bits, LEAD_IN_UI * UI)
    ports = ("pad_p pad_n cki_p cki_n ckq_p ckq_n " + " ".join(STEER_DATA + STEER_EDGE) + " iref "
             + " ".join(f"s{k}" for k in range(16)) + " ck1g "
             + " ".join(f"vcc_{name}" for name in SUPPLIES) + " vdd 0 lane")
    lines = ["* one source a supply group"]
    lines += [f"v{name} vcc_{name} 0 {{vcc}}" for name in SUPPLIES]
    lines += ["vvdd vdd 0 {vdd}", "* reference current, standing for a bandgap", "iiref vcc_bias iref 100u",
              "* bench clocks", clock_lines("cki", "cki_p", "cki_n", 0.0, high, low),
              clock_lines("ckq", "ckq_p", "ckq_n", CLOCK_PERIOD / 4, high, low),
              f"* steering, data code {data_code} and edge code {edge_code}", static_steering(data_code, edge_code),
              "* PRBS7 source, resting at its mean through the operating point and the lead-in",
              data_source("src", "tx_p", "tx_n", points), "xch tx_p tx_n pad_p pad_n channel",
              "xlane " + ports,
              "* interpolator switch gates start low, as their lines do"]
    lines += pibench.gate_nodesets("xlane.xpi", [0] * 18, [0] * 18)
    # load the pins with deser8's inputs
    # Each stream drives two first-rank D pins (1.5 fF each). ck1g drives two sg13g2_inv_4 and one
    # sg13g2_buf_8 (31 fF in the typical Liberty) and about 20 um of wire to them inside deser8.
    lines += ["* deser8 inputs: two D pins a stream, three clock cells and their wire on ck1g"]
    lines += [f"xcs{k} s{k} 0 cparasitic c=4f" for k in range(16)] + ["xcck1g ck1g 0 cparasitic c=34f"]
    saves = (["v(xlane.xlatch.sampler_p)", "v(xlane.xlatch.sampler_n)", "v(xlane.dl_p)", "v(xlane.dl_n)",
              "v(pad_p)", "v(pad_n)", "v(ck1g)"]
             + [f"v(s{k})" for k in range(16)] + [f"i(v{name})" for name in SUPPLIES] + ["i(vvdd)"])
    return "\n".join(lines), saves, rest


def compare_bits(sent, data, edge, data_times, settled):
    """Align the recovered data with the sent bits on a stretch sampled after settled, then
    compare every recovered bit that falls on a sent bit, and check the edges between them."""
    safe = np.nonzero(data_times >= settled)[0]
    if safe.size < 2 * ALIGN_BITS:
        raise RuntimeError(f"only {safe.size} recovered data bits after the pipeline has filled")
    head = safe[0]
    shift, errors, _ = measure.align(sent, data[head:head + ALIGN_BITS], sent.size - ALIGN_BITS)
    if errors > ALIGN_BITS // 4:
        raise RuntimeError(f"recovered data matches the PRBS nowhere ({errors} of {ALIGN_BITS} bits differ)")

    # keep the recovered bits that land on sent bits, then compare them exactly once
    index = np.arange(data.size) - head + shift
    kept = np.nonzero((index >= 0) & (index < sent.size))[0]
    first, last = kept[0], kept[-1]
    received = data[first:last + 1]
    shift, errors, compared = measure.align(sent, received, sent.size - received.size)
    checked, mismatches = measure.edge_check(received, edge[first:last])
    return dict(shift=int(shift), errors=int(errors), compared=int(compared), edge_mismatches=int(mismatches),
                edges_checked=int(checked))


def run_lane(bench, blocks, model_eye, delays):
    result, cpu = rtlloop.lock_lines(blocks, bench.dir / "rtl", seed=MODEL_SEED, say=say)
    data_code, edge_code = result["data_code"], result["edge_code"]
    say(f"lane: data code {data_code}, edge code {edge_code}, the lines that the RTL held at lock on the model "
        f"at 0 ppm ({cpu:.0f} CPU s)")

    sent = prbs.prbs7(SENT_BITS)
    stop = LEAD_IN_UI * UI + SENT_BITS * UI + delays["front"] + PIPELINE_MARGIN
    body, saves, rest = lane_deck(bench, data_code, edge_code, sent, stop)
    say(f"lane: {LEAD_IN_UI} UI lead-in at {rest * 1e3:.2f} mV, then {SENT_BITS} PRBS7 bits, "
        f"transient to {stop * 1e9:.2f} ns")
    vectors = bench.simulate("lane", "transistor lane", body, saves, f"tran {LANE_STEP:g} {stop:.6e}",
                             channel=True, option_sets=lane_option_sets(bench.corner))

    # refuse a start from ngspice's transient fallback, which leaves the 100 nF coupling capacitors uncharged
    if "Transient op started" in (bench.dir / "lane.log").read_text(errors="replace"):
        raise RuntimeError("the lane's operating point came only from ngspice's transient fallback, "
                           "so its transient did not start from a DC solution")
    figure("lane_cpu_s", bench.cpu["lane"])
    return lane_figures(bench, vectors, sent, model_eye, delays, result)


def lane_figures(bench, vectors, sent, model_eye, delays, training=None):
    t = vectors["time"]
    t0 = LEAD_IN_UI * UI

    # recover the streams from the first PRBS bit's arrival at the latch
    waves = np.array([vectors[f"s{k}"] for k in range(16)])
    bits, times, phase = streams.recover(t, waves, STREAM_PERIOD, bench.vdd / 2, t_start=t0 + delays["front"])
    say(f"lane: {bits.shape[1]} stream words recovered, grid at {phase * 1e12:.1f} ps")
    data, edge = bitmap.reassemble(list(bits))

    # stream transitions against ck1g, for the 1:8 stage's bench
    delay, spread = streams.clock_to_transition(t, vectors["ck1g"], waves, STREAM_PERIOD, bench.vdd / 2,
                                                t_start=t0 + delays["front"] + PIPELINE_MARGIN)
    figure("ck1g_to_data_ps", delay * 1e12)
    figure("ck1g_to_data_spread_ps", spread * 1e12)
    data_times = times[np.arange(data.size) // (data.size // times.size)]
    found = compare_bits(sent, data, edge, data_times, t0 + delays["front"] + PIPELINE_MARGIN)
    say(f"lane: {found['compared']} data bits compared, {found['errors']} errors, "
        f"{found['edge_mismatches']} edge mismatches in {found['edges_checked']} steady edges")
    figure("bits", found["compared"])
    figure("bit_errors", found["errors"] + found["edge_mismatches"])

    # the compared bits at the samplers behind the latch bank's data buffer, at its pins and at the pads
    start = t0 + found["shift"] * UI + delays["front"]
    stop = start + found["compared"] * UI
    sampler = diff(vectors, "xlane.xlatch.sampler_p", "xlane.xlatch.sampler_n")
    eye = measure.eye(t, sampler, UI, start, stop)
    figure("eye_width_ui", eye["width_ui"])
    figure("eye_height_mv", eye["height_mv"])
    pin_eye = measure.eye(t, diff(vectors, "xlane.dl_p", "xlane.dl_n"), UI, start, stop)
    figure("eye_width_pin_ui", pin_eye["width_ui"])
    figure("eye_height_pin_mv", pin_eye["height_mv"])

    # the model's step is read at the pins, so it is compared with the pin eye
    figure("model_eye_width_ui", model_eye["width_ui"])
    figure("eye_width_error_pct", width_error_pct(model_eye["width_ui"], pin_eye["width_ui"]))
    pad_start = t0 + found["shift"] * UI + delays["pad"]
    mean_pct = measure.pad_mean_pct(t, diff(vectors, "pad_p", "pad_n"), pad_start,
                                    pad_start + found["compared"] * UI, SWING_V)
    figure("pad_mean_pct", mean_pct)

    # supplies over the compared bits
    supplies = {}
    for name in SUPPLIES + ["vdd"]:
        source = "vvdd" if name == "vdd" else f"v{name}"
        volts = bench.vdd if name == "vdd" else bench.vcc
        amps = -mean_over(t, vectors[f"i({source})"], start, stop)
        supplies[name] = (volts, amps)
        label = "vdd" if name == "vdd" else BLOCK_NAMES[name]
        figure(f"i_{label}_ma", amps * 1e3)
        say(f"{label}: {amps * 1e3:.3f} mA, budget {BUDGET_MA[name]:.2f} mA")
    energy, _ = measure.energy_pj_per_bit(supplies, BIT_RATE)
    figure("energy_pj_per_bit", energy)

    # plots stay in the run folder; make plots copies them into doc
    plot_eye(bench, t, sampler, start, stop, eye)
    if training is not None:
        plot_training(bench, training)
    return dict(eye=eye, found=found, energy=energy, pad_mean_pct=mean_pct)


def width_error_pct(model_ui, transistor_ui):
    if not transistor_ui > 0:
        raise RuntimeError("the transistor eye is closed, so the model can't be compared with it")
    return abs(model_ui - transistor_ui) / transistor_ui * 100


def mean_over(t, v, start, stop):
    """Time-weighted mean of a piecewise-linear waveform between start and stop."""
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    value = np.interp(grid, t, v)
    return float(np.sum((value[1:] + value[:-1]) * np.diff(grid)) / 2 / (stop - start))


def plot_eye(bench, t, v, start, stop, eye):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    grid = np.arange(start, stop, 0.5e-12)
    value = np.interp(grid, t, v)
    fold = ((grid - eye["center_s"]) / UI + 1.0) % 2.0 - 1.0
    order = np.argsort(grid)
    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    traces = np.split(order, np.nonzero(np.diff(np.floor((grid - eye["center_s"]) / UI + 1.0)) != 0)[0] + 1)
    for trace in traces:
        axes.plot(fold[trace] * UI * 1e12, value[trace] * 1e3, color="tab:blue", lw=0.5, alpha=0.5)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(f"Sampler inputs in latch_bank, PRBS7, lane bench, {bench.corner}, latch_bank extracted\n"
                   f"{eye['width_ui']:.2f} UI, {eye['height_mv']:.0f} mV", fontsize=9)
    figure_.tight_layout()
    path = bench.dir / f"eye_{bench.corner}.png"
    figure_.savefig(path)
    plt.close(figure_)
    say(f"wrote {path}")


def plot_training(bench, training):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.asarray(training["codes"])
    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    axes.plot(np.asarray(training["time_us"]), codes, lw=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("data code")
    axes.set_title(f"Training of kerla_logic on the model, lane bench, {bench.corner}, 0 ppm", fontsize=9)
    figure_.tight_layout()
    path = bench.dir / f"training_{bench.corner}.png"
    figure_.savefig(path)
    plt.close(figure_)
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.lane")
    parser.add_argument("mode", choices=["blocks", "lane", "skew"])
    args = parser.parse_args(argv)
    try:
        bench = Bench.from_environment()
        say(f"{args.mode} at {bench.corner}: vcc {bench.vcc} V, vdd {bench.vdd} V")
        if args.mode == "blocks":
            run_blocks(bench)
        elif args.mode == "skew":
            run_skew(bench)
        else:
            run_lane(bench, *lane_blocks(bench))
        figure("cpu_s", cputime.command_cpu())
    except Exception as error:
        print(f"lane: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
