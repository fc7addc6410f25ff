# Lane timing model

from dataclasses import dataclass, field

import numpy as np

UI = 62.5e-12
PI_PERIOD_PS = 125.0
CODES = 64


@dataclass
class Blocks:
    """One corner's block figures, as the model reads them.

    step is the differential step response at the latch inputs (linear part, volts) to a
    0 to 1 source step of the full bench swing, starting at t = 0 and sampled every dt.
    swing_v is the limiter's differential peak output (half its peak-to-peak swing).
    edge_skew_ps is how much later the edge samplers sample than the data samplers would at the
    same interpolator code, from the clock buffers and latches of the latch bank.
    offset_mv and edge_offset_mv are the data and edge samplers' thresholds at the latch inputs;
    blocks made without an edge threshold give the edge samplers the data samplers' one.
    """

    corner: str
    ui: float
    dt: float
    step: np.ndarray
    swing_v: float
    pi_phase_ps: np.ndarray
    aperture_ps: float
    offset_mv: float
    edge_skew_ps: float = 0.0
    edge_offset_mv: float | None = None
    _response: object = field(default=None, init=False, repr=False, compare=False)
    _sampled: object = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.step = np.asarray(self.step, dtype=float)
        self.pi_phase_ps = np.asarray(self.pi_phase_ps, dtype=float)
        if self.ui <= 0 or self.dt <= 0 or not np.isfinite([self.ui, self.dt]).all():
            raise ValueError("ui and dt must be positive")
        if self.step.ndim != 1 or self.step.size < 8 or not np.isfinite(self.step).all():
            raise ValueError("step must be a finite 1-D array of at least 8 samples")
        if self.pi_phase_ps.shape != (CODES,) or not np.isfinite(self.pi_phase_ps).all():
            raise ValueError("pi_phase_ps must hold 64 finite phases")
        if self.pi_phase_ps[-1] <= self.pi_phase_ps[0]:
            raise ValueError("pi_phase_ps must rise with code")
        if self.step[-1] <= 0:
            raise ValueError("step must settle to a positive level")
        if not (self.swing_v > 0):
            raise ValueError("swing_v must be positive")
        if not (self.aperture_ps >= 0) or not np.isfinite(self.offset_mv):
            raise ValueError("aperture_ps and offset_mv must be finite, aperture non-negative")
        if not np.isfinite(self.edge_skew_ps):
            raise ValueError("edge_skew_ps must be finite")
        if self.edge_offset_mv is None:
            self.edge_offset_mv = self.offset_mv
        if not np.isfinite(self.edge_offset_mv):
            raise ValueError("edge_offset_mv must be finite")

    @property
    def response(self):
        if self._response is None:
            self._response = StepResponse(self.step, self.dt)
        return self._response

    def sampled(self):
        """The blocks as the latch decides on them: the step averaged over a centred window as wide
        as the aperture, and no aperture left to apply."""
        if self._sampled is None:
            width = int(round(self.aperture_ps * 1e-12 / self.dt))
            step = self.step
            if width > 1:
                padded = np.concatenate([np.zeros(width), step, np.full(width, step[-1])])
                step = np.convolve(padded, np.ones(width) / width, mode="same")[width:-width]
            self._sampled = Blocks(corner=self.corner, ui=self.ui, dt=self.dt, step=step, swing_v=self.swing_v,
                                   pi_phase_ps=self.pi_phase_ps, aperture_ps=0.0, offset_mv=self.offset_mv,
                                   edge_skew_ps=self.edge_skew_ps, edge_offset_mv=self.edge_offset_mv)
        return self._sampled


