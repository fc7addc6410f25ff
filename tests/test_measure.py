# Lane measurements

import math

import numpy as np
import pytest

from kerla import measure
from kerla.prbs import prbs7

UI = 62.5e-12


def nrz(bits, amplitude=0.2, offset=0.0, rise_ui=0.4, shifts_ui=None, isi=0.0, points_per_ui=64):
    # Raised-cosine edges centred on each bit boundary plus its own shift, on an uneven time grid
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    count = len(symbols)
    shifts = np.zeros(count) if shifts_ui is None else np.asarray(shifts_ui, dtype=float)
    base = np.arange(count * points_per_ui) / points_per_ui
    grid = base + 0.3 / points_per_ui * np.sin(np.arange(base.size) * 1.7) ** 2
    t = grid * UI

    def level(delay_ui):
        x = np.full(t.shape, symbols[0])
        for k in range(1, count):
            step = symbols[k] - symbols[k - 1]
            if step == 0:
                continue
            tau = (t / UI - delay_ui - k - shifts[k]) / rise_ui + 0.5
            x += step * np.where(tau <= 0, 0.0, np.where(tau >= 1, 1.0, (1 - np.cos(np.pi * np.clip(tau, 0, 1))) / 2))
        return x

    v = offset + amplitude * level(0.0)
    if isi:
        v = v + isi * level(1.0)
    return t, v


def edge_shifts(bits, rising_ui, falling_ui):
    shifts = np.zeros(len(bits))
    for k in range(1, len(bits)):
        if bits[k] > bits[k - 1]:
            shifts[k] = rising_ui
        elif bits[k] < bits[k - 1]:
            shifts[k] = falling_ui
    return shifts


BITS = prbs7(140)
T_START = 4 * UI
T_STOP = 136 * UI


# Eye
def test_eye_clean():
    print("eye of a clean PRBS7")
    t, v = nrz(BITS)
    result = measure.eye(t, v, UI, T_START, T_STOP)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert result["height_mv"] == pytest.approx(400.0, abs=1.0)
    assert math.fmod(result["center_s"] - T_START, UI) / UI == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("rising, falling", [(0.15, -0.05), (-0.05, 0.15)])
def test_eye_edge_skew(rising, falling):
    print(f"eye with rising edges at {rising} UI and falling edges at {falling} UI")
    t, v = nrz(BITS, shifts_ui=edge_shifts(BITS, rising, falling))
    result = measure.eye(t, v, UI, T_START, T_STOP)
    assert result["width_ui"] == pytest.approx(0.8, abs=0.02)
    assert (result["center_s"] - T_START) / UI == pytest.approx(0.55, abs=0.02)
    assert result["height_mv"] == pytest.approx(400.0, abs=1.0)


def test_eye_random_crossing_jitter():
    shifts = np.random.default_rng(7).uniform(-0.12, 0.12, len(BITS))
    transitions = [k for k in range(6, 130) if BITS[k] != BITS[k - 1]]
    shifts[transitions[3]] = -0.12
    shifts[transitions[-4]] = 0.12
    t, v = nrz(BITS, shifts_ui=shifts)
    result = measure.eye(t, v, UI, T_START, T_STOP)
    assert result["width_ui"] == pytest.approx(0.76, abs=0.02)


@pytest.mark.parametrize("late, centre", [(0.3, 0.65), (0.7, 0.35)])
def test_eye_widest_of_two_gaps(late, centre):
    # Alternate transitions land late, so the folded crossings leave two gaps of unequal width
    shifts = np.zeros(len(BITS))
    transitions = [k for k in range(1, len(BITS)) if BITS[k] != BITS[k - 1]]
    shifts[transitions[1::2]] = late
    t, v = nrz(BITS, rise_ui=0.1, shifts_ui=shifts)
    result = measure.eye(t, v, UI, T_START, T_STOP)
    assert result["width_ui"] == pytest.approx(0.7, abs=0.02)
    assert (result["center_s"] - T_START) / UI == pytest.approx(centre, abs=0.02)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_eye_offset_and_amplitude(offset):
    print(f"eye with {offset} V of offset")
    rise = 0.5
    t, v = nrz(BITS, amplitude=0.2, offset=offset, rise_ui=rise)
    result = measure.eye(t, v, UI, T_START, T_STOP)
    shift = rise / 2 - rise / math.pi * math.acos(abs(offset) / 0.2)
    assert result["width_ui"] == pytest.approx(1 - 2 * shift, abs=0.02)
    assert result["height_mv"] == pytest.approx(400.0, abs=1.0)


def test_eye_height_is_inner():
    # A tail of 0.05 V from the bit before leaves an inner opening of 2 x 0.15 V
    t, v = nrz(BITS, amplitude=0.2, isi=0.05, rise_ui=0.3)
    result = measure.eye(t, v, UI, T_START, T_STOP)
    assert result["height_mv"] == pytest.approx(300.0, abs=2.0)


def test_eye_inverted_signal_same_eye():
    t, v = nrz(BITS, amplitude=0.3)
    result = measure.eye(t, -v, UI, T_START, T_STOP)
    assert result["height_mv"] == pytest.approx(600.0, abs=1.0)
    assert result["height_mv"] > 0


