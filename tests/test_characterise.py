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