class StepResponse:
    def __init__(self, step, dt):
        self.dt = dt
        self.final = float(step[-1])
        self.t = np.arange(step.size) * dt
        self.v = step

        # find where the step leaves zero and where it has settled
        tolerance = 1e-4 * self.final
        moving = np.nonzero(np.abs(step) > tolerance)[0]
        self.t_on = self.t[max(moving[0] - 1, 0)] if moving.size else 0.0
        unsettled = np.nonzero(np.abs(step - self.final) > tolerance)[0]
        self.t_settle = self.t[min(unsettled[-1] + 1, step.size - 1)] if unsettled.size else 0.0

        # time of the 50 % point, interpolated
        above = np.nonzero(step >= 0.5 * self.final)[0][0]
        if above == 0:
            self.t50 = 0.0
        else:
            v0, v1 = step[above - 1], step[above]
            self.t50 = (above - 1 + (0.5 * self.final - v0) / (v1 - v0)) * dt

        self.slope = np.append(np.diff(step), 0.0)
        self.last = step.size - 1

    def __call__(self, t):
        position = np.clip(np.asarray(t) / self.dt, 0.0, self.last)
        index = position.astype(np.int64)
        value = self.v[index] + (position - index) * self.slope[index]
        return np.where(np.asarray(t) >= self.last * self.dt, self.final, value)


# pattern sources

def prbs(order, n, seed=None):
    taps = {7: 6, 31: 28}
    if order not in taps:
        raise ValueError("PRBS order must be 7 or 31")
    tap = taps[order]
    state = (1 << order) - 1 if seed is None else int(seed) & ((1 << order) - 1)
    if state == 0:
        raise ValueError("PRBS seed must be nonzero")
    bits = np.empty(n + order, dtype=np.int8)
    bits[:order] = [(state >> k) & 1 for k in range(order)]

    # extend in blocks no longer than the shortest lag
    span = tap
    for start in range(order, n + order, span):
        stop = min(start + span, n + order)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - tap:stop - tap]
    return bits[order:]


def prbs7_period():
    return prbs(7, 127)


# waveform by edge superposition

class Waveform:
    """Latch-input voltage of a bit sequence, by edge superposition.

    Bit n occupies source time [n ui, (n + 1) ui). Each transition adds a signed copy of the
    step, delayed by asym_ui for falling transitions. mean_v, if given, is subtracted (the
    AC coupling of the source).
    """

    def __init__(self, blocks, bits, asym_ui=0.0, mean_v=None):
        self.response = blocks.response
        self.ui = blocks.ui
        self.bits = np.asarray(bits, dtype=np.int8)
        self.span = int(np.ceil((self.response.t_settle - self.response.t_on) / self.ui)) + 2
        self.taps = np.arange(self.span)
        change = np.diff(self.bits.astype(float), prepend=self.bits[0])
        self.change = change
        self.delay = np.where(change < 0, asym_ui * self.ui, 0.0)
        self.mean_v = 0.0 if mean_v is None else float(mean_v)

    def __call__(self, times):
        times = np.asarray(times, dtype=float)
        response = self.response
        last = np.floor((times - response.t_on) / self.ui).astype(np.int64)
        first = last - (self.span - 1)
        if first.min() < 1 or last.max() >= self.bits.size:
            raise ValueError("times reach outside the bit sequence")
        boundary = first[..., None] + self.taps
        edges = response(times[..., None] - boundary * self.ui - self.delay[boundary])
        level = (self.bits[first - 1] - 0.5) * response.final + np.sum(self.change[boundary] * edges, axis=-1)
        return level - self.mean_v


def waveform(blocks, bits, times, asym_ui=0.0, mean_v=None):
    return Waveform(blocks, bits, asym_ui, mean_v)(times)


def pattern_mean(blocks, bits, asym_ui):
    bits = np.asarray(bits)
    falling = np.count_nonzero((bits[:-1] == 1) & (bits[1:] == 0)) + int(bits[-1] == 1 and bits[0] == 0)
    return blocks.response.final * (bits.mean() - 0.5 + asym_ui * falling / bits.size)


