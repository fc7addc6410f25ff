# Clock recovery loop on the model

import math

import numpy as np

from . import model

WORD_BITS = 128
WORD_US = 8e-3
EDGE_CODES = 16
RJ_RMS_UI = 0.015

KP_ACQUIRE = 1.0
KP_TRACK = 1.0 / 16
KI = 1.0 / 1024
INTEGRAL_LIMIT = 4.5

# Votes reach the interpolator two words after their samples were taken (1:2 capture, then
# detector and filter).
LATENCY_WORDS = 2

LOCK_WINDOW_WORDS = 32
LOCK_RUN_WORDS = 12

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


def word_vote(data, edges, detector, mask):
    """Early minus late count of one word's decisions.

    data holds the word's data samples with five earlier ones ahead of them, edges its edge
    samples with three earlier ones, so edge k sits between data k + 2 and k + 3. Positive
    means the samples came early and the phase must move later.
    """
    first, second, edge = data[2:-3], data[3:-2], edges
    before2, before1 = data[:-5], data[1:-4]
    after1, after2 = data[4:-1], data[5:]
    early = (first != second) & (edge == first)
    late = (first != second) & (edge == second)
    if detector == "post":
        pattern = 8 * before2 + 4 * before1 + 2 * after1 + after2
        enabled = (first == 0) & (second == 1) & mask[pattern]
        early &= enabled
        late &= enabled
    elif detector != "plain":
        raise ValueError("detector must be post or plain")
    return int(np.count_nonzero(early)) - int(np.count_nonzero(late))


class Lane:
    """Bench source, channel and samplers of the model, sampled one word at a time."""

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
        self.table = blocks.pi_phase_ps * 1e-12
        self.period = model.PI_PERIOD_PS * 1e-12 * self.clock_scale
        self.offsets = np.arange(WORD_BITS)
        self.jitter = np.empty((0, 2 * WORD_BITS))

    def phase(self, code):
        turns, index = divmod(int(code), model.CODES)
        return self.table[index] + turns * self.period

    def relative_phase(self, word, code):
        """Data sampling instants less the data's own bit times, in UI, for one word."""
        ui = self.blocks.ui
        index = word * WORD_BITS + self.offsets + self.history
        return (index * ui * (self.clock_scale - 1.0) + self.phase(code)) / ui

    def sample(self, word, code):
        ui = self.blocks.ui
        if not len(self.jitter):
            self.jitter = self.rng.normal(0.0, RJ_RMS_UI * ui, size=(1024, 2 * WORD_BITS))
        jitter, self.jitter = self.jitter[0], self.jitter[1:]
        clock = (word * WORD_BITS + self.history + self.offsets) * (ui * self.clock_scale)
        times = np.concatenate([clock + self.phase(code), clock + self.phase(code + self.edge_codes)]) + jitter
        decision = (self.waveform(times) > self.threshold).astype(np.int8)
        return decision[:WORD_BITS], decision[WORD_BITS:]


class Loop:
    """Detector, loop filter and lock detector, one word per step."""

    def __init__(self, lane, detector, mask):
        self.lane = lane
        self.detector = detector
        self.mask = mask
        self.word = 0
        self.accumulator = 0.0
        self.code = 0
        self.integral = 0.0
        self.gain = KP_ACQUIRE
        self.pending = [0] * (LATENCY_WORDS - 1)
        self.data_history = np.zeros(5, dtype=np.int8)
        self.edge_history = np.zeros(3, dtype=np.int8)
        self.reset_lock()

    def reset_lock(self):
        self.lock_count = 0
        self.run_sign = 0
        self.run_length = 0
        self.slewing = False
        self.recent = []

    def load(self, code):
        self.code = int(code)
        self.accumulator = float(code) + 0.5
        self.pending = [0] * (LATENCY_WORDS - 1)
        self.reset_lock()

    def step(self):
        """Sample one word, vote, and update the filter; returns (code used, vote applied)."""
        code = self.code
        data, edges = self.lane.sample(self.word, code)
        data_all = np.concatenate([self.data_history, data])
        edge_all = np.concatenate([self.edge_history, edges[:-3]])
        self.data_history = data[-5:]
        self.edge_history = edges[-3:]
        count = word_vote(data_all, edge_all, self.detector, self.mask)
        self.pending.append((count > 0) - (count < 0))
        vote = self.pending.pop(0)

        # update the filter, keeping every word's step within one code
        proportional = min(self.gain, max(0.0, 1.0 - abs(self.integral)))
        self.accumulator += min(1.0, max(-1.0, proportional * vote + self.integral))
        self.integral = min(INTEGRAL_LIMIT, max(-INTEGRAL_LIMIT, self.integral + KI * vote))
        self.code = math.floor(self.accumulator)

        # clear the lock count on a run of equal votes longer than the limit cycle, and hold it
        # until the votes reverse, so that no slewing word counts towards lock
        if vote != 0:
            if vote == self.run_sign:
                self.run_length += 1
            else:
                self.run_sign, self.run_length = vote, 1
                self.slewing = False
        if self.run_length > LOCK_RUN_WORDS:
            self.slewing = True
        self.lock_count = 0 if self.slewing else self.lock_count + 1
        self.recent = (self.recent + [vote])[-LOCK_WINDOW_WORDS:]
        self.word += 1
        return code, vote

    @property
    def balanced(self):
        return self.lock_count >= LOCK_WINDOW_WORDS and 2 * abs(sum(self.recent)) <= LOCK_WINDOW_WORDS

    def acquire(self, limit=LOCK_LIMIT_WORDS):
        """Run the acquisition gear until lock; returns the words taken, or None."""
        self.gain = KP_ACQUIRE
        self.reset_lock()
        codes = []
        for count in range(1, limit + 1):
            codes.append(self.step()[0])
            if self.balanced:
                self.gain = KP_TRACK
                return count, codes
        return None, codes


