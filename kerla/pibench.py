# Interpolator testbench stimulus and figures

import os
import sys

import numpy as np

from kerla.pi_decode import CELLS, CODES, changed_line, events
from kerla.pi_vectors import decode

PERIOD = 125e-12
LINE_EDGE = 50e-12
SKEW = 100e-12
EVENT_SPACING = 2 * PERIOD
# A 5 ps step limit moved every printed phase figure by at most 0.11 ps from a 2 ps limit
# at tt (largest step 3.847 against 3.882 ps), and takes a third less CPU time
STEP = 5e-12
WAVE_FILE = "pi_wave.txt"
PHASE_FILE = "pi_phase.txt"
EDGE_OFFSET = 16

# Divider on CKD: an edge counts once the differential clock passes the opposite threshold
EDGE_LEVEL = 0.05
MIN_CLOCK_EDGES = 8
LATCH_BANK_LOAD = "15f"
DIVIDER_OUTPUT_LOAD = "40f"

# Boundary tests: preset, settle, baseline, six events, tail
BOUNDARIES = (16, 32, 48, 0)
TEST_LENGTH = 21 * PERIOD
BASELINE = (5 * PERIOD, 7 * PERIOD)
FIRST_EVENT = 7 * PERIOD

# Static sweep: 65 windows (codes 0..63 and 0 again) after a longer first settle
SWEEP_START = len(BOUNDARIES) * TEST_LENGTH
SWEEP_SETTLE = 2 * PERIOD
HOLD = 4 * PERIOD
MEASURE_FROM = 3 * PERIOD
SWEEP_EVENT_SPACING = 60e-12
STOP = SWEEP_START + SWEEP_SETTLE + (CODES + 1) * HOLD
STRESS_STOP = TEST_LENGTH


class BenchError(Exception):
    pass


def line_names(prefix):
    return [f"{prefix}{cell}" for cell in range(CELLS)] + [f"{prefix}i", f"{prefix}q"]


def _bits(state):
    steer, sign_i, sign_q = state
    return [*steer, sign_i, sign_q]


def _line_index(name):
    if name == "si":
        return CELLS
    if name == "sq":
        return CELLS + 1
    return int(name[1:])


class Schedule:
    """Line transitions of both interpolators and the measurement windows."""

    def __init__(self):
        self.initial = {}
        self.changes = {"data": [], "edge": []}
        self.state = {}
        self.tests = []
        self.windows = []

        # Start both interpolators at the first boundary test
        for which, code in (("data", BOUNDARIES[0] - 1), ("edge", (BOUNDARIES[0] - 1 + EDGE_OFFSET) % CODES)):
            self.state[which] = decode(code)
            self.initial[which] = _bits(self.state[which])

        # Step across each quadrant boundary and back with skewed lines
        for number, boundary in enumerate(BOUNDARIES):
            start = number * TEST_LENGTH
            below, above = (boundary - 1) % CODES, (boundary + 1) % CODES
            for which, offset in (("data", 0), ("edge", EDGE_OFFSET)):
                if number:
                    self._preset(which, (below + offset) % CODES, start)
                time = start + FIRST_EVENT
                for begin, end in ((below, above), (above, below)):
                    direction = self._direction(begin, end)
                    for code in self._walk(begin, end):
                        steps = events((code - direction + offset) % CODES, (code + offset) % CODES)[1:]
                        for index, state in enumerate(steps):
                            # Delay all but the last line of a code step by the whole skew
                            late = SKEW if index < len(steps) - 1 else 0.0
                            self._apply(which, state, time + late)
                            time += EVENT_SPACING
            self.tests.append((boundary, start + BASELINE[0], start + BASELINE[1], start + FIRST_EVENT, start + TEST_LENGTH))

        # Sweep the 64 codes in order and come back to code 0
        for which, offset in (("data", 0), ("edge", EDGE_OFFSET)):
            self._preset(which, offset % CODES, SWEEP_START)
        for window in range(CODES + 1):
            begin = SWEEP_START + SWEEP_SETTLE + window * HOLD
            code = window % CODES
            if window:
                for which, offset in (("data", 0), ("edge", EDGE_OFFSET)):
                    before, after = (code - 1 + offset) % CODES, (code + offset) % CODES
                    for index, state in enumerate(events(before, after)[1:]):
                        self._apply(which, state, begin + index * SWEEP_EVENT_SPACING)
            self.windows.append((code, begin + MEASURE_FROM, begin + HOLD))

    @staticmethod
    def _direction(begin, end):
        return 1 if (end - begin) % CODES <= CODES // 2 else -1

    def _walk(self, begin, end):
        direction = self._direction(begin, end)
        code, codes = begin, []
        while code != end:
            code = (code + direction) % CODES
            codes.append(code)
        return codes

    def _apply(self, which, state, time):
        before = self.state[which]
        line = _line_index(changed_line(before, state))
        self.changes[which].append((time, line, _bits(state)[line]))
        self.state[which] = state

    def _preset(self, which, code, time):
        # Set every line at once: a preset lies outside every measured window
        target = decode(code)
        old, new = _bits(self.state[which]), _bits(target)
        for line in range(CELLS + 2):
            if old[line] != new[line]:
                self.changes[which].append((time, line, new[line]))
        self.state[which] = target

    def pwl(self, which, line):
        value = self.initial[which][line]
        points = [(0.0, value)]
        for time, changed, new in sorted(self.changes[which]):
            if changed != line:
                continue
            if new == value:
                raise BenchError(f"{which} line {line} set to its own level at {time:g}")
            points += [(time, value), (time + LINE_EDGE, new)]
            value = new
        return points


