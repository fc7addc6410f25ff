# Block runs, model and transistor lane

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kerla import bitmap, loop, measure, model, pi_decode, pibench, prbs, streams

UI = 62.5e-12
CLOCK_PERIOD = 125e-12
BIT_RATE = 16e9
SWING_V = 0.4
SOURCE_EMF_V = 2 * SWING_V
SOURCE_EDGE = 20e-12
CLOCK_EDGE = 25e-12
CLOCK_SWING_V = 0.5
STREAM_PERIOD = 8 * UI
RJ_RMS_UI = 0.015
ASYM_UI = 0.1
PPM = 200
MODEL_BITS = 1_000_000
MODEL_SEED = 7

# Step run
STEP_AT = 8 * UI
STEP_LENGTH = 3e-9
STEP_DT = UI / 64
SMALL_STEP = 0.01
LINEAR_LIMIT = 0.3

# Interpolator run
PI_SETTLE = 3e-9
PI_PERIODS_PER_CODE = 2

# Latch runs
LATCH_AMPLITUDE_V = 0.02
LATCH_SHARE = 0.5
LATCH_EDGE = 4e-12
LATCH_START = 0.5e-9
LATCH_PITCH = 0.7e-12
OFFSET_RANGE_V = 0.008
LATCH_ATTEMPTS = 8
OFFSET_PERIODS = 32
WARM_PERIODS = 3
SWEEP_PERIODS = 3
EDGE_EARLIEST = -60e-12
EDGE_LATEST = 80e-12
MAX_BRACKET = 30e-12
SAMPLER_P = "xdut.sampler_p"
SAMPLER_N = "xdut.sampler_n"

# Lane run
LEAD_IN_UI = 66
SENT_BITS = 266
PIPELINE_MARGIN = 2e-9
ALIGN_BITS = 96
LANE_STEP = 4e-12
STEER_AT = 100e-12
COMPARED_MIN = 254
PAD_MEAN_LIMIT_PCT = 2.0

SUPPLIES = ["term", "ctle", "limamp", "pi", "latch", "clkdiv", "demux", "c2c", "bias"]
BLOCK_NAMES = {"term": "term", "ctle": "ctle", "limamp": "limamp", "pi": "pi", "latch": "latch_bank",
               "clkdiv": "clkdiv", "demux": "demux4", "c2c": "cml2cmos", "bias": "bias"}
BUDGET_MA = {"term": 0.2, "ctle": 3.5, "limamp": 4.5, "pi": 10.0, "latch": 18.0, "clkdiv": 5.0,
             "demux": 16.0, "c2c": 17 * 0.15, "bias": 0.8, "vdd": 5.0}

# The HBT self-heating limiter can be handed NaN on the first operating-point iteration, after
# which gmin and source stepping fail. gmin is raised to 1e-10 S because the interpolator's
# operating point fails without it. A 1 Tohm shunt on every node is needed by the interpolator
# decks but breaks some latch sweeps, so a deck whose operating point fails is run again with
# the next set.
OPTION_SETS = [".option rshunt=1e12 gmin=1e-10", ".option gmin=1e-10"]

# The whole lane converged with gmin alone at tt and ss_hot after the first set had failed, and
# a failed try costs minutes, so its deck tries gmin alone first. Gear integration takes the
# lane transient in less than half the CPU time of the trapezoidal rule; over 7 ns of the lane
# at tt the two put the latch-input crossings at most 0.72 ps apart.
LANE_OPTION_SETS = [options + " method=gear" for options in OPTION_SETS[::-1]]

# At 85 C the kit's HBT model hands NaN to its self-heating limiter on the first Newton step of
# every operating point, even for one transistor, and gmin stepping then starts from that NaN.
# The step deck failed so at ss_hot with the shunt, and with a third copy under both sets
# above. It converges when it starts with gmin stepping (noopiter), which leaves the solution
# unchanged, so decks without the interpolator start there.
BLOCK_OPTION_SETS = [".option gmin=1e-10 noopiter"] + OPTION_SETS
OPERATING_POINT_FAILED = re.compile(r"Transient op failed|initial timepoint")

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|"
                         r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                         r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")


