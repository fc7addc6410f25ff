# RTL loop on the model

import ctypes
import functools
import hashlib
import json
import os
import resource
import subprocess
import sys
import tempfile
from dataclasses import asdict
from pathlib import Path

import numpy as np

from kerla import bitmap, loop, model, pi_decode

LOAD_BITS = 64
LOAD_US = 4e-3
LOAD_S = 4e-9
SAMPLE_BITS = 128
CELLS = pi_decode.CELLS
DATA_LINE_BITS = (1 << 18) - 1
ALL_CELLS = (1 << CELLS) - 1
RJ_RMS_UI = loop.RJ_RMS_UI

LAG_BITS = loop.LAG_BITS

# deser8 loads the samples of cycle k at ck250 edge k + 1, and the logic moves the interpolator
# lines on their vote 4 edges after that (vote, step, phase and line registers), the latency
# that the reference loop applies.
LOAD_TO_LINES_CYCLES = loop.LATENCY_LOADS

REFCLK_HALF_FS = 3_200_000
# The reference runs a fraction of a ppm off nominal so that its edges never fall on a fixed
# phase of ck250, as an asynchronous crystal's would not.
REFCLK_OFFSET_FS = 2

ROOT = Path(__file__).resolve().parent.parent
RTL_DIR = ROOT / "rtl"
TB_DIR = ROOT / "tb" / "logic"
TOPLEVEL = "kerla_logic_bench"


# Interpolator lines to code

def _pack(steer):
    return sum(int(bit) << cell for cell, bit in enumerate(steer))


def _line_table():
    table = {}
    for code in range(pi_decode.CODES):
        steer, sign_i, sign_q = pi_decode.decode(code)
        empty_i, empty_q = pi_decode.empty_pairs(steer)
        for given_i in (0, 1) if empty_i else (sign_i,):
            for given_q in (0, 1) if empty_q else (sign_q,):
                key = (_pack(steer), given_i, given_q)
                if key in table:
                    raise RuntimeError(f"codes {table[key]} and {code} share their lines")
                table[key] = code
    return table


LINE_TABLE = _line_table()


def code_of(lines):
    """Interpolator code of (steering bits as an integer, sign_i, sign_q)."""
    steer, sign_i, sign_q = lines
    try:
        return LINE_TABLE[(int(steer), int(sign_i), int(sign_q))]
    except KeyError:
        raise ValueError(f"steering {int(steer):016b} with signs {sign_i}{sign_q} is no interpolator code") from None


def lines_of(code, signs=None):
    steer, sign_i, sign_q = pi_decode.decode(int(code) % pi_decode.CODES, signs)
    return _pack(steer), sign_i, sign_q


CANONICAL = [lines_of(code) for code in range(pi_decode.CODES)]


def next_lines(lines, code, target):
    """Lines of one interpolator after a ck250 edge, from its lines, decode code and target
    before it, as pi_decode.sv moves them."""
    steer, sign_i, sign_q = lines
    if code != target:
        step = 1 if (target - code) % pi_decode.CODES <= pi_decode.CODES // 2 else -1
        goal = CANONICAL[(code + step) % pi_decode.CODES]
    else:
        goal = CANONICAL[code]
    if sign_i != goal[1] and steer == ALL_CELLS:
        return steer, goal[1], sign_q
    if sign_q != goal[2] and steer == 0:
        return steer, sign_i, goal[2]
    return (goal[0], sign_i, sign_q) if code != target else (steer, sign_i, sign_q)


def step_faults(before, after):
    """What breaks the one-line rule between two line states; empty when the step is clean."""
    steer_before, i_before, q_before = (int(value) for value in before)
    steer_after, i_after, q_after = (int(value) for value in after)
    changed = bin(steer_before ^ steer_after).count("1") + (i_before != i_after) + (q_before != q_after)
    faults = []
    if changed > 1:
        faults.append(f"{changed} lines changed in one cycle")

    # I carries a cell wherever a steering bit is 0, Q wherever one is 1
    if i_before != i_after and not (steer_before == ALL_CELLS and steer_after == ALL_CELLS):
        faults.append("sign_i changed while the I pair carries a cell")
    if q_before != q_after and not (steer_before == 0 and steer_after == 0):
        faults.append("sign_q changed while the Q pair carries a cell")
    return faults