def _seconds(value):
    return f"{value * 1e12:.2f}p"


def gate_nodesets(prefix, data_bits, edge_bits, high="{vdd}"):
    """Nodesets for the switch gates of both interpolators from their 18 line levels."""
    lines = []
    for instance, bits in (("xdata", data_bits), ("xedge", edge_bits)):
        levels = {}
        for cell in range(CELLS):
            levels[f"xc{cell}.sd"] = bool(bits[cell])
            levels[f"xc{cell}.sb"] = not bits[cell]
            levels[f"xc{cell}.s1"] = not bits[cell]
            levels[f"xc{cell}.sq"] = bool(bits[cell])
        for name, bit in (("i", bits[CELLS]), ("q", bits[CELLS + 1])):
            levels[f"s{name}b"] = not bit
            levels[f"s{name}t"] = bool(bit)
            levels[f"xsd{name}.an"] = not bit
            levels[f"xsd{name}.ad"] = bool(bit)
        lines += [f".nodeset v({prefix}.{instance}.{node})={high if level else 0}" for node, level in levels.items()]
    return lines


def deck_text():
    schedule = Schedule()
    out = ["Phase interpolator: 64 static codes and quadrant steps with skewed lines", ""]
    out += ["* Start the switch gates at their logic levels. From an all-zero guess every",
            "* driver output floats on the first iteration, the switches then push the",
            "* emitter and tail nodes far off, and the HBT self-heating goes to NaN."]
    out += gate_nodesets("xdut", schedule.initial["data"], schedule.initial["edge"]) + [""]
    out += ["* supplies and bias", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iib vcc ib 50u", ""]
    out += ["* I and Q clocks, 500 mVppd at vcc - 0.3 V through 50 ohm, 25 ps edges.",
            "* They start from their common mode: a pulse source would hold one side of",
            "* every pair on through the operating point, and the self-heating left",
            "* behind would skew the duty cycle for many ns."]
    for name, delay in (("i", 0.0), ("q", PERIOD / 4)):
        for side, (first, second) in (("p", ("{vcc-0.175}", "{vcc-0.425}")), ("n", ("{vcc-0.425}", "{vcc-0.175}"))):
            points = [(0.0, "{vcc-0.3}"), (delay, "{vcc-0.3}"), (delay + 12.5e-12, first), (delay + 50e-12, first),
                      (delay + 75e-12, second), (delay + 112.5e-12, second), (delay + 137.5e-12, first)]
            if delay == 0.0:
                points = points[1:]
            pairs = " ".join(f"{_seconds(time)} {level}" for time, level in points)
            out.append(f"v{name}{side} g{name}{side} 0 pwl({pairs}) r={_seconds(delay + 12.5e-12)}")
        out.append(f"r{name}p g{name}p ck{name}_p 50")
        out.append(f"r{name}n g{name}n ck{name}_n 50")
    out.append("")

    data, edge = line_names("sd"), line_names("se")
    out += ["xdut cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n", "+ " + " ".join(data), "+ " + " ".join(edge),
            "+ ib vcc vdd 0 pi", ""]
    out += ["* CKE goes to the latch bank alone, which is not in this testbench: an estimated 30 fF a side"]
    for node in ("cke_p", "cke_n"):
        out.append(f"xl{node} {node} 0 cparasitic c=30f")
    out += ["* CKD drives clkdiv and the latch bank. The latch bank keeps its half of the",
            "* 30 fF estimate for both clock inputs."]
    for node in ("ckd_p", "ckd_n"):
        out.append(f"xl{node} {node} 0 cparasitic c={LATCH_BANK_LOAD}")
    out.append("")

    out += ["* divider on CKD with its own supply, so vcc_ma stays the interpolator's",
            "vvccd vccd 0 {vcc}", "iibd vccd ibd 50u", "* bias line as in the lane, about 300 um",
            "xcibd ibd 0 cparasitic c=45f",
            "xdiv ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ibd vccd 0 clkdiv",
            "* demultiplexer and converter clock inputs, estimated"]
    for node in ("ck4_p", "ck4_n", "ck2_p", "ck2_n", "ck1_p", "ck1_n"):
        out.append(f"xl{node} {node} 0 cparasitic c={DIVIDER_OUTPUT_LOAD}")
    out += ["* The dividers start from their balanced operating point, because an .ic on them",
            "* fails every operating-point method in this deck. ck4 starts toggling within a few",
            "* periods, before the first count at 625 ps, and a late start would show as skips.", ""]

    out += ["* steering and sign lines as logic outputs with 50 ps edges"]
    for which, names in (("data", data), ("edge", edge)):
        for line, name in enumerate(names):
            pairs = " ".join(f"{_seconds(time)} {'{vdd}' if level else '0'}" for time, level in schedule.pwl(which, line))
            out.append(f"v{name} {name} 0 pwl({pairs})")
    out.append("")

    out += [".control", "set wr_singlescale", "set wr_vecnames",
            "save v(ckd_p) v(ckd_n) v(cke_p) v(cke_n) v(cki_p) v(cki_n) v(ck4_p) v(ck4_n) i(vvcc) v(ib)",
            f"tran {_seconds(STEP)} {_seconds(STOP)}",
            "let vd = v(ckd_p) - v(ckd_n)", "let ve = v(cke_p) - v(cke_n)", "let vi = v(cki_p) - v(cki_n)",
            "let v4 = v(ck4_p) - v(ck4_n)", "let ivcc = -i(vvcc)", "let vib = v(ib)",
            f"wrdata {WAVE_FILE} vd ve vi v4 ivcc vib", "",
            "* rerun the first boundary test with every node saved for the stress figures",
            "destroy all", "delete all", "save all",
            f"tran {_seconds(STEP)} {_seconds(STRESS_STOP)}",
            "set filetype=ascii", "write stress.raw", "listing e", "* report the CPU time of this ngspice process",
            "shell python3 $ROOT/kerla/cputime.py ngspice",
            ".endc", "", ".end"]
    return "\n".join(out) + "\n"


# Measurements

def read_wave(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    try:
        table = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    with open(path) as handle:
        names = handle.readline().split()
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 100:
        raise BenchError(f"{path} holds no waveform table")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} has non-finite values or time that does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(t, v, direction):
    """Zero crossings by linear interpolation; direction +1 rising, -1 falling, 0 both."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise BenchError("waveform too short or mismatched")
    below = v < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = below[index]
    if direction > 0:
        return times[rising]
    if direction < 0:
        return times[~rising]
    return times, np.where(rising, 1, -1)


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def window_phase(clock_rises, reference_rises, begin, end, period=PERIOD):
    """Mean delay of the clock's rising edges in [begin, end) after the reference's rising edges."""
    picked = clock_rises[(clock_rises >= begin) & (clock_rises < end)]
    if picked.size == 0:
        raise BenchError(f"no clock edge between {begin:g} and {end:g} s")
    if reference_rises.size == 0 or reference_rises[0] > picked[0]:
        raise BenchError("no reference edge ahead of the window")
    delays = []
    for edge in picked:
        reference = reference_rises[reference_rises <= edge][-1]
        delays.append((edge - reference) % period)
    first = delays[0]
    return float(np.mean([first + _wrap(delay - first, period) for delay in delays])) % period


def code_figures(phases, period=PERIOD):
    """Figures of 65 window phases (codes in order, then the first code again)."""
    phases = np.asarray(phases, float)
    if phases.size != CODES + 1 or not np.all(np.isfinite(phases)):
        raise BenchError(f"need {CODES + 1} finite phases, got {phases.size}")
    steps = _wrap(np.diff(phases), period)
    winding = int(round(steps.sum() / period))
    curve = np.concatenate([[0.0], np.cumsum(steps[:-1])])
    residual = curve - np.arange(CODES) * steps.sum() / CODES
    return {
        "max_step_ps": float(np.max(np.abs(steps))) * 1e12,
        "reversals": int(np.sum(steps < 0)),
        "codes_per_period": CODES / winding if winding > 0 else 0.0,
        "inl_ps": float(residual.max() - residual.min()) / 2 * 1e12,
        "steps": steps,
    }


def half_period_change(times, directions, baseline, check):
    """Largest change of a half-period in check against its own kind in baseline."""
    times, directions = np.asarray(times, float), np.asarray(directions)
    if times.size < 3:
        raise BenchError("too few clock crossings")
    halves, kinds = np.diff(times), directions[:-1]
    reference = {}
    for kind in (1, -1):
        chosen = halves[(kinds == kind) & (times[:-1] >= baseline[0]) & (times[1:] <= baseline[1])]
        if chosen.size == 0:
            raise BenchError("no half-period in the baseline window")
        reference[kind] = chosen.mean()
    inside = (times[:-1] >= check[0]) & (times[1:] <= check[1])
    if not np.any(inside):
        raise BenchError("no half-period in the check window")
    return float(max(abs(half - reference[kind]) for half, kind in zip(halves[inside], kinds[inside])))


def threshold_edges(t, v, level=EDGE_LEVEL):
    """Edges of a differential clock with hysteresis: the times where v passes +level after being
    below -level (direction +1) or -level after being above +level (direction -1)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("clock waveform too short, mismatched or not finite")
    state = np.where(v > level, 1, np.where(v < -level, -1, 0))
    beyond = np.nonzero(state)[0]
    if beyond.size == 0:
        return np.array([]), np.array([], dtype=int)
    changed = np.nonzero(state[beyond][1:] != state[beyond][:-1])[0] + 1
    index = beyond[changed]
    directions = state[index]

    # Interpolate to the threshold between the last sample short of it and the first past it
    target = directions * level
    times = t[index - 1] + (target - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])
    return times, directions


