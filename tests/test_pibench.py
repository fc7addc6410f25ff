# Interpolator testbench figures

import os

import numpy as np
import pytest

from kerla import pibench
from kerla.pibench import (CODES, HOLD, PERIOD, SWEEP_SETTLE, SWEEP_START, BenchError, Schedule, code_figures,
                           crossings, divider_skips, figures, half_period_change, read_wave, threshold_edges,
                           window_phase)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = PERIOD / CODES


def phases_from_steps(steps, start=30e-12):
    return (start + np.concatenate([[0.0], np.cumsum(steps)])) % PERIOD


def test_uniform_codes():
    print("checking a uniform curve")
    found = code_figures(phases_from_steps(np.full(CODES, LSB)))
    assert found["max_step_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert found["reversals"] == 0
    assert found["codes_per_period"] == 64
    assert found["inl_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12)])
def test_largest_step_in_either_order(first, second):
    print(f"checking the worst step with {first:g} then {second:g}")
    steps = np.full(CODES, LSB)
    steps[5] += first
    steps[40] += second
    steps[50] -= 1e-12
    steps[51] -= 1e-12
    found = code_figures(phases_from_steps(steps))
    assert found["max_step_ps"] == pytest.approx(LSB * 1e12 + 1.5, abs=1e-6)
    assert found["reversals"] == 0


def test_inl_of_a_bump():
    print("checking INL of a 1 ps bump")
    steps = np.full(CODES, LSB)
    steps[5] += 1e-12
    steps[40] -= 1e-12
    assert code_figures(phases_from_steps(steps))["inl_ps"] == pytest.approx(0.5, abs=1e-6)


def test_reversal_and_wrap_step():
    print("checking a backward step and the 63 -> 0 step")
    steps = np.full(CODES, LSB)
    steps[10] = -0.5e-12
    steps[11] = 2 * LSB + 0.5e-12
    found = code_figures(phases_from_steps(steps))
    assert found["reversals"] == 1
    steps = np.full(CODES, LSB)
    steps[63] += 3e-12
    steps[0] -= 3e-12
    assert code_figures(phases_from_steps(steps))["max_step_ps"] == pytest.approx(LSB * 1e12 + 3, abs=1e-6)


def test_two_periods_and_backward_curve():
    print("checking codes per period")
    assert code_figures(phases_from_steps(np.full(CODES, 2 * LSB)))["codes_per_period"] == 32
    found = code_figures(phases_from_steps(np.full(CODES, -LSB)))
    assert found["codes_per_period"] == 0
    assert found["reversals"] == CODES


def test_crossings_and_direction():
    print("checking crossings of a sine")
    t = np.arange(0, 1e-9, 1e-12)
    v = np.sin(2 * np.pi * (t - 10e-12) / PERIOD)
    rises = crossings(t, v, 1)
    falls = crossings(t, v, -1)
    assert rises[0] == pytest.approx(10e-12, abs=0.02e-12)
    assert falls[0] == pytest.approx(10e-12 + PERIOD / 2, abs=0.02e-12)


def test_window_phase_wraps():
    print("checking phase across the period wrap")
    reference = np.arange(0, 2e-9, PERIOD)
    clock = reference + PERIOD - 0.2e-12
    clock[5] = reference[5] + 0.3e-12 + PERIOD
    phase = window_phase(clock, reference, 0.2e-9, 1.5e-9)
    assert min(phase, PERIOD - phase) < 0.2e-12


def test_half_period_change_both_kinds():
    print("checking half-period change of rising and falling kinds")
    for kind in (1, -1):
        times = np.arange(0, 40) * PERIOD / 2
        directions = np.where(np.arange(40) % 2 == 0, 1, -1)
        stretch = times.copy()
        first = 20 if directions[20] == kind else 21
        stretch[first + 1:] += 3e-12
        change = half_period_change(stretch, directions, (0, 8 * PERIOD), (9 * PERIOD, 20 * PERIOD))
        assert change == pytest.approx(3e-12, abs=1e-15)


def divided_clock(t, clock, delay=100e-12, drop=(), extra=()):
    """A divide-by-two of clock that toggles delay after each rising edge, 0.4 V peak to peak,
    less the toggles nearest the times in drop and with more toggles at the times in extra."""
    toggles = crossings(t, clock, 1) + delay
    for time in drop:
        toggles = np.delete(toggles, np.argmin(np.abs(toggles - time)))
    toggles = np.sort(np.concatenate([toggles, extra]))
    return np.where(np.searchsorted(toggles, t, side="right") % 2, 0.2, -0.2)


def test_threshold_edges_ignore_chatter():
    print("checking hysteresis edges of a clock with a dip inside the threshold")
    t = np.arange(0, 1e-9, 0.5e-12)
    v = 0.2 * np.sin(2 * np.pi * (t - 10e-12) / PERIOD)
    v[(t > 300e-12) & (t < 303e-12)] = -0.03
    assert crossings(t, v, 0)[0].size == 18
    times, directions = threshold_edges(t, v)
    assert times.size == 16
    assert directions[0] == 1 and np.all(directions[1:] != directions[:-1])
    assert times[0] == pytest.approx(10e-12 + np.arcsin(0.25) / (2 * np.pi) * PERIOD, abs=0.05e-12)


def test_divider_without_and_with_a_skip():
    print("checking ck4 edge counts of a clean, a skipped and a gained toggle")
    t = np.arange(0, 5e-9, 0.5e-12)
    clock = 0.2 * np.sin(2 * np.pi * (t - 20e-12) / PERIOD)
    window = (0.5e-9, 4.5e-9)
    for delay in (30e-12, 100e-12, 140e-12, 260e-12):
        assert divider_skips(t, clock, divided_clock(t, clock, delay), *window) == 0
    assert divider_skips(t, clock, divided_clock(t, clock, drop=[2e-9]), *window) == 1
    assert divider_skips(t, clock, divided_clock(t, clock, extra=[2.01e-9]), *window) == 1
    assert divider_skips(t, clock, divided_clock(t, clock, extra=[2.01e-9, 2.03e-9]), *window) == 2
    assert divider_skips(t, clock, divided_clock(t, clock, drop=[1.5e-9, 3e-9]), *window) == 2

    # Square waves at a half and a quarter of the clock, a dead output and one that follows both edges
    half = np.where(np.floor((t - 20e-12) / PERIOD) % 2, 0.2, -0.2)
    quarter = np.where(np.floor((t - 20e-12) / (2 * PERIOD)) % 2, 0.2, -0.2)
    assert divider_skips(t, clock, half, *window) == 0
    assert divider_skips(t, clock, quarter, *window) == 16
    assert divider_skips(t, clock, np.full(t.size, 0.2), *window) == 32
    assert divider_skips(t, clock, -clock, *window) == 32


def test_divider_count_rejects_a_garbled_clock():
    print("checking a dead and a non-finite clock")
    t = np.arange(0, 5e-9, 0.5e-12)
    clock = 0.2 * np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(BenchError):
        divider_skips(t, np.zeros(t.size), divided_clock(t, clock), 0.5e-9, 4.5e-9)
    garbled = divided_clock(t, clock)
    garbled[100] = np.nan
    with pytest.raises(BenchError):
        divider_skips(t, clock, garbled, 0.5e-9, 4.5e-9)


def synthetic_wave(bump=2e-12, drop=()):
    schedule = Schedule()
    t = np.arange(0, pibench.STOP, 0.5e-12)
    window = np.clip(np.floor((t - SWEEP_START - SWEEP_SETTLE) / HOLD), 0, CODES)
    phase = np.where(t >= SWEEP_START, window * PERIOD / CODES, 0.0) + 30e-12
    # One smooth phase bump inside the second boundary test
    _, _, _, check_from, _ = schedule.tests[1]
    ramp = np.clip((t - check_from - 3 * PERIOD) / 20e-12, 0, 1) - np.clip((t - check_from - 8 * PERIOD) / 20e-12, 0, 1)
    data = np.sin(2 * np.pi * (t - phase - bump * ramp) / PERIOD)
    edge = np.sin(2 * np.pi * (t - phase - 16 * PERIOD / CODES) / PERIOD)
    return schedule, {"time": t, "vd": data, "ve": edge, "vi": np.sin(2 * np.pi * t / PERIOD),
                      "v4": divided_clock(t, data, drop=drop), "ivcc": np.full(t.size, 9e-3),
                      "vib": np.full(t.size, 0.8)}


def test_figures_of_a_known_wave():
    print("checking every figure on a synthetic interpolator")
    schedule, wave = synthetic_wave()
    found = figures(wave, schedule)
    assert found["max_step_ps"] == pytest.approx(1.953, abs=0.02)
    assert found["max_step_e_ps"] == pytest.approx(1.953, abs=0.02)
    assert found["reversals"] == 0 and found["reversals_e"] == 0
    assert found["codes_per_period"] == 64 and found["codes_per_period_e"] == 64
    assert found["inl_ps"] < 0.02
    assert found["boundary_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["ckd_phase0_ps"] == pytest.approx(30.0, abs=0.02)
    assert found["vcc_ma"] == pytest.approx(9.0)
    assert found["ck4_skips"] == 0
    assert [found[f"ck4_skips_{boundary}"] for boundary in pibench.BOUNDARIES] == [0, 0, 0, 0]


def test_skip_in_one_boundary_test():
    print("checking a ck4 toggle dropped in the third boundary test")
    schedule, wave = synthetic_wave(drop=[schedule_event(2)])
    found = figures(wave, schedule)
    assert [found[f"ck4_skips_{boundary}"] for boundary in pibench.BOUNDARIES] == [0, 0, 1, 0]
    assert found["ck4_skips"] == 1


def schedule_event(test):
    _, _, _, check_from, _ = Schedule().tests[test]
    return check_from + 3 * PERIOD


def test_main_fails_on_a_skip_and_a_missing_wave(tmp_path, monkeypatch, capsys):
    print("checking the exit of the post-processing")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError):
        pibench.main()
    for drop, code in (((), 0), ((schedule_event(0),), 1)):
        _, wave = synthetic_wave(drop=drop)
        names = list(wave)
        np.savetxt(tmp_path / pibench.WAVE_FILE, np.column_stack([wave[name] for name in names]),
                   header=" ".join(names), comments="")
        assert pibench.main() == code
        assert f"ck4_skips = {len(drop)}" in capsys.readouterr().out


def test_garbled_inputs_raise(tmp_path):
    print("checking missing and garbled inputs")
    with pytest.raises(BenchError):
        read_wave(str(tmp_path / "missing.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vd ve\n1 2 x\n")
    with pytest.raises(BenchError):
        read_wave(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("time vd\n" + "".join(f"{n} nan\n" for n in range(200)))
    with pytest.raises(BenchError):
        read_wave(str(short))
    with pytest.raises(BenchError):
        code_figures(np.zeros(10))
    with pytest.raises(BenchError):
        window_phase(np.array([]), np.arange(10) * PERIOD, 0, 1e-9)
    schedule, wave = synthetic_wave()
    wave["vd"] = np.ones_like(wave["vd"])
    with pytest.raises(BenchError):
        figures(wave, schedule)
    schedule, wave = synthetic_wave()
    del wave["v4"]
    with pytest.raises(BenchError):
        figures(wave, schedule)


def test_deck_follows_the_schedule():
    print("checking benches/pi.spice against its generator")
    with open(os.path.join(ROOT, "benches", "pi.spice")) as handle:
        assert handle.read() == pibench.deck_text()


def test_nodesets_name_real_gates():
    print("checking the gate nodesets against decode and circuits/pi.spice")
    from kerla.pi_decode import decode
    steer, sign_i, sign_q = decode(15)
    lines = pibench.gate_nodesets("xdut", [*steer, sign_i, sign_q], [*steer, sign_i, sign_q], high="1")
    assert len(lines) == 2 * (4 * 16 + 8)
    assert ".nodeset v(xdut.xdata.xc0.sq)=1" in lines
    assert ".nodeset v(xdut.xdata.xc15.sq)=0" in lines
    assert ".nodeset v(xdut.xdata.xc15.sd)=0" in lines
    assert ".nodeset v(xdut.xedge.sib)=1" in lines
    assert ".nodeset v(xdut.xedge.xsdq.ad)=0" in lines

    # Every named node must exist in the subcircuit it points into
    with open(os.path.join(ROOT, "circuits", "pi.spice")) as handle:
        text = handle.read().lower()
    bodies = {}
    for block in text.split(".subckt ")[1:]:
        name = block.split()[0]
        bodies[name] = " ".join(block.split(".ends")[0].split())
    for line in lines:
        path = line.split("v(")[1].split(")")[0].split(".")[2:]
        if path[0].startswith("xc"):
            assert f"{path[0]} " in bodies["pi_interp"]
            assert f" {path[1]} " in bodies["pi_cell"]
        elif path[0].startswith("xsd"):
            assert f"{path[0]} " in bodies["pi_interp"]
            assert f" {path[1]} " in bodies["pi_sign"]
        else:
            assert f" {path[0]} " in bodies["pi_interp"]
