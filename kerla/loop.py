# Clock recovery loop on the model

import math

import numpy as np

from . import model, pi_decode

WORD_BITS = 128
LOAD_BITS = 64
WORD_US = 8e-3
EDGE_CODES = 16
RJ_RMS_UI = 0.015

# Loop filter, one update a load (ck250), as the logic's registers reset
KP_ACQUIRE = 1.0
KP_TRACK = 1.0 / 16
# Each passing lock block quarters the acquisition gain, up to three times, and the block that
# would bring it to the tracking gain or below declares lock (1, 1/4, then 1/16 locked).
GEAR_STEP = 4
LAST_GEAR = 3
KI = 1.0 / 1024
INTEGRAL_LIMIT = 0.75

# ck250 edges from deser8's load of a cycle's samples to the lines that their vote moves: the
# vote, step, phase and line registers. deser8 loads a cycle's samples one edge after the cycle,
# so the samples of load n first move those of load n + 5.
LATENCY_LOADS = 4

# The samples of a load leave the latches about 1 ns before deser8 loads them, so the first
# 16 UI of every load were taken while the previous cycle's code still held.
LAG_BITS = 16

# Lock blocks and the slip monitor of the sequencer
LOCK_WINDOW_WORDS = 32
LOCK_ACTIVE_WORDS = 24
LOCK_BALANCE_VOTES = 32
# Once locked a block fails only past half as much imbalance again, because the tracking loop on
# a curve with large steps dithers between codes of unequal weight and lost lock falsely at 32.
LOCKED_BALANCE_VOTES = LOCK_BALANCE_VOTES * 3 // 2
SLEW_RUN_VOTES = 16
SLIP_WINDOW_WORDS = 256
FREQUENCY_LIMIT_PPM = 220

FREQUENCY_WORDS = 8192
SETTLE_WORDS = 256
LOCK_LIMIT_WORDS = 4096
PDJ_LIMIT_UI = 0.25


def default_mask(blocks, limit_ui=PDJ_LIMIT_UI):
    """Rising patterns whose crossing lies within limit_ui of the mean rising crossing."""
    rising = model.crossing_times(blocks, 0.0)["rising"]
    return np.isfinite(rising) & (np.abs(np.nan_to_num(rising, nan=np.inf)) <= limit_ui)


def _check_mask(blocks, mask):
    if mask is None:
        return default_mask(blocks)
    mask = np.asarray(mask)
    if mask.shape != (16,) or mask.dtype != bool:
        raise ValueError("mask must be 16 booleans")
    return mask


def decisions(data, edges, detector, mask):
    """Early and late decisions of a run of samples, with slips and data changes.

    data holds the samples with five earlier ones ahead of them, edges the edge samples with
    three earlier ones, so edge k sits between data k + 2 and k + 3.
    """
    first, second, edge = data[2:-3], data[3:-2], edges
    before2, before1 = data[:-5], data[1:-4]
    after1, after2 = data[4:-1], data[5:]
    changed = first != second
    early = changed & (edge == first)
    late = changed & (edge == second)
    if detector == "post":
        pattern = 8 * before2 + 4 * before1 + 2 * after1 + after2
        enabled = (first == 0) & (second == 1) & mask[pattern]
        early &= enabled
        late &= enabled
    elif detector != "plain":
        raise ValueError("detector must be post or plain")
    slipped = ~changed & (edge != first)
    return early, late, slipped, changed


def word_vote(data, edges, detector, mask):
    """Early minus late count of one run of samples; positive means the phase must move later."""
    early, late, _, _ = decisions(data, edges, detector, mask)
    return int(np.count_nonzero(early)) - int(np.count_nonzero(late))