def test_eye_bad_input():
    t, v = nrz(BITS[:20])
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 2 * UI, 9 * UI)
    with pytest.raises(ValueError):
        measure.eye([], [], UI, 0, 10 * UI)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.eye(t, bad, UI, 1 * UI, 19 * UI)
    backwards = t.copy()
    backwards[50], backwards[51] = backwards[51], backwards[50]
    with pytest.raises(ValueError):
        measure.eye(backwards, v, UI, 1 * UI, 19 * UI)
    with pytest.raises(ValueError):
        measure.eye(t, v[:-1], UI, 1 * UI, 19 * UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 1 * UI, 40 * UI)
    with pytest.raises(ValueError):
        measure.eye(t, np.full(t.shape, 0.2), UI, 1 * UI, 19 * UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, 1 * UI, 19 * UI)


# Alignment
@pytest.mark.parametrize("true_shift", [0, 20, 37])
def test_align_known_shift(true_shift):
    sent = prbs7(400)
    received = sent[true_shift:true_shift + 300].copy()
    received[[5, 100, 250]] ^= 1
    shift, errors, compared = measure.align(sent, received, 20 if true_shift <= 20 else 40)
    assert shift == true_shift
    assert errors == 3
    assert compared == 300


def test_align_tie_takes_smallest_shift():
    # A PRBS7 repeats every 127 bits, so shifts 10 and 137 match equally well
    sent = prbs7(600)
    shift, errors, compared = measure.align(sent, sent[10:310], 200)
    assert (shift, errors, compared) == (10, 0, 300)


def test_align_inverted_is_all_errors():
    sent = prbs7(300)
    shift, errors, compared = measure.align(sent, 1 - sent[:200], 0)
    assert (shift, errors, compared) == (0, 200, 200)


def test_align_short_sent():
    sent = prbs7(150)
    received = sent[10:150]
    shift, errors, compared = measure.align(sent, received, 30)
    assert (shift, errors, compared) == (10, 0, 120)


def test_align_bad_input():
    with pytest.raises(ValueError):
        measure.align([], [1, 0], 3)
    with pytest.raises(ValueError):
        measure.align([1, 0, 1], [], 1)
    with pytest.raises(ValueError):
        measure.align([1, 0, 2], [1, 0], 0)
    with pytest.raises(ValueError):
        measure.align([1, 0, 1], [1, 0], 5)
    with pytest.raises(ValueError):
        measure.align([1, 0, 1], [1, 0], -1)


# Energy
def test_energy_known_answer():
    pj, breakdown = measure.energy_pj_per_bit({"vcc": (2.5, 0.060), "vdd": (1.2, 0.010)}, 16e9)
    assert breakdown == pytest.approx({"vcc": 150.0, "vdd": 12.0})
    assert pj == pytest.approx(10.125)


@pytest.mark.parametrize(
    "supplies, rate",
    [
        ({}, 16e9),
        ({"vcc": (2.5, -0.06)}, 16e9),
        ({"vcc": (2.5, float("nan"))}, 16e9),
        ({"vcc": (0.0, 0.06)}, 16e9),
        ({"vcc": (2.5, 0.06)}, 0.0),
    ],
)
def test_energy_bad_input(supplies, rate):
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(supplies, rate)


# Pad mean
@pytest.mark.parametrize("offset", [0.0, -0.02, 0.02])
def test_pad_mean_known_answer(offset):
    print(f"pad mean over two PRBS7 periods with {offset} V of offset")
    bits = prbs7(270)
    t, v = nrz(bits, amplitude=0.2, offset=offset, rise_ui=0.6)
    start = 8.5 * UI
    pct = measure.pad_mean_pct(t, v, start, start + 254 * UI, 0.4)

    # 64 ones and 63 zeros in each period
    assert pct == pytest.approx(abs(offset + 0.2 / 127) / 0.4 * 100, abs=0.01)


def test_pad_mean_uneven_grid():
    t = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 10.0])
    v = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.pad_mean_pct(t, v, 0.0, 10.0, 1.0) == pytest.approx(95.0)
    assert measure.pad_mean_pct(t, -v, 0.0, 10.0, 2.0) == pytest.approx(47.5)


def test_pad_mean_bad_input():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        measure.pad_mean_pct(t, np.zeros(50), 0, 1e-9, 0.0)
    with pytest.raises(ValueError):
        measure.pad_mean_pct(t, np.zeros(49), 0, 1e-9, 0.4)
    with pytest.raises(ValueError):
        measure.pad_mean_pct(t, np.zeros(50), 0.5e-9, 0.5e-9, 0.4)
    with pytest.raises(ValueError):
        measure.pad_mean_pct(t, np.zeros(50), 0, 2e-9, 0.4)
    with pytest.raises(ValueError):
        measure.pad_mean_pct([], [], 0, 1e-9, 0.4)


# Edge check
def test_edge_check_counts():
    data = [0, 0, 1, 1, 1, 0, 0]
    edges = [0, 1, 1, 1, 0, 0]
    assert measure.edge_check(data, edges) == (4, 0)


@pytest.mark.parametrize("position, expected", [(0, (4, 1)), (3, (4, 1)), (1, (4, 0))])
def test_edge_check_mismatch(position, expected):
    data = [0, 0, 1, 1, 1, 0, 0]
    edges = [0, 1, 1, 1, 0, 0]
    edges[position] ^= 1
    assert measure.edge_check(data, edges) == expected


def test_edge_check_bad_input():
    with pytest.raises(ValueError):
        measure.edge_check([0, 1, 1], [0, 1, 1])
    with pytest.raises(ValueError):
        measure.edge_check([], [])
    with pytest.raises(ValueError):
        measure.edge_check([0, 1, 2], [0, 1])