def divider_skips(t, clock, divided, begin, end, level=EDGE_LEVEL):
    """Missing or extra toggles of a divide-by-two against the clock's rising edges in [begin, end).
    The toggles are counted from half a period before the first edge to half a period after the
    last, shifted by the divider's delay modulo the period."""
    clock_times, clock_directions = threshold_edges(t, clock, level)
    rises = clock_times[(clock_directions > 0) & (clock_times >= begin) & (clock_times < end)]
    if rises.size < MIN_CLOCK_EDGES:
        raise BenchError(f"{rises.size} rising clock edges between {begin:g} and {end:g} s")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    toggles, _ = threshold_edges(t, divided, level)

    # Take the delay as the circular mean over the toggles among the counted edges
    among = toggles[(toggles >= rises[0]) & (toggles < rises[-1] + period)]
    if among.size == 0:
        return int(rises.size)
    angle = np.angle(np.mean(np.exp(2j * np.pi * (among - rises[0]) / period)))
    delay = (angle / (2 * np.pi)) % 1.0 * period

    counted = np.sum((toggles >= rises[0] + delay - period / 2) & (toggles < rises[-1] + delay + period / 2))
    return int(abs(counted - rises.size))


def figures(wave, schedule=None):
    schedule = schedule or Schedule()
    t = wave["time"]
    reference = crossings(t, wave["vi"], 1)
    result = {}

    # Static sweep of both interpolators
    for which, column, suffix in (("data", "vd", ""), ("edge", "ve", "_e")):
        rises = crossings(t, wave[column], 1)
        phases = [window_phase(rises, reference, begin, end) for _, begin, end in schedule.windows]
        found = code_figures(phases)
        for name in ("max_step_ps", "reversals", "codes_per_period", "inl_ps"):
            result[name.replace("_ps", suffix + "_ps") if name.endswith("_ps") else name + suffix] = found[name]
        result[f"phases{suffix}"] = phases

    # Half-periods of CKD while the code crosses each boundary
    times, directions = crossings(t, wave["vd"], 0)
    changes = [half_period_change(times, directions, (base_from, base_to), (check_from, check_to))
               for _, base_from, base_to, check_from, check_to in schedule.tests]
    result["boundary_step_ps"] = max(changes) * 1e12

    # ck4 edges over each boundary test, up to a period before the next preset
    if "v4" not in wave:
        raise BenchError("the waveform holds no ck4 column (v4)")
    result["ck4_skips"] = 0
    for boundary, base_from, _, _, check_to in schedule.tests:
        skips = divider_skips(t, wave["vd"], wave["v4"], base_from, check_to - PERIOD)
        result[f"ck4_skips_{boundary}"] = skips
        result["ck4_skips"] += skips
    result["ckd_phase0_ps"] = result["phases"][0] * 1e12
    result["vcc_ma"] = float(np.trapezoid(wave["ivcc"], t) / (t[-1] - t[0])) * 1e3
    result["ibias_v"] = float(np.median(wave["vib"]))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading {WAVE_FILE} in {folder}", flush=True)
    schedule = Schedule()
    found = figures(read_wave(os.path.join(folder, WAVE_FILE)), schedule)

    # Write the data and edge curves for the model
    with open(os.path.join(folder, PHASE_FILE), "w") as handle:
        handle.write("code data_ps edge_ps\n")
        for window in range(CODES):
            code = schedule.windows[window][0]
            edge_window = (code - EDGE_OFFSET) % CODES
            handle.write(f"{code} {found['phases'][window] * 1e12:.4f} {found['phases_e'][edge_window] * 1e12:.4f}\n")

    skip_names = [f"ck4_skips_{boundary}" for boundary in BOUNDARIES] + ["ck4_skips"]
    for name in ("max_step_ps", "reversals", "codes_per_period", "inl_ps", "boundary_step_ps",
                 "max_step_e_ps", "reversals_e", "codes_per_period_e", "inl_e_ps", "ckd_phase0_ps", "vcc_ma", "ibias_v",
                 *skip_names):
        value = found[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # Fail the run on a divider skip
    if found["ck4_skips"]:
        print(f"pibench: ck4 missed or gained {found['ck4_skips']} edges across the boundary tests", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["deck"]:
        sys.stdout.write(deck_text())
    else:
        try:
            sys.exit(main())
        except BenchError as error:
            print(f"pibench: failed: {error}", file=sys.stderr)
            sys.exit(1)