class _Prbs7Wave:
    """One period of the periodic PRBS7 waveform on a fine grid, with its crossings."""

    def __init__(self, blocks, asym_ui, threshold_v=0.0, points_per_ui=256):
        response = blocks.response
        ui = blocks.ui
        self.blocks = blocks
        self.asym_ui = asym_ui
        period = prbs7_period()
        self.period = period
        span = int(np.ceil((response.t_settle - response.t_on) / ui)) + 4
        repeats = span // 127 + 3
        self.offset = (repeats - 1) * 127
        bits = np.tile(period, repeats + 1)

        # sample one period, well after the history has filled
        self.step_t = ui / points_per_ui
        grid = self.offset * ui + np.arange(127 * points_per_ui + 1) * self.step_t
        self.mean_v = pattern_mean(blocks, period, asym_ui)
        self.t = grid - self.offset * ui
        self.v = waveform(blocks, bits, grid, asym_ui, self.mean_v)
        self.bits = bits
        self.threshold_v = threshold_v
        self.crossings = self._crossings(threshold_v)

    def _crossings(self, threshold_v):
        level = self.v - threshold_v
        sign = level > 0
        index = np.nonzero(sign[1:] != sign[:-1])[0]
        fraction = level[index] / (level[index] - level[index + 1])
        times = self.t[index] + fraction * self.step_t
        rising = ~sign[index]
        return times, rising

    def transition_crossings(self):
        """Crossing time of each transition of the period, nan where none is found."""
        ui = self.blocks.ui
        t50 = self.blocks.response.t50
        times, rising = self.crossings
        period = self.period
        previous = np.roll(period, 1)
        boundary = np.nonzero(period != previous)[0]
        up = period[boundary] == 1
        expected = boundary * ui + t50 + np.where(up, 0.0, self.asym_ui * ui)

        # match each transition to the nearest crossing of its own direction, wrapping the period
        length = 127 * ui
        result = np.full(boundary.size, np.nan)
        for k in range(boundary.size):
            same = times[rising == up[k]]
            if same.size == 0:
                continue
            distance = (same - expected[k] + 0.5 * length) % length - 0.5 * length
            nearest = np.argmin(np.abs(distance))
            if abs(distance[nearest]) < 0.5 * ui:
                result[k] = expected[k] + distance[nearest]
        return boundary, up, result


# eye and pattern-dependent jitter

def eye(blocks, asym_ui=0.0):
    """Peak-distortion eye at the latch inputs for PRBS7.

    The waveform is the periodic PRBS7 response, so every one of the 127 bit positions is
    taken with its whole history, and the eye is the worst over them. Width is the largest gap
    between zero crossings folded on one UI. Height is taken at the centre of that gap and,
    where the linear settled level exceeds swing_v, scaled by swing_v over that level.
    """
    ui = blocks.ui
    wave = _Prbs7Wave(blocks, asym_ui)
    times, _ = wave.crossings
    if times.size == 0:
        raise ValueError("waveform has no crossings")

    # find the widest opening on the folded crossings
    phase = np.sort((times / ui) % 1.0)
    gaps = np.diff(np.concatenate([phase, phase[:1] + 1.0]))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    center = float((phase[widest] + 0.5 * width) % 1.0)

    # sample every bit at the centre and sort by the bit it belongs to
    t50 = blocks.response.t50
    sample_t = (np.arange(127) + center) * ui
    values = np.interp(sample_t, wave.t, wave.v)
    bit = wave.period[np.floor((sample_t - t50) / ui).astype(int) % 127]
    height = float(values[bit == 1].min() - values[bit == 0].max())

    # apply the limiter rule
    linear_level = 0.5 * blocks.response.final
    scale = min(1.0, blocks.swing_v / linear_level)
    if width <= 0 or height <= 0:
        width, height = 0.0, 0.0
    return dict(width_ui=width, height_mv=1e3 * height * scale, center_ui=center)