def say(text):
    """Progress line; never holds '=', which would read as a figure."""
    print(text.replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Bench context

class Bench:
    def __init__(self, root, folder, header, netlist, corner, vcc, vdd, seed=None):
        self.root = Path(root).resolve()
        self.dir = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve() if netlist else None
        self.corner = corner
        self.vcc = float(vcc)
        self.vdd = float(vdd)
        self.seed = seed
        self.cpu = {}
        self.dir.mkdir(parents=True, exist_ok=True)
        self.write_spiceinit()

    @classmethod
    def from_environment(cls):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VCC", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(Path.cwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VCC"],
                   os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_SEED") or None)

    def write_spiceinit(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in KIT_OSDI]
        (self.dir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def includes(self, channel=False, lane=True):
        lines = [f'.include "{self.header}"']
        if self.netlist:
            lines.append(f'.include "{self.netlist}"')
        if lane:
            lines.append(f'.include "{self.root / "circuits/lane.spice"}"')
        if channel:
            lines.append(f'.include "{self.root / "channel/channel.spice"}"')
        return "\n".join(lines)

    def simulate(self, name, title, body, saves, analysis, channel=False, lane=True, option_sets=OPTION_SETS):
        """Run one deck in the bench folder and return its saved vectors."""
        raw = self.dir / f"{name}.raw"
        log = self.dir / f"{name}.log"
        saves = " ".join(saves)
        self.cpu[name] = 0.0
        for attempt, options in enumerate(option_sets):
            raw.unlink(missing_ok=True)
            deck = (f"* Kerla {title}\n{self.includes(channel, lane)}\n{options}\n{body}\n.save {saves}\n"
                    f".control\nset filetype=binary\n{analysis}\nwrite {raw.name}\n.endc\n.end\n")
            (self.dir / f"{name}.sp").write_text(deck)
            try:
                self.cpu[name] += run_ngspice(self.dir, f"{name}.sp", log)
                break
            except SimulationError as error:
                self.cpu[name] += error.cpu
                text = log.read_text(errors="replace")
                if attempt == len(option_sets) - 1 or not OPERATING_POINT_FAILED.search(text):
                    raise
                log.rename(self.dir / f"{name}.op{attempt}.log")
                say(f"{name}: operating point failed with '{options}', trying the next option set")
        return read_raw(raw)


class SimulationError(RuntimeError):
    def __init__(self, text, cpu):
        super().__init__(text)
        self.cpu = cpu


def run_ngspice(folder, deck, log):
    """Run ngspice in batch mode; return its CPU seconds, raise on any failure."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                 env=environment)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log).read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    cpu = usage.ru_utime + usage.ru_stime
    if child.returncode != 0 or found:
        reason = found[0] if found else f"exit code {child.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason} (see {log})", cpu)
    return cpu


def read_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name: node names bare, currents as i(source)."""
    data = Path(path).read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise RuntimeError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise RuntimeError(f"{path} holds complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = next(k for k, line in enumerate(lines) if line.startswith("Variables:")) + 1
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        name = match[1] if match else name
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        vectors[name] = values[:, k].copy()
    if "time" in vectors and np.any(np.diff(vectors["time"]) <= 0):
        raise RuntimeError(f"{path} has a time axis that does not increase")
    return vectors


# Stimulus

def pwl(points):
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return "pwl(" + text + ")"


def wrap(line, width=100):
    """Split a long SPICE line into continuation lines."""
    words, lines, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def source_points(bits, t0, ui=UI, high=SOURCE_EMF_V / 2, rest=None, edge=SOURCE_EDGE, asym_ui=0.0):
    """Differential EMF of a bit sequence: bit n spans t0 + [n, n + 1) ui, edges centred on the
    boundaries. Before t0 the source rests at rest (default: the mean of the bits). A positive
    asym_ui slows every falling edge by 2 x asym_ui x ui, which moves its mid-crossing later by
    asym_ui, and a negative one slows every rising edge in the same way."""
    bits = np.asarray(bits)
    levels = np.where(bits > 0, high, -high)
    rest = float(np.mean(levels)) if rest is None else rest
    slow_fall = max(2 * asym_ui * ui, 0.0)
    slow_rise = max(-2 * asym_ui * ui, 0.0)
    points = [(0.0, rest)]
    previous = rest
    for n, level in enumerate(levels):
        if level == previous:
            continue
        boundary = t0 + n * ui
        length = edge + (slow_fall if level < previous else slow_rise)
        points += [(boundary - edge / 2, previous), (boundary - edge / 2 + length, level)]
        previous = level
    return points, rest


def clock_lines(name, p, n, crossing, high, low, edge=CLOCK_EDGE, period=CLOCK_PERIOD):
    """CML bench clock through 50 ohm per side, rising differential crossing at crossing mod period."""
    delay = (crossing - edge / 2) % period
    width = period / 2 - edge
    spec = f"{delay:.6e} {edge:.6e} {edge:.6e} {width:.6e} {period:.6e}"
    return "\n".join([
        f"v{name}p {name}_ep 0 pulse({low} {high} {spec})",
        f"r{name}p {name}_ep {p} 50",
        f"v{name}n {name}_en 0 pulse({high} {low} {spec})",
        f"r{name}n {name}_en {n} 50"])


def bench_clock_levels(vcc, swing=CLOCK_SWING_V):
    middle = vcc - 0.3
    return middle + swing / 4, middle - swing / 4


def data_source(name, p, n, points):
    """Bench data source: EMF split across both sides, 50 ohm each, AC-coupled through 100 nF,
    200 fF far-end pad capacitance per side."""
    plus = wrap(f"v{name}p {name}_ep 0 " + pwl([(t, v / 2) for t, v in points]))
    minus = wrap(f"v{name}n {name}_en 0 " + pwl([(t, -v / 2) for t, v in points]))
    return "\n".join([
        plus, minus,
        f"r{name}p {name}_ep {name}_rp 50", f"r{name}n {name}_en {name}_rn 50",
        f"c{name}p {name}_rp {p} 100n", f"c{name}n {name}_rn {n} 100n",
        f"c{name}fp {p} 0 200f", f"c{name}fn {n} 0 200f"])


def steering_lines(code):
    """Interpolator line levels (0 or 1) for one code: 16 steering bits, I sign, Q sign."""
    steer, sign_i, sign_q = pi_decode.decode(int(code) % 64)
    return [int(bool(bit)) for bit in steer] + [int(bool(sign_i)), int(bool(sign_q))]


STEER_DATA = [f"sd{k}" for k in range(16)] + ["sdi", "sdq"]
STEER_EDGE = [f"se{k}" for k in range(16)] + ["sei", "seq"]


def static_steering(data_code, edge_code):
    """Steering levels held from STEER_AT on. Every line starts low because the operating point of
    the whole lane fails to converge with some codes applied from the start."""
    lines = []
    for names, code in ((STEER_DATA, data_code), (STEER_EDGE, edge_code)):
        for net, level in zip(names, steering_lines(code)):
            if level:
                lines.append(f"v{net} {net} 0 pwl(0 0 {STEER_AT:.6e} 0 {STEER_AT + SOURCE_EDGE:.6e} {{vdd}})")
            else:
                lines.append(f"v{net} {net} 0 0")
    return "\n".join(lines)


def crossings(t, v, rising=True):
    """Zero crossings of v in one direction, linearly interpolated."""
    above = v > 0
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def diff(vectors, p, n):
    return vectors[p] - vectors[n]


# (b) interpolator phase against code

def sweep_codes():
    """Data codes of the pi_phase run, one a segment: 0 to 63 and back down to 0."""
    return np.concatenate([np.arange(64), np.arange(63, -1, -1)])


def pi_deck(bench):
    """Code sweep up through all 64 data codes and back down while the clocks run, pi loaded by
    latch_bank and clkdiv. Segment 0 holds code 0 for PI_SETTLE, every other segment one
    code for PI_PERIODS_PER_CODE clock periods."""
    high, low = bench_clock_levels(bench.vcc)
    segment = PI_PERIODS_PER_CODE * CLOCK_PERIOD
    codes = sweep_codes()
    starts = np.concatenate([[0.0], PI_SETTLE + segment * np.arange(codes.size - 1)])
    stop = PI_SETTLE + segment * (codes.size - 1)

    lines = ["* interpolator switch gates start at the levels of code 0"]
    lines += pibench.gate_nodesets("xpi", steering_lines(0), steering_lines(16))
    lines += ["* supplies and bias", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}"]
    lines += [f"iib{k} vcc ib{k} 50u" for k in range(3)]
    lines += ["* bench clocks", clock_lines("cki", "cki_p", "cki_n", 0.0, high, low),
              clock_lines("ckq", "ckq_p", "ckq_n", CLOCK_PERIOD / 4, high, low)]

    # step every line at the start of each code's segment
    lines.append("* steering, one code a segment")
    table = {names: np.array([steering_lines(code + offset) for code in codes])
             for names, offset in ((tuple(STEER_DATA), 0), (tuple(STEER_EDGE), 16))}
    for names, levels in table.items():
        for column, net in enumerate(names):
            points, previous = [(0.0, levels[0, column])], levels[0, column]
            for k in range(1, codes.size):
                if levels[k, column] != previous:
                    points += [(starts[k], previous), (starts[k] + SOURCE_EDGE, levels[k, column])]
                    previous = levels[k, column]
            values = " ".join(f"{t:.6e} {{{'vdd' if v else '0'}}}" for t, v in points)
            lines.append(wrap(f"v{net} {net} 0 pwl({values})"))

    cm = bench.vcc - 0.25
    lines += [
        "* interpolator and its loads",
        "xpi cki_p cki_n ckq_p ckq_n ckd_p ckd_n cke_p cke_n " + " ".join(STEER_DATA + STEER_EDGE)
        + " ib0 vcc vdd 0 pi",
        "xwckd ckd_p ckd_n ckdl_p ckdl_n 0 lane_ckwire",
        "xwcke cke_p cke_n ckel_p ckel_n 0 lane_ckwire",
        "* static data through 50 ohm; driven stiffly, the loaded interpolator's operating point fails",
        f"vdp dsrc_p 0 {cm + 0.1:.4f}", f"vdn dsrc_n 0 {cm - 0.1:.4f}", "rdp dsrc_p dl_p 50", "rdn dsrc_n dl_n 50",
        "xlatch dl_p dl_n ckdl_p ckdl_n ckel_p ckel_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ib1 vcc 0 latch_bank",
        "xdiv ckdl_p ckdl_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n ib2 vcc 0 clkdiv",
        "* demux4 inputs, estimated",
    ]
    lines += [f"xcq{k}{side} q{k}_{side} 0 cparasitic c=20f" for k in range(4) for side in "pn"]
    lines += [f"xcck{k}{side} ck{k}_{side} 0 cparasitic c=40f" for k in (4, 2, 1) for side in "pn"]
    return "\n".join(lines), stop, starts


def interpolator_phase(bench):
    say("interpolator: 64 data codes up and back down, I and Q bench clocks at 8 GHz")
    body, stop, starts = pi_deck(bench)
    vectors = bench.simulate("pi_phase", "interpolator phase against code", body,
                             ["v(ckdl_p)", "v(ckdl_n)"], f"tran 2p {stop:.6e}")
    t = vectors["time"]
    ckd = diff(vectors, "ckdl_p", "ckdl_n")
    rising = crossings(t, ckd)
    read = code_phases(rising, starts, np.append(starts[1:], stop))
    phase, drift = up_down_mean(sweep_codes(), read)
    say(f"interpolator: the two readings of a code differ by {np.min(drift):.2f} to {np.max(drift):.2f} ps")
    level = (np.percentile(vectors["ckdl_p"][t > PI_SETTLE], 98), np.percentile(vectors["ckdl_p"][t > PI_SETTLE], 2))
    return unwrap_ps(phase * 1e12), level


def code_phases(rising, starts, ends, period=CLOCK_PERIOD):
    """Phase of the last CKD rising crossing that each code sets, modulo period.

    A code whose phase sits on the period boundary puts its last crossing a few ps past its own
    end. The next code's lines have barely begun to move by then, so a crossing up to an eighth
    of a period after the end still counts as the code's own.
    """
    rising = np.asarray(rising, dtype=float)
    guard = period / 8
    phase = np.empty(len(starts))
    for code, (start, end) in enumerate(zip(starts, ends)):
        own = rising[(rising >= start + guard) & (rising <= end + guard)]
        if own.size == 0:
            raise RuntimeError(f"code {code}: no CKD rising crossing")
        phase[code] = own[-1] % period
    return phase


def up_down_mean(codes, read, period=CLOCK_PERIOD):
    """Each code's phase as the mean of its reading on the way up and on the way down.

    Code k is read up at segment k and down at segment 127 - k, so the two readings of every
    code straddle the same instant: a drift that is linear in time, such as the slow drift of
    the phase after the operating point, cancels, and so does the lag of the last step,
    which comes from below on the way up and from above on the way down. Returns the phases
    modulo period and each code's down reading less its up reading, in ps.
    """
    codes = np.asarray(codes)
    read = np.asarray(read, dtype=float)
    if codes.shape != read.shape:
        raise RuntimeError("one reading a segment is needed")
    phase = np.empty(64)
    apart = np.empty(64)
    for code in range(64):
        where = np.nonzero(codes == code)[0]
        if where.size != 2:
            raise RuntimeError(f"code {code} is read {where.size} times, not twice")
        up, down = read[where[0]], read[where[1]]
        step = (down - up + period / 2) % period - period / 2
        phase[code] = (up + step / 2) % period
        apart[code] = step * 1e12
    return phase, apart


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
                                 channel=True, option_sets=BLOCK_OPTION_SETS)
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
        "* bench clocks, CKE half a UI after CKD",
        clock_lines("ckd", "ckd_p", "ckd_n", 0.0, high, low),
        clock_lines("cke", "cke_p", "cke_n", CLOCK_PERIOD / 4, high, low),
        "* data", plus, minus, "rdp dsrc_p d_p 50", "rdn dsrc_n d_n 50",
        "xdut d_p d_n ckd_p ckd_n cke_p cke_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ib vcc 0 latch_bank",
        "* demux4 inputs, estimated"]
    lines += [f"xcq{k}{s} q{k}_{s} 0 cparasitic c=20f" for k in range(4) for s in "pn"]
    return "\n".join(lines)


