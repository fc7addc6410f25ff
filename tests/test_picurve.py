# Curve agreement between the pi testbench and the model

import json

import numpy as np
import pytest

from kerla import picurve


def write_static(path, phase):
    path.write_text("code data_ps edge_ps\n" + "".join(f"{k} {phase[k]:.6f} 0\n" for k in range(len(phase))))
    return path


def write_model(path, phase):
    path.write_text(json.dumps(dict(blocks=dict(pi_phase_ps=list(phase)))))
    return path


def test_offset_is_removed_and_the_worst_code_found():
    print("curves 30 ps apart, wrapping at 125 ps, one code 0.7 ps off")
    static = (100 + np.arange(64) * 125 / 64) % 125
    model = (static + 30) % 125
    model[40] += 0.7
    worst, code = picurve.largest_difference(static, model)
    assert code == 40
    assert worst == pytest.approx(0.7 * 63 / 64)
    swapped, code = picurve.largest_difference(model, static)
    assert code == 40 and swapped == pytest.approx(worst)


def test_command_prints_the_difference(tmp_path, monkeypatch, capsys):
    print("a model curve 5 ps later with code 5 0.3 ps further")
    static = 40 + np.arange(64) * 125 / 64
    model = static + 5
    model[5] += 0.3
    run = tmp_path / "run"
    run.mkdir()
    write_static(run / "pi_phase.txt", static)
    (tmp_path / "characterisation").mkdir()
    write_model(tmp_path / "characterisation" / "ss_hot.json", model)
    monkeypatch.setattr(picurve, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert picurve.main() == 0
    assert "curve_difference_ps = 0.2953" in capsys.readouterr().out


def test_missing_or_garbled_curves_fail(tmp_path):
    static = np.arange(64) * 125 / 64
    good = write_static(tmp_path / "good.txt", static)
    short = write_static(tmp_path / "short.txt", static[:63])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("code data_ps edge_ps\n0 1.0 0\n1 x 0\n")
    assert picurve.read_static(good).size == 64
    for path in (tmp_path / "none.txt", short, garbled):
        with pytest.raises(RuntimeError):
            picurve.read_static(path)
    with pytest.raises(RuntimeError):
        picurve.read_model(write_model(tmp_path / "model.json", static[:60]))