class Monitor:
    """Line rule of both interpolators, checked once a ck250 cycle."""

    def __init__(self, keep=8):
        self.previous = {}
        self.faults = 0
        self.messages = []
        self.keep = keep

    def check(self, cycle, states):
        for name, state in states.items():
            before = self.previous.get(name)
            if before is not None and before != state:
                for fault in step_faults(before, state):
                    self.faults += 1
                    if len(self.messages) < self.keep:
                        self.messages.append(f"cycle {cycle}, {name}: {fault}")
            self.previous[name] = state
        return self.faults


def unwrap(previous, code):
    """Code in the turn nearest the previous unwrapped code."""
    return previous + ((code - previous + pi_decode.CODES // 2) % pi_decode.CODES - pi_decode.CODES // 2)


# Samples of one load in deser8's bit order

def _load_map():
    gather = np.empty(SAMPLE_BITS, dtype=np.int64)
    for stream in range(bitmap.STREAMS):
        latch, _ = divmod(stream, bitmap.DEMUX_OUTPUTS)
        kind, _ = bitmap.LATCH_SLOT[f"q{latch}"]
        times = bitmap.sample_time_ui(stream, np.arange(8))

        # data of a load lie at 1 .. 64 UI, edges at 0.5 .. 63.5 UI
        if kind == "data":
            gather[8 * stream:8 * stream + 8] = np.rint(times - 1.0).astype(int)
        else:
            gather[8 * stream:8 * stream + 8] = LOAD_BITS + np.rint(times - 0.5).astype(int)
    if sorted(gather) != list(range(2 * LOAD_BITS)):
        raise RuntimeError("the stream map does not place every sample of a load once")
    return gather


LOAD_MAP = _load_map()
TEXT_MAP = LOAD_MAP[::-1].copy()


def load_bits(data, edges):
    """samples[8 s + k] of one load from its 64 data and 64 edge samples in time order."""
    data = np.asarray(data)
    edges = np.asarray(edges)
    if data.shape != (LOAD_BITS,) or edges.shape != (LOAD_BITS,):
        raise ValueError("a load holds 64 data and 64 edge samples")
    if not (np.isin(data, (0, 1)).all() and np.isin(edges, (0, 1)).all()):
        raise ValueError("samples must be 0 or 1")
    return np.concatenate([data, edges]).astype(np.uint8)[LOAD_MAP]


def load_word(data, edges):
    bits = load_bits(data, edges)
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def word_bits(value, width=SAMPLE_BITS):
    raw = int(value).to_bytes(width // 8, "little")
    return np.unpackbits(np.frombuffer(raw, dtype=np.uint8), bitorder="little")


# Model lane, one load at a time

SAMPLER_SOURCE = Path(__file__).with_name("sampler.c")


@functools.lru_cache(maxsize=None)
def sampler_library():
    """kerla/sampler.c compiled once per version of its source, under build/sampler."""
    digest = hashlib.sha1(SAMPLER_SOURCE.read_bytes()).hexdigest()[:12]
    path = ROOT / "build" / "sampler" / f"sampler_{digest}.so"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        scratch = path.with_name(f"{path.stem}_{os.getpid()}.so")
        made = subprocess.run(["cc", "-O2", "-shared", "-fPIC", "-o", str(scratch), str(SAMPLER_SOURCE), "-lm"],
                              capture_output=True, text=True)
        if made.returncode != 0:
            raise RuntimeError(f"cc could not compile {SAMPLER_SOURCE}: {made.stderr.strip()[:300]}")
        os.replace(scratch, path)
    library = ctypes.CDLL(str(path))
    pointer = ctypes.c_void_p
    library.decide.restype = ctypes.c_int
    library.decide.argtypes = [ctypes.c_int] + [pointer] * 7 + [ctypes.c_int64] + [ctypes.c_int] * 3 \
        + [pointer, pointer, ctypes.c_int64] + [ctypes.c_double] * 3 + [pointer] * 3
    return library


class Sampler:
    """Decisions of kerla.model.Waveform at the samples of whole loads, against the data and the
    edge samplers' own thresholds, for a step sampled at a whole fraction of a UI, through
    kerla/sampler.c."""

    def __init__(self, waveform, threshold, edge_threshold):
        response = waveform.response
        self.ui = waveform.ui
        self.dt = response.dt
        ratio = self.ui / self.dt
        self.grid = int(round(ratio))
        if abs(ratio - self.grid) > 1e-12 * ratio:
            raise ValueError("the step's time step is no whole fraction of a UI")
        self.t_on = response.t_on
        self.origin = int(round(response.t_on / self.dt))
        falling = waveform.change < 0
        delays = np.unique(waveform.delay[falling])
        if delays.size > 1 or np.any(waveform.delay[~falling] != 0.0):
            raise ValueError("falling edges carry more than one delay")
        self.shift = float(delays[0]) / self.dt if delays.size else 0.0
        self.threshold = float(threshold)
        self.edge_threshold = float(edge_threshold)
        self.span = waveform.span
        self.size = waveform.change.size
        self.last = response.last
        self.edge_bit = np.flatnonzero(waveform.change).astype(np.int64)
        self.change = np.ascontiguousarray(waveform.change[self.edge_bit], dtype=float)
        self.edges_before = np.searchsorted(self.edge_bit, np.arange(self.size + 1)).astype(np.int64)
        self.base = np.ascontiguousarray((waveform.bits.astype(float) - 0.5) * response.final - waveform.mean_v)
        self.step = np.ascontiguousarray(response.v, dtype=float)
        self.slope = np.ascontiguousarray(response.slope, dtype=float)
        self.order = np.ascontiguousarray(TEXT_MAP, dtype=np.int64)
        self.library = sampler_library()
        self.fixed = [self.edges_before.ctypes.data, self.edge_bit.ctypes.data, self.change.ctypes.data,
                      self.base.ctypes.data, self.size, self.span, self.grid, self.origin, self.step.ctypes.data,
                      self.slope.ctypes.data, self.last, self.shift]
        self._buffers(2)

    def _buffers(self, count):
        self.capacity = count
        self.starts = np.zeros(count)
        self.phases = np.zeros(4 * count)
        self.decisions = np.zeros((count, 2 * LOAD_BITS), dtype=np.uint8)
        self.text = ctypes.create_string_buffer(count * 2 * LOAD_BITS)
        self.addresses = [self.starts.ctypes.data, self.phases.ctypes.data, self.decisions.ctypes.data]

    def decide(self, starts, rows, phases):
        """Decisions in time order and as deser8 loads them, top bit first, of each load; starts
        and rows (an array, or the address of one) in steps of the time grid after t_on, phases
        as (previous data, data, previous edge, edge) of each load in the same steps."""
        count = len(starts)
        if count > self.capacity:
            self._buffers(count)
        if isinstance(rows, np.ndarray):
            rows = np.ascontiguousarray(rows, dtype=float)
            kept, rows = rows, rows.ctypes.data
        self.starts[:count] = starts
        self.phases[:4 * count] = phases
        start_address, phase_address, decision_address = self.addresses
        failed = self.library.decide(count, start_address, rows, phase_address, *self.fixed, self.threshold,
                                     self.edge_threshold, self.order.ctypes.data, decision_address, self.text)
        if failed:
            raise ValueError("samples reach outside the bit sequence")
        raw = self.text.raw.decode("ascii")
        size = 2 * LOAD_BITS
        return self.decisions[:count].copy(), [raw[size * index:size * (index + 1)] for index in range(count)]


class Source:
    """The model lane's source, samplers and clocks seen from the logic, one load at a time.

    Load k is sampled in ck250 cycle k, and deser8 presents it at edge k + 1. Its data sample j
    is model bit 64 k + j + 1 and its edge sample j sits half a UI before it, so the samples
    follow kerla.loop.Lane's frame and Lane.relative_phase gives their phase against the data.
    A phase step (first load, UI) moves every sample of that load and later ones against the data.
    """

    def __init__(self, blocks, ppm, asym_ui, loads, seed, pattern="prbs31", stop_load=None, runs=(),
                 phase_step=None):
        words = loads // 2 + 4
        self.lane = loop.Lane(blocks, ppm, asym_ui, words, seed, pattern)
        self.ui = blocks.ui
        self.scale = self.lane.clock_scale
        self.loads = loads
        self.positions = np.arange(LOAD_BITS)
        self.early = self.positions < LAG_BITS
        period = self.ui * self.scale
        self.offsets = np.concatenate([(self.positions + 1) * period, self.positions * period])
        self.jitter = np.empty((0, 2 * LOAD_BITS))
        self.row = 0
        self.rng = np.random.default_rng(seed + 101)
        self.step_load, self.step_ui = (self.loads + 1, 0.0) if phase_step is None else phase_step

        # identical digits and a stopped source are written into the bit stream itself
        bits = self.lane.bits.copy()
        for start, length, level in runs:
            first = self.lane.history + LOAD_BITS * int(start)
            bits[first:first + int(length)] = level
        if stop_load is not None:
            first = self.lane.history + LOAD_BITS * int(stop_load)
            bits[first:] = bits[first - 1]
        if runs or stop_load is not None:
            self.lane.waveform = model.Waveform(blocks.sampled(), bits, self.lane.asym_ui, self.lane.waveform.mean_v)
        self.bits = bits
        self.sampler = Sampler(self.lane.waveform, self.lane.threshold, self.lane.edge_threshold)

    def phase(self, code):
        return self.lane.phase(code)

    def sample(self, load, data_codes, edge_codes):
        """Data and edge decisions of one load, data first; each pair of codes is (previous cycle,
        this cycle)."""
        return self.samples(load, data_codes, edge_codes)[0]

    def samples(self, load, data_codes, edge_codes):
        """Decisions of loads load, load + 1, .., one row a load; the codes are those of the cycle
        before the first load and then of each load's own cycle."""
        return self._decide(load, data_codes, edge_codes)[0]

    def _decide(self, load, data_codes, edge_codes):
        count = len(data_codes) - 1
        if not (0 <= load and load + count <= self.loads):
            raise ValueError(f"loads {load} to {load + count - 1} are outside the source's {self.loads} loads")
        lane = self.lane
        sampler = self.sampler
        if self.row + count > len(self.jitter):
            jitter = self.rng.normal(0.0, RJ_RMS_UI * self.ui, size=(1024, 2 * LOAD_BITS))
            self.jitter = np.concatenate([self.jitter[self.row:], (self.offsets + jitter) / sampler.dt])
            self.row = 0
        rows = self.jitter.ctypes.data + self.row * self.jitter.strides[0]
        self.row += count

        # the data sample of bit n + 1 and the edge between bits n and n + 1 share a clock period
        starts = [((LOAD_BITS * (load + index) + lane.history) * self.ui * self.scale - sampler.t_on
                   + self.shift_ui(load + index) * self.ui) / sampler.dt for index in range(count)]
        data = [lane.phase(code) / sampler.dt for code in data_codes]
        edge = [lane.edge_phase(code) / sampler.dt for code in edge_codes]
        phases = [phase for index in range(count) for phase in (data[index], data[index + 1], edge[index],
                                                                 edge[index + 1])]
        return sampler.decide(starts, rows, phases)

    def shift_ui(self, load):
        return np.where(np.asarray(load) >= self.step_load, self.step_ui, 0.0)

    def word(self, load, data_codes, edge_codes):
        """samples as deser8 loads them, and the decisions in time order."""
        decision = self.sample(load, data_codes, edge_codes)
        packed = np.packbits(decision[LOAD_MAP], bitorder="little")
        return int.from_bytes(packed.tobytes(), "little"), decision

    def texts(self, load, data_codes, edge_codes):
        """samples of each load as deser8 loads them, as binary strings with the top bit first."""
        return self._decide(load, data_codes, edge_codes)[1]

    def relative_phase(self, loads, codes):
        """Data sampling phase against the data, in UI, of every bit of the given loads; codes
        holds the unwrapped data code of each bit, one row a load."""
        return self._phase(np.asarray(loads)[:, None], codes, self.positions[None, :]).ravel()

    def load_phase(self, loads, codes):
        """Data sampling phase against the data, in UI, of the middle bit of each load, taken at
        that load's unwrapped data code."""
        return self._phase(np.asarray(loads), codes, LOAD_BITS // 2)

    def _phase(self, loads, codes, positions):
        turns, index = np.divmod(np.asarray(codes), model.CODES)
        phase = self.lane.table[index] + turns * self.lane.period
        bit = LOAD_BITS * loads + self.lane.history + 1 + positions
        return (bit * self.ui * (self.scale - 1.0) + phase) / self.ui + self.shift_ui(loads)


def recovered_errors(words, sent, first, count, search_bits=16 * LOAD_BITS):
    """Wrong bits among the data words read on consecutive ck125 cycles, against the bits sent.

    The first word is aligned with the sent bits by the only exact match within search_bits
    ahead of first, the index of the first bit to compare. Returns the wrong bits among count
    bits from first, or None where the first word matches nowhere or the words end too soon.
    """
    received = np.concatenate([word_bits(value) for value in words]) if words else np.zeros(0, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.size < SAMPLE_BITS:
        return None
    low = max(0, first - search_bits)
    windows = np.lib.stride_tricks.sliding_window_view(sent[low:first + SAMPLE_BITS], SAMPLE_BITS)
    matches = np.flatnonzero((windows == received[:SAMPLE_BITS]).all(axis=1))
    if matches.size != 1:
        return None
    start = first - (low + int(matches[0]))
    if start < 0 or start + count > received.size:
        return None
    return int(np.count_nonzero(received[start:start + count] != sent[first:first + count]))


class Clock:
    """ck250 edge times in the frame of the bench clocks and refclk.

    The model lane keeps time in the data's frame, in which the bench clocks run ppm fast. The
    logic bench keeps time in the frame of the bench clocks, so a cycle is 4 ns of CKD time plus
    the phase step of the data code, and refclk is nominal.
    """

    def __init__(self, source, start_fs=100_000):
        self.source = source
        self.start = start_fs * 1e-15
        self.base_phase = None

    def rise_fs(self, cycle, code):
        """Time of ck250 edge cycle + 1 after a cycle spent on the given unwrapped data code."""
        turns, index = divmod(int(code), model.CODES)
        phase = self.source.lane.table[index] + turns * model.PI_PERIOD_PS * 1e-12
        if self.base_phase is None:
            self.base_phase = phase
        return int(round((self.start + (cycle + 1) * LOAD_S + phase - self.base_phase) * 1e15))


def blocks_to_json(blocks, path, note):
    fields = {key: value for key, value in asdict(blocks).items() if not key.startswith("_")}
    fields = {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in fields.items()}
    Path(path).write_text(json.dumps(dict(note=note, blocks=fields), indent=1) + "\n")


def blocks_from_json(path):
    text = json.loads(Path(path).read_text())
    fields = text["blocks"]
    return model.Blocks(**{key: np.asarray(value) if isinstance(value, list) else value
                           for key, value in fields.items()})


# Simulator runs through cocotb

SIMULATORS = ("verilator", "icarus")
SIMULATOR = os.environ.get("KERLA_SIMULATOR", "verilator")
BUILD_JOBS = 2


def sources(rtl_dir=RTL_DIR):
    found = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(path.name == "kerla_logic.sv" for path in found):
        raise RuntimeError(f"no rtl/kerla_logic.sv under {rtl_dir}")
    return found + [TB_DIR / "kerla_logic_bench.sv"]


def _runner(simulator):
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator must be one of {', '.join(SIMULATORS)}, not {simulator}")
    from cocotb_tools import runner
    runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    return runner.get_runner(simulator)


def build(folder, rtl_dir=RTL_DIR, simulator=None):
    """Compile the logic and its bench top; returns the build folder, which names its simulator."""
    simulator = simulator or SIMULATOR
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    options = dict(always=True) if simulator == "icarus" else dict(build_args=["--timing", "--no-sched-zero-delay", "-O3", "--x-assign", "0",
                                                                               "--x-initial", "0"])
    try:
        _runner(simulator).build(sources=sources(rtl_dir), hdl_toplevel=TOPLEVEL, build_dir=folder,
                                 timescale=("1ps", "1fs"), log_file=log, **options)
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise RuntimeError(f"{simulator} could not compile the logic (see {log})") from error
    image = folder / ("sim.vvp" if simulator == "icarus" else TOPLEVEL)
    if not image.is_file():
        raise RuntimeError(f"{simulator} left no {image.name} in {folder}")
    (folder / "simulator").write_text(simulator + "\n")
    return folder


def simulator_of(build_dir):
    try:
        return (Path(build_dir) / "simulator").read_text().strip()
    except FileNotFoundError:
        raise RuntimeError(f"{build_dir} holds no build of the logic") from None


def refclk_plusargs(seed):
    rng = np.random.default_rng(seed + 7919)
    phase = int(rng.integers(0, 2 * REFCLK_HALF_FS))
    return [f"+refclk_half_fs={REFCLK_HALF_FS + REFCLK_OFFSET_FS}", f"+refclk_phase_fs={phase}"]


def _case_child(folder):
    """Inside a child process: one case through cocotb, results in folder/result.json."""
    folder = Path(folder).resolve()
    case = json.loads((folder / "case.json").read_text())
    for path in (str(TB_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # pytest's assertion rewriting of every imported module would triple the start-up
    environment = {"KERLA_CASE": str(folder / "case.json"), "COCOTB_REWRITE_ASSERTION_FILES": "cases.py"}
    _runner(simulator_of(case["build"])).test(test_module="cases", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                                              build_dir=case["build"], test_dir=folder,
                                              plusargs=refclk_plusargs(case["seed"]), extra_env=environment,
                                              log_file=folder / "sim.log")
    if not (folder / "result.json").is_file():
        raise RuntimeError(f"case {case['name']} left no result (see {folder / 'sim.log'})")


def simulate(cases, folder, build_dir, jobs=2, say=print):
    """Run each case (a dict with name, kind and its settings) in its own simulator run, jobs at a
    time.

    Returns one result a case, in order: the case's own figures, with 'error' set where the run
    failed and 'cpu_s' the CPU time of its Python and simulator.
    """
    folder = Path(folder).resolve()
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), environment.get("PYTHONPATH", "")]).rstrip(os.pathsep)
    environment.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    pending = list(enumerate(cases))
    running = {}
    results = [None] * len(cases)
    while pending or running:
        while pending and len(running) < jobs:
            index, case = pending.pop(0)
            where = folder / case["name"]
            where.mkdir(parents=True, exist_ok=True)
            (where / "result.json").unlink(missing_ok=True)
            (where / "case.json").write_text(json.dumps(dict(case, build=str(build_dir)), indent=1))
            with open(where / "child.log", "w") as log:
                child = subprocess.Popen([sys.executable, "-m", "kerla.rtlloop", "case", str(where)], cwd=ROOT,
                                         stdout=log, stderr=subprocess.STDOUT, env=environment)
            # keep the Popen object, or its collection would hand the pid to subprocess's own reaping
            running[child.pid] = (index, case, where, child)
            say(f"logic: case {case['name']} started")
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        index, case, where, child = running.pop(pid)
        cpu = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        child.returncode = code
        result_file = where / "result.json"
        if code == 0 and result_file.is_file():
            result = json.loads(result_file.read_text())
        else:
            tail = (where / "child.log").read_text(errors="replace").strip().splitlines()[-3:]
            result = dict(error=f"exit code {code}: " + " | ".join(tail))
        result.update(name=case["name"], cpu_s=cpu)
        results[index] = result
        say(f"logic: case {case['name']} ended in {cpu:.1f} CPU s" + (f", {result['error']}" if "error" in result else ""))
    return results


# The RTL loop in place of the Python loop

LOOP_SEED = 7
CHECK_CYCLES = 2 * 65536 + 2048
LOCK_CYCLES = 2 * 4096 + 512
ARRIVAL_CYCLES = 256
RESTART_LOCK_CYCLES = 2048
RESTART_CYCLES = ARRIVAL_CYCLES + RESTART_LOCK_CYCLES + 64
SETTLE_CYCLES = 512


def loop_case(name, blocks_file, ppm, asym_ui, detector="post", bits=1_000_000, seed=LOOP_SEED, pattern="prbs31",
              start_codes=tuple(range(64)), relative_codes=(), mask=None, edge_trim=None):
    """One loop case; mask and edge_trim, where given, are written over the reset values before
    the loop starts."""
    restarts = len(start_codes) + len(relative_codes)
    cycles = (CHECK_CYCLES + LOCK_CYCLES + 2 * SETTLE_CYCLES + restarts * RESTART_CYCLES + 256
              + -(-int(bits) // LOAD_BITS))
    return dict(name=name, kind="loop", blocks=str(blocks_file), ppm=float(ppm), asym_ui=float(asym_ui),
                detector=detector, bits=int(bits), seed=int(seed), pattern=pattern, cycles=cycles,
                start_codes=[int(code) for code in start_codes], relative_codes=[int(code) for code in relative_codes],
                mask=None if mask is None else int(mask), edge_trim=None if edge_trim is None else int(edge_trim))


def latency_case(name, blocks_file, step_load=400, step_ui=0.25, seed=LOOP_SEED):
    """A phase step after six loads with no rising edge, with both gears at one code a vote and
    no integral, so that the step's vote alone moves the lines.

    The source holds still for its first 32 loads, so that no vote reaches the integral before
    the gains are written.
    """
    quiet = [(0, 32 * LOAD_BITS, 0), (step_load - 6, 3 * LOAD_BITS, 1), (step_load - 3, 3 * LOAD_BITS, 0)]
    return dict(name=name, kind="latency", blocks=str(blocks_file), ppm=0.0, asym_ui=0.0, seed=int(seed),
                pattern="prbs31", cycles=step_load + 48, runs=quiet, phase_step=[int(step_load), float(step_ui)],
                single_steps=True)


def first_move(result):
    """Edges from deser8's load of the stepped samples to the first change of the data
    interpolator's lines after it, and the edges where those lines moved in the loads before.

    The data lines answer first, and the edge interpolator follows them a cycle later. A vote
    just ahead of the quiet loads may still move the data lines up to the load edge itself.
    """
    load_edge = result["step_load"] + 1
    values = {cycle: value & DATA_LINE_BITS for cycle, value in result["lines"]}
    moved = [cycle for cycle in sorted(values) if cycle - 1 in values and values[cycle] != values[cycle - 1]]
    before = [cycle for cycle in moved if cycle <= load_edge]
    after = [cycle for cycle in moved if cycle > load_edge]
    return (after[0] - load_edge if after else None), before


def figures_of(result):
    """A loop case's result in the form of kerla.loop.run, with lock_time_us of kerla.loop.lock_time_us."""
    if "error" in result:
        raise RuntimeError(f"RTL loop {result['name']}: {result['error']}")
    if result.get("fault"):
        raise RuntimeError(f"RTL loop {result['name']}: {result['fault']}")
    if result["line_faults"] or result["bad_codes"]:
        raise RuntimeError(f"RTL loop {result['name']}: interpolator lines broke the one-line rule: "
                           + "; ".join(result["monitor"]))
    times = result.get("lock_cycles", [])
    lock = float("inf") if any(taken is None for taken in times) else max(times, default=0) * LOAD_US
    early = np.asarray(result["early_codes"])
    return dict(result, lock_time_us=lock, codes=early % model.CODES, time_us=np.arange(early.size) * LOAD_US)


def loop_runs(blocks, runs, folder, bits=1_000_000, seed=LOOP_SEED, start_codes=tuple(range(64)), jobs=2,
              say=print, build_dir=None, mask=None, edge_trim=None):
    """The RTL loop for each (ppm, asym_ui, detector) in runs: one frequency check with the default
    window, lock from every forced start code, then bits of tracking. Returns the raw results and
    the CPU seconds of all runs. A build folder from build() saves compiling the logic again.
    mask and edge_trim replace the reset values of Kerla's detector where given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks_file = folder / "blocks.json"
    blocks_to_json(blocks, blocks_file, f"model blocks at {blocks.corner}, written by kerla.rtlloop for its runs")
    build_dir = build_dir or build(folder / "build")
    cases = [loop_case(f"{detector}_{ppm:+.0f}ppm_{asym_ui:+.2f}ui", blocks_file, ppm, asym_ui, detector, bits, seed,
                       start_codes=start_codes, mask=mask if detector == "post" else None,
                       edge_trim=edge_trim if detector == "post" else None) for ppm, asym_ui, detector in runs]
    results = simulate(cases, folder, build_dir, jobs, say)
    return results, float(sum(result["cpu_s"] for result in results))


def lock_lines(blocks, folder, seed=LOOP_SEED, say=print, build_dir=None):
    """Interpolator lines that the RTL holds when it first locks at 0 ppm, with the training trace."""
    results, cpu = loop_runs(blocks, [(0.0, 0.0, "post")], folder, bits=0, seed=seed, start_codes=(), jobs=1, say=say,
                             build_dir=build_dir)
    figures = figures_of(results[0])
    lines = figures["lock_lines"]
    figures["data_code"] = code_of(lines[:3])
    figures["edge_code"] = code_of(lines[3:])
    return figures, cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "case":
        _case_child(argv[1])
        return 0
    print("usage: python3 -m kerla.rtlloop case FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
