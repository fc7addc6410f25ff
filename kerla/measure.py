# Lane measurements

import numpy as np

MIN_EYE_UI = 8


def waveform(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and voltage must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("the waveform holds fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase monotonically")
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} s lies outside the waveform ({t[0]} to {t[-1]} s)")

    # Cut the window, with both ends interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]])
    return times, values


def zero_crossings(t, v):
    # A sample that sits exactly on 0 V counts as a crossing
    crossings = list(t[v == 0.0])
    index = np.nonzero(v[:-1] * v[1:] < 0)[0]
    fraction = v[index] / (v[index] - v[index + 1])
    crossings.extend(t[index] + fraction * (t[index + 1] - t[index]))
    return np.sort(np.array(crossings, dtype=float))


def eye(t, v, ui, t_start, t_stop):
    if not np.isfinite(ui) or ui <= 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    times, values = waveform(t, v, t_start, t_stop)
    if t_stop - t_start < MIN_EYE_UI * ui * (1 - 1e-9):
        raise ValueError(f"the window holds {(t_stop - t_start) / ui:.2f} UI, fewer than {MIN_EYE_UI}")

    # Fold the 0 V crossings onto one UI and take the widest gap, around the circle
    crossings = zero_crossings(times, values)
    if crossings.size == 0:
        raise ValueError("the waveform never crosses 0 V in the window")
    phases = np.sort(np.mod((crossings - t_start) / ui, 1.0))
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    center_phase = np.mod(phases[widest] + width / 2, 1.0)

    # Sample every UI at the centre, which center_s gives as the first one at or after t_start
    center_s = t_start + center_phase * ui
    count = int(np.floor((t_stop - center_s) / ui)) + 1
    samples = np.interp(center_s + ui * np.arange(count), times, values)
    top = samples[samples > 0]
    bottom = samples[samples < 0]
    if top.size == 0 or bottom.size == 0:
        raise ValueError("the eye centre holds samples on one side of 0 V only")
    height_mv = (top.min() - bottom.max()) * 1e3
    return dict(width_ui=width, height_mv=float(height_mv), center_s=float(center_s))


def bits(sequence, name):
    array = np.asarray(sequence)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.uint8)


def align(sent, received, max_shift):
    sent = bits(sent, "sent")
    received = bits(received, "received")
    if int(max_shift) != max_shift or max_shift < 0:
        raise ValueError(f"max_shift must be a whole number of at least 0, got {max_shift}")
    max_shift = int(max_shift)

    # Every shift is judged on the same count of bits, so a short overlap can't win
    compared = min(received.size, sent.size - max_shift)
    if compared <= 0:
        raise ValueError(f"sent holds {sent.size} bits, too few for {max_shift} shifts")
    best = None
    for shift in range(max_shift + 1):
        errors = int(np.count_nonzero(received[:compared] != sent[shift:shift + compared]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best[0], best[1], compared


def energy_pj_per_bit(supplies, bit_rate):
    if not supplies:
        raise ValueError("no supplies given")
    if not np.isfinite(bit_rate) or bit_rate <= 0:
        raise ValueError(f"bit rate must be positive, got {bit_rate}")
    breakdown = {}
    for name, (volts, amps) in supplies.items():
        if not (np.isfinite(volts) and np.isfinite(amps)):
            raise ValueError(f"supply {name} has a value that is not finite")
        if volts <= 0:
            raise ValueError(f"supply {name} is at {volts} V")

        # Reject a negative mean current, which means the current's sign was lost upstream
        if amps < 0:
            raise ValueError(f"supply {name} draws {amps} A, check the current's sign")
        breakdown[name] = float(volts * amps * 1e3)
    total_w = sum(breakdown.values()) * 1e-3
    return total_w / bit_rate * 1e12, breakdown


def pad_mean_pct(t, v_pad_diff, t_start, t_stop, swing_v):
    if not np.isfinite(swing_v) or swing_v <= 0:
        raise ValueError(f"swing must be positive, got {swing_v}")
    times, values = waveform(t, v_pad_diff, t_start, t_stop)

    # Take the time-weighted mean, exact for a piecewise-linear waveform
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    mean = area / (t_stop - t_start)
    return float(abs(mean) / swing_v * 100)


def edge_check(data_bits, edge_bits):
    data_bits = bits(data_bits, "data bits")
    edge_bits = bits(edge_bits, "edge bits")
    if edge_bits.size != data_bits.size - 1:
        raise ValueError(f"{data_bits.size} data bits need {data_bits.size - 1} edge bits, got {edge_bits.size}")

    # An edge sample between two equal bits must read the same bit
    steady = data_bits[:-1] == data_bits[1:]
    mismatches = int(np.count_nonzero(edge_bits[steady] != data_bits[:-1][steady]))
    return int(np.count_nonzero(steady)), mismatches