def crossing_times(blocks, asym_ui=0.0, threshold_mv=0.0):
    """Crossing time of each edge pattern in PRBS7, in UI.

    Times are measured from the edge's bit boundary at the source. A pattern is the edge's
    two bits and the two bits either side of them, b[n-2] b[n-1] (b[n] b[n+1]) b[n+2] b[n+3]. Entry i of 'rising' is the pattern 0 1 at the edge with
    i = 8 b[n-2] + 4 b[n-1] + 2 b[n+2] + b[n+3], relative to the mean of all rising crossings;
    'falling' is the same for 1 0 edges. Each pattern occurs twice in PRBS7 and its two
    crossings are averaged, leaving out an occurrence with no crossing within half a UI of
    its nominal time; a pattern with none reads nan.
    """
    ui = blocks.ui
    wave = _Prbs7Wave(blocks, asym_ui, 1e-3 * threshold_mv)
    boundary, up, crossing = wave.transition_crossings()
    period = wave.period

    # index each transition by its context bits
    n = boundary - 1
    context = (8 * period[(n - 2) % 127] + 4 * period[(n - 1) % 127]
               + 2 * period[(n + 2) % 127] + period[(n + 3) % 127])
    crossing_ui = crossing / ui - boundary
    result = {}
    for name, direction in (("rising", True), ("falling", False)):
        chosen = (up == direction) & np.isfinite(crossing_ui)
        if not chosen.any():
            raise ValueError("no %s crossing found" % name)
        mean = np.mean(crossing_ui[chosen])
        table = np.full(16, np.nan)
        for index in range(16):
            hits = crossing_ui[chosen & (context == index)]
            if hits.size:
                table[index] = np.mean(hits) - mean
        result[name] = table
        result[name + "_mean_ui"] = float(mean)
    result["all_rising_ui"] = np.sort(crossing_ui[up] - result["rising_mean_ui"])
    result["all_falling_ui"] = np.sort(crossing_ui[~up] - result["falling_mean_ui"])
    result["missing"] = int(np.count_nonzero(np.isnan(crossing_ui)))
    return result


# statistical eye and bathtub

def _tail(z):
    from scipy.special import erfc
    return 0.5 * erfc(z / np.sqrt(2.0))


def _edge_error(distance_ui, sigma_ui):
    # probability that a crossing this far from a sample lands on the wrong side of it
    return _tail(distance_ui / sigma_ui)


class _Bathtub:
    def __init__(self, blocks, asym_ui, rj_rms_ui, threshold_mv):
        if not (rj_rms_ui > 0):
            raise ValueError("rj_rms_ui must be positive")
        blocks = blocks.sampled()
        ui = blocks.ui
        self.sigma = rj_rms_ui
        wave = _Prbs7Wave(blocks, asym_ui, 1e-3 * threshold_mv)
        boundary, _, crossing = wave.transition_crossings()
        self.closed = bool(np.isnan(crossing).any())

        # place each crossing against the nominal centre of the bit before it
        t50 = blocks.response.t50
        self.base = t50 / ui + 0.5
        self.after = crossing / ui - (boundary - 1) - self.base
        self.after = self.after[np.isfinite(self.after)]

    def ber(self, x):
        x = np.atleast_1d(np.asarray(x, dtype=float))
        late = (1.0 + x[:, None]) - self.after[None, :]
        early = self.after[None, :] - x[:, None]
        errors = _edge_error(late, self.sigma) + _edge_error(early, self.sigma)
        return errors.sum(axis=1) / 127.0

    def opening(self, ber):
        if self.closed:
            return 0.0, float("nan")
        x = np.linspace(-1.0, 1.0, 2001)
        level = self.ber(x)
        best = int(np.argmin(level))
        if level[best] > ber:
            # closed at this rate, so the centre is the phase of the fewest errors
            return 0.0, float(x[best])

        # refine both walls by bisection on the grid bracket
        def wall(direction):
            k = best
            while 0 < k < x.size - 1 and level[k + direction] <= ber:
                k += direction
            inside, outside = x[k], x[min(max(k + direction, 0), x.size - 1)]
            for _ in range(40):
                middle = 0.5 * (inside + outside)
                if self.ber(middle)[0] <= ber:
                    inside = middle
                else:
                    outside = middle
            return inside

        left, right = wall(-1), wall(+1)
        return right - left, 0.5 * (left + right)


def statistical_eye(blocks, asym_ui=0.0, rj_rms_ui=0.015, ber=1e-12, threshold_mv=None):
    """Bathtub opening at ber and its centre, in UI.

    The latch decides on its input averaged over a window as wide as its aperture. Every PRBS7
    transition's crossing of that averaged input, taken at the latch threshold, is widened by
    Gaussian random jitter of rj_rms_ui. The error rate at a sampling phase counts both
    neighbouring samples of each transition and is normalised per bit. center_ui is in the
    frame of eye()'s center_ui. Where the rate never reaches ber, the opening is 0 and the
    centre is the phase of the lowest rate. A transition with no crossing within half a UI of
    its nominal time closes the eye (opening 0, centre nan).
    """
    threshold = blocks.offset_mv if threshold_mv is None else threshold_mv
    tub = _Bathtub(blocks, asym_ui, rj_rms_ui, threshold)
    width, center = tub.opening(ber)
    center_ui = float((center + tub.base) % 1.0) if np.isfinite(center) else float("nan")
    return dict(opening_ui=float(width), center_ui=center_ui)


