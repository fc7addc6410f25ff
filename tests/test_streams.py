# Stream recovery tests

import numpy as np
import pytest

from kerla import streams

PERIOD = 500e-12
VDD = 1.2


def make_streams(bits, grid_s, edge_s=40e-12, step_s=2e-12, skew_s=None):
    """CMOS waveforms of a bit matrix: bit k of a row spans grid_s + [k, k + 1) x PERIOD."""
    count, length = bits.shape
    t = np.arange(0.0, grid_s + (length + 1) * PERIOD, step_s)
    skew_s = np.zeros(count) if skew_s is None else skew_s
    waves = []
    for row, delay in zip(bits, skew_s):
        edges = grid_s + delay + np.arange(1, length) * PERIOD
        corners = np.column_stack([edges - edge_s / 2, edges + edge_s / 2]).ravel()
        levels = np.column_stack([row[:-1], row[1:]]).ravel() * VDD
        waves.append(np.interp(t, corners, levels))
    return t, np.array(waves)


def random_bits(count=16, length=24, seed=3):
    return np.random.default_rng(seed).integers(0, 2, size=(count, length)).astype(np.uint8)


def test_known_streams_recovered_exactly():
    print("recovering 16 random streams on a grid at 0 s")
    bits = random_bits()
    t, waves = make_streams(bits, grid_s=0.0)
    found, times, phase = streams.recover(t, waves, PERIOD, VDD / 2)
    assert found.shape[0] == 16
    assert np.array_equal(found, bits[:, : found.shape[1]])
    assert found.shape[1] == bits.shape[1]
    assert min(phase, PERIOD - phase) < 5e-12
    assert np.allclose(np.diff(times), PERIOD)


def test_shifted_grid():
    print("recovering streams on a grid shifted by 173 ps, with 30 ps of skew")
    bits = random_bits(seed=5)
    skew = np.linspace(-15e-12, 15e-12, 16)
    t, waves = make_streams(bits, grid_s=173e-12, skew_s=skew)
    found, times, phase = streams.recover(t, waves, PERIOD, VDD / 2)
    assert abs(phase - 173e-12) < 5e-12
    assert np.allclose((times - 173e-12 - PERIOD / 2) % PERIOD, 0.0, atol=6e-12) or \
        np.allclose((times - 173e-12 - PERIOD / 2) % PERIOD, PERIOD, atol=6e-12)

    # the first sample lies mid-bit of the first whole bit
    first = int(round((times[0] - 173e-12 - PERIOD / 2) / PERIOD))
    assert np.array_equal(found, bits[:, first: first + found.shape[1]])


def test_window_limits_samples():
    print("recovering inside a window")
    bits = random_bits(seed=7)
    t, waves = make_streams(bits, grid_s=50e-12)
    found, times, _ = streams.recover(t, waves, PERIOD, VDD / 2, t_start=2e-9, t_stop=6e-9)
    assert times[0] - PERIOD / 2 >= 2e-9 - 1e-15
    assert times[-1] + PERIOD / 2 <= 6e-9 + 1e-15
    assert found.shape[1] == 7


def test_off_grid_stream_raises():
    print("one stream a third of a period off the grid must raise")
    bits = random_bits(seed=9)
    skew = np.zeros(16)
    skew[4] = PERIOD / 3
    t, waves = make_streams(bits, grid_s=0.0, skew_s=skew)
    with pytest.raises(ValueError):
        streams.recover(t, waves, PERIOD, VDD / 2)


def test_garbled_input_raises():
    print("noise, mid-level and broken time axes must raise")
    bits = random_bits(seed=11)
    t, waves = make_streams(bits, grid_s=0.0)
    noise = np.random.default_rng(1).uniform(0, VDD, size=waves.shape)
    with pytest.raises(ValueError):
        streams.recover(t, noise, PERIOD, VDD / 2)

    stuck = waves.copy()
    stuck[3] = VDD / 2 + 0.01
    with pytest.raises(ValueError):
        streams.recover(t, stuck, PERIOD, VDD / 2)

    with pytest.raises(ValueError):
        streams.recover(t[::-1], waves, PERIOD, VDD / 2)

    nan = waves.copy()
    nan[0, 10] = np.nan
    with pytest.raises(ValueError):
        streams.recover(t, nan, PERIOD, VDD / 2)


def test_empty_or_flat_input_raises():
    print("empty and edgeless inputs must raise")
    with pytest.raises(ValueError):
        streams.recover([], [[]], PERIOD, VDD / 2)
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ValueError):
        streams.recover(t, np.zeros((16, t.size)), PERIOD, VDD / 2)
    with pytest.raises(ValueError):
        streams.recover(t, np.zeros((16, t.size - 1)), PERIOD, VDD / 2)


def test_clock_to_transition_known_delay():
    print("streams changing 120 ps after each edge of a 1 GHz clock, either order of skew")
    bits = random_bits(seed=13)
    for skew in (np.linspace(-10e-12, 10e-12, 16), np.linspace(10e-12, -10e-12, 16)):
        t, waves = make_streams(bits, grid_s=120e-12, skew_s=skew)
        clock = VDD * ((t // PERIOD) % 2 == 1).astype(float)
        clock = np.convolve(clock, np.ones(10) / 10, mode="same")
        median, spread = streams.clock_to_transition(t, clock, waves, PERIOD, VDD / 2, t_start=1e-9)
        assert median == pytest.approx(120e-12, abs=3e-12)
        assert spread == pytest.approx(20e-12, abs=3e-12)


def test_clock_to_transition_refuses_bad_clock():
    print("a flat or garbled clock must raise")
    bits = random_bits(seed=13)
    t, waves = make_streams(bits, grid_s=120e-12)
    with pytest.raises(ValueError):
        streams.clock_to_transition(t, np.zeros(t.size), waves, PERIOD, VDD / 2)
    with pytest.raises(ValueError):
        streams.clock_to_transition(t, np.zeros(t.size - 1), waves, PERIOD, VDD / 2)
