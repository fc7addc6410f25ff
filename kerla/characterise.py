# Block characterisation at one corner: interpolator phase against code, front-end step
# response, latch sampling instant, aperture and offset

import argparse
import hashlib
import json
import os
import sys
from pathlib import Path

import numpy as np

from kerla import model, pibench
from kerla.deck import (BLOCK_OPTION_SETS, STEP_OPTION_SETS, CLOCK_EDGE, CLOCK_PERIOD, SOURCE_EDGE,
                        SOURCE_EMF_V, STEER_DATA, STEER_EDGE, UI, bench_clock_levels, clock_lines,
                        common_mode_clock_lines, crossings, data_source, diff, figure, pi_option_sets, pwl, say,
                        steering_lines, wrap)

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "characterisation"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# Everything besides the corner's header and the cells that the characterisation's decks and
# their reading depend on. A change to any of them makes the committed characterisation stale.
STAMPED = ["circuits/lane.spice", "channel/channel.spice", "kerla/characterise.py", "kerla/deck.py",
           "kerla/pibench.py", "kerla/pi_decode.py"]

# A committed figure equals a run's within this share of its field's largest value. ngspice
# repeats a deck bit for bit on one host, and the share is far below what the model resolves.
EQUAL_SHARE = 1e-9

# Step run
STEP_AT = 8 * UI
STEP_LENGTH = 3e-9
STEP_DT = UI / 64
SMALL_STEP = 0.01
LINEAR_LIMIT = 0.3

# Interpolator run
PI_SETTLE = 3e-9
PI_HOLD_PERIODS = 4
PI_EARLY_PERIODS = (2, 3)
PI_LATE_PERIODS = (3, 4)
PI_CURVE_FILE = "pi_curve.txt"

# The interpolator testbench's 5 ps step, against 2 ps, moved this curve by at most 0.14 ps at tt
# with its mean removed (blocks run of commit 56e266c against a rerun of its deck) and takes
# about 60 % of the CPU time.
PI_STEP = "5p"

# Ramp start of the interpolator run: the supplies rise from 0 V over the first time, and the sweep
# starts the second time later, the clocks running throughout. After the ramp the bias lines and HBT
# temperatures settle with a time constant of 16 to 18 ns, and what the lead leaves of that tail
# bends the curve. A 300 ns lead took 2242 CPU-s in mismatch sample 1. At ss_cold, 30 ns after a 5
# ns ramp read 0.19 ps for 1.4 times the regular deck's CPU (blocks bench). 55 ns read 0.037 ps for
# 2.1 times, and 0.017 to 0.085 ps in the five samples at tt for 1.2 to 2.5 times (the ramp deck
# alone on the files of the CI run of commit a951e08).
PI_RAMP_LEAD = (5e-9, 55e-9)
PI_RAMP_OPTIONS = ".option gmin=1e-10"
PI_RAMP_CORNERS = {"ss_cold"}
PI_RAMP_CURVE_FILE = "pi_ramp_curve.txt"

# Latch runs
LATCH_AMPLITUDE_V = 0.02
LATCH_SHARE = 0.5
LATCH_EDGE = 4e-12
LATCH_START = 0.5e-9
LATCH_PITCH = 0.7e-12
LATCH_ATTEMPTS = 8

# Offset ramps of 32 levels over +-8 mV, then 64 over +-16.3 mV, both on one grid 0.516 mV apart
# Mismatch sample 5 at tt never flipped within +-8 mV once the latch bank's sinks got their
# resistors (sign-off run of commit 0899328), so a latch that does not flip on the first ramp
# gets the wide one. The sampling sweeps are shifted by this offset, and a grid of 1.05 mV moved
# the aperture at tt from 24.3 to 29.5 ps (the model's design note), so the grid stays.
OFFSET_RAMPS = [(32, 0.008), (64, 0.008 * 63 / 31)]

# Coarse sweeps of the sampling instants over +-60 ps, and the first fine bracket of +-10 ps.
# The data sampler's 25 and 75 % levels lie about 9 ps from its 50 % instant at tt, so its coarse
# pitch stays at 5 ps. The edge sampler's fine sweep has the 50 % level alone, which a 10 ps
# pitch puts inside the bracket.
COARSE_SPAN = 60e-12
COARSE_POINTS = {"data": 25, "edge": 13}
FINE_WIDTH = 10e-12
WARM_PERIODS = 3
SWEEP_PERIODS = 3
EDGE_EARLIEST = -60e-12
EDGE_LATEST = 80e-12
MAX_BRACKET = 30e-12
SAMPLER_P = "xdut.sampler_p"
SAMPLER_N = "xdut.sampler_n"


# (b) interpolator phase against code

def sweep_codes():
    """Data codes of the pi_phase run, one a segment: 0 to 63 and code 0 again, as the loop steps."""
    return np.append(np.arange(64), 0)