LATCH_SAVES = ["v(q0_p)", "v(q0_n)", "v(d_p)", "v(d_n)", f"v({SAMPLER_P})", f"v({SAMPLER_N})"]


def sweep_pieces(offsets, levels, amplitude, guess):
    """Data for a sampling sweep, three periods a point: a rising edge at CKD rise + guess + offset,
    a settled high bit, then a settled low bit, with the falling edge half a period after the
    high bit's sample. levels holds each point's DC shift."""
    pieces = [(0.0, levels[0] - amplitude)]
    t = LATCH_START
    for k, (offset, level) in enumerate(zip(offsets, levels)):
        rise = t + guess + offset
        fall = t + 1.5 * CLOCK_PERIOD + guess
        after = levels[min(k + 1, len(levels) - 1)]
        pieces += [(rise - LATCH_EDGE / 2, pieces[-1][1]), (rise + LATCH_EDGE / 2, level + amplitude),
                   (fall - LATCH_EDGE / 2, level + amplitude), (fall + LATCH_EDGE / 2, after - amplitude)]
        t += SWEEP_PERIODS * CLOCK_PERIOD
    return pieces, t


def decisions(t, q, first, periods, expected, read=None):
    """q0's sign for each period's sample and the delay after the period start at which it is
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


def latch_sweep(bench, name, high, low, common, guess, sweeps, amplitude, read=None):
    """Rising-edge sweeps, one (offsets, DC level) pair each. Returns the threshold of each, the
    edge's delay through the data buffer, its -share to +share rise time at the pins, and q0's
    read delay."""
    offsets = np.concatenate([np.asarray(o) for o, _ in sweeps])
    levels = np.concatenate([np.full(len(o), level) for o, level in sweeps])
    if np.any(guess + offsets < EDGE_EARLIEST) or np.any(guess + offsets > EDGE_LATEST):
        raise RuntimeError("sweep edge outside the span its pattern keeps settled")

    # repeat the first point a few times ahead of the sweep; the first decisions after the
    # operating point are not yet those of a running latch
    warm = SWEEP_PERIODS * WARM_PERIODS
    pieces, stop = sweep_pieces(np.concatenate([np.full(WARM_PERIODS, offsets[0]), offsets]),
                                np.concatenate([np.full(WARM_PERIODS, levels[0]), levels]), amplitude, guess)
    body = latch_deck(bench, high, low, common, pieces, stop)
    vectors = bench.simulate(name, "latch sampling sweep", body, LATCH_SAVES, f"tran 1p {stop + 3 * CLOCK_PERIOD:.6e}",
                             option_sets=BLOCK_OPTION_SETS)
    t = vectors["time"]
    q = diff(vectors, "q0_p", "q0_n")

    # the second and third period of every point read high and low
    periods = warm + SWEEP_PERIODS * offsets.size
    expected = np.full(periods, np.nan)
    expected[warm + 1::SWEEP_PERIODS] = 1.0
    expected[warm + 2::SWEEP_PERIODS] = 0.0
    span = np.max(np.abs(offsets - np.median(offsets)))
    far = np.abs(offsets - np.median(offsets)) > 0.9 * span
    if read is None:
        expected[warm::SWEEP_PERIODS][far] = np.where(offsets[far] < np.median(offsets), 1.0, 0.0)
    taken, read = decisions(t, q, LATCH_START, periods, expected, read)
    taken = taken[warm:]
    if not taken[1::SWEEP_PERIODS].all() or taken[2::SWEEP_PERIODS].any():
        raise RuntimeError("latch lost a settled bit")
    found, k = [], 0
    for sweep_offsets, _ in sweeps:
        count = len(sweep_offsets)
        found.append(threshold(sweep_offsets, taken[0::SWEEP_PERIODS][k:k + count]))
        k += count

    # the first warm-up edge alone starts from a low bit settled since the operating point
    rise = LATCH_START + guess + offsets[0]
    entry, ramp = node_edge(t, diff(vectors, "d_p", "d_n"), rise, LATCH_SHARE)
    lag, _ = node_edge(t, diff(vectors, SAMPLER_P, SAMPLER_N), rise, LATCH_SHARE)
    return found, lag - entry, ramp, read


def latch_offset(bench, high, low, common):
    """DC input ramped up then down through the decision level; the mean of both flips, at the
    pins and at the sampler input."""
    periods = OFFSET_PERIODS
    ramp = np.linspace(-OFFSET_RANGE_V, OFFSET_RANGE_V, periods)
    levels = np.concatenate([ramp, ramp[::-1]])
    pieces = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        t = LATCH_START + k * CLOCK_PERIOD + CLOCK_PERIOD / 2
        pieces += [(t - LATCH_EDGE / 2, pieces[-1][1]), (t + LATCH_EDGE / 2, level)]
    stop = LATCH_START + (2 * periods + 3) * CLOCK_PERIOD
    body = latch_deck(bench, high, low, common, pieces, stop)
    vectors = bench.simulate("latch_offset", "latch offset", body, LATCH_SAVES, f"tran 2p {stop:.6e}",
                             option_sets=BLOCK_OPTION_SETS)
    t = vectors["time"]
    q = diff(vectors, "q0_p", "q0_n")
    node = diff(vectors, SAMPLER_P, SAMPLER_N)

    # whole-period means need no read phase, and the latency cancels between the two ramps
    edges = LATCH_START + CLOCK_PERIOD / 2 + np.arange(2 * periods + 3) * CLOCK_PERIOD
    sign = np.array([np.mean(q[(t >= a) & (t < b)]) > 0 for a, b in zip(edges[:-1], edges[1:])])
    up, down = sign[:periods + 3], sign[periods:]
    rise = np.nonzero(~up[:-1] & up[1:])[0]
    fall = np.nonzero(down[:-1] & ~down[1:])[0]
    if rise.size != 1 or fall.size != 1:
        raise RuntimeError("latch offset outside the ramp, or decisions chatter")
    step = ramp[1] - ramp[0]
    flip_up = ramp[0] + (rise[0] + 0.5) * step
    flip_down = ramp[-1] - (fall[0] + 0.5) * step
    pins = 0.5 * (flip_up + flip_down)

    # the data buffer's gain and offset, from the sampler input's mean while each level is held
    held = np.array([np.mean(node[(t >= a) & (t < b)]) for a, b in zip(edges[:-1], edges[1:])])[:2 * periods]
    gain, shift = np.polyfit(levels, held, 1)
    if not gain > 0:
        raise RuntimeError("sampler input does not follow the data pins")
    return pins, shift + gain * pins, gain


def latch_figures(bench, high, low, common, guess=20e-12):
    """Offset, effective sampling delay after the CKD crossing, and aperture, at the latch bank pins.

    The aperture is the width of a uniform sampling window with the measured spread between the
    data-edge times at which an edge, shifted by +-LATCH_SHARE of its amplitude, is taken half the
    time, less the edge's own rise at the pins between those levels, over LATCH_SHARE.
    """
    say("latch: offset from a slow DC ramp up and down")
    pins, offset, gain = latch_offset(bench, high, low, common)
    say(f"latch: offset {pins * 1e3:.2f} mV at the pins, {offset * 1e3:.2f} mV at the sampler input, "
        f"data buffer gain {gain:.2f}")
    amplitude = LATCH_AMPLITUDE_V

    say(f"latch: sampling instant, coarse sweep of a {amplitude * 1e3:.0f} mV edge")
    coarse = np.linspace(-60e-12, 60e-12, 25)
    (middle,), _, _, read = latch_sweep(bench, "latch_coarse", high, low, common, guess, [(coarse, pins)], amplitude)
    if not np.isfinite(middle):
        raise RuntimeError("sampling instant outside the coarse sweep")
    centres = [guess + middle] * 3

    # narrow each level's bracket down to the final pitch, and move it by one width where the
    # threshold lay outside. Decisions near a threshold repeat to about 1 ps only, so a bracket
    # never gets narrower than four final pitches.
    percent = round(50 * (1 - LATCH_SHARE))
    say(f"latch: sampling window at {percent}, 50 and {100 - percent} %")
    shares = (LATCH_SHARE, 0.0, -LATCH_SHARE)
    widths = [10e-12] * 3
    floor = 4 * LATCH_PITCH
    for attempt in range(LATCH_ATTEMPTS):
        centres = [float(np.clip(centre, EDGE_EARLIEST + width, EDGE_LATEST - width))
                   for centre, width in zip(centres, widths)]
        sweeps = [(centre - guess + np.linspace(-width, width, 9), pins + share * amplitude)
                  for centre, width, share in zip(centres, widths, shares)]
        found, lag, ramp, _ = latch_sweep(bench, f"latch_fine{attempt}", high, low, common, guess, sweeps,
                                          amplitude, read)
        pitch = max(widths) / 4
        if all(np.isfinite(found)) and pitch <= LATCH_PITCH * 1.001:
            centres = [guess + value for value in found]
            break
        for k, value in enumerate(found):
            if np.isfinite(value):
                centres[k] = guess + value
                widths[k] = max(widths[k] / 4, floor)
            else:
                centres[k] += np.sign(value) * widths[k]
                widths[k] = min(2 * widths[k], MAX_BRACKET)
    else:
        missed = [f"{round(50 * (1 - share))} %" for share, value in zip(shares, found) if not np.isfinite(value)]
        raise RuntimeError(f"sampling window edges not found to {LATCH_PITCH * 1e12:.1f} ps"
                           + (f"; the latch never decides at the {', '.join(missed)} level between "
                              f"{EDGE_EARLIEST * 1e12:.0f} and {EDGE_LATEST * 1e12:.0f} ps" if missed else ""))

    # the model's step is read at the pins, so the figures stay there
    say(f"latch: the data buffer delays the edge by {lag * 1e12:.1f} ps; offset {offset * 1e3:.2f} mV "
        "at the sampler inputs")
    latest, middle, earliest = centres
    aperture = max(latest - earliest - ramp, 0.0) / LATCH_SHARE
    return middle, aperture, pins


# (d) model figures

def loop_runs(blocks, detector):
    """The loop at +-200 ppm with 0.1 UI asymmetry of either sign; the worst offset and wander."""
    runs = []
    for ppm in (PPM, -PPM):
        for asym in (ASYM_UI, -ASYM_UI):
            result = loop.run(blocks, ppm, asym, MODEL_BITS, MODEL_SEED, detector=detector)
            say(f"{detector} loop {ppm:+d} ppm, asymmetry {asym:+.2f} UI: offset {result['phase_offset_ui']:.4f} UI, "
                f"wander {result['wander_pp_ui']:.4f} UI, code {result['data_code']}")
            runs.append(result)

    # a closed statistical eye leaves no centre to measure the offset from; max() would skip it
    values = np.array([[run["phase_offset_ui"], run["wander_pp_ui"]] for run in runs])
    if not np.isfinite(values).all():
        raise RuntimeError("a loop run has no finite phase offset or wander (statistical eye closed at 1e-12)")
    return runs, float(np.max(np.abs(values[:, 0]))), float(np.max(values[:, 1]))


def model_figures(blocks):
    say("model: loop at +-200 ppm with 0.1 UI asymmetry both ways, 1e6 bits each")
    runs, offset, wander = loop_runs(blocks, "post")
    figure("phase_offset_ui", offset)
    figure("wander_pp_ui", wander)
    figure("wander_bits", min(run["wander_bits"] for run in runs))
    figure("margin_ui", model.margin(blocks, wander, RJ_RMS_UI))

    # the plain Alexander loop is printed for the datasheet and judged by no row
    say("model: plain Alexander loop, every edge voting, same four runs")
    try:
        _, plain_offset, plain_wander = loop_runs(blocks, "plain")
    except RuntimeError as error:
        say(f"plain loop: {error}, so no plain figures")
    else:
        figure("plain_phase_offset_ui", plain_offset)
        figure("plain_wander_pp_ui", plain_wander)
        figure("plain_margin_ui", model.margin(blocks, plain_wander, RJ_RMS_UI))

    say("model: lock time from each of 64 forced codes at +-200 ppm")
    lock = max(loop.lock_time_us(blocks, ppm, ASYM_UI, MODEL_SEED) for ppm in (PPM, -PPM))
    figure("lock_time_us", lock)

    eye = model.eye(blocks, 0.0)
    figure("model_eye_width_ui", eye["width_ui"])
    figure("model_eye_height_mv", eye["height_mv"])
    return eye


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
    latch_delay, aperture, offset = latch_figures(bench, ck_high, ck_low, common)
    say(f"latch: sampling {latch_delay * 1e12:.2f} ps after the CKD crossing, aperture {aperture * 1e12:.2f} ps, "
        f"offset {offset * 1e3:.2f} mV")

    # pi_phase_ps is the effective D0 sampling instant in the source's bit frame
    blocks = model.Blocks(corner=bench.corner, ui=UI, dt=STEP_DT, step=step, swing_v=swing,
                          pi_phase_ps=phase_ps + latch_delay * 1e12, aperture_ps=aperture * 1e12,
                          offset_mv=offset * 1e3)
    figure("front_delay_ps", delays["front"] * 1e12)
    figure("swing_mv", swing * 1e3)
    figure("aperture_ps", aperture * 1e12)
    figure("offset_mv", offset * 1e3)
    figure("latch_delay_ps", latch_delay * 1e12)
    return blocks, delays


def run_blocks(bench):
    blocks, delays = characterise(bench)
    eye = model_figures(blocks)
    return blocks, eye, delays


# Whole lane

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
    lines += ["* deser8 inputs: two first-rank D pins per stream, a clock buffer on ck1g"]
    lines += [f"xcs{k} s{k} 0 cparasitic c=4f" for k in range(16)] + ["xcck1g ck1g 0 cparasitic c=10f"]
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
    result = loop.run(blocks, 0, 0.0, 200_000, MODEL_SEED)
    data_code = result["data_code"]
    edge_code = (data_code + 16) % 64
    say(f"lane: data code {data_code}, edge code {edge_code} from the loop at 0 ppm")

    sent = prbs.prbs7(SENT_BITS)
    stop = LEAD_IN_UI * UI + SENT_BITS * UI + delays["front"] + PIPELINE_MARGIN
    body, saves, rest = lane_deck(bench, data_code, edge_code, sent, stop)
    say(f"lane: {LEAD_IN_UI} UI lead-in at {rest * 1e3:.2f} mV, then {SENT_BITS} PRBS7 bits, "
        f"transient to {stop * 1e9:.2f} ns")
    vectors = bench.simulate("lane", "transistor lane", body, saves, f"tran {LANE_STEP:g} {stop:.6e}",
                             channel=True, option_sets=LANE_OPTION_SETS)
    figure("cpu_s", bench.cpu["lane"])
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
    if mean_pct > PAD_MEAN_LIMIT_PCT:
        say(f"lane: pad mean {mean_pct:.2f} % of the swing is above {PAD_MEAN_LIMIT_PCT} %")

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
    if mean_pct > PAD_MEAN_LIMIT_PCT:
        raise RuntimeError("the coupling capacitors are off the PRBS mean")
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
    axes.set_title(f"Sampler inputs in latch_bank, PRBS7, lane bench, {bench.corner}, schematic\n"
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
    words = np.arange(codes.size)
    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=110)
    axes.plot(words * loop.WORD_US, codes, lw=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("data code")
    axes.set_title(f"Loop training on the model, lane bench, {bench.corner}, 0 ppm", fontsize=9)
    figure_.tight_layout()
    path = bench.dir / f"training_{bench.corner}.png"
    figure_.savefig(path)
    plt.close(figure_)
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.lane")
    parser.add_argument("mode", choices=["blocks", "lane"])
    args = parser.parse_args(argv)
    try:
        bench = Bench.from_environment()
        say(f"{args.mode} at {bench.corner}: vcc {bench.vcc} V, vdd {bench.vdd} V")
        blocks, eye, delays = run_blocks(bench)
        if args.mode == "lane":
            run_lane(bench, blocks, eye, delays)
    except Exception as error:
        print(f"lane: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