class Lane:
    """Bench source, channel and samplers of the model, sampled one load or word at a time."""

    def __init__(self, blocks, ppm, asym_ui, words, seed, pattern="prbs31", edge_trim=0,
                 history_bits=4096):
        self.blocks = blocks
        self.edge_codes = EDGE_CODES + int(edge_trim)
        self.asym_ui = float(asym_ui)
        self.clock_scale = 1.0 / (1.0 + ppm * 1e-6)
        self.rng = np.random.default_rng(seed)
        self.history = history_bits
        length = words * WORD_BITS + 2 * history_bits
        if pattern == "prbs7":
            self.bits = np.tile(model.prbs7_period(), length // 127 + 1)[:length]
        elif pattern == "prbs31":
            self.bits = model.prbs(31, length, seed=0x7FFFFFFF - (seed % 1000))
        else:
            raise ValueError("pattern must be prbs7 or prbs31")
        sampled = blocks.sampled()
        mean_v = model.pattern_mean(sampled, self.bits, self.asym_ui)
        self.waveform = model.Waveform(sampled, self.bits, self.asym_ui, mean_v)
        self.threshold = 1e-3 * blocks.offset_mv
        self.edge_threshold = 1e-3 * blocks.edge_offset_mv
        self.table = blocks.pi_phase_ps * 1e-12
        self.edge_skew = blocks.edge_skew_ps * 1e-12
        self.period = model.PI_PERIOD_PS * 1e-12 * self.clock_scale
        self.jitter = np.empty(0)

    def phase(self, code):
        turns, index = divmod(int(code), model.CODES)
        return self.table[index] + turns * self.period

    def edge_phase(self, code):
        return self.phase(code) + self.edge_skew

    def _phases(self, count, code, previous, skew=0.0, offset=0):
        if previous is None:
            return np.full(count, self.phase(code + offset) + skew)
        early = np.arange(count) < LAG_BITS
        return np.where(early, self.phase(previous + offset), self.phase(code + offset)) + skew

    def _relative(self, first_bit, count, code, previous=None):
        ui = self.blocks.ui
        index = first_bit + np.arange(count) + self.history
        return (index * ui * (self.clock_scale - 1.0) + self._phases(count, code, previous)) / ui

    def relative_phase(self, word, code):
        """Data sampling instants less the data's own bit times, in UI, for one word."""
        return self._relative(word * WORD_BITS, WORD_BITS, code)

    def load_phase(self, load, code, previous=None):
        """Data sampling instants less the data's bit times, in UI, for one load; with previous
        given, its first LAG_BITS samples sit at that code."""
        return self._relative(load * LOAD_BITS, LOAD_BITS, code, previous)

    def _sample(self, first_bit, count, code, previous=None):
        ui = self.blocks.ui
        if self.jitter.size < 2 * count:
            self.jitter = np.concatenate([self.jitter, self.rng.normal(0.0, RJ_RMS_UI * ui, size=256 * WORD_BITS)])
        jitter, self.jitter = self.jitter[:2 * count], self.jitter[2 * count:]
        clock = (first_bit + self.history + np.arange(count)) * (ui * self.clock_scale)
        data = self._phases(count, code, previous)
        edges = self._phases(count, code, previous, self.edge_skew, self.edge_codes)
        times = np.concatenate([clock + data, clock + edges]) + jitter
        thresholds = np.repeat([self.threshold, self.edge_threshold], count)
        decision = (self.waveform(times) > thresholds).astype(np.int8)
        return decision[:count], decision[count:]

    def sample(self, word, code):
        return self._sample(word * WORD_BITS, WORD_BITS, code)

    def sample_load(self, load, code, previous=None):
        return self._sample(load * LOAD_BITS, LOAD_BITS, code, previous)


class Lines:
    """One interpolator's steering and sign lines, moving one line a cycle towards a target.

    The code is kept unwrapped so that the lane's phase stays continuous across turns.
    """

    def __init__(self, code):
        self.code = int(code)
        self.state = pi_decode.decode(self.code % model.CODES)

    def follow(self, target):
        steer, sign_i, sign_q = self.state
        empty_i, empty_q = pi_decode.empty_pairs(steer)
        offset = (int(target) - self.code) % model.CODES
        step = 0 if offset == 0 else (1 if offset <= model.CODES // 2 else -1)
        goal = pi_decode.decode((self.code + step) % model.CODES)

        # set a sign on an empty pair first, else move one cell
        if sign_i != goal[1] and empty_i:
            self.state = (steer, goal[1], sign_q)
        elif sign_q != goal[2] and empty_q:
            self.state = (steer, sign_i, goal[2])
        elif step:
            self.state = (goal[0], sign_i, sign_q)
            self.code += step
        return self.code


class Loop:
    """Detector, loop filter, interpolator lines and lock detector, one load (half word) a step."""

    def __init__(self, lane, detector, mask):
        self.lane = lane
        self.detector = detector
        self.mask = mask
        self.load = 0
        self.accumulator = 0.5
        self.integral = 0.0
        self.held_proportional = 0.0
        self.held_step = 0.0
        self.gain = KP_ACQUIRE
        self.gear = 0
        self.locked = False
        self.lock_losses = 0
        self.judging = False
        self.block = []
        self.lines = Lines(0)
        self.previous_code = 0
        self.walk_to = None
        self.limit_seen = False
        self.pending = [0] * (LATENCY_LOADS - 1)
        self.data_history = np.zeros(5, dtype=np.int8)
        self.edge_history = np.zeros(3, dtype=np.int8)
        self.run_sign = 0
        self.run_length = 0
        self.word_figures = []

    @property
    def code(self):
        return math.floor(self.accumulator)

    def place(self, code):
        """Put the loop and both line sets at a code with no walk, as after a long run there."""
        self.accumulator = float(code) + 0.5
        self.held_step = 0.0
        self.lines = Lines(code)
        self.previous_code = code
        self.pending = [0] * (LATENCY_LOADS - 1)

    def walk(self, start_code):
        """Walk to the start code one step an update, the shorter way round and forward on a tie."""
        offset = (int(start_code) - self.code) % model.CODES
        self.walk_to = self.code + (offset if offset <= model.CODES // 2 else offset - model.CODES)

    def step_load(self):
        """Sample one load, vote, and update; returns (code used, vote applied).

        The first LAG_BITS samples of the load are taken at the code of the load before.
        """
        code = self.lines.code
        data, edges = self.lane.sample_load(self.load, code, self.previous_code)
        self.previous_code = code
        data_all = np.concatenate([self.data_history, data])
        edge_all = np.concatenate([self.edge_history, edges[:-3]])
        self.data_history = data[-5:]
        self.edge_history = edges[-3:]
        early, late, slipped, changed = decisions(data_all, edge_all, self.detector, self.mask)
        count = int(np.count_nonzero(early)) - int(np.count_nonzero(late))
        self.pending.append((count > 0) - (count < 0))
        vote = self.pending.pop(0)
        active = bool(np.any(early | late))

        # walk with the votes ignored, or filter them, keeping every step within one code
        # The proportional gain comes from the integral one update earlier and the step reaches
        # the accumulator one update later, as in the logic's two-stage filter.
        proportional = min(self.gain, max(0.0, 1.0 - abs(self.integral)))
        walking = self.walk_to is not None
        if walking:
            step = (self.walk_to > self.code) - (self.walk_to < self.code)
            if step == 0:
                self.walk_to = None
            self.accumulator = self.code + step + 0.5
            self.held_step = 0.0
        else:
            self.accumulator += self.held_step
            self.held_step = min(1.0, max(-1.0, self.held_proportional * vote + self.integral))
            self.integral = min(INTEGRAL_LIMIT, max(-INTEGRAL_LIMIT, self.integral + KI * vote))
            self.limit_seen |= abs(self.integral) >= INTEGRAL_LIMIT
        self.held_proportional = proportional
        self.lines.follow(self.code)

        # a run of equal votes longer than the limit cycle marks the loop as slewing
        if walking:
            self.run_sign, self.run_length = 0, 0
        elif vote != 0:
            if vote == self.run_sign:
                self.run_length += 1
            else:
                self.run_sign, self.run_length = vote, 1
        self.word_figures.append((vote, active, bool(np.any(slipped)), self.run_length > SLEW_RUN_VOTES))
        self.load += 1
        return code, vote

    def step(self):
        """Two loads, one word; returns (code used at its first load, word figures)."""
        self.word_figures = []
        code = self.step_load()[0]
        self.step_load()
        return code, self.end_word()

    def end_word(self):
        """Word figures of the last two loads, added to the lock block where blocks are judged."""
        votes, actives, slips, slews = zip(*self.word_figures)
        self.word_figures = []
        figures = dict(vote=sum(votes), active=any(actives), slip=any(slips), slew=any(slews))
        if self.judging and self.walk_to is None:
            self.block.append(figures)
            if len(self.block) == LOCK_WINDOW_WORDS:
                balance = LOCKED_BALANCE_VOTES if self.locked else LOCK_BALANCE_VOTES
                self.judge_block(_block_locks(self.block, slew=not self.locked and self.gear == 0, balance=balance))
                self.block = []
        return figures

    def enter_phase_lock(self):
        self.judging = True
        self.locked = False
        self.gear = 0
        self.gain = KP_ACQUIRE
        self.block = []

    def judge_block(self, passed):
        """Gear and lock after a block, as the sequencer steps them."""
        if self.locked:
            if not passed:
                self.lock_losses += 1
                self.enter_phase_lock()
            return
        if not passed:
            self.gear = 0
        elif KP_ACQUIRE / GEAR_STEP ** (self.gear + 1) <= KP_TRACK or self.gear == LAST_GEAR:
            self.locked = True
            self.gear = 0
        else:
            self.gear += 1
        self.gain = KP_TRACK if self.locked else KP_ACQUIRE / GEAR_STEP ** self.gear

    @property
    def word(self):
        return self.load // 2

    def acquire(self, limit=LOCK_LIMIT_WORDS):
        """Walk if asked, then step the gear down one passing lock block at a time until lock.

        Returns the words taken from the end of the walk, or None, and the codes of every word.
        """
        self.enter_phase_lock()
        codes = []
        while self.walk_to is not None:
            codes.append(self.step()[0])
        self.block = []
        for count in range(1, limit + 1):
            codes.append(self.step()[0])
            if self.locked:
                return count, codes
        return None, codes


def _block_locks(block, slew=True, balance=LOCK_BALANCE_VOTES):
    # below the acquisition gain a long run of equal votes is the loop's normal dither
    active = sum(word["active"] for word in block)
    found = abs(sum(word["vote"] for word in block))
    return (active >= LOCK_ACTIVE_WORDS and found <= balance
            and not any(word["slip"] or (slew and word["slew"]) for word in block))


def _frequency_check(lane, detector, mask, words):
    """The loop through one frequency window; returns (loop, codes, pass, ppm read)."""
    loop = Loop(lane, detector, mask)
    codes, slips = [], []
    for _ in range(words):
        code, figures = loop.step()
        codes.append(code)
        slips.append(figures["slip"])
    code_s = model.PI_PERIOD_PS * 1e-12 / model.CODES
    ppm = (codes[-1] - codes[0]) * code_s / ((len(codes) - 1) * WORD_US * 1e-6) * 1e6 if words > 1 else 0.0
    clean = not any(slips[-SLIP_WINDOW_WORDS:])
    passed = abs(ppm) <= FREQUENCY_LIMIT_PPM and not loop.limit_seen and clean
    return loop, codes, passed, ppm


def run(blocks, ppm, asym_ui, bits, seed, detector="post", start_code=None, pattern="prbs31",
        frequency_words=FREQUENCY_WORDS, mask=None, edge_trim=0):
    """Frequency check, phase lock and a tracking run of the given number of bits.

    ppm is the sampling clock's offset from the data rate: a positive offset moves the
    samples earlier against the data, and the code advances to follow. mask and edge_trim
    (codes added to the edge interpolator's offset of 16) stand for the logic's registers.
    """
    if bits < WORD_BITS:
        raise ValueError("bits must cover at least one word")
    mask = _check_mask(blocks, mask)
    measure_words = int(np.ceil(bits / WORD_BITS))
    total = frequency_words + LOCK_LIMIT_WORDS + SETTLE_WORDS + measure_words + 64
    lane = Lane(blocks, ppm, asym_ui, total, seed, pattern, edge_trim)

    # pass the frequency check, then enter phase lock, walking to the start code if one is given
    loop, codes, passed, check_ppm = _frequency_check(lane, detector, mask, frequency_words)
    if start_code is not None:
        loop.walk(start_code)
    lock_words, acquire_codes = loop.acquire()
    codes += acquire_codes
    if lock_words is None:
        raise RuntimeError("loop did not lock within %d words" % LOCK_LIMIT_WORDS)

    # settle in the tracking gear, then record the sampling phase of every load against the data
    codes += [loop.step()[0] for _ in range(SETTLE_WORDS)]
    phases = np.empty((2 * measure_words, LOAD_BITS))
    for k in range(2 * measure_words):
        load = loop.load
        previous = loop.previous_code
        code = loop.step_load()[0]
        if k % 2 == 0:
            codes.append(code)
        else:
            loop.end_word()
        phases[k] = lane.load_phase(load, code, previous)
    phases = phases.ravel()[:bits]

    center = model.statistical_eye(blocks, asym_ui)["center_ui"]
    mean = float(np.mean(phases))
    offset = (mean - center + 0.5) % 1.0 - 0.5
    return dict(phase_offset_ui=float(abs(offset)), wander_pp_ui=float(np.ptp(phases)),
                wander_bits=int(phases.size), codes=np.asarray(codes) % model.CODES,
                lock_words=int(lock_words), data_code=int(loop.code % model.CODES),
                phase_mean_ui=mean % 1.0, center_ui=center, integral_ppm=_ppm(loop.integral, blocks.ui),
                frequency_pass=bool(passed), frequency_ppm=float(check_ppm), lock_losses=loop.lock_losses)


def _ppm(integral, ui):
    code_s = model.PI_PERIOD_PS * 1e-12 / model.CODES
    return float(integral * code_s / (LOAD_BITS * ui) * 1e6)


def _near(code, start_code):
    # same interpolator code, in the turn nearest the present one
    return code + ((start_code - code + model.CODES // 2) % model.CODES - model.CODES // 2)


def lock_words(blocks, ppm, asym_ui, seed, detector="post", pattern="prbs31",
               frequency_words=FREQUENCY_WORDS, start_codes=None, relative=False, mask=None):
    """Words to lock from each forced start code after one frequency check.

    The locked code is the code of a short tracking run after the first lock, fitted and carried
    to the end of that run, where every restart begins. Each restart walks from there to its start
    code, and its words are counted from the end of the walk. With relative set, start_codes are
    offsets from the locked code. Returns (locked code, words per start code, nan where the loop
    did not lock).
    """
    mask = _check_mask(blocks, mask)
    start_codes = np.arange(model.CODES) if start_codes is None else np.asarray(start_codes)
    total = frequency_words + 2 * LOCK_LIMIT_WORDS + 64
    lane = Lane(blocks, ppm, asym_ui, total, seed, pattern)
    loop, _, _, _ = _frequency_check(lane, detector, mask, frequency_words)
    words, _ = loop.acquire()
    if words is None:
        raise RuntimeError("loop did not lock after the frequency check")

    # find the locked code from a short tracking run, carried forward to the restart word
    tracked = np.array([loop.step()[0] for _ in range(2 * LOCK_WINDOW_WORDS)], dtype=float)
    words_axis = np.arange(tracked.size)
    fit = np.polyfit(words_axis[LOCK_WINDOW_WORDS:], tracked[LOCK_WINDOW_WORDS:], 1)
    center = int(round(np.polyval(fit, tracked.size)))
    locked = center % model.CODES
    state = (center, loop.integral, loop.load)

    # restart from each code at the same moment, with the integral kept and the acquisition
    # gear set; only the jitter differs between restarts
    result = np.full(start_codes.size, np.nan)
    for k, start in enumerate(start_codes):
        code = locked + int(start) if relative else int(start)
        loop.integral, loop.load = state[1], state[2]
        loop.place(state[0])
        loop.walk(code % model.CODES)
        taken, _ = loop.acquire()
        if taken is not None:
            result[k] = taken
    return locked, result


def lock_time_us(blocks, ppm, asym_ui, seed, detector="post", pattern="prbs31",
                 frequency_words=FREQUENCY_WORDS, mask=None):
    """Worst phase-lock time over the 64 forced start codes, in microseconds."""
    _, words = lock_words(blocks, ppm, asym_ui, seed, detector, pattern, frequency_words, mask=mask)
    if np.isnan(words).any():
        return float("inf")
    return float(words.max() * WORD_US)
