# Sampler skew bench and the blocks bench's loop runs

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kerla import lane, model, rtlloop


def some_blocks(skew_ps=-1.1):
    step = np.concatenate([np.zeros(8), np.linspace(0.0, 0.3, 56), np.full(128, 0.3)])
    return model.Blocks(corner="tt", ui=62.5e-12, dt=62.5e-12 / 64, step=step, swing_v=0.3,
                        pi_phase_ps=52.7 + np.arange(64) * 125.0 / 64, aperture_ps=25.0, offset_mv=1.0,
                        edge_skew_ps=skew_ps)


def test_skewed_blocks_move_both_samplers():
    print("the data samplers' phase moves with the new instant, and the skew is edge less data")
    blocks = some_blocks()
    moved = lane.skewed_blocks(blocks, 12.7e-12, 13.2e-12, 19.0e-12)
    assert np.allclose(moved.pi_phase_ps, blocks.pi_phase_ps + 0.5)
    assert moved.edge_skew_ps == pytest.approx(5.8)
    assert (moved.aperture_ps, moved.offset_mv) == (blocks.aperture_ps, blocks.offset_mv)
    assert np.array_equal(moved.step, blocks.step)


def fake_result(name, start_codes, offset, wander):
    return dict(name=name, line_faults=0, bad_codes=0, monitor=[], early_codes=[0, 1, 2], start_codes=list(start_codes),
                lock_cycles=[100 + code for code in start_codes], phase_offset_ui=offset, wander_pp_ui=wander,
                wander_bits=1_000_000, cpu_s=1.0)


@pytest.mark.parametrize("seed, detectors, lock", [(None, ("post", "plain"), True), ("2", ("post", "plain"), True),
                                                     (None, ("post",), False)])
def test_loop_runs_of_a_corner_a_sample_and_the_skew_check(tmp_path, monkeypatch, seed, detectors, lock):
    print(f"seed {seed}, detectors {detectors}, lock {lock}: the runs, their forced starts and the worst figures")
    calls = []

    def loop_runs(blocks, runs, folder, bits, seed, start_codes, jobs, say, build_dir):
        calls.append((tuple(run[2] for run in runs), tuple(start_codes)))
        return [fake_result(f"{detector}_{ppm}_{asym}", start_codes, 0.05 if detector == "post" else 0.03,
                            0.09 + 0.001 * ppm / 200) for ppm, asym, detector in runs], float(len(runs))

    monkeypatch.setattr(rtlloop, "build", lambda folder: Path(folder))
    monkeypatch.setattr(rtlloop, "loop_runs", loop_runs)
    bench = SimpleNamespace(seed=seed, dir=tmp_path)
    worst = lane.rtl_loop_figures(bench, some_blocks(), detectors, lock)
    plain = seed is None and "plain" in detectors
    assert calls == [(("post",) * 4 + ("plain",) * 4 * plain, tuple(range(64)) if lock else ())]
    assert worst["post"]["offset"] == 0.05 and worst["post"]["wander"] == pytest.approx(0.091)
    if lock:
        assert worst["post"]["lock"] == pytest.approx(163 * rtlloop.LOAD_US)
    else:
        assert np.isnan(worst["post"]["lock"])
    assert ("plain" in worst) == plain