def _frequency_check(lane, detector, mask, words):
    loop = Loop(lane, detector, mask)
    loop.load(0)
    codes = [loop.step()[0] for _ in range(words)]
    return loop, codes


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
    total = frequency_words + LOCK_LIMIT_WORDS + SETTLE_WORDS + measure_words
    lane = Lane(blocks, ppm, asym_ui, total, seed, pattern, edge_trim)

    # pass the frequency check, then enter phase lock from the start code
    loop, codes = _frequency_check(lane, detector, mask, frequency_words)
    if start_code is not None:
        loop.load(_near(loop.code, start_code))
    lock_words, acquire_codes = loop.acquire()
    codes += acquire_codes
    if lock_words is None:
        raise RuntimeError("loop did not lock within %d words" % LOCK_LIMIT_WORDS)

    # settle in the tracking gear, then record the sampling phase against the data
    codes += [loop.step()[0] for _ in range(SETTLE_WORDS)]
    phases = np.empty((measure_words, WORD_BITS))
    for k in range(measure_words):
        word = loop.word
        code = loop.step()[0]
        codes.append(code)
        phases[k] = lane.relative_phase(word, code)
    phases = phases.ravel()[:bits]

    center = model.statistical_eye(blocks, asym_ui)["center_ui"]
    mean = float(np.mean(phases))
    offset = (mean - center + 0.5) % 1.0 - 0.5
    return dict(phase_offset_ui=float(abs(offset)), wander_pp_ui=float(np.ptp(phases)),
                wander_bits=int(phases.size), codes=np.asarray(codes) % model.CODES,
                lock_words=int(lock_words), data_code=int(loop.code % model.CODES),
                phase_mean_ui=mean % 1.0, center_ui=center, integral_ppm=_ppm(loop.integral, blocks.ui))


def _ppm(integral, ui):
    code_s = model.PI_PERIOD_PS * 1e-12 / model.CODES
    return float(integral * code_s / (WORD_BITS * ui) * 1e6)


def _near(code, start_code):
    # same interpolator code, in the turn nearest the present one
    return code + ((start_code - code + model.CODES // 2) % model.CODES - model.CODES // 2)


def lock_words(blocks, ppm, asym_ui, seed, detector="post", pattern="prbs31",
               frequency_words=FREQUENCY_WORDS, start_codes=None, relative=False, mask=None):
    """Words to lock from each forced start code after one frequency check.

    The locked code is the code of a short tracking run after the first lock, fitted and carried
    to the end of that run, where every restart begins. With relative set, start_codes are offsets from the
    locked code. Returns (locked code, words per start code, nan where the loop did not lock).
    """
    mask = _check_mask(blocks, mask)
    start_codes = np.arange(model.CODES) if start_codes is None else np.asarray(start_codes)
    total = frequency_words + 2 * LOCK_LIMIT_WORDS
    lane = Lane(blocks, ppm, asym_ui, total, seed, pattern)
    loop, _ = _frequency_check(lane, detector, mask, frequency_words)
    words, _ = loop.acquire()
    if words is None:
        raise RuntimeError("loop did not lock after the frequency check")

    # find the locked code from a short tracking run, carried forward to the restart word
    tracked = np.array([loop.step()[0] for _ in range(2 * LOCK_WINDOW_WORDS)], dtype=float)
    words_axis = np.arange(tracked.size)
    fit = np.polyfit(words_axis[LOCK_WINDOW_WORDS:], tracked[LOCK_WINDOW_WORDS:], 1)
    center = int(round(np.polyval(fit, tracked.size)))
    locked = center % model.CODES
    state = (center, loop.integral, loop.word)

    # restart from each code at the same moment, with the integral kept and the acquisition
    # gear set; only the jitter differs between restarts
    result = np.full(start_codes.size, np.nan)
    for k, start in enumerate(start_codes):
        code = locked + int(start) if relative else int(start)
        loop.integral, loop.word = state[1], state[2]
        loop.load(_near(state[0], code % model.CODES))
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
