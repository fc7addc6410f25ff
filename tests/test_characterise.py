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


def test_settled_curve_refuses_garbled_readings():
    print("a short, non-finite or wrongly wound set of readings is refused")
    good = settled_readings(np.zeros(64))
    for garbled in (good[:64], np.where(np.arange(65) == 7, np.nan, good), 8e-12 * np.arange(65)):
        with pytest.raises(RuntimeError):
            characterise.settled_curve(garbled)
