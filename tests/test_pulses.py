# Shortest pulse on the demultiplexer outputs

import numpy as np
import pytest

from kerla import pulses
from rawfile import write_raw

STEP = 1e-12


def square(edges, stop=6e-9, high=0.2):
    """A +-high wave on a 1 ps grid that changes sign at each of edges (seconds), through a
    10 ps ramp centred on the edge."""
    time = np.arange(0.0, stop, STEP)
    points, level = [(0.0, high)], high
    for edge in edges:
        points += [(edge - 5e-12, level), (edge + 5e-12, -level)]
        level = -level
    at, value = zip(*points)
    return time, np.interp(time, at, value)


def test_runt_found_with_its_length():
    time, clean = square([2.0e-9, 2.5e-9, 3.5e-9, 4.0e-9])
    _, runt = square([2.0e-9, 3.1e-9, 3.22e-9, 4.0e-9])
    gap, name, at = pulses.shortest_pulse(time, {"w00": clean, "w01": runt})
    assert name == "w01"
    assert gap == pytest.approx(120e-12, abs=1e-12)
    assert at == pytest.approx(3.1e-9, abs=1e-12)


def test_clean_stream_reads_one_bit():
    time, wave = square([2.0e-9, 2.5e-9, 3.0e-9, 4.5e-9])
    gap, _, _ = pulses.shortest_pulse(time, {"w00": wave})
    assert gap == pytest.approx(500e-12, abs=1e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_taken_in_either_order(order):
    time, a = square([2.0e-9, 2.3e-9, 3.5e-9])
    _, b = square([2.0e-9, 2.2e-9, 3.5e-9])
    waves = {"a": a, "b": b}
    gap, name, _ = pulses.shortest_pulse(time, {key: waves[key] for key in order})
    assert name == "b"
    assert gap == pytest.approx(200e-12, abs=1e-12)


def test_crossings_before_settling_are_left_out():
    time, wave = square([0.5e-9, 0.6e-9, 2.0e-9, 2.5e-9])
    gap, _, _ = pulses.shortest_pulse(time, {"w00": wave})
    assert gap == pytest.approx(500e-12, abs=1e-12)


def test_outputs_that_never_change_fail():
    time = np.arange(0.0, 4e-9, STEP)
    with pytest.raises(pulses.PulseError):
        pulses.shortest_pulse(time, {"w00": np.full(time.size, 0.2), "w01": np.full(time.size, -0.2)})


def test_length_mismatch_fails():
    time, wave = square([2.0e-9, 2.5e-9])
    with pytest.raises(pulses.PulseError):
        pulses.shortest_pulse(time, {"w00": wave[:-3]})


def test_run_reads_raw_and_prints(tmp_path, capsys):
    time, clean = square([2.0e-9, 2.5e-9, 3.5e-9, 4.0e-9], stop=5e-9)
    _, runt = square([2.0e-9, 3.1e-9, 3.25e-9, 4.0e-9], stop=5e-9)
    waves = {name: clean for name in pulses.STREAMS}
    waves["w23"] = runt
    write_raw(tmp_path / pulses.RAW_FILE, time, waves)
    assert pulses.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pulse_min_ps = 150.00" in out
    assert "on w23" in out


def test_run_without_raw_fails(tmp_path):
    assert pulses.main([str(tmp_path)]) == 1


def test_run_with_a_stream_missing_fails(tmp_path):
    time, clean = square([2.0e-9, 2.5e-9], stop=3e-9)
    waves = {name: clean for name in pulses.STREAMS if name != "w31"}
    write_raw(tmp_path / pulses.RAW_FILE, time, waves)
    assert pulses.main([str(tmp_path)]) == 1


def test_run_with_garbled_values_fails(tmp_path):
    time, clean = square([2.0e-9, 2.5e-9], stop=3e-9)
    path = tmp_path / pulses.RAW_FILE
    write_raw(path, time, {name: clean for name in pulses.STREAMS})
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert pulses.main([str(tmp_path)]) == 1
