# The committed characterisation that the lane bench reads: its stamp and its refusal of a stale file

import json
from pathlib import Path

import numpy as np
import pytest

from kerla import characterise, deck, model

ROOT = Path(__file__).resolve().parent.parent


def small_bench(folder, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("* tt\n.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 25\n")
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    return deck.Bench(ROOT, folder, header, cells, "tt", 2.5, 1.2)


def some_blocks():
    step = np.concatenate([np.zeros(8), np.linspace(0.0, 0.3, 56), np.full(128, 0.3)])
    return model.Blocks(corner="tt", ui=62.5e-12, dt=62.5e-12 / 64, step=step, swing_v=0.3,
                        pi_phase_ps=40.0 + np.arange(64) * 125.0 / 64, aperture_ps=25.0, offset_mv=0.4)


def test_stamp_ignores_comments_and_follows_the_cells(tmp_path):
    print("the stamp stays under a new comment or blank line and moves with a device's size")
    one = characterise.stamp(small_bench(tmp_path / "a", "* The cells of bench blocks\nr1 a b 1k\n"))
    two = characterise.stamp(small_bench(tmp_path / "b", "* The cells of bench lane\n\nr1 a b 1k\n* why 1k\n"))
    three = characterise.stamp(small_bench(tmp_path / "c", "* The cells of bench lane\nr1 a b 2k\n"))
    assert one == two
    assert one != three


def test_committed_file_round_trip_and_stale_refusal(tmp_path, monkeypatch):
    print("a written characterisation reads back equal, and a changed cell makes it stale")
    monkeypatch.setattr(characterise, "COMMITTED", tmp_path / "committed")
    bench = small_bench(tmp_path / "run", "r1 a b 1k\n")
    blocks = some_blocks()
    delays = dict(front=1.1e-10, pad=6e-11, latch=5e-12)
    characterise.write(bench, blocks, delays)
    characterise.COMMITTED.mkdir()
    (characterise.COMMITTED / "tt.json").write_text((bench.dir / "characterisation.json").read_text())
    again, found = characterise.committed(bench)
    assert found == delays
    assert np.array_equal(again.step, blocks.step) and np.array_equal(again.pi_phase_ps, blocks.pi_phase_ps)
    assert (again.swing_v, again.aperture_ps, again.offset_mv) == (blocks.swing_v, blocks.aperture_ps, blocks.offset_mv)

    changed = small_bench(tmp_path / "changed", "r1 a b 1.1k\n")
    with pytest.raises(RuntimeError, match="stale"):
        characterise.committed(changed)


def differs_figure(text):
    found = [line for line in text.splitlines() if line.startswith("characterisation_differs = ")]
    assert len(found) == 1, text
    return int(found[0].split("=")[1])


def committed_copy(tmp_path, monkeypatch):
    """A run's characterisation written, and the same file committed."""
    monkeypatch.setattr(characterise, "COMMITTED", tmp_path / "committed")
    bench = small_bench(tmp_path / "run", "r1 a b 1k\n")
    delays = dict(front=1.1e-10, pad=6e-11, latch=5e-12, latch_levels=dict(clock_high_v=2.3, clock_low_v=2.1,
                                                                             common_v=2.35))
    characterise.write(bench, some_blocks(), delays)
    characterise.COMMITTED.mkdir()
    path = characterise.COMMITTED / "tt.json"
    path.write_text((bench.dir / "characterisation.json").read_text())
    return bench, delays, path


def test_equal_committed_file_prints_zero(tmp_path, monkeypatch, capsys):
    print("a committed file equal to the run's prints characterisation_differs = 0")
    bench, delays, _ = committed_copy(tmp_path, monkeypatch)
    capsys.readouterr()
    characterise.write(bench, some_blocks(), delays)
    assert differs_figure(capsys.readouterr().out) == 0


@pytest.mark.parametrize("group, key, change", [
    ("blocks", "aperture_ps", lambda value: value + 0.01),
    ("blocks", "pi_phase_ps", lambda value: value[:10] + [value[10] + 1e-3] + value[11:]),
    ("blocks", "step", lambda value: value[:-1]),
    ("delays", "front", lambda value: value * 1.0001),
    ("delays", "latch_levels", lambda value: dict(value, common_v=value["common_v"] + 1e-3)),
])
def test_changed_committed_figure_prints_one(tmp_path, monkeypatch, capsys, group, key, change):
    print(f"a committed file with {group}.{key} changed prints characterisation_differs = 1")
    bench, delays, path = committed_copy(tmp_path, monkeypatch)
    found = json.loads(path.read_text())
    found[group][key] = change(found[group][key])
    path.write_text(json.dumps(found))
    capsys.readouterr()
    characterise.write(bench, some_blocks(), delays)
    out = capsys.readouterr().out
    assert differs_figure(out) == 1
    assert f"{group}.{key}" in out


def test_missing_or_stale_committed_file_prints_one(tmp_path, monkeypatch, capsys):
    print("a missing committed file, a missing field and a stale stamp each print characterisation_differs = 1")
    bench, delays, path = committed_copy(tmp_path, monkeypatch)
    found = json.loads(path.read_text())
    for changed in (dict(found, stamp="0" * 64), dict(found, delays={k: v for k, v in found["delays"].items() if k != "pad"})):
        path.write_text(json.dumps(changed))
        capsys.readouterr()
        characterise.write(bench, some_blocks(), delays)
        assert differs_figure(capsys.readouterr().out) == 1
    path.unlink()
    characterise.write(bench, some_blocks(), delays)
    out = capsys.readouterr().out
    assert differs_figure(out) == 1 and "no committed file" in out


def test_mismatch_sample_prints_no_comparison(tmp_path, monkeypatch, capsys):
    print("a mismatch sample writes its characterisation and compares nothing")
    bench, delays, _ = committed_copy(tmp_path, monkeypatch)
    bench.seed = "3"
    capsys.readouterr()
    characterise.write(bench, some_blocks(), delays)
    assert "characterisation_differs" not in capsys.readouterr().out


def test_stale_file_read_for_the_skew_check(tmp_path, monkeypatch):
    print("the skew check reads a stale committed file, and the lane still refuses it")
    bench, delays, _ = committed_copy(tmp_path, monkeypatch)
    changed = small_bench(tmp_path / "changed", "r1 a b 1.1k\n")
    blocks, found = characterise.committed(changed, stamped=False)
    assert found == delays and blocks.aperture_ps == some_blocks().aperture_ps
    with pytest.raises(RuntimeError, match="stale"):
        characterise.committed(changed)


def test_every_corner_is_committed():
    print("characterisation/ holds one file a corner, each with a stamp and the model's fields")
    for corner in characterise.CORNERS:
        found = json.loads((ROOT / "characterisation" / f"{corner}.json").read_text())
        assert found["corner"] == corner and len(found["stamp"]) == 64
        model.Blocks(**{key: np.asarray(value) if isinstance(value, list) else value
                        for key, value in found["blocks"].items()})


def settled_readings(deviation_ps, start_ps=40.0):
    """65 readings of a settled sweep in seconds, modulo the clock period, from a deviation a code."""
    codes = np.arange(65)
    phase_ps = start_ps + codes * 125.0 / 64 + np.append(deviation_ps, deviation_ps[0])
    return (phase_ps % 125.0) * 1e-12


def test_settled_curve_reports_its_inl():
    print("a curve with one code 1.5 ps late and a 2 ps wide bow reads its INL peak to peak")
    late = np.zeros(64)
    late[10] = 1.5
    assert characterise.settled_curve(settled_readings(late))["inl_pp_ps"] == pytest.approx(1.5, abs=0.01)
    bow = np.sin(2 * np.pi * np.arange(64) / 16)
    curve = characterise.settled_curve(settled_readings(bow, start_ps=120.0))
    assert curve["inl_pp_ps"] == pytest.approx(2.0, abs=0.01)
    assert curve["inl_pp_ps"] == pytest.approx(model.pi_inl_ps(curve["phase_ps"]))


def test_settled_curve_counts_backward_steps():
    print("a straight curve has no backward step; codes 20 and 41 pulled 2.5 ps late give two")
    assert characterise.settled_curve(settled_readings(np.zeros(64)))["reversals"] == 0
    late = np.zeros(64)
    late[[20, 41]] = 2.5
    curve = characterise.settled_curve(settled_readings(late, start_ps=100.0))
    assert curve["reversals"] == 2
    print("the same pull early on code 63 steps back over the wrap")
    early = np.zeros(64)
    early[0] = -2.5
    assert characterise.settled_curve(settled_readings(early))["reversals"] == 1


def test_settled_curve_refuses_garbled_readings():
    print("a short, non-finite or wrongly wound set of readings is refused")
    good = settled_readings(np.zeros(64))
    for garbled in (good[:64], np.where(np.arange(65) == 7, np.nan, good), 8e-12 * np.arange(65)):
        with pytest.raises(RuntimeError):
            characterise.settled_curve(garbled)


class RampBench:
    """Stands in for the offset decks: D0 and E0 deciding on the held level against their offsets."""

    def __init__(self, offset_v, edge_offset_v):
        self.offsets = dict(q0=offset_v, q1=edge_offset_v)
        self.decks = []

    def simulate(self, name, title, body, saves, analysis, **options):
        self.decks.append(name)
        periods, span = dict(latch_offset=characterise.OFFSET_RAMPS[0],
                             latch_offset_wide=characterise.OFFSET_RAMPS[1])[name]
        ramp = np.linspace(-span, span, periods)
        levels = np.concatenate([ramp, ramp[::-1], np.full(3, -span)])
        period = deck.CLOCK_PERIOD
        t = characterise.LATCH_START + period / 2 + np.arange(levels.size * 16) * period / 16
        held = levels[np.arange(t.size) // 16]
        node = 2.0 * held + 1e-4
        vectors = {"time": t, characterise.SAMPLER_P: node / 2, characterise.SAMPLER_N: -node / 2}
        for output, offset in self.offsets.items():
            q = np.where(held > offset, 0.2, -0.2)
            vectors[f"{output}_p"], vectors[f"{output}_n"] = q / 2, -q / 2
        return vectors


@pytest.mark.parametrize("offset_mv, edge_mv, decks", [(1.0, 1.5, ["latch_offset"]), (-3.0, 2.0, ["latch_offset"]),
                                                       (12.0, 0.5, ["latch_offset", "latch_offset_wide"]),
                                                       (0.5, -12.0, ["latch_offset", "latch_offset_wide"])])
def test_offset_ramp_widens_only_without_a_flip(offset_mv, edge_mv, decks):
    print(f"D0 and E0 offsets of {offset_mv} and {edge_mv} mV are read on the grid 0.516 mV apart, from decks {decks}")
    bench = RampBench(offset_mv * 1e-3, edge_mv * 1e-3)
    pins, at_sampler, gain = characterise.latch_offset(bench, 2.4, 2.1, 2.3)
    assert bench.decks == decks
    step = 0.016 / 31
    for sampler, expected in (("data", offset_mv), ("edge", edge_mv)):
        assert abs(pins[sampler] - expected * 1e-3) <= step
        assert (pins[sampler] + 0.008) / (step / 2) == pytest.approx(round((pins[sampler] + 0.008) / (step / 2)))
    assert gain == pytest.approx(2.0) and at_sampler == pytest.approx(2.0 * pins["data"] + 1e-4)


@pytest.mark.parametrize("offset_mv, edge_mv", [(20.0, 0.0), (0.0, -20.0)])
def test_offset_beyond_the_wide_ramp_stops_the_bench(offset_mv, edge_mv):
    print(f"a sampler that never flips within 16.3 mV stops the bench (D0 {offset_mv} mV, E0 {edge_mv} mV)")
    bench = RampBench(offset_mv * 1e-3, edge_mv * 1e-3)
    with pytest.raises(RuntimeError, match="outside"):
        characterise.latch_offset(bench, 2.4, 2.1, 2.3)
    assert bench.decks == ["latch_offset", "latch_offset_wide"]


class LatchModel:
    """Stands in for the latch decks: D0 on CKD and E0 on CKE, each deciding at its own instant
    after its clock on the data filtered by the data buffer, against its own offset at the pins."""

    TAU = 8e-12
    DT = 0.25e-12
    LATENCY = 40e-12

    def __init__(self, offsets_v, instants):
        self.offsets = offsets_v
        self.instants = instants
        self.decks = []

    def simulate(self, name, title, body, saves, analysis, **options):
        self.decks.append(name)
        pieces, _ = body
        stop = float(analysis.split()[2])
        t = np.arange(0.0, stop, self.DT)
        times, values = zip(*pieces)
        pins = np.interp(t, times, values)
        node = np.empty_like(pins)
        node[0], pole = pins[0], np.exp(-self.DT / self.TAU)
        for k in range(1, t.size):
            node[k] = pole * node[k - 1] + (1 - pole) * pins[k]
        vectors = {"time": t, "d_p": pins / 2, "d_n": -pins / 2, characterise.SAMPLER_P: node / 2,
                   characterise.SAMPLER_N: -node / 2}
        for sampler, (output, shift) in characterise.SAMPLERS.items():
            sampled = np.arange(shift, stop, deck.CLOCK_PERIOD) + self.instants[sampler]
            decided = np.interp(sampled, t, node) > self.offsets[sampler]
            index = np.searchsorted(sampled + self.LATENCY, t, side="right") - 1
            q = np.where(index < 0, -0.2, np.where(decided[np.maximum(index, 0)], 0.2, -0.2))
            vectors[f"{output}_p"], vectors[f"{output}_n"] = q / 2, -q / 2
        return vectors


def model_skew(monkeypatch, offsets_mv, instants_ps):
    monkeypatch.setattr(characterise, "latch_deck", lambda bench, high, low, common, pieces, stop: (pieces, stop))
    bench = LatchModel({k: v * 1e-3 for k, v in offsets_mv.items()}, {k: v * 1e-12 for k, v in instants_ps.items()})
    data, _, pins, edge = characterise.latch_figures(bench, 2.4, 2.1, 2.3)
    print(f"offsets {pins['data'] * 1e3:.2f} and {pins['edge'] * 1e3:.2f} mV, instants {data * 1e12:.2f} and "
          f"{edge * 1e12:.2f} ps, skew read {(edge - data) * 1e12:.2f} ps")
    return pins, (edge - data) * 1e12


def test_edge_sampler_offset_reads_no_skew(monkeypatch):
    print("E0 3.6 mV above D0 and both sampling 12 ps after their clocks")
    pins, skew_ps = model_skew(monkeypatch, dict(data=-4.9, edge=-1.3), dict(data=12.0, edge=12.0))
    assert abs(pins["edge"] - pins["data"] - 3.6e-3) <= 0.016 / 31
    assert abs(skew_ps) <= 0.5


def test_known_skew_is_read(monkeypatch):
    print("both samplers at 0 mV, E0 3 ps later than D0")
    _, skew_ps = model_skew(monkeypatch, dict(data=0.0, edge=0.0), dict(data=12.0, edge=15.0))
    assert abs(skew_ps - 3.0) <= 0.5


def test_ramp_start_difference_removes_the_common_shift():
    print("a ramp start curve shifted as a whole and bent at one code is compared with the regular start's")
    dc = np.linspace(20.0, 145.0, 65) + 0.5 * np.sin(np.arange(65) / 5)
    bend = np.zeros(65)
    bend[10], bend[40] = 0.13, -0.13
    worst, code, shift = characterise.ramp_start_difference(dc + 0.4 + bend, dc)
    assert worst == pytest.approx(0.13) and code in (10, 40) and shift == pytest.approx(0.4)


def test_ramp_start_difference_across_the_period():
    print("a curve read one clock period apart, less 0.2 ps, differs from the other by its shift alone")
    dc = np.linspace(100.0, 225.0, 65)
    worst, _, shift = characterise.ramp_start_difference(dc - 125.2, dc)
    assert worst == pytest.approx(0.0, abs=1e-9) and shift == pytest.approx(-0.2)
