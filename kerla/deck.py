# Deck plumbing shared by the block runs and the lane: the bench context, ngspice runs,
# raw files and stimulus

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from kerla import pi_decode

UI = 62.5e-12
CLOCK_PERIOD = 125e-12
BIT_RATE = 16e9
SWING_V = 0.4
SOURCE_EMF_V = 2 * SWING_V
SOURCE_EDGE = 20e-12
CLOCK_EDGE = 25e-12
CLOCK_SWING_V = 0.5
STREAM_PERIOD = 8 * UI

STEER_AT = 100e-12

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
# In mismatch sample 4 at tt the latch offset deck failed every stepping under the first three
# sets, with the bench clocks at their crossing, and converged by gmin stepping with a 10 Gohm
# shunt on every node. That shunt draws 0.25 nA at vcc, far below any bias current, and it is
# tried only where every other set has failed.
BLOCK_OPTION_SETS = [".option gmin=1e-10 noopiter"] + OPTION_SETS + [".option rshunt=1e10 gmin=1e-10"]
# The interpolator deck in the lane's load can lose its operating point under both sets in a
# mismatch sample, at the HBT self-heating limiter of a clock receiver, while KLU or a start in
# gmin stepping converges. Three of five samples at tt failed so once the CKE amplifier's dummy
# shifter had moved every later device's draw, and each converged with one of the two sets added
# here. Whether the added sets reach the same solution was compared in one sample only, on its
# CKD level.
# In mismatch sample 2 at tt, scratch variants of the interpolator of finding C1 lost the
# operating point under all four sets above, at the HBT self-heating limiter, and reached it by
# dynamic gmin stepping with the 10 Gohm shunt that the latch offset deck also falls back on.
# In mismatch sample 1 at tt with the extracted latch bank, every set above failed, and so did
# nodesets from the typical corner's solution and a start from zero volts (uic), after which the
# clocks had not recovered 20 ns later. The last set skips the iteration and both steppings and
# takes the operating point from a 50 ns transient with every source held at its value at time
# zero (ngspice's optran). Its HBTs are then a few kelvin short of their steady temperature, and
# at tt the settled curve so started differs from the regular start by 0.04 ps in INL, 0.01 ps in
# its largest step and 0.28 ps in the phase of code 0. An entry that is a pair holds the option
# line and the control line run before the analysis.
TRANSIENT_OP = (".option gmin=1e-10", "optran 0 0 0 10p 50n 0")
PI_OPTION_SETS = OPTION_SETS + [".option rshunt=1e12 gmin=1e-10 klu", ".option gmin=1e-10 noopiter",
                                ".option rshunt=1e10 gmin=1e-10", TRANSIENT_OP]

# Mismatch sample 1 at tt spent about a quarter of its blocks run in the five sets that fail
# before the transient start (CI run of commit 7b7fc63), and finished last, so that sample tries
# the transient start first. Its deck is then the one that ran before.
TRANSIENT_FIRST_SAMPLES = {"1"}


def pi_option_sets(seed):
    """The interpolator deck's option sets for a run: the transient start first in the mismatch
    samples that reach their operating point only that way."""
    if seed in TRANSIENT_FIRST_SAMPLES:
        return [TRANSIENT_OP] + [entry for entry in PI_OPTION_SETS if entry != TRANSIENT_OP]
    return PI_OPTION_SETS

# In a mismatch sample at tt the trapezoidal rule stalled 83 ps into the front-end step deck,
# its timestep collapsing for over 20 minutes, where Gear integration ran the first 0.3 ns in
# 21 s. The lane deck integrates with Gear as well.
STEP_OPTION_SETS = [options + " method=gear" for options in BLOCK_OPTION_SETS]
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
        for attempt, entry in enumerate(option_sets):
            options, control = (entry, "") if isinstance(entry, str) else entry
            raw.unlink(missing_ok=True)
            deck = (f"* Kerla {title}\n{self.includes(channel, lane)}\n{options}\n{body}\n.save {saves}\n"
                    f".control\nset filetype=binary\n{control}\n{analysis}\nwrite {raw.name}\n.endc\n.end\n")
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
                shown = f"{options}' and '{control}" if control else options
                say(f"{name}: operating point failed with '{shown}', trying the next option set")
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


def common_mode_clock_lines(name, p, n, crossing, high, low, edge=CLOCK_EDGE, period=CLOCK_PERIOD):
    """Bench clock as clock_lines, but both sides held at the common mode until its first half edge.

    A pulse source holds one side of every pair that it drives on through the operating point.
    The HBT self-heating left behind drifts the interpolator's phase by several ps over tens of
    ns, and in the latch bank's clock buffers it has run away while the operating point was
    being found.
    """
    middle = (high + low) / 2
    lines = []
    for side, node, (first, second) in (("p", p, (high, low)), ("n", n, (low, high))):
        points = [(0.0, middle), (crossing, middle), (crossing + edge / 2, first),
                  (crossing + period / 2 - edge / 2, first), (crossing + period / 2 + edge / 2, second),
                  (crossing + period - edge / 2, second), (crossing + period + edge / 2, first)]
        if crossing == 0.0:
            points = points[1:]
        lines.append(f"v{name}{side} {name}_e{side} 0 {pwl(points)} r={crossing + edge / 2:.6e}")
        lines.append(f"r{name}{side} {name}_e{side} {node} 50")
    return "\n".join(lines)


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