def bathtub(blocks, phase_ui, asym_ui=0.0, rj_rms_ui=0.015, threshold_mv=None):
    """Estimated error rate against sampling phase (same frame as eye's center_ui)."""
    threshold = blocks.offset_mv if threshold_mv is None else threshold_mv
    tub = _Bathtub(blocks, asym_ui, rj_rms_ui, threshold)
    phase = np.atleast_1d(np.asarray(phase_ui, dtype=float))
    x = (phase - tub.base + 0.5) % 1.0 - 0.5
    return tub.ber(x)


def margin(blocks, wander_pp_ui, rj_rms_ui=0.015, ber=1e-12, asym_ui=0.0):
    """Timing margin in UI: bathtub opening at ber less the locked phase wander.

    The latch offset enters as the decision threshold, taken at +offset and at -offset because
    its sign differs from latch to latch; the smaller opening is kept. The aperture enters as the
    averaging window of the latch input.
    """
    if not np.isfinite(wander_pp_ui) or wander_pp_ui < 0:
        raise ValueError("wander_pp_ui must be finite and non-negative")
    offset = abs(blocks.offset_mv)
    openings = [statistical_eye(blocks, asym_ui, rj_rms_ui, ber, sign * offset)["opening_ui"]
                for sign in (1.0, -1.0)]
    return float(min(openings) - wander_pp_ui)


# synthetic blocks for tests

def synthetic_pi(kind="linear", phase0_ps=0.0):
    code = np.arange(CODES)
    if kind == "linear":
        phase = code * PI_PERIOD_PS / CODES
    elif kind == "atan":
        # linear weights between I and Q give an arctangent phase in each quadrant
        quadrant, cell = np.divmod(code, 16)
        phase = (quadrant + np.arctan2(cell, 16 - cell) / (0.5 * np.pi)) * PI_PERIOD_PS / 4
    else:
        raise ValueError("kind must be linear or atan")
    return phase0_ps + phase


def pi_inl_ps(pi_phase_ps):
    """Peak-to-peak deviation of an interpolator curve from uniform steps of 125 ps / 64."""
    phase = np.asarray(pi_phase_ps, dtype=float)
    deviation = phase - np.arange(CODES) * PI_PERIOD_PS / CODES
    return float(np.ptp(deviation))


def synthetic(corner="tt", rise_ps=20.0, tau_ps=0.0, delay_ps=100.0, amplitude_v=0.4, swing_v=0.4,
              pi="linear", phase0_ps=0.0, aperture_ps=2.0, offset_mv=0.0, dt_ps=0.25, length_ps=2000.0,
              edge_skew_ps=0.0, edge_offset_mv=None):
    """Blocks with an erf step of the given 10-90 % rise, an optional extra first-order pole,
    a bulk delay, and a linear or arctangent interpolator curve."""
    # import scipy here to keep simulator start-up short
    from scipy.signal import lfilter
    from scipy.special import erf
    dt = dt_ps * 1e-12
    t = np.arange(int(round(length_ps / dt_ps))) * dt
    sigma = rise_ps * 1e-12 / (2 * 1.2815515655446004)
    step = 0.5 * (1 + erf((t - delay_ps * 1e-12) / (np.sqrt(2) * sigma)))
    if tau_ps > 0:
        pole = np.exp(-dt_ps / tau_ps)
        step = lfilter([1 - pole], [1, -pole], step)
    step = amplitude_v * step / step[-1]
    return Blocks(corner=corner, ui=UI, dt=dt, step=step, swing_v=swing_v,
                  pi_phase_ps=synthetic_pi(pi, phase0_ps), aperture_ps=aperture_ps, offset_mv=offset_mv,
                  edge_skew_ps=edge_skew_ps, edge_offset_mv=edge_offset_mv)
