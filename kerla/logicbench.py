# Logic bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kerla import cputime, rtlloop

BLOCKS = rtlloop.ROOT / "characterisation" / "tt.json"
RESET_TB = rtlloop.ROOT / "tb" / "reset_tb.sv"

NOMINAL_COUNT = 81920
CHECK_SEEDS = 20
TRACK_BITS = 256_000
SIGNAL_TIMEOUT_CYCLES = 2 * 4096
LOCK_TIMEOUT_CYCLES = 2 * 4096
CID_BITS = 72
CID_RUNS = 24
CID_PITCH_LOADS = 400
SLIP_TRACK_BITS = 64_000

# every case ends well before the check could end a second time
CHECK_CASE_CYCLES = rtlloop.CHECK_CYCLES + rtlloop.LOCK_CYCLES + 1024
# a case that locks at 0 ppm does so within the lock window after the check's single window
AFTER_LOCK_LOAD = rtlloop.CHECK_CYCLES + 2048
# or within it after signal detect where CONTROL skips the check
AFTER_SKIP_LOAD = rtlloop.LOCK_CYCLES + 2048


def say(text):
    print(text.replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# cases

def cases(blocks_file):
    blocks = str(Path(blocks_file).resolve())
    listed = []

    # lock and tracking, both signs of offset and asymmetry, both patterns
    seed = 100
    for pattern in ("prbs7", "prbs31"):
        for ppm in (200, -200):
            for asym in (0.1, -0.1):
                seed += 1
                case = rtlloop.loop_case(f"track_{pattern}_{ppm:+d}ppm_{asym:+.1f}ui", blocks, ppm, asym, "post",
                                         TRACK_BITS, seed, pattern, start_codes=())
                listed.append(dict(case, judge="track"))

    # tracking after a forced start code, which re-enters phase lock through signal detect
    case = rtlloop.loop_case("restart_then_track_+200ppm", blocks, 200, 0.1, "post", TRACK_BITS, 201, "prbs31",
                             start_codes=(), relative_codes=(16,))
    listed.append(dict(case, restart_first=True, judge="track", training=True))

    # lock from reset with the frequency check skipped, so the integral starts at zero
    case = rtlloop.loop_case("skip_check_then_track_+200ppm", blocks, 200, 0.1, "post", TRACK_BITS, 202, "prbs31",
                             start_codes=())
    listed.append(dict(case, skip_check=True, judge="track_skipped"))

    # step the samples by half a UI once locked
    step_load = AFTER_LOCK_LOAD + 1024
    listed.append(dict(name="slip_after_lock_+200ppm", kind="slip", blocks=blocks, seed=203, ppm=200.0, asym_ui=0.1,
                       pattern="prbs31", bits=SLIP_TRACK_BITS, phase_step=[step_load, 0.5],
                       cycles=step_load + 2 * rtlloop.LOCK_CYCLES + 2 * rtlloop.SETTLE_CYCLES + 1024
                       + SLIP_TRACK_BITS // rtlloop.LOAD_BITS, judge="slip"))

    # identical digits once locked, alternating levels
    runs = [(AFTER_LOCK_LOAD + k * CID_PITCH_LOADS, CID_BITS, k % 2) for k in range(CID_RUNS)]
    case = rtlloop.loop_case("cid72_+200ppm", blocks, 200, 0.1, "post", 64 * (6144 + CID_RUNS * CID_PITCH_LOADS),
                             301, "prbs31", start_codes=())
    listed.append(dict(case, runs=runs, judge="cid"))

    # an input with no edges at all
    listed.append(dict(name="no_edges", kind="quiet", blocks=blocks, seed=302, ppm=0.0, stop_load=0,
                       cycles=3 * SIGNAL_TIMEOUT_CYCLES, limit_cycles=2 * SIGNAL_TIMEOUT_CYCLES, judge="no_edges"))

    # the source stops halfway through the check, and after a lock that skipped it
    half = rtlloop.CHECK_CYCLES // 2
    listed.append(dict(name="stop_in_check", kind="quiet", blocks=blocks, seed=303, ppm=200.0, stop_load=half,
                       cycles=half + 3 * SIGNAL_TIMEOUT_CYCLES, limit_cycles=half + 2 * SIGNAL_TIMEOUT_CYCLES,
                       judge="stop"))
    listed.append(dict(name="stop_after_lock", kind="quiet", blocks=blocks, seed=304, ppm=0.0, stop_load=AFTER_SKIP_LOAD,
                       cycles=AFTER_SKIP_LOAD + 3 * SIGNAL_TIMEOUT_CYCLES, skip_check=True,
                       limit_cycles=AFTER_SKIP_LOAD + 2 * SIGNAL_TIMEOUT_CYCLES, judge="stop_locked"))

    # DR5: lock from the locked code and from 16 codes away, past the check through CONTROL bit 2
    case = rtlloop.loop_case("dr5_lock_from_locked_code", blocks, 0, 0.0, "post", 0, 600, "prbs31", start_codes=(),
                             relative_codes=(0, 16, 0, 16))
    listed.append(dict(case, judge="dr5", skip_check=True))
    # frequency check: DR2 and L7
    listed.append(dict(name="check_0ppm", kind="check", blocks=blocks, seed=500, ppm=0.0, cycles=CHECK_CASE_CYCLES,
                       judge="check_nominal"))
    for ppm in (1000, -1000, 5000):
        listed.append(dict(name=f"check_{ppm:+d}ppm", kind="check", blocks=blocks, seed=501, ppm=float(ppm),
                           cycles=CHECK_CASE_CYCLES, judge="check_fail"))
    listed.append(dict(name="forced_past_check_+1000ppm", kind="forced", blocks=blocks, seed=502, ppm=1000.0,
                       cycles=3 * LOCK_TIMEOUT_CYCLES, limit_cycles=2 * LOCK_TIMEOUT_CYCLES, judge="forced"))

    for ppm in (200, -200):
        for k in range(CHECK_SEEDS):
            listed.append(dict(name=f"check_{ppm:+d}ppm_seed{k}", kind="check", blocks=blocks, seed=400 + k, ppm=ppm,
                               cycles=CHECK_CASE_CYCLES, judge="check_pass"))
    return listed


# judges: each returns a list of reasons the case failed

def common(result):
    reasons = []
    if "error" in result:
        return [f"run failed: {result['error']}"]
    if result.get("line_faults") or result.get("bad_codes"):
        reasons.append("interpolator lines: " + "; ".join(result.get("monitor", [])))
    if result.get("unknown_cycles"):
        reasons.append(f"{result['unknown_cycles']} cycles with unknown interpolator or lock lines")
    return reasons


def tracked(result):
    """Reasons a tracking run failed: PRBS errors, the checker out of step at either end, a lost lock."""
    reasons = []
    if result.get("prbs_errors") != 0 or result.get("lock_losses") != 0 or not result.get("still_locked"):
        reasons.append(f"{result.get('prbs_errors')} PRBS errors and {result.get('lock_losses')} losses of lock "
                       "while tracking")
    if not (result.get("in_step_start") and result.get("in_step_end")):
        reasons.append(f"PRBS checker in step at the start {result.get('in_step_start')} and at the end "
                       f"{result.get('in_step_end')} of the tracking run")
    return reasons


def judge_track(result):
    if not result.get("frequency_passed"):
        return ["the frequency check did not pass"]
    if result.get("lock_cycles_after_check") is None:
        return ["no lock after the check"]
    return tracked(result)


def judge_track_skipped(result):
    if result.get("lock_cycles_after_check") is None:
        return ["no lock with the frequency check skipped"]
    return tracked(result)


def judge_cid(result):
    if result.get("lock_cycles_after_check") is None or result.get("lock_losses") is None:
        return ["never locked before the identical digits"]
    reasons = []
    outside = [start for start, locked in result.get("runs_locked", []) if not locked]
    if outside or len(result.get("runs_locked", [])) != CID_RUNS:
        reasons.append(f"runs of identical digits outside the locked tracking run, at loads {outside}")
    runs = result.get("identical_digits", [])
    bound = result.get("eye_half_opening_ui")
    if len(runs) != CID_RUNS or bound is None:
        reasons.append(f"{len(runs)} of {CID_RUNS} runs of identical digits recorded")
    wrong = [(run["load"], run["wrong_bits"]) for run in runs if run["wrong_bits"] != 0]
    if wrong:
        reasons.append(f"wrong or unaligned recovered bits (load, bits): {wrong}")
    far = [(run["load"], round(run["worst_phase_ui"], 3)) for run in runs if bound is not None
           and run["worst_phase_ui"] > bound]
    if far:
        reasons.append(f"sampling phase beyond the eye's half opening of {bound:.3f} UI (load, UI): {far}")
    return reasons


def cid_losses(result):
    """Runs of identical digits through which the loop lost the data, None where the case fell short."""

    # count lock by the data, because LOCKED cannot fall within a 72-bit run
    runs = result.get("identical_digits", [])
    bound = result.get("eye_half_opening_ui")
    if len(runs) != CID_RUNS or bound is None or result.get("lock_losses") is None:
        return None
    lost = sum(run["wrong_bits"] != 0 or run["worst_phase_ui"] > bound for run in runs)
    return lost + result["lock_losses"]


def judge_slip(result):
    if result.get("fault"):
        return [result["fault"]]
    reasons = []
    if result.get("unlock_cycles") is None:
        reasons.append("lock held through the phase step")
    elif result.get("relock_cycles") is None:
        reasons.append("no lock again after the phase step")
    if not (result.get("after_relock") or {}).get("lock_lost") or (result.get("before_step") or {}).get("lock_lost"):
        reasons.append("the lock-lost flag was not set by the phase step alone")
    if result.get("states_after_step") != ["locked", "phase lock"]:
        reasons.append(f"states after the phase step: {result.get('states_after_step')}")
    if result.get("relock_cycles") is not None:
        reasons += tracked(result)
    return reasons


def flagged_unlocked(result, flag, missing, locked):
    reasons = [] if result.get(flag) else [missing]
    if result.get("ever_locked"):
        reasons.append(locked)
    return reasons


def judge_no_edges(result):
    return flagged_unlocked(result, "signal_timeout", "no signal-detect time-out flagged",
                            "locked on an input with no edges")


def judge_stop(result):
    return judge_no_edges(result)


def judge_stop_locked(result):
    reasons = judge_no_edges(dict(result, ever_locked=result.get("locked_after_stop")))
    if not result.get("locked_before_stop"):
        reasons.append("never locked before the source stopped")
    return reasons


def judge_check_pass(result):
    if result.get("frequency_passed") and not result.get("frequency_failed"):
        return []
    return [f"the check read {result.get('frequency_count')} and did not pass"]


def judge_check_nominal(result):
    reasons = judge_check_pass(result)
    if abs(result.get("frequency_count", 0) - NOMINAL_COUNT) > 1:
        reasons.append(f"0 ppm read {result.get('frequency_count')}, not {NOMINAL_COUNT} within one")
    return reasons


def judge_check_fail(result):
    if result.get("frequency_failed") and not result.get("frequency_passed") and not result.get("ever_locked"):
        return []
    return [f"the check read {result.get('frequency_count')} and was not flagged as failed"]


def judge_forced(result):
    return flagged_unlocked(result, "lock_timeout", "phase lock did not time out",
                            "locked at an offset the loop cannot follow")


def judge_dr5(result):
    times = result.get("lock_cycles") or []
    if len(times) != 4 or any(taken is None for taken in times):
        return [f"lock times from the locked code and 16 codes away: {times}"]
    near = max(times[0], times[2])
    far = min(times[1], times[3])
    if far - near < 16:
        return [f"lock from 16 codes away took {far} updates against {near} from the locked code"]
    return []


JUDGES = {"track": judge_track, "track_skipped": judge_track_skipped, "slip": judge_slip, "cid": judge_cid, "no_edges": judge_no_edges, "stop": judge_stop,
          "stop_locked": judge_stop_locked, "check_pass": judge_check_pass, "check_nominal": judge_check_nominal,
          "check_fail": judge_check_fail, "forced": judge_forced, "dr5": judge_dr5}


def judge(case, result):
    reasons = common(result)
    if "error" not in result:
        reasons += JUDGES[case["judge"]](result)
    return reasons


# replay of the lane's streams

def replay_test(folder):
    """Failed tests of tb/logic/replay.py on the lane's recorded streams at tt, or None."""
    folder.mkdir(parents=True, exist_ok=True)
    script = (f"import sys; sys.path.insert(0, {str(rtlloop.TB_DIR)!r}); import replay; "
              f"print('failed', replay.run(build_dir={str(folder / 'build')!r}))")
    with open(folder / "replay.log", "w") as log:
        ran = subprocess.run([sys.executable, "-c", script], stdout=log, stderr=subprocess.STDOUT, cwd=rtlloop.ROOT)
    found = re.findall(r"^failed (\d+)$", (folder / "replay.log").read_text(errors="replace"), re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1:
        say(f"replay: no result (see {folder / 'replay.log'})")
        return None
    return int(found[0])


# reset test

def reset_test(folder):
    """The RTL's own reset testbench under Icarus; its unknown_outputs figure, or None."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [str(path) for path in rtlloop.sources() if path.parent == rtlloop.RTL_DIR]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources, str(RESET_TB)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        say(f"reset test: Icarus could not compile it: {compiled.stderr.strip()[:300]}")
        return None
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(ran.stdout + ran.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1:
        say(f"reset test: no single unknown_outputs line (exit code {ran.returncode})")
        return None
    return int(found[0])


# training plot

TRAINING_STATES = [("signal detect", "#bdbdbd"), ("frequency check", "#c6dbef"), ("phase lock", "#fdae6b"),
                   ("locked", "#c7e9c0"), ("walk", "#e7298a")]


def training_spans(result):
    """(first cycle, end cycle, state name) of each stretch of one sequencer state."""
    changes = result["training_states"] + [[result["cycles"], None]]
    spans = []
    for (first, value), (end, _) in zip(changes, changes[1:]):
        name = "walk" if value & 4 else TRAINING_STATES[value & 3][0]
        spans.append((first, end, name))
    return spans


def plot_training(result, path, title):
    """Sampling phase from reset to the end of tracking, with the sequencer's states shaded: the
    whole case and three closer views (signal detect, the first lock, the restart's walk and lock)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    colours = dict(TRAINING_STATES)
    time_us = np.asarray(result["training_cycles"]) * rtlloop.LOAD_US
    phase = np.asarray(result["training_phase_ui"]) - result["center_ui"]
    phase -= np.round(np.median(phase[-len(phase) // 8:]))
    spans = training_spans(result)
    starts = {}
    for first, end, name in spans:
        starts.setdefault(name, []).append(first * rtlloop.LOAD_US)
    lock = starts["phase lock"][0]
    walk = starts.get("walk", [lock])[0]
    views = [("whole case", 0.0, time_us[-1]), ("signal detect", 0.0, 0.6),
             ("first lock", lock - 0.5, lock + 2.5), ("restart, walk and lock", walk - 0.3, walk + 2.7)]
    figure_, grid = plt.subplots(2, 2, figsize=(7.2, 5.0), dpi=100, sharey=True)
    for axes, (label, low, high) in zip(grid.ravel(), views):
        for first, end, name in spans:
            axes.axvspan(first * rtlloop.LOAD_US, end * rtlloop.LOAD_US, color=colours[name], lw=0)
        shown = (time_us >= low) & (time_us <= high)
        axes.plot(time_us[shown], phase[shown], lw=0.5 if label == "whole case" else 0.8, color="black")
        axes.set_xlim(low, high)
        axes.set_title(label, fontsize=8)
        axes.tick_params(labelsize=7)
    for axes in grid[1]:
        axes.set_xlabel("time after reset (us)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("phase from eye centre (UI)", fontsize=8)
    figure_.legend(handles=[Patch(color=colour, label=name) for name, colour in TRAINING_STATES], fontsize=7,
                   loc="lower center", ncol=5, frameon=False)
    figure_.suptitle(title, fontsize=9)
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    figure_.savefig(path)
    plt.close(figure_)
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.logicbench")
    parser.add_argument("--blocks", default=str(BLOCKS), help="model blocks of the corner the loops close through")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="run only the cases whose name contains this")
    parser.add_argument("--skip", help="leave out the cases whose name contains this")
    parser.add_argument("--strict", action="store_true", help="exit with 1 when any case fails")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        blocks = rtlloop.blocks_from_json(args.blocks)
        say(f"logic: loops close through the model blocks of {blocks.corner} from {args.blocks}")
        build_dir = rtlloop.build(folder / "build")
    except Exception as error:
        print(f"logic: failed: {error}", file=sys.stderr, flush=True)
        return 1

    listed = cases(args.blocks)
    if args.only:
        listed = [case for case in listed if args.only in case["name"]]
    if args.skip:
        listed = [case for case in listed if args.skip not in case["name"]]
    results = rtlloop.simulate(listed, folder / "cases", build_dir, args.jobs, say)

    # judge every case; a failed case stays in the count
    failures = 0
    for case, result in zip(listed, results):
        reasons = judge(case, result)
        failures += bool(reasons)
        detail = "; ".join(reasons) if reasons else "passed"
        say(f"case {case['name']}: {detail}")

    by_name = {case["name"]: result for case, result in zip(listed, results)}
    unknown = reset_test(folder / "reset")
    count = len(listed) + 1
    if unknown is None or unknown != 0:
        failures += 1
    say(f"case reset: {'no figure' if unknown is None else f'{unknown} unknown output bits after reset'}")

    # the lane's recorded streams through deser8's Verilog view and word_1to2 (R1)
    if not args.only:
        count += 1
        failed = replay_test(folder / "replay")
        failures += failed != 0
        say(f"case r1_replay_lane_tt: {'passed' if failed == 0 else 'no result' if failed is None else 'failed'}")

    # the flags of the three special cases, 0 where the case did not run or did not flag
    cid = by_name.get("cid72_+200ppm", {})
    losses = cid_losses(cid) if cid.get("runs_locked") else None
    no_edges = by_name.get("no_edges", {})
    calibration = by_name.get("check_+1000ppm", {})
    figure("failures", failures)
    figure("cases", count)
    if losses is not None:
        figure("cid72_lock_losses", losses)
    figure("no_edge_timeout", int(bool(no_edges.get("signal_timeout")) and not no_edges.get("ever_locked")))
    figure("cal_fail_flagged", int(not judge_check_fail(calibration) and "error" not in calibration))
    if unknown is not None:
        figure("unknown_outputs", unknown)

    training = by_name.get("restart_then_track_+200ppm")
    if training and "training_phase_ui" in training:
        plot_training(training, folder / "training_tt.png",
                      "kerla_logic on the tt model, logic bench case restart_then_track_+200ppm")
    figure("cpu_s", cputime.command_cpu())
    if args.strict and failures:
        print(f"logic: {failures} of {count} cases failed", file=sys.stderr, flush=True)
        return 1
    return 0 if unknown is not None else 1


if __name__ == "__main__":
    sys.exit(main())
