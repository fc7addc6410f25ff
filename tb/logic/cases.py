# Logic bench cases

import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np

from harness import Harness
from kerla import model, rtlloop

# registers of the logic
CONTROL = 0x00
GAINS = 0x04
INTEGRAL = 0x08
MASK = 0x0C
EDGE_TRIM = 0x10
FREQUENCY_WINDOW = 0x20
FREQUENCY_TARGET = 0x24
START_CODE = 0x2C
STATUS = 0x34
ERROR_COUNT = 0x38
CODE = 0x3C
FREQUENCY_COUNT = 0x40
INTEGRAL_READ = 0x44

RUN = 1 << 0
FALLING = 1 << 1
SKIP_CHECK = 1 << 2
PRBS31 = 1 << 3
PRBS_ENABLE = 1 << 4
START_ENABLE = 1 << 8

STATES = {0: "signal detect", 1: "frequency check", 2: "phase lock", 3: "locked"}
FLAGS = {0: "signal_timeout", 1: "frequency_timeout", 2: "frequency_failed", 3: "lock_timeout",
         4: "signal_lost", 5: "at_limit", 6: "slip", 7: "frequency_passed", 8: "lock_lost"}

CHECK_CYCLES = rtlloop.CHECK_CYCLES
LOCK_CYCLES = rtlloop.LOCK_CYCLES
SETTLE_CYCLES = rtlloop.SETTLE_CYCLES
POLL_CYCLES = 256
EARLY_CYCLES = 8192

# read data words from this many loads before each run of identical digits to this many after
# its last compared bit
RECORD_LEAD_LOADS = 6
RECORD_TAIL_LOADS = 6
CID_AFTER_BITS = 1000
TRAINING_STEP = 4


def flags_of(status):
    sticky = (status >> 8) & 0x1FF
    return {name: bool(sticky >> bit & 1) for bit, name in FLAGS.items()}


