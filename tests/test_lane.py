# Lane bench arithmetic and the coupling-capacitor start

import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kerla import characterise, deck, lane, prbs

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
UI = deck.UI


def level_at(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def mid_crossings(points, level=0.0):
    times, values = (np.array(column, dtype=float) for column in zip(*points))
    found = []
    for k in range(len(times) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a * b < 0:
            found.append((times[k] + a / (a - b) * (times[k + 1] - times[k]), b > a))
    return found


def test_source_edges_on_bit_boundaries():
    print("source edges cross mid-level on n x UI, and the rest level is the bits' mean")
    bits = np.array([1, 1, 0, 1, 0, 0, 0, 1])
    points, rest = deck.source_points(bits, 10 * UI)
    assert rest == pytest.approx(0.4 * (2 * bits.mean() - 1))
    assert level_at(points, 0.0) == pytest.approx(rest)
    assert level_at(points, 5 * UI) == pytest.approx(rest)
    for n, bit in enumerate(bits):
        assert level_at(points, (10 + n + 0.5) * UI) == pytest.approx(0.4 if bit else -0.4)
    boundaries = [t / UI - 10 for t, _ in mid_crossings(points)]
    assert np.allclose(boundaries, [2, 3, 4, 7])


def test_source_asymmetry_moves_falling_crossings_only():
    print("0.1 UI asymmetry delays each falling mid-crossing by 0.1 UI")
    bits = [1, 0, 1, 0, 1]
    points, _ = deck.source_points(bits, 0.0, rest=0.4, asym_ui=0.1)
    found = mid_crossings(points)
    rising = [t / UI for t, up in found if up]
    falling = [t / UI for t, up in found if not up]
    assert np.allclose(rising, [2, 4])
    assert np.allclose(falling, [1.1, 3.1])


def test_negative_asymmetry_slows_rising_edges():
    print("-0.1 UI asymmetry slows each rising edge and delays its mid-crossing by 0.1 UI")
    bits = [1, 0, 1, 0, 1]
    points, _ = deck.source_points(bits, 0.0, rest=0.4, asym_ui=-0.1)
    found = mid_crossings(points)
    rising = [t / UI for t, up in found if up]
    falling = [t / UI for t, up in found if not up]
    assert np.allclose(rising, [2.1, 4.1])
    assert np.allclose(falling, [1, 3])
    ramps = np.diff([t for t, _ in points])[1::2]
    assert ramps[0] == pytest.approx(deck.SOURCE_EDGE)
    assert ramps[1] == pytest.approx(deck.SOURCE_EDGE + 0.2 * UI)


def test_clock_crossing_phase():
    print("a bench clock's rising differential crossing lands where asked, mod 125 ps")
    for crossing in (0.0, deck.CLOCK_PERIOD / 4, 100e-12):
        text = deck.clock_lines("ck", "a", "b", crossing, 2.3, 2.1)
        fields = text.split("\n")[0].split("pulse(")[1].rstrip(")").split()
        delay, rise = float(fields[2]), float(fields[3])
        error = (delay + rise / 2 - crossing + deck.CLOCK_PERIOD / 2) % deck.CLOCK_PERIOD - deck.CLOCK_PERIOD / 2
        assert error == pytest.approx(0.0, abs=1e-16)
        assert fields[0] == "2.1" and fields[1] == "2.3"


def test_unwrap_phase():
    print("a phase curve that wraps at 125 ps is unwrapped to a rising one")
    phase = (np.arange(64) * 125 / 64 + 100.0) % 125
    unwrapped = characterise.unwrap_ps(phase)
    assert np.allclose(np.diff(unwrapped), 125 / 64)
    assert unwrapped[0] == pytest.approx(100.0)


def settled_edges(settled, lag, starts, period):
    """Rising crossings of codes that start lag ps away from their settled phase and halve it each period."""
    edges = []
    for code, start in enumerate(starts):
        for index in range(characterise.PI_HOLD_PERIODS if code else 24):
            edges.append(start + index * period + settled[code] + lag * 0.5 ** index)
    return np.sort(np.array(edges))


def test_sweep_codes_step_once_and_wrap():
    codes = characterise.sweep_codes()
    assert codes.size == 65 and codes[0] == 0 and codes[-1] == 0
    assert np.all(np.diff(codes[:64]) == 1)


def test_code_phases_read_the_settled_end_of_each_code():
    print("codes 2 ps apart from 120 ps, wrapping past 125 ps, each starting 8 ps late and halving it a period")
    period = deck.CLOCK_PERIOD
    hold = characterise.PI_HOLD_PERIODS * period
    starts = np.concatenate([[0.0], characterise.PI_SETTLE + hold * np.arange(8)])
    ends = np.append(starts[1:], starts[-1] + hold)
    settled = 120e-12 + np.arange(9) * 2e-12
    rising = settled_edges(settled, 8e-12, starts, period)
    late = characterise.code_phases(rising, starts, ends, characterise.PI_LATE_PERIODS)
    early = characterise.code_phases(rising, starts, ends, characterise.PI_EARLY_PERIODS)
    # period 3 keeps 8 ps / 8, period 2 twice that
    assert np.allclose(late[1:], (settled[1:] + 1e-12) % period, atol=1e-16)
    assert np.allclose(early[1:], (settled[1:] + 2e-12) % period, atol=1e-16)
    assert late[3] == pytest.approx(2e-12)
    with pytest.raises(RuntimeError):
        characterise.code_phases(rising[:-3], starts, ends, characterise.PI_LATE_PERIODS)


def test_settled_curve_steps_and_wrap():
    print("a curve of 1.89 ps steps but 3.6 ps from 47 to 48 and 4.22 ps over the wrap")
    period = deck.CLOCK_PERIOD
    steps = np.full(64, 1.89e-12)
    steps[47] = 3.6e-12
    steps[63] = period - steps[:63].sum()
    read = (30e-12 + np.concatenate([[0.0], np.cumsum(steps)])) % period
    curve = characterise.settled_curve(read)
    assert curve["wrap_step_ps"] == pytest.approx(4.22)
    assert curve["max_step_ps"] == pytest.approx(steps[63] * 1e12)
    assert curve["closure_ps"] == pytest.approx(0.0, abs=1e-9)
    assert curve["phase_ps"][48] - curve["phase_ps"][47] == pytest.approx(3.6)
    print("the same curve read with a drift of 0.8 ps over the sweep, linear in time")
    drifted = read + np.arange(65) * 0.8e-12 / 64
    found = characterise.settled_curve(drifted)
    assert found["closure_ps"] == pytest.approx(0.8)
    assert np.allclose(found["phase_ps"], curve["phase_ps"], atol=1e-9)
    assert found["max_step_ps"] == pytest.approx(curve["max_step_ps"])
    with pytest.raises(RuntimeError):
        characterise.settled_curve(read[:64])
    read[10] = np.nan
    with pytest.raises(RuntimeError):
        characterise.settled_curve(read)


def test_threshold_counts_and_brackets():
    print("sampling threshold from decisions, both ends, chatter at an end, and reversed decisions")
    offsets = np.arange(9) * 1e-12
    assert characterise.threshold(offsets, [1, 1, 1, 0, 0, 0, 0, 0, 0]) == pytest.approx(2.5e-12)
    assert characterise.threshold(offsets[::-1], [0, 0, 0, 0, 0, 0, 1, 1, 1]) == pytest.approx(2.5e-12)
    assert characterise.threshold(offsets, [1, 1, 1, 1, 1, 1, 0, 1, 0]) == pytest.approx(6.5e-12)
    assert characterise.threshold(offsets, [1] * 9) == np.inf
    assert characterise.threshold(offsets, [0] * 9) == -np.inf
    assert characterise.threshold(offsets, [1, 1, 1, 1, 1, 1, 0, 1, 1]) == np.inf
    assert characterise.threshold(offsets, [0, 1, 0, 0, 0, 0, 0, 0, 0]) == -np.inf
    with pytest.raises(RuntimeError):
        characterise.threshold(offsets, [0, 0, 0, 0, 1, 1, 1, 1, 1])


def test_sweep_pieces_hold_each_bit_settled():
    print("three periods a sweep point: rising edge at the offset, high bit, low bit at the next level")
    guess, amplitude = 20e-12, 0.02
    offsets, levels = np.array([-60e-12, 60e-12]), np.array([0.001, -0.004])
    pieces, stop = characterise.sweep_pieces(offsets, levels, amplitude, guess)
    times, values = (np.array(column) for column in zip(*pieces))
    assert np.all(np.diff(times) >= 0)
    assert stop == pytest.approx(characterise.LATCH_START + 6 * deck.CLOCK_PERIOD)
    found = mid_crossings(pieces, level=0.0)
    first = characterise.LATCH_START + guess
    assert found[0][0] == pytest.approx(first - 60e-12 + 0.05 * characterise.LATCH_EDGE, abs=1e-12)
    assert level_at(pieces, first) == pytest.approx(0.001 + amplitude)
    assert level_at(pieces, first + 2 * deck.CLOCK_PERIOD) == pytest.approx(-0.004 - amplitude)
    second = first + 3 * deck.CLOCK_PERIOD
    assert level_at(pieces, second + 57e-12) == pytest.approx(-0.004 - amplitude)
    assert level_at(pieces, second + 63e-12) == pytest.approx(-0.004 + amplitude)


def test_node_edge_delay_and_rise():
    print("sampler input edge: 12 ps late, 10 ps from 0 to 1 so 5 ps between +-0.25, flat input fails")
    t = np.arange(0, 400e-12, 0.25e-12)
    rise = 100e-12
    v = np.interp(t, [0, rise + 7e-12, rise + 17e-12, 1], [-0.03, -0.03, 0.05, 0.05])
    lag, ramp = characterise.node_edge(t, v, rise, 0.5)
    assert lag == pytest.approx(12e-12, abs=0.1e-12)
    assert ramp == pytest.approx(5e-12, abs=0.1e-12)
    with pytest.raises(RuntimeError):
        characterise.node_edge(t, np.full(t.size, 0.01), rise, 0.5)
    with pytest.raises(RuntimeError):
        characterise.node_edge(t, -v, rise, 0.5)


def test_width_error_and_mean():
    print("model error against transistors, and a time-weighted mean")
    assert lane.width_error_pct(0.6, 0.5) == pytest.approx(20.0)
    assert lane.width_error_pct(0.4, 0.5) == pytest.approx(20.0)
    assert lane.width_error_pct(0.5, 0.6) == pytest.approx(100 / 6)
    with pytest.raises(RuntimeError):
        lane.width_error_pct(0.5, 0.0)
    t = np.array([0.0, 1.0, 2.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert lane.mean_over(t, v, 0.0, 4.0) == pytest.approx(5.0 / 4.0)
    assert lane.mean_over(t, v, 1.0, 2.0) == pytest.approx(2.0)


def sample_run(sent, keep, junk=37, seed=2):
    """Recovered data and edges as an error-free lane would give them: junk bits from the lead-in,
    then the first keep sent bits, with each edge sample equal to the bit before or after it."""
    rng = np.random.default_rng(seed)
    data = np.concatenate([rng.integers(0, 2, junk), sent[:keep]]).astype(np.uint8)
    edge = np.where(rng.integers(0, 2, data.size - 1) > 0, data[:-1], data[1:]).astype(np.uint8)
    times = np.arange(data.size) * UI
    return data, edge, times


def test_compare_bits_error_free_and_counted():
    print("alignment finds the lag, counts data errors and edge mismatches separately")
    sent = prbs.prbs7(266)
    data, edge, times = sample_run(sent, keep=258)
    found = lane.compare_bits(sent, data, edge, times, 60 * UI)
    assert found["errors"] == 0 and found["edge_mismatches"] == 0
    assert found["shift"] == 0
    assert found["compared"] == 258
    assert found["edges_checked"] > 100

    # one data error, then one edge between equal bits flipped
    broken = data.copy()
    broken[150] ^= 1
    assert lane.compare_bits(sent, broken, edge, times, 60 * UI)["errors"] == 1
    steady = np.nonzero(data[100:-1] == data[101:])[0][0] + 100
    wrong = edge.copy()
    wrong[steady] ^= 1
    found = lane.compare_bits(sent, data, wrong, times, 60 * UI)
    assert found["errors"] == 0 and found["edge_mismatches"] == 1


def test_compare_bits_rejects_unrelated_data():
    print("data that is not the PRBS must raise, not pass")
    sent = prbs.prbs7(266)
    noise = np.random.default_rng(5).integers(0, 2, 300).astype(np.uint8)
    with pytest.raises(RuntimeError):
        lane.compare_bits(sent, noise, noise[:-1], np.arange(300) * UI, 60 * UI)


def typical_header(folder):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ", f".lib {MODELS}/cornerHBT.lib hbt_typ",
             f".lib {MODELS}/cornerDIO.lib dio_tt", ".option seed=1 reltol=1e-4", ".temp 25",
             ".param vdd=1.2", ".param vcc=2.5"]
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def pad_offset_pct(folder, rest):
    """Mean differential pad voltage over one PRBS7 period, as a share of the 400 mV swing."""
    bench = deck.Bench(ROOT, folder, typical_header(folder), ROOT / "circuits/rx_term.spice", "tt", 2.5, 1.2)
    sent = prbs.prbs7(127)
    t0 = 20 * UI
    points, _ = deck.source_points(sent, t0, rest=rest)
    body = "\n".join(["vvcc vcc 0 {vcc}", deck.data_source("src", "tx_p", "tx_n", points),
                      "xch tx_p tx_n pad_p pad_n channel", "xterm pad_p pad_n vcc 0 rx_term"])
    stop = t0 + 128 * UI + 1e-9
    vectors = bench.simulate("dr6", "coupling capacitor start", body, ["v(pad_p)", "v(pad_n)"],
                             f"tran 2p {stop:.6e}", channel=True, lane=False)
    from kerla import measure
    start = t0 + 0.6e-9
    return measure.pad_mean_pct(vectors["time"], vectors["pad_p"] - vectors["pad_n"], start, start + 127 * UI, 0.4)


def test_source_starting_on_a_one_offsets_the_pads(tmp_path):
    print("DR6: a source resting on its first bit charges the coupling capacitors to the 1 level")
    first = 0.4
    offset = pad_offset_pct(tmp_path / "first", first)
    print(f"pad mean {offset:.2f} % with the source resting on its first bit")
    assert offset > 20.0


def test_source_resting_at_its_mean_keeps_the_pads_centred(tmp_path):
    print("DR6: a source resting at its mean keeps the pad mean under 2 % of the swing")
    offset = pad_offset_pct(tmp_path / "mean", None)
    print(f"pad mean {offset:.2f} % with the source resting at its mean")
    assert offset < 2.0


def test_read_raw_round_trip(tmp_path):
    print("binary raw file read back: a divider's node and its source current")
    (tmp_path / "rc.sp").write_text("* divider\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 3k\n.save v(b) i(v1)\n"
                                    ".control\nset filetype=binary\ntran 0.1n 1n\nwrite rc.raw\n.endc\n.end\n")
    deck.run_ngspice(tmp_path, "rc.sp", tmp_path / "rc.log")
    vectors = deck.read_raw(tmp_path / "rc.raw")
    assert np.allclose(vectors["b"], 0.75 * vectors["time"] / 1e-9, atol=1e-9)
    assert np.allclose(vectors["i(v1)"], -vectors["time"] / 1e-9 / 4000, atol=1e-12)


def test_failed_deck_raises_without_retry(tmp_path):
    print("a deck that fails for a reason other than its operating point raises at once")
    bench = deck.Bench(ROOT, tmp_path, typical_header(tmp_path), None, "tt", 2.5, 1.2)
    with pytest.raises(RuntimeError):
        bench.simulate("broken", "broken deck", "v1 a 0 1\nxmissing a 0 no_such_cell", ["v(a)"], "op", lane=False)
    assert not list(tmp_path.glob("broken.op*.log"))


def fake_proc(root, processes):
    """A /proc of stat files: pid -> (name, parent, user ticks, system ticks)."""
    for pid, (name, parent, user, system) in processes.items():
        (root / str(pid)).mkdir(parents=True)
        fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 30
        (root / str(pid) / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")
    return root


def test_cputime_reads_the_ngspice_process_above_it(tmp_path):
    from kerla import cputime
    ticks = os.sysconf("SC_CLK_TCK")
    print("python under sh under ngspice: the CPU of ngspice, user and system added, not of the shell")
    proc = fake_proc(tmp_path, {40: ("python3", 30, 5, 1), 30: ("sh", 20, 2, 2),
                                20: ("ngspice", 10, 300 * ticks, 25 * ticks), 10: ("signoff run", 1, 9, 9)})
    assert cputime.ngspice_cpu(40, proc) == pytest.approx(325.0)
    print("system and user ticks in the other order give the same sum; a name with a space and a bracket is read")
    swapped = fake_proc(tmp_path / "swapped", {7: ("ngspice", 1, 25 * ticks, 300 * ticks), 8: ("a (b) c", 7, 0, 0)})
    assert cputime.ngspice_cpu(8, swapped) == pytest.approx(325.0)
    print("no ngspice above the process fails")
    alone = fake_proc(tmp_path / "alone", {5: ("python3", 3, 1, 1), 3: ("bash", 1, 1, 1)})
    with pytest.raises(RuntimeError):
        cputime.ngspice_cpu(5, alone)


def test_cputime_reads_the_last_cpu_line_of_a_run_log():
    print("cpu_s of a deck bench is its last CPU line, also behind a carriage return")
    from kerla import cputime
    text = "x = 1\nngspice used 12.50 s of CPU\nReference value : 1e-09\rngspice used 30.25 s of CPU\n"
    assert cputime.used_seconds(text) == pytest.approx(30.25)
    for garbled in ("Total analysis time (seconds) = 3\n", "ngspice used many s of CPU\n", ""):
        with pytest.raises((RuntimeError, ValueError)):
            cputime.used_seconds(garbled)


def clock_wave(lines, name, side):
    line = next(text for text in lines.splitlines() if text.startswith(f"v{name}{side} "))
    values = [float(word) for word in line.split("pwl(")[1].split(")")[0].split()]
    repeat = float(line.split("r=")[1])
    return np.array(values[0::2]), np.array(values[1::2]), repeat


def test_common_mode_clock_starts_balanced_and_crosses_on_time():
    print("Q clock: both sides at the common mode until 31.25 ps, rising crossing there, falling 62.5 ps later")
    period = deck.CLOCK_PERIOD
    lines = deck.common_mode_clock_lines("ckq", "ckq_p", "ckq_n", period / 4, 2.3, 2.1)
    times, plus, repeat = clock_wave(lines, "ckq", "p")
    _, minus, _ = clock_wave(lines, "ckq", "n")
    assert plus[0] == pytest.approx(2.2) and minus[0] == pytest.approx(2.2)
    differential = plus - minus
    assert np.interp(period / 4 - 1e-12, times, differential) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(period / 4 + 5e-12, times, differential) > 0
    assert np.interp(3 * period / 4, times, differential) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(3 * period / 4 + 5e-12, times, differential) < 0

    # the repeat starts one period before the last point, so the wave stays periodic
    assert times[-1] - repeat == pytest.approx(period)
    assert "rckqp ckq_ep ckq_p 50" in lines and "rckqn ckq_en ckq_n 50" in lines


def test_one_lane_deck_for_every_corner():
    print("lane deck: the same lines at every corner, with no divider or demux4 nodesets")
    bits = prbs.prbs7(20)
    bodies = []
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        bench = SimpleNamespace(corner=corner, vcc=2.5)
        body, _, _ = lane.lane_deck(bench, 15, 31, bits, 5e-9)
        assert "v(xlane.xdmx3.bq_p)" not in body and "v(xlane.xdiv.xdiv1.m_n)" not in body
        bodies.append(body)
    assert all(body == bodies[0] for body in bodies)


def test_no_klu_in_the_lane_option_sets():
    print("lane option sets: no KLU at any corner")
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        sets = lane.lane_option_sets(corner)
        assert sets and not any("klu" in options for options in sets)


def test_shunt_set_first_but_at_ss_hot():
    print("lane option sets: the shunt set first at tt, ss_cold and ff_cold, gmin alone first at ss_hot")
    for corner in ("tt", "ss_cold", "ff_cold"):
        assert "rshunt=1e12" in lane.lane_option_sets(corner)[0]
    assert "rshunt" not in lane.lane_option_sets("ss_hot")[0]
    assert sorted(lane.lane_option_sets("ss_cold")) == sorted(lane.lane_option_sets("tt"))


def test_ten_gohm_shunt_set_last_at_every_corner():
    print("lane option sets: the 10 Gohm shunt set last at every corner")
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        sets = lane.lane_option_sets(corner)
        assert "rshunt=1e10" in sets[-1] and "method=gear" in sets[-1]
        assert not any("rshunt=1e10" in options for options in sets[:-1])


def test_lane_transient_at_the_default_reltol():
    print("lane option sets: every set ends on reltol 1e-3, after the sign-off header's 1e-4")
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        for options in lane.lane_option_sets(corner):
            assert options.split()[-1] == "reltol=1e-3"


def test_sample_one_starts_its_interpolator_deck_from_the_transient_start():
    print("interpolator option sets: sample 1 tries the transient start first, every other run as before")
    assert deck.pi_option_sets("1")[0] == deck.TRANSIENT_OP
    assert sorted(map(str, deck.pi_option_sets("1"))) == sorted(map(str, deck.PI_OPTION_SETS))
    for seed in (None, "", "2", "5"):
        assert deck.pi_option_sets(seed) == deck.PI_OPTION_SETS
        assert deck.pi_option_sets(seed)[-1] == deck.TRANSIENT_OP
