# CMOS stream recovery

import numpy as np


def crossings(t, v, level):
    """Times at which v crosses level, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _check(t, streams, period, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    streams = np.atleast_2d(np.asarray(streams, dtype=float))
    if t.ndim != 1 or t.size < 2:
        raise ValueError("no time points")
    if streams.shape[-1] != t.size or streams.shape[0] == 0:
        raise ValueError(f"streams of shape {streams.shape} do not match {t.size} time points")
    if not (np.isfinite(t).all() and np.isfinite(streams).all()):
        raise ValueError("time or stream holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not period > 0:
        raise ValueError("period must be positive")
    t_start = t[0] if t_start is None else max(t_start, t[0])
    t_stop = t[-1] if t_stop is None else min(t_stop, t[-1])
    if t_stop - t_start < 2 * period:
        raise ValueError("the window holds fewer than two stream bits")
    return t, streams, t_start, t_stop


def grid_phase(t, streams, period, threshold, t_start=None, t_stop=None, min_transitions=8, spread=0.2):
    """Common transition time of all streams, modulo period.

    Every transition in the window must lie within spread x period of the common phase;
    otherwise the streams have no common grid and ValueError is raised.
    """
    t, streams, t_start, t_stop = _check(t, streams, period, t_start, t_stop)

    # collect every transition in the window
    times = []
    for stream in streams:
        found = crossings(t, stream, threshold)
        times.append(found[(found >= t_start) & (found <= t_stop)])
    times = np.concatenate(times)
    if times.size < min_transitions:
        raise ValueError(f"only {times.size} transitions in the window, {min_transitions} needed")

    # take the circular mean of the transition phases
    angle = 2 * np.pi * (times % period) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    deviation = np.angle(np.exp(1j * (angle - mean))) / (2 * np.pi)
    worst = np.max(np.abs(deviation))
    if worst > spread:
        raise ValueError(f"transitions stray {worst:.2f} of a period from the common grid")
    return (mean / (2 * np.pi) % 1.0) * period, worst


def recover(t, streams, period, threshold, t_start=None, t_stop=None, band=0.1, min_transitions=8):
    """Bits of each stream, sampled mid-bit on the streams' common transition grid.

    Returns (bits, times, phase): bits has one row per stream and one column per sample time.
    A sample within band x 2 x threshold of the threshold is taken as undecided and raises.
    """
    t, streams, t_start, t_stop = _check(t, streams, period, t_start, t_stop)
    phase, _ = grid_phase(t, streams, period, threshold, t_start, t_stop, min_transitions)

    # sample every whole bit of the window at its middle
    first = np.ceil((t_start - phase) / period)
    last = np.floor((t_stop - phase) / period) - 1
    if last < first:
        raise ValueError("the window holds no whole stream bit")
    times = phase + (np.arange(first, last + 1) + 0.5) * period
    values = np.array([np.interp(times, t, stream) for stream in streams])

    # refuse undecided samples
    undecided = np.abs(values - threshold) < band * 2 * threshold
    if undecided.any():
        row, column = np.argwhere(undecided)[0]
        raise ValueError(f"stream {row} is undecided ({values[row, column]:.3f} V) at {times[column]:.4e} s")
    return (values > threshold).astype(np.uint8), times, phase


def clock_to_transition(t, clock, streams, period, threshold, t_start=None, t_stop=None):
    """Delay from the latest clock edge, rising or falling, to each stream transition.

    period is the clock's half period, which is also the stream bit time. Returns the median
    delay and the spread (largest less smallest) over every transition in the window.
    """
    t, streams, t_start, t_stop = _check(t, streams, period, t_start, t_stop)
    clock = np.asarray(clock, dtype=float)
    if clock.shape != t.shape or not np.isfinite(clock).all():
        raise ValueError("the clock must be a finite waveform on the streams' time points")
    edges = crossings(t, clock, threshold)
    if edges.size < 2:
        raise ValueError("the clock has fewer than two edges")

    # take each transition against the clock edge before it
    found = np.concatenate([crossings(t, stream, threshold) for stream in streams])
    found = found[(found >= max(t_start, edges[0])) & (found <= t_stop)]
    if found.size == 0:
        raise ValueError("no stream transition after the first clock edge in the window")
    delay = found - edges[np.searchsorted(edges, found, side="right") - 1]
    if np.any(delay > 1.5 * period):
        raise ValueError("the clock misses an edge ahead of a stream transition")

    # fold delays near a whole half period back beside zero
    delay = (delay + 0.25 * period) % period - 0.25 * period
    return float(np.median(delay)), float(np.ptp(delay))