class Case:
    def __init__(self, dut, config):
        self.dut = dut
        self.config = config
        self.blocks = rtlloop.blocks_from_json(config["blocks"])
        self.detector = config.get("detector", "post")
        self.pattern = config.get("pattern", "prbs31")
        self.cycles = int(config["cycles"])
        runs = [tuple(run) for run in config.get("runs", [])]
        step = config.get("phase_step")
        self.source = rtlloop.Source(self.blocks, config.get("ppm", 0.0), config.get("asym_ui", 0.0), self.cycles + 8,
                                     int(config["seed"]), self.pattern, config.get("stop_load"), runs,
                                     None if step is None else (int(step[0]), float(step[1])))
        self.bench = Harness(dut, self.source, self.cycles, pairs=not config.get("single_steps"))
        self.events = []
        self.recorded = []

    def note(self, text):
        self.events.append(f"cycle {self.bench.cycle}: {text}")
        self.dut._log.info(text)

    def control(self, run=True, skip_check=False):
        value = (RUN if run else 0) | (SKIP_CHECK if skip_check else 0) | PRBS_ENABLE
        value |= PRBS31 if self.pattern == "prbs31" else 0
        value |= FALLING if self.detector == "plain" else 0
        return value

    async def start(self):
        await self.bench.start()
        await self.bench.run(4)
        if self.detector == "plain":
            await self.bench.write(MASK, 0xFFFF)
        elif self.detector != "post":
            raise ValueError("detector must be post or plain")
        if self.config.get("mask") is not None:
            await self.bench.write(MASK, int(self.config["mask"]) & 0xFFFF)
        if self.config.get("edge_trim") is not None:
            await self.bench.write(EDGE_TRIM, int(self.config["edge_trim"]) & 0x3F)
        window = self.config.get("frequency_window")
        if window:
            await self.bench.write(FREQUENCY_WINDOW, int(window))
            await self.bench.write(FREQUENCY_TARGET, int(self.config["frequency_tolerance"]) << 24 | int(window * 5 // 4))
        await self.bench.write(CONTROL, self.control(skip_check=bool(self.config.get("skip_check"))))

    async def status(self):
        value = await self.bench.read(STATUS)
        return dict(state=STATES[value & 3], locked=bool(value >> 2 & 1), in_step=bool(value >> 6 & 1),
                    gear=value >> 17 & 3, **flags_of(value))

    async def wait(self, done, limit, poll=POLL_CYCLES):
        """Poll the status until done(status) holds; the last status and whether it held."""
        start = self.bench.cycle
        while True:
            status = await self.status()
            if done(status):
                return status, True
            if self.bench.cycle - start >= limit:
                return status, False
            await self.bench.run(poll)

    async def check_frequency(self):
        """Run to the first verdict of the frequency check; its figures."""
        status, ended = await self.wait(lambda s: s["frequency_passed"] or s["frequency_failed"]
                                        or s["signal_timeout"] or s["frequency_timeout"], CHECK_CYCLES)
        count = await self.bench.read(FREQUENCY_COUNT)
        integral = await self.bench.read(INTEGRAL_READ)
        integral = integral - (1 << 32) if integral >> 31 else integral
        self.note(f"frequency check: count {count}, passed {status['frequency_passed']}, "
                  f"failed {status['frequency_failed']}, state {status['state']}")
        return dict(frequency_count=count, frequency_passed=status["frequency_passed"],
                    frequency_failed=status["frequency_failed"], check_ended=ended,
                    integral_codes=integral / 65536.0, check_flags=status)

    async def lock(self, limit=LOCK_CYCLES):
        return await self.bench.until(lambda: self.bench.locked, limit)

    async def restart(self, code):
        """Walk to a forced start code and time lock from its arrival, in ck250 cycles."""
        bench = self.bench
        await bench.write(START_CODE, START_ENABLE | int(code))
        await bench.write(CONTROL, self.control(run=False, skip_check=True))
        await bench.write(CONTROL, self.control(run=True, skip_check=True))
        # the lock timer starts where the walk ends; the lines follow the loop's code a cycle or two later
        arrived = await bench.until(lambda: bench.state == 2 and not bench.walking, rtlloop.ARRIVAL_CYCLES)
        if arrived is None:
            self.note(f"no arrival at start code {code}: state {bench.state}, code {bench.data[1] % model.CODES}")
            return None
        apart = (bench.data[1] - code + model.CODES // 2) % model.CODES - model.CODES // 2
        if abs(apart) > 2:
            self.note(f"the walk to start code {code} ended with the lines on code {bench.data[1] % model.CODES}")
            return None
        return await self.lock(rtlloop.RESTART_LOCK_CYCLES)

    async def track(self, cycles):
        """Run the given cycles, reading the data words around every run of identical digits
        that lies wholly inside them."""
        bench = self.bench
        first = bench.cycle
        end = first + int(cycles)
        for start, length, level in sorted(tuple(run) for run in self.config.get("runs", [])):
            lead = start - RECORD_LEAD_LOADS
            stop = start + -(-(length + CID_AFTER_BITS) // rtlloop.LOAD_BITS) + RECORD_TAIL_LOADS
            if lead < bench.cycle or stop > end:
                continue
            await bench.run(lead - bench.cycle)
            bench.words = []
            bench.recording = True
            await bench.run(stop - bench.cycle)
            bench.recording = False
            self.recorded.append((start, length, [value for _, value in bench.words]))
        await bench.run(end - bench.cycle)
        trace = bench.lock_trace[first - 1:bench.cycle]
        return first, int(np.count_nonzero(trace[:-1] & ~trace[1:]))

    def identical_digits(self, centre_ui):
        """Wrong recovered bits through each recorded run and the bits after it, and the sampling
        phase's largest distance from the eye centre over the same loads, unwrapped from the
        loads before the run."""
        figures = []
        history = self.source.lane.history
        for start, length, words in self.recorded:
            count = length + CID_AFTER_BITS
            wrong = None
            if words and all(value is not None for value in words):
                wrong = rtlloop.recovered_errors(words, self.source.bits, history + rtlloop.LOAD_BITS * start, count)
            before = self.phases(start - RECORD_LEAD_LOADS, RECORD_LEAD_LOADS)
            during = self.phases(start, -(-count // rtlloop.LOAD_BITS))
            reference = float(np.mean(before))
            distance = (reference - centre_ui + 0.5) % 1.0 - 0.5 + during - reference
            figures.append(dict(load=int(start), wrong_bits=wrong, words=len(words),
                                worst_phase_ui=float(np.max(np.abs(distance)))))
        return figures

    def training(self):
        """Sampling phase against the data at every fourth cycle, and the cycles where the
        sequencer's state or walk changed."""
        bench = self.bench
        cycles = np.arange(0, bench.cycle, TRAINING_STEP)
        phase = self.source.load_phase(cycles, bench.codes[cycles])
        states = bench.state_trace[:bench.cycle]
        changes = np.flatnonzero(np.diff(states)) + 1
        return dict(training_cycles=cycles.tolist(), training_phase_ui=np.round(phase, 4).tolist(),
                    training_states=[[0, int(states[0])]] + [[int(k), int(states[k])] for k in changes])

    def phases(self, first, count):
        codes = self.bench.codes[first - 1:first + count]
        per_bit = np.where(self.source.early[None, :], codes[:-1, None], codes[1:, None])
        return self.source.relative_phase(np.arange(first, first + count), per_bit)

    def figures(self):
        bench = self.bench
        return dict(cycles=bench.cycle, line_faults=bench.monitor.faults, bad_codes=bench.bad_codes,
                    unknown_cycles=bench.unknown_cycles, monitor=bench.monitor.messages, events=self.events,
                    ever_locked=bool(bench.lock_trace[:bench.cycle].any()))


async def restarts(case, centre, result):
    config = case.config
    starts = [int(code) for code in config.get("start_codes", [])]
    starts += [(centre + int(offset)) % model.CODES for offset in config.get("relative_codes", [])]
    times = []
    for code in starts:
        times.append(await case.restart(code))
        case.note(f"lock from start code {code}: {times[-1]} cycles")
    result["start_codes"] = starts
    result["lock_cycles"] = times


async def track(case, result):
    config = case.config
    bench = case.bench
    loads = int(np.ceil(config.get("bits", 0) / rtlloop.LOAD_BITS))
    if not loads:
        return
    await bench.run(SETTLE_CYCLES)
    before = await case.status()
    clear = await bench.read(ERROR_COUNT)
    await bench.write(ERROR_COUNT, 0)
    case.note(f"tracking {loads} loads")
    first, lost = await case.track(loads)
    errors = await bench.read(ERROR_COUNT)
    after = await case.status()
    phases = case.phases(first, loads)[:int(config["bits"])]
    centre_ui = model.statistical_eye(case.blocks, config.get("asym_ui", 0.0))["center_ui"]
    mean = float(np.mean(phases))
    offset = (mean - centre_ui + 0.5) % 1.0 - 0.5
    result.update(phase_offset_ui=float(abs(offset)), phase_mean_ui=mean % 1.0, center_ui=centre_ui,
                  wander_pp_ui=float(np.ptp(phases)), wander_bits=int(phases.size), lock_losses=int(lost),
                  prbs_errors=int(errors), errors_before_clear=int(clear),
                  data_code=int(bench.data[1] % model.CODES), still_locked=bool(bench.locked),
                  in_step_start=before["in_step"], in_step_end=after["in_step"], lock_lost_flag=after["lock_lost"])
    if case.recorded:
        result["eye_half_opening_ui"] = model.statistical_eye(case.blocks, config.get("asym_ui", 0.0))["opening_ui"] / 2
        result["identical_digits"] = case.identical_digits(centre_ui)


# case kinds

async def loop_case(case):
    """Frequency check (unless CONTROL skips it), lock, a tracking run and lock from forced start
    codes, in either order."""
    config = case.config
    await case.start()
    if config.get("skip_check"):
        result = dict(frequency_passed=None, check_skipped=True)
        locked = await case.lock()
    else:
        result = await case.check_frequency()
        locked = await case.lock() if result["frequency_passed"] else None
    result["lock_cycles_after_check"] = locked
    case.note(f"locked {locked} cycles after the check")
    if locked is None:
        result["fault"] = "no lock after the frequency check"
        return result
    bench = case.bench
    result["lock_lines"] = [int(value) for value in bench.lines] if bench.lines else None
    result["lock_code"] = int(bench.data[1] % model.CODES)
    result["lock_edge_code"] = int(bench.edge[1] % model.CODES)

    # settle, then take the locked code as the most common code of a short run
    await bench.run(SETTLE_CYCLES)
    recent = bench.codes[bench.cycle - SETTLE_CYCLES:bench.cycle] % model.CODES
    centre = int(np.bincount(recent, minlength=model.CODES).argmax())
    result["locked_code"] = centre

    # track for the measured bits with the integral the check left, then lock from every forced
    # start code; restarting passes through signal detect, which clears the integral
    if config.get("restart_first"):
        await restarts(case, centre, result)
    await track(case, result)
    if not config.get("restart_first"):
        await restarts(case, centre, result)
    result["runs_locked"] = [(int(start), bool(bench.lock_trace[start]))
                             for start, _, _ in config.get("runs", []) if start < bench.cycle]
    result["early_codes"] = [int(code) for code in bench.codes[:min(bench.cycle, EARLY_CYCLES)]]
    step = max(1, bench.cycle // 4000)
    result["trace_cycles"] = list(range(0, bench.cycle, step))
    result["trace_codes"] = [int(code) for code in bench.codes[:bench.cycle:step]]
    if config.get("training"):
        result.update(case.training())
    return result


async def slip_case(case):
    """Frequency check and lock, then a phase step of the samples against the data; the loop must
    flag the failed block, return to phase lock and lock again, then track without error."""
    config = case.config
    bench = case.bench
    await case.start()
    result = await case.check_frequency()
    locked = await case.lock() if result["frequency_passed"] else None
    result["lock_cycles_after_check"] = locked
    step_load = int(config["phase_step"][0])
    if locked is None or bench.cycle >= step_load - SETTLE_CYCLES:
        result["fault"] = "no lock before the phase step"
        return result
    await bench.run(step_load - SETTLE_CYCLES - bench.cycle)
    result["before_step"] = await case.status()
    await bench.run(step_load - bench.cycle)
    case.note(f"phase step of {config['phase_step'][1]} UI")

    # watch the lock fall and return
    result["unlock_cycles"] = await bench.until(lambda: not bench.locked, LOCK_CYCLES)
    result["relock_cycles"] = await case.lock(LOCK_CYCLES) if result["unlock_cycles"] is not None else None
    states = bench.state_trace[step_load:bench.cycle] & 3
    result["states_after_step"] = sorted({STATES[int(state)] for state in states})
    case.note(f"unlocked after {result['unlock_cycles']} cycles, locked again after {result['relock_cycles']}")
    result["after_relock"] = await case.status()
    if result["relock_cycles"] is not None:
        await track(case, result)
    return result


async def check_case(case):
    """Frequency check to its first verdict, and whether the loop then locks."""
    await case.start()
    result = await case.check_frequency()
    if result["frequency_passed"]:
        result["lock_cycles_after_check"] = await case.lock()
    return result


async def forced_case(case):
    """Skip the check and enter phase lock directly; the lock detector must time out."""
    bench = case.bench
    await bench.start()
    await bench.run(4)
    await bench.write(CONTROL, case.control(skip_check=True))
    status, ended = await case.wait(lambda s: s["lock_timeout"], int(case.config["limit_cycles"]))
    return dict(lock_timeout=status["lock_timeout"], ended=ended, state=status["state"])


async def quiet_case(case):
    """Run until the signal-detect time-out is flagged or the cycle limit; never locked is judged by the bench."""
    await case.start()
    limit = int(case.config["limit_cycles"])
    status, ended = await case.wait(lambda s: s["signal_timeout"], limit)
    result = dict(signal_timeout=status["signal_timeout"], signal_lost=status["signal_lost"], ended=ended,
                  state=status["state"], frequency_passed=status["frequency_passed"])
    stop = case.config.get("stop_load")
    if stop is not None:
        result["locked_after_stop"] = bool(case.bench.lock_trace[stop + 64:case.bench.cycle].any())
        result["locked_before_stop"] = bool(case.bench.lock_trace[:stop].any())
    return result


async def latency_case(case):
    """Both gears at one code a vote and no integral, then the lines of every edge around the
    phase step and the integral at the end."""
    bench = case.bench
    await bench.start()
    await bench.run(4)
    await bench.write(GAINS, 0x0100_0100)
    await bench.write(INTEGRAL, 0xC000_0000)
    step_load = int(case.config["phase_step"][0])
    lines = []
    while bench.cycle < case.cycles - 16:
        await bench.step()
        if bench.cycle > step_load - 16:
            lines.append((bench.cycle - 1, bench.last_value))
    integral = await bench.read(INTEGRAL_READ)
    return dict(step_load=step_load, lines=lines, state=STATES[bench.state], integral=integral)


KINDS = {"loop": loop_case, "check": check_case, "forced": forced_case, "quiet": quiet_case,
         "latency": latency_case, "slip": slip_case}


@cocotb.test()
async def case(dut):
    path = Path(os.environ["KERLA_CASE"])
    config = json.loads(path.read_text())
    started = time.process_time()
    case = Case(dut, config)
    result = await KINDS[config["kind"]](case)
    result.update(case.figures())
    result["sim_cpu_s"] = time.process_time() - started
    result["python_cpu_s"] = case.bench.python_s
    (path.parent / "result.json").write_text(json.dumps(result, indent=1))