def pi_deck(bench, lead=None):
    """Code sweep up through all 64 data codes and over the wrap to code 0 while the clocks run, pi
    loaded by latch_bank and clkdiv. Segment 0 holds code 0 for PI_SETTLE, every other segment one
    code for PI_HOLD_PERIODS clock periods, as long as the pi testbench holds a code.

    With lead, a pair (ramp, run) in seconds, every source rises from 0 V over ramp with the bench
    clocks running from time zero, and the sweep begins run after the ramp. That deck has no
    operating point and must be run with uic."""
    high, low = bench_clock_levels(bench.vcc)
    segment = PI_HOLD_PERIODS * CLOCK_PERIOD
    codes = sweep_codes()
    ramp, run = lead or (0.0, 0.0)
    begin = ramp + run
    starts = begin + np.concatenate([[0.0], PI_SETTLE + segment * np.arange(codes.size - 1)])
    stop = begin + PI_SETTLE + segment * (codes.size - 1)

    if lead:
        lines = ["* supplies, bias and bench clocks rise from zero", f"vvcc vcc 0 pwl(0 0 {ramp:.6e} {{vcc}})",
                 f"vvdd vdd 0 pwl(0 0 {ramp:.6e} {{vdd}})"]
        lines += [f"iib{k} vcc ib{k} pwl(0 0 {ramp:.6e} 50u)" for k in range(3)]
        lines += [ramp_clock_lines("cki", "cki_p", "cki_n", 0.0, high, low, ramp),
                  ramp_clock_lines("ckq", "ckq_p", "ckq_n", CLOCK_PERIOD / 4, high, low, ramp)]
    else:
        lines = ["* interpolator switch gates start at the levels of code 0"]
        lines += pibench.gate_nodesets("xpi", steering_lines(0), steering_lines(16))
        lines += ["* supplies and bias", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
        lines += [f"iib{k} vcc ib{k} 50u" for k in range(3)]
        lines += ["* bench clocks from their common mode",
                  common_mode_clock_lines("cki", "cki_p", "cki_n", 0.0, high, low),
                  common_mode_clock_lines("ckq", "ckq_p", "ckq_n", CLOCK_PERIOD / 4, high, low)]

    # step every line at the start of each code's segment
    lines.append("* steering, one code a segment")
    table = {names: np.array([steering_lines(code + offset) for code in codes])
             for names, offset in ((tuple(STEER_DATA), 0), (tuple(STEER_EDGE), 16))}
    for names, levels in table.items():
        for column, net in enumerate(names):
            points, previous = [(0.0, levels[0, column])], levels[0, column]
            if lead and previous:
                points = [(0.0, 0), (ramp, previous)]
            for k in range(1, codes.size):
                if levels[k, column] != previous:
                    points += [(starts[k], previous), (starts[k] + SOURCE_EDGE, levels[k, column])]
                    previous = levels[k, column]
            values = " ".join(f"{t:.6e} {{{'vdd' if v else '0'}}}" for t, v in points)
            lines.append(wrap(f"v{net} {net} 0 pwl({values})"))

    cm = bench.vcc - 0.25
    data = [f"vdp dsrc_p 0 {cm + 0.1:.4f}", f"vdn dsrc_n 0 {cm - 0.1:.4f}"]
    if lead:
        data = [f"vdp dsrc_p 0 pwl(0 0 {ramp:.6e} {cm + 0.1:.4f})", f"vdn dsrc_n 0 pwl(0 0 {ramp:.6e} {cm - 0.1:.4f})"]
    lines += [
        "* interpolator and its loads",
        "xpi cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n " + " ".join(STEER_DATA + STEER_EDGE)
        + " ib0 vcc vdd 0 pi",
        "xwckd ckd_p ckd_n ckdl_p ckdl_n 0 lane_ckwire",
        "xwcke cke_p cke_n ckel_p ckel_n 0 lane_ckwire",
        "* static data through 50 ohm; driven stiffly, the loaded interpolator's operating point fails",
        *data, "rdp dsrc_p dl_p 50", "rdn dsrc_n dl_n 50",
        "xlatch dl_p dl_n ckdl_p ckdl_n ckel_p ckel_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ib1 vcc 0 latch_bank",
        "xdiv ckdl_p ckdl_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ib2 vcc 0 clkdiv",
        "* demux4 inputs, estimated",
    ]
    lines += [f"xcq{k}{side} q{k}_{side} 0 cparasitic c=20f" for k in range(4) for side in "pn"]
    lines += [f"xcck{k}{side} ck{k}_{side} 0 cparasitic c=40f" for k in (4, 2, 1) for side in "pn"]
    return "\n".join(lines), stop, starts


def ramp_clock_lines(name, p, n, crossing, high, low, ramp):
    """Bench clock as clock_lines, running from time zero on a common mode that rises from 0 V over ramp."""
    middle, half = (high + low) / 2, (high - low) / 2
    delay = (crossing - CLOCK_EDGE / 2) % CLOCK_PERIOD
    spec = f"{delay:.6e} {CLOCK_EDGE:.6e} {CLOCK_EDGE:.6e} {CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e}"
    lines = [f"v{name}m {name}_m 0 pwl(0 0 {ramp:.6e} {middle:.6f})"]
    for side, node, sign in (("p", p, 1), ("n", n, -1)):
        lines.append(f"v{name}{side} {name}_e{side} {name}_m pulse({-sign * half:.6f} {sign * half:.6f} {spec})")
        lines.append(f"r{name}{side} {name}_e{side} {node} 50")
    return "\n".join(lines)


def run_pi_sweep(bench, name, title, lead=None):
    """Run one code sweep deck; return its settled curve, the late-against-early drift in ps and its vectors."""
    body, stop, starts = pi_deck(bench, lead)

    # run a quarter period past the last code, whose window ends an eighth of a period late
    analysis = f"tran {PI_STEP} {stop + CLOCK_PERIOD / 4:.6e}" + (" uic" if lead else "")
    option_sets = [PI_RAMP_OPTIONS] if lead else pi_option_sets(bench.seed)
    vectors = bench.simulate(name, title, body, ["v(ckdl_p)", "v(ckdl_n)"], analysis, option_sets=option_sets)
    t = vectors["time"]
    rising = crossings(t, diff(vectors, "ckdl_p", "ckdl_n"))
    ends = np.append(starts[1:], stop)
    late = code_phases(rising, starts, ends, PI_LATE_PERIODS)
    early = code_phases(rising, starts, ends, PI_EARLY_PERIODS)
    return settled_curve(late), wrap_ps(late - early) * 1e12, vectors


def interpolator_phase(bench):
    say(f"interpolator: 64 data codes up and over the wrap, {PI_HOLD_PERIODS} clock periods a code, "
        "I and Q bench clocks at 8 GHz")
    curve, drift, vectors = run_pi_sweep(bench, "pi_phase", "interpolator phase against code")
    say(f"interpolator: the last period of a code differs from the one before by {np.min(drift[1:]):.2f} "
        f"to {np.max(drift[1:]):.2f} ps")
    say(f"interpolator: code 0 read again after the wrap moved {curve['closure_ps']:.2f} ps")
    figure("pi_phase_max_step_ps", curve["max_step_ps"])
    figure("pi_phase_reversals", curve["reversals"])
    figure("pi_phase_inl_pp_ps", curve["inl_pp_ps"])
    figure("pi_phase_wrap_step_ps", curve["wrap_step_ps"])
    figure("pi_phase_settling_ps", float(np.max(np.abs(drift[1:]))))
    write_curve(bench.dir / PI_CURVE_FILE, curve["phase_ps"])
    if bench.seed or bench.corner in PI_RAMP_CORNERS:
        pi_ramp_start(bench, curve["phase_ps"])
    t = vectors["time"]
    level = (np.percentile(vectors["ckdl_p"][t > PI_SETTLE], 98), np.percentile(vectors["ckdl_p"][t > PI_SETTLE], 2))
    return curve["phase_ps"], level


def pi_ramp_start(bench, dc_ps):
    """Sweep again from a supply ramp with the clocks running and compare with the curve of the regular start."""
    ramp, run = PI_RAMP_LEAD
    say(f"interpolator: ramp start, supplies from 0 V over {ramp * 1e9:.0f} ns, clocks running, "
        f"sweep {run * 1e9:.0f} ns after the ramp")
    curve, _, _ = run_pi_sweep(bench, "pi_ramp", "interpolator phase against code from a supply ramp", PI_RAMP_LEAD)
    write_curve(bench.dir / PI_RAMP_CURVE_FILE, curve["phase_ps"])
    worst, code, shift = ramp_start_difference(curve["phase_ps"], dc_ps)
    say(f"interpolator: ramp start moved the curve by {shift:.3f} ps as a whole and code {code} "
        f"by {worst:.3f} ps beside that; INL {curve['inl_pp_ps']:.3f} ps, largest step {curve['max_step_ps']:.3f} ps")
    figure("pi_ramp_start_difference_ps", worst)


def ramp_start_difference(ramp_ps, dc_ps, period_ps=CLOCK_PERIOD * 1e12):
    """Largest code-by-code difference in ps of the ramp start's curve from the regular start's,
    the code where it lies, and the common shift that is removed first.

    The shift is taken out because a move of every code alike moves the data and edge clocks
    together, which the loop follows and no row reads, while a thermal tail left by a short
    lead-in shows up mostly in it."""
    apart = wrap_ps(np.asarray(ramp_ps, dtype=float) - np.asarray(dc_ps, dtype=float), period_ps)
    shift = float(np.mean(apart))
    centred = apart - shift
    code = int(np.argmax(np.abs(centred)))
    return float(abs(centred[code])), code, shift


def code_phases(rising, starts, ends, periods, period=CLOCK_PERIOD):
    """Mean phase, modulo period, of the CKD rising crossings of periods [first, last) of each code.

    The code's last crossing, up to an eighth of a period after its segment ends, fixes where its
    periods fall, and each wanted period's crossing is the one nearest its place counted back
    from there. A window of fixed times would catch two crossings, or none, for a code whose
    phase sits on the window's edge.
    """
    rising = np.asarray(rising, dtype=float)
    guard = period / 8
    first, last = periods
    phase = np.empty(len(starts))
    for code, (start, end) in enumerate(zip(starts, ends)):
        own = rising[(rising >= start) & (rising <= end + guard)]
        if own.size == 0 or own[-1] <= end + guard - period:
            raise RuntimeError(f"code {code}: no CKD rising crossing in its last period")
        targets = own[-1] - (PI_HOLD_PERIODS - 1 - np.arange(first, last)) * period
        nearest = own[np.argmin(np.abs(own[None, :] - targets[:, None]), axis=1)]
        if np.any(np.abs(nearest - targets) > period / 4) or targets[0] < start:
            raise RuntimeError(f"code {code}: no CKD rising crossing in each of periods {first} to {last - 1}")
        folded = nearest % period
        phase[code] = (folded[0] + np.mean(wrap_ps(folded - folded[0], period))) % period
    return phase


def wrap_ps(value, period=CLOCK_PERIOD):
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


def settled_curve(read, period=CLOCK_PERIOD):
    """Curve of 65 readings (codes 0 to 63, then code 0 again): phases in ps, unwrapped to rise
    from code 0, the largest step of the 64 (63 to 0 included), the steps that go backward, the
    peak-to-peak INL, the wrap step, and how far code 0 moved between its two readings.

    What slow drift of the phase remains after the operating point is taken from the move of
    code 0 as linear in time and removed from every reading before the steps are taken.
    """
    read = np.asarray(read, dtype=float)
    if read.shape != (65,) or not np.all(np.isfinite(read)):
        raise RuntimeError(f"need 65 finite readings, got {read.size}")
    steps = wrap_ps(np.diff(read), period)
    closure = steps.sum() - period
    if abs(closure) > period / 4:
        raise RuntimeError(f"the 64 steps add up to {steps.sum() * 1e12:.1f} ps, not one period")
    steps = steps - closure / 64
    phase = read[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    return {"phase_ps": phase * 1e12, "max_step_ps": float(np.max(np.abs(steps))) * 1e12,
            "reversals": int(np.count_nonzero(steps < 0)), "inl_pp_ps": model.pi_inl_ps(phase * 1e12),
            "wrap_step_ps": float(steps[-1]) * 1e12, "closure_ps": float(closure) * 1e12}


def write_curve(path, phase_ps):
    with open(path, "w") as handle:
        handle.write("code phase_ps\n")
        for code, value in enumerate(phase_ps):
            handle.write(f"{code} {value:.4f}\n")


def unwrap_ps(phase_ps, period_ps=CLOCK_PERIOD * 1e12):
    phase_ps = np.asarray(phase_ps, dtype=float)
    steps = (np.diff(phase_ps) + period_ps / 2) % period_ps - period_ps / 2
    return phase_ps[0] + np.concatenate([[0.0], np.cumsum(steps)])


# (a) front-end step response

def step_deck(bench, small, high, low):
    """Two copies of the front end, each loaded by a clocked latch_bank: a small step and the full
    swing. Clock kickback at the latch bank pins is far below the small step's response, so the
    small copy's level before the step arrives is taken as its baseline. The samplers' own
    inputs carry about 7 mV of kickback that changes with the data, 70 % of a linear step there
    at ss_hot, so the step is read at the pins."""
    lines = ["* supplies", "vvcc vcc 0 {vcc}"]
    stop = STEP_AT + STEP_LENGTH
    for k, size in enumerate((small, 1.0)):
        start = -SOURCE_EMF_V / 2 if size == 1.0 else 0.0
        points = [(0.0, start), (STEP_AT - SOURCE_EDGE / 2, start),
                  (STEP_AT + SOURCE_EDGE / 2, start + size * SOURCE_EMF_V)]
        lines += [
            f"* copy {k}, step of {size:g} of the swing",
            data_source(f"src{k}", f"tx{k}_p", f"tx{k}_n", points),
            f"xch{k} tx{k}_p tx{k}_n pad{k}_p pad{k}_n channel",
            f"xfront{k} pad{k}_p pad{k}_n dl{k}_p dl{k}_n ibc{k} ibl{k} vcc vcc vcc 0 lane_front",
            f"iibc{k} vcc ibc{k} 50u", f"iibl{k} vcc ibl{k} 50u", f"iibq{k} vcc ibq{k} 50u",
            clock_lines(f"ckd{k}", f"ckd{k}_p", f"ckd{k}_n", 0.0, high, low),
            clock_lines(f"cke{k}", f"cke{k}_p", f"cke{k}_n", CLOCK_PERIOD / 4, high, low),
            f"xlatch{k} dl{k}_p dl{k}_n ckd{k}_p ckd{k}_n cke{k}_p cke{k}_n "
            + " ".join(f"q{k}{j}_{s}" for j in range(4) for s in "pn") + f" ibq{k} vcc 0 latch_bank"]
        lines += [f"xcq{k}{j}{s} q{k}{j}_{s} 0 cparasitic c=20f" for j in range(4) for s in "pn"]
    saves = [f"v(dl{k}_{s})" for k in range(2) for s in "pn"] + ["v(pad1_p)", "v(pad1_n)"]
    return "\n".join(lines), stop, saves


def front_end_step(bench, high, low):
    small = SMALL_STEP
    for attempt in range(3):
        say(f"front end: steps of {small:g} and 1 of the swing through the channel")
        body, stop, saves = step_deck(bench, small, high, low)
        vectors = bench.simulate("step", "front-end step response", body, saves, f"tran 1p {stop:.6e}",
                                 channel=True, option_sets=STEP_OPTION_SETS)
        t = vectors["time"]
        grid = STEP_AT + np.arange(int(round(STEP_LENGTH / STEP_DT))) * STEP_DT
        moved, full = (np.interp(grid, t, diff(vectors, f"dl{k}_p", f"dl{k}_n")) for k in range(2))
        swing = float(np.mean(full[grid > grid[-1] - 0.5e-9]))
        if swing <= 0:
            raise RuntimeError(f"limiter output {swing * 1e3:.1f} mV after a positive full step")

        # baseline over the first 100 ps, well before the channel delivers the step
        linear = moved - np.mean(moved[grid < STEP_AT + 100e-12])
        if np.max(np.abs(linear)) <= LINEAR_LIMIT * swing:
            break
        say(f"small step reached {np.max(np.abs(linear)) * 1e3:.1f} mV against a {swing * 1e3:.1f} mV limiter, "
            "trying smaller")
        small /= 4
    else:
        raise RuntimeError("the small step never stayed linear")
    common = float(np.mean((vectors["dl0_p"] + vectors["dl0_n"])[t > STEP_AT]) / 2)
    step = linear / small
    pad = np.interp(grid, t, diff(vectors, "pad1_p", "pad1_n"))
    return step, swing, common, dict(front=half_time(step), pad=half_time(pad))


def half_time(step):
    """Time from the source's step to the 50 % point of a step response on the STEP_DT grid."""
    above = np.nonzero(step >= 0.5 * step[-1])[0]
    if above.size == 0 or above[0] == 0 or step[-1] <= 0:
        raise RuntimeError("step response has no 50 % point")
    k = above[0]
    return float((k - 1 + (0.5 * step[-1] - step[k - 1]) / (step[k] - step[k - 1])) * STEP_DT)


# (c) latch sampling instant, aperture and offset

def latch_deck(bench, high, low, common, pieces, stop):
    """latch_bank alone with bench CKD and CKE; data from a 50 ohm bench source as PWL pieces."""
    plus = wrap("vdp dsrc_p 0 " + pwl([(t, common + v / 2) for t, v in pieces]))
    minus = wrap("vdn dsrc_n 0 " + pwl([(t, common - v / 2) for t, v in pieces]))
    lines = [
        "* supplies and bias", "vvcc vcc 0 {vcc}", "iib vcc ib 50u",
        "* bench clocks from their common mode, CKE half a UI after CKD",
        common_mode_clock_lines("ckd", "ckd_p", "ckd_n", 0.0, high, low),
        common_mode_clock_lines("cke", "cke_p", "cke_n", CLOCK_PERIOD / 4, high, low),
        "* data", plus, minus, "rdp dsrc_p d_p 50", "rdn dsrc_n d_n 50",
        "xdut d_p d_n ckd_p ckd_n cke_p cke_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ib vcc 0 latch_bank",
        "* demux4 inputs, estimated"]
    lines += [f"xcq{k}{s} q{k}_{s} 0 cparasitic c=20f" for k in range(4) for s in "pn"]
    return "\n".join(lines)


LATCH_SAVES = ["v(q0_p)", "v(q0_n)", "v(q1_p)", "v(q1_n)", "v(d_p)", "v(d_n)", f"v({SAMPLER_P})", f"v({SAMPLER_N})"]

# the D0 sampler on CKD and the E0 sampler on CKE, a quarter period later
SAMPLERS = {"data": ("q0", 0.0), "edge": ("q1", CLOCK_PERIOD / 4)}


def sweep_pieces(offsets, levels, amplitude, guess, shift=0.0):
    """Data for a sampling sweep, three periods a point: a rising edge at the clock's rise + guess
    + offset, a settled high bit, then a settled low bit, with the falling edge half a period after
    the high bit's sample. levels holds each point's DC shift; the clock rises shift after CKD."""
    pieces = [(0.0, levels[0] - amplitude)]
    t = LATCH_START + shift
    for k, (offset, level) in enumerate(zip(offsets, levels)):
        rise = t + guess + offset
        fall = t + 1.5 * CLOCK_PERIOD + guess
        after = levels[min(k + 1, len(levels) - 1)]
        pieces += [(rise - LATCH_EDGE / 2, pieces[-1][1]), (rise + LATCH_EDGE / 2, level + amplitude),
                   (fall - LATCH_EDGE / 2, level + amplitude), (fall + LATCH_EDGE / 2, after - amplitude)]
        t += SWEEP_PERIODS * CLOCK_PERIOD
    return pieces, t


def decisions(t, q, first, periods, expected, read=None):
    """The sampler output's sign for each period's sample and the delay after the period start at which it is
    read: the given one, or the one that best matches the expected decisions (nan where not known)."""
    known = np.isfinite(expected)
    best = None
    for read in np.arange(1, 48) * CLOCK_PERIOD / 16 if read is None else [read]:
        times = first + np.arange(periods) * CLOCK_PERIOD + read
        if times[-1] > t[-1]:
            break
        values = np.interp(times, t, q)
        score = (np.count_nonzero((values[known] > 0) == (expected[known] > 0)), np.mean(np.abs(values)))
        if best is None or score > best[0]:
            best = (score, values, read)
    if best is None or best[0][0] < np.count_nonzero(known):
        raise RuntimeError("latch decisions do not follow the data far from the sampling instant")
    return best[1] > 0, best[2]


def threshold(offsets, taken):
    """Data-edge offset at which the sample stops taking the new bit.

    Returns the offset, or +inf when the latest edge was still taken and -inf when the earliest
    was already missed, so that the sweep has not passed the threshold. Decisions that chatter
    near the threshold are counted, not searched for a single change.
    """
    order = np.argsort(offsets)
    offsets, taken = np.asarray(offsets, dtype=float)[order], np.asarray(taken, dtype=bool)[order]
    if not taken[0] and taken[-1]:
        raise RuntimeError(f"sampling decisions reversed, late edges taken and early ones missed: "
                           f"{taken.astype(int)}")
    if taken[-1]:
        return np.inf
    if not taken[0]:
        return -np.inf
    pitch = offsets[1] - offsets[0]
    return offsets[0] + (np.count_nonzero(taken) - 0.5) * pitch


def node_edge(t, v, rise, share):
    """Levels of the sampler input around a rising edge that starts from a settled low bit at rise:
    the time from rise to its mid-level, and its rise time between -share and +share."""
    before = np.mean(v[(t > rise - 40e-12) & (t < rise - 15e-12)])
    after = np.mean(v[(t > rise + 50e-12) & (t < rise + 90e-12)])
    if not after > before:
        raise RuntimeError(f"sampler input does not rise with the data ({before * 1e3:.1f} to {after * 1e3:.1f} mV)")
    window = (t > rise - 30e-12) & (t < rise + 60e-12)
    middle, half = (after + before) / 2, (after - before) / 2
    times = [crossings(t[window], v[window] - middle - level * half) for level in (0.0, -share, share)]
    if min(found.size for found in times) == 0:
        raise RuntimeError("sampler input edge does not cross its own levels")
    return times[0][0] - rise, times[2][0] - times[1][0]


def latch_sweep(bench, name, high, low, common, guess, sweeps, amplitude, read=None, sampler="data"):
    """Rising-edge sweeps, one (offsets, DC level) pair each, timed from the sampler's own clock.
    Returns the threshold of each, the edge's delay through the data buffer, its -share to +share
    rise time at the pins, and the sampler output's read delay."""
    output, shift = SAMPLERS[sampler]
    offsets = np.concatenate([np.asarray(o) for o, _ in sweeps])
    levels = np.concatenate([np.full(len(o), level) for o, level in sweeps])
    if np.any(guess + offsets < EDGE_EARLIEST) or np.any(guess + offsets > EDGE_LATEST):
        raise RuntimeError("sweep edge outside the span its pattern keeps settled")

    # repeat the first point a few times ahead of the sweep; the first decisions after the
    # operating point are not yet those of a running latch
    warm = SWEEP_PERIODS * WARM_PERIODS
    pieces, stop = sweep_pieces(np.concatenate([np.full(WARM_PERIODS, offsets[0]), offsets]),
                                np.concatenate([np.full(WARM_PERIODS, levels[0]), levels]), amplitude, guess, shift)
    body = latch_deck(bench, high, low, common, pieces, stop)
    vectors = bench.simulate(name, "latch sampling sweep", body, LATCH_SAVES, f"tran 1p {stop + 3 * CLOCK_PERIOD:.6e}",
                             option_sets=BLOCK_OPTION_SETS)
    t = vectors["time"]
    q = diff(vectors, f"{output}_p", f"{output}_n")

    # the second and third period of every point read high and low
    periods = warm + SWEEP_PERIODS * offsets.size
    expected = np.full(periods, np.nan)
    expected[warm + 1::SWEEP_PERIODS] = 1.0
    expected[warm + 2::SWEEP_PERIODS] = 0.0
    span = np.max(np.abs(offsets - np.median(offsets)))
    far = np.abs(offsets - np.median(offsets)) > 0.9 * span
    if read is None:
        expected[warm::SWEEP_PERIODS][far] = np.where(offsets[far] < np.median(offsets), 1.0, 0.0)
    taken, read = decisions(t, q, LATCH_START + shift, periods, expected, read)
    taken = taken[warm:]
    if not taken[1::SWEEP_PERIODS].all() or taken[2::SWEEP_PERIODS].any():
        raise RuntimeError("latch lost a settled bit")
    found, k = [], 0
    for sweep_offsets, _ in sweeps:
        count = len(sweep_offsets)
        found.append(threshold(sweep_offsets, taken[0::SWEEP_PERIODS][k:k + count]))
        k += count

    # the first warm-up edge alone starts from a low bit settled since the operating point
    rise = LATCH_START + shift + guess + offsets[0]
    entry, ramp = node_edge(t, diff(vectors, "d_p", "d_n"), rise, LATCH_SHARE)
    lag, _ = node_edge(t, diff(vectors, SAMPLER_P, SAMPLER_N), rise, LATCH_SHARE)
    return found, lag - entry, ramp, read


def latch_offset(bench, high, low, common):
    """DC input ramped up then down through the decision levels of D0 and E0, which the same ramp
    drives; each sampler's offset at the pins as the mean of its two flips, D0's offset at the
    sampler input, and the data buffer's gain. A sampler that does not flip on a ramp is read from
    the next, wider one."""
    found = {}
    for attempt, (periods, span) in enumerate(OFFSET_RAMPS):
        flips, node_offset, gain = offset_ramp(bench, high, low, common, periods, span,
                                               "latch_offset" + "_wide" * attempt)
        found |= {sampler: value for sampler, value in flips.items() if sampler not in found and value is not None}
        if len(found) == len(SAMPLERS):
            return found, node_offset(found["data"]), gain
        missing = ", ".join(sampler for sampler in SAMPLERS if sampler not in found)
        say(f"latch: no flip of the {missing} sampler within {span * 1e3:.1f} mV of zero at the pins")
    raise RuntimeError(f"latch offset outside +-{OFFSET_RAMPS[-1][1] * 1e3:.1f} mV at the pins")


def offset_ramp(bench, high, low, common, periods, span, name):
    """One ramp of periods levels from -span to +span and back. Returns each sampler's offset at
    the pins (None where it never flips), the offset at the sampler input for an offset at the
    pins, and the data buffer's gain."""
    ramp = np.linspace(-span, span, periods)
    levels = np.concatenate([ramp, ramp[::-1]])
    pieces = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        t = LATCH_START + k * CLOCK_PERIOD + CLOCK_PERIOD / 2
        pieces += [(t - LATCH_EDGE / 2, pieces[-1][1]), (t + LATCH_EDGE / 2, level)]
    stop = LATCH_START + (2 * periods + 3) * CLOCK_PERIOD
    body = latch_deck(bench, high, low, common, pieces, stop)
    vectors = bench.simulate(name, "latch offset", body, LATCH_SAVES, f"tran 2p {stop:.6e}",
                             option_sets=BLOCK_OPTION_SETS)
    t = vectors["time"]
    node = diff(vectors, SAMPLER_P, SAMPLER_N)
    edges = LATCH_START + CLOCK_PERIOD / 2 + np.arange(2 * periods + 3) * CLOCK_PERIOD
    step = ramp[1] - ramp[0]

    # whole-period means need no read phase, and each output's latency cancels between the ramps
    flips = {}
    for sampler, (output, _) in SAMPLERS.items():
        q = diff(vectors, f"{output}_p", f"{output}_n")
        sign = np.array([np.mean(q[(t >= a) & (t < b)]) > 0 for a, b in zip(edges[:-1], edges[1:])])
        up, down = sign[:periods + 3], sign[periods:]
        rise = np.nonzero(~up[:-1] & up[1:])[0]
        fall = np.nonzero(down[:-1] & ~down[1:])[0]
        if rise.size == 0 or fall.size == 0:
            flips[sampler] = None
            continue
        if rise.size != 1 or fall.size != 1:
            raise RuntimeError(f"{sampler} sampler's offset decisions chatter on the ramp")
        flip_up = ramp[0] + (rise[0] + 0.5) * step
        flip_down = ramp[-1] - (fall[0] + 0.5) * step
        flips[sampler] = 0.5 * (flip_up + flip_down)

    # the data buffer's gain and offset, from the sampler input's mean while each level is held
    held = np.array([np.mean(node[(t >= a) & (t < b)]) for a, b in zip(edges[:-1], edges[1:])])[:2 * periods]
    gain, shift = np.polyfit(levels, held, 1)
    if not gain > 0:
        raise RuntimeError("sampler input does not follow the data pins")
    return flips, lambda pins: shift + gain * pins, gain


def sampling_levels(bench, high, low, common, guess, pins, amplitude, centres, shares, read, sampler="data"):
    """Edge offsets, from the sampler's clock rise + guess, at which an edge shifted by each share
    of its amplitude is taken half the time, to LATCH_PITCH; and the last sweep's data buffer lag
    and edge rise at the pins.

    Each level's bracket narrows to the final pitch and moves by one width where the threshold
    lay outside. Decisions near a threshold repeat to about 1 ps only, so a bracket never gets
    narrower than four final pitches.
    """
    widths = [FINE_WIDTH] * len(shares)
    floor = 4 * LATCH_PITCH
    for attempt in range(LATCH_ATTEMPTS):
        centres = [float(np.clip(centre, EDGE_EARLIEST + width, EDGE_LATEST - width))
                   for centre, width in zip(centres, widths)]
        sweeps = [(centre - guess + np.linspace(-width, width, 9), pins + share * amplitude)
                  for centre, width, share in zip(centres, widths, shares)]
        found, lag, ramp, _ = latch_sweep(bench, f"latch_{sampler}_fine{attempt}", high, low, common, guess, sweeps,
                                          amplitude, read, sampler)
        pitch = max(widths) / 4
        if all(np.isfinite(found)) and pitch <= LATCH_PITCH * 1.001:
            return [guess + value for value in found], lag, ramp
        for k, value in enumerate(found):
            if np.isfinite(value):
                centres[k] = guess + value
                widths[k] = max(widths[k] / 4, floor)
            else:
                centres[k] += np.sign(value) * widths[k]
                widths[k] = min(2 * widths[k], MAX_BRACKET)
    missed = [f"{round(50 * (1 - share))} %" for share, value in zip(shares, found) if not np.isfinite(value)]
    raise RuntimeError(f"{sampler} sampling window edges not found to {LATCH_PITCH * 1e12:.1f} ps"
                       + (f"; the latch never decides at the {', '.join(missed)} level between "
                          f"{EDGE_EARLIEST * 1e12:.0f} and {EDGE_LATEST * 1e12:.0f} ps" if missed else ""))


def coarse_instant(bench, high, low, common, guess, pins, amplitude, sampler):
    """Sampling instant of one sampler to half the coarse pitch, and its output's read delay."""
    say(f"latch: {sampler} sampling instant, coarse sweep of a {amplitude * 1e3:.0f} mV edge")
    coarse = np.linspace(-COARSE_SPAN, COARSE_SPAN, COARSE_POINTS[sampler])
    (middle,), _, _, read = latch_sweep(bench, f"latch_{sampler}_coarse", high, low, common, guess, [(coarse, pins)],
                                        amplitude, sampler=sampler)
    if not np.isfinite(middle):
        raise RuntimeError(f"{sampler} sampling instant outside the coarse sweep")
    return guess + middle, read


def latch_figures(bench, high, low, common, guess=20e-12, pins=None):
    """Offsets of the D0 and E0 samplers, their effective sampling delays after their clock
    crossings, and D0's aperture, at the latch bank pins. Given offsets at the pins (pins, in volts
    by sampler) skip their ramp.

    Each sampler's instant is found on a test edge centred on its own offset, because an edge of
    LATCH_AMPLITUDE_V crosses a threshold a millivolt away about a picosecond later, where the
    lane's eye moves its crossing by well under a tenth of that.

    The aperture is the width of a uniform sampling window with the measured spread between the
    data-edge times at which an edge, shifted by +-LATCH_SHARE of its amplitude, is taken half the
    time, less the edge's own rise at the pins between those levels, over LATCH_SHARE.
    """
    if pins is None:
        say("latch: D0 and E0 offsets from a slow DC ramp up and down")
        pins, offset, gain = latch_offset(bench, high, low, common)
        say(f"latch: D0 offset {pins['data'] * 1e3:.2f} mV at the pins, {offset * 1e3:.2f} mV at the sampler input, "
            f"data buffer gain {gain:.2f}; E0 offset {pins['edge'] * 1e3:.2f} mV at the pins")
    amplitude = LATCH_AMPLITUDE_V

    middle, read = coarse_instant(bench, high, low, common, guess, pins["data"], amplitude, "data")
    percent = round(50 * (1 - LATCH_SHARE))
    say(f"latch: data sampling window at {percent}, 50 and {100 - percent} %")
    shares = (LATCH_SHARE, 0.0, -LATCH_SHARE)
    (latest, middle, earliest), lag, ramp = sampling_levels(bench, high, low, common, guess, pins["data"], amplitude,
                                                            [middle] * 3, shares, read)
    aperture = max(latest - earliest - ramp, 0.0) / LATCH_SHARE

    # the edge sampler's clock path is its own, so its instant is found alone
    edge, read = coarse_instant(bench, high, low, common, guess, pins["edge"], amplitude, "edge")
    say("latch: edge sampling instant at 50 %")
    (edge,), _, _ = sampling_levels(bench, high, low, common, guess, pins["edge"], amplitude, [edge], (0.0,), read,
                                    "edge")

    # the model's step is read at the pins, so the figures stay there
    say(f"latch: the data buffer delays the edge by {lag * 1e12:.1f} ps")
    return middle, aperture, pins, edge


def sampler_skew(bench, levels, pins):
    """D0's and E0's sampling instants, found as the blocks run finds them, on the latch levels and
    the offsets at the pins that it found."""
    high, low, common = levels["clock_high_v"], levels["clock_low_v"], levels["common_v"]
    data, _, _, edge = latch_figures(bench, high, low, common, pins=pins)
    say(f"latch: D0 samples {data * 1e12:.2f} ps after the CKD crossing, E0 {edge * 1e12:.2f} ps after the CKE crossing")
    return data, edge


def characterise(bench):
    high, low = bench_clock_levels(bench.vcc)
    phase_ps, ckd_level = interpolator_phase(bench)
    say(f"interpolator: CKD phase {phase_ps[0]:.2f} to {phase_ps[-1]:.2f} ps over 64 codes, "
        f"largest step {np.max(np.abs(np.diff(phase_ps))):.2f} ps")
    if phase_ps[-1] < phase_ps[0]:
        say("interpolator: phase falls with code")

    step, swing, common, delays = front_end_step(bench, high, low)
    say(f"front end: limiter level {swing * 1e3:.1f} mV, linear final {step[-1] * 1e3:.1f} mV, "
        f"50 % at {delays['front'] * 1e12:.1f} ps, output common mode {common:.3f} V")

    # the latch sees the interpolator's own clock levels
    ck_high, ck_low = ckd_level
    latch_delay, aperture, offsets, edge_delay = latch_figures(bench, ck_high, ck_low, common)
    skew = edge_delay - latch_delay
    say(f"latch: D0 samples {latch_delay * 1e12:.2f} ps after the CKD crossing, E0 {edge_delay * 1e12:.2f} ps "
        f"after the CKE crossing; aperture {aperture * 1e12:.2f} ps, offsets {offsets['data'] * 1e3:.2f} mV (D0) "
        f"and {offsets['edge'] * 1e3:.2f} mV (E0)")

    # pi_phase_ps is the effective D0 sampling instant in the source's bit frame
    blocks = model.Blocks(corner=bench.corner, ui=UI, dt=STEP_DT, step=step, swing_v=swing,
                          pi_phase_ps=phase_ps + latch_delay * 1e12, aperture_ps=aperture * 1e12,
                          offset_mv=offsets["data"] * 1e3, edge_skew_ps=skew * 1e12,
                          edge_offset_mv=offsets["edge"] * 1e3)
    figure("front_delay_ps", delays["front"] * 1e12)
    figure("swing_mv", swing * 1e3)
    figure("aperture_ps", aperture * 1e12)
    figure("offset_mv", offsets["data"] * 1e3)
    figure("edge_offset_mv", offsets["edge"] * 1e3)
    figure("latch_delay_ps", latch_delay * 1e12)
    figure("edge_skew_ps", skew * 1e12)

    # report each deck's CPU time
    say("cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in bench.cpu.items()))
    levels = dict(clock_high_v=float(ck_high), clock_low_v=float(ck_low), common_v=common)
    return blocks, dict(delays, latch=latch_delay, edge_latch=edge_delay, latch_levels=levels)



# Committed characterisation
#
# The blocks bench characterises every corner at each sign-off run. The lane bench needs the
# same figures for its loop code and its model eye, and its transient alone takes most of a
# sign-off's time, so it reads them from characterisation/CORNER.json, which make
# characterisation writes from blocks runs. The file carries a stamp of all that its figures
# depend on, and the lane refuses a file whose stamp differs from its own bench's.

def _shown(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _spice_text(path):
    """A SPICE file's text without its comment lines and blank lines, the kit path written as $PDK_ROOT."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    kept = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(kept).replace(kit, "$PDK_ROOT")


def stamp(bench):
    digest = hashlib.sha256()
    for name, text in [("header", _spice_text(bench.header)), ("cells", _spice_text(bench.netlist))] + [
            (name, (ROOT / name).read_text()) for name in STAMPED]:
        digest.update(f"{name}\n{len(text)}\n".encode())
        digest.update(text.encode())
    return digest.hexdigest()


def record(bench, blocks, delays):
    fields = {key: value.tolist() if isinstance(value, np.ndarray) else value
              for key, value in vars(blocks).items() if not key.startswith("_")}
    return dict(corner=bench.corner, stamp=stamp(bench), stamped=["header", "cells"] + STAMPED,
                blocks=fields, delays=delays)


def differences(found, committed):
    """Parts of a run's characterisation that the committed one does not hold equal: its stamp, a
    field missing on either side, or a number off by more than EQUAL_SHARE of its field's largest."""
    if committed.get("stamp") != found["stamp"]:
        return ["stamp"]
    parts = []
    for group in ("blocks", "delays"):
        mine, theirs = _flat(found.get(group, {})), _flat(committed.get(group, {}))
        parts += [f"{group}.{key}" for key in sorted(mine.keys() ^ theirs.keys())]
        for key in sorted(mine.keys() & theirs.keys()):
            one, other = mine[key], theirs[key]
            if isinstance(one, str) or isinstance(other, str):
                same = one == other
            else:
                one, other = np.asarray(one, dtype=float), np.asarray(other, dtype=float)
                scale = max(float(np.max(np.abs(one), initial=0.0)), float(np.max(np.abs(other), initial=0.0)))
                same = one.shape == other.shape and bool(np.all(np.abs(one - other) <= EQUAL_SHARE * scale))
            if not same:
                parts.append(f"{group}.{key}")
    return parts


def _flat(fields, prefix=""):
    flat = {}
    for key, value in fields.items():
        if isinstance(value, dict):
            flat |= _flat(value, f"{prefix}{key}.")
        else:
            flat[prefix + key] = value
    return flat


def write(bench, blocks, delays):
    """The run's characterisation beside its decks; at a corner, whether the committed one equals it."""
    found = record(bench, blocks, delays)
    (bench.dir / "characterisation.json").write_text(json.dumps(found, indent=1) + "\n")
    if bench.seed:
        return
    path = COMMITTED / f"{bench.corner}.json"
    if not path.is_file():
        say(f"characterisation: no committed file {_shown(path)} for this corner")
        figure("characterisation_differs", 1)
        return
    parts = differences(found, json.loads(path.read_text()))
    if parts == ["stamp"]:
        say(f"characterisation: committed file {_shown(path)} is stale (its stamp differs)")
    elif parts:
        say(f"characterisation: committed file {_shown(path)} has this run's stamp and other figures: {', '.join(parts)}")
    else:
        say(f"characterisation: committed file {_shown(path)} has this run's stamp and figures")
    figure("characterisation_differs", int(bool(parts)))


def committed(bench, stamped=True):
    """The committed characterisation of the bench's corner, if its stamp is the bench's own.

    stamped=False reads a stale file too, for a check that replaces the figures that changed.
    """
    path = COMMITTED / f"{bench.corner}.json"
    if not path.is_file():
        raise RuntimeError(f"no committed characterisation {_shown(path)}: run make characterisation")
    found = json.loads(path.read_text())
    if stamped and found.get("stamp") != stamp(bench):
        raise RuntimeError(f"{_shown(path)} is stale: the cells, the header or a stamped file changed "
                           "since it was written; run make characterisation")
    fields = {key: np.asarray(value) if isinstance(value, list) else value for key, value in found["blocks"].items()}
    say(f"characterisation: read {_shown(path)}, written from {found.get('run', 'a blocks run')}")
    return model.Blocks(**fields), found["delays"]


def netlist_views(cells):
    """'schematic', or the schematic with the blocks that the cells file's comments name as extracted."""
    extracted = [line[2:].split(",")[0] for line in Path(cells).read_text().splitlines()
                 if line.startswith("* ") and ", extracted by" in line]
    return f"schematic with {' and '.join(extracted)} extracted" if extracted else "schematic"


def collect(folder, commit):
    """Copy each corner's characterisation.json out of a folder of blocks runs into characterisation/."""
    COMMITTED.mkdir(exist_ok=True)
    missing = []
    for corner in CORNERS:
        path = Path(folder) / corner / "characterisation.json"
        if not path.is_file():
            missing.append(corner)
            continue
        found = json.loads(path.read_text())
        views = netlist_views(Path(folder) / corner / "cells.spice")
        found = dict(note="Generated by make characterisation (python3 -m kerla.characterise) from a blocks bench "
                          "run; do not edit.", run=f"blocks bench, {corner}, {views}, commit {commit}") | found
        (COMMITTED / f"{corner}.json").write_text(json.dumps(found, indent=1) + "\n")
        print(f"wrote characterisation/{corner}.json")
    if missing:
        raise SystemExit(f"no characterisation.json from the blocks runs at {', '.join(missing)} in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.characterise")
    parser.add_argument("folder", help="folder of blocks runs, one subfolder a corner")
    parser.add_argument("--commit", required=True, help="commit of the sources that the runs used")
    args = parser.parse_args(argv)
    collect(args.folder, args.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
