# Pad capacitance post script

import math
import os

import numpy as np
import pytest

from kerla import padcap

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "padcap")
FREQUENCIES = (1e8, 2e9, 8e9)


def parallel_rc_current(freq, voltage, resistance, capacitance):
    return voltage * (1 / resistance + 2j * math.pi * freq * capacitance)


def write_case(folder, cap_p, cap_n, resistance=50.0):
    """Odd-mode bench rows for two pads, each a resistor in parallel with a capacitor."""
    rows = []
    for freq in FREQUENCIES:
        v_p, v_n = 0.5, -0.5
        i_p = parallel_rc_current(freq, v_p, resistance, cap_p)
        i_n = parallel_rc_current(freq, v_n, resistance, cap_n)
        fields = []
        for value in (v_p, i_p, v_n, i_n):
            value = complex(value)
            fields += [freq, value.real, value.imag]
        rows.append(" ".join("%.10e" % field for field in fields))
    with open(os.path.join(folder, padcap.DATA_FILE), "w") as handle:
        handle.write("\n".join(rows) + "\n")


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_known_capacitance():
    print("100 ohm in parallel with 200 fF at 2 GHz")
    current = parallel_rc_current(2e9, 0.3, 100.0, 200e-15)
    assert padcap.pad_capacitance_ff(2e9, 0.3, current) == pytest.approx(200.0, rel=0.01)


def test_inductive_load_reads_negative():
    print("100 ohm in parallel with 1 nH reads negative")
    freq = 2e9
    current = 1.0 * (1 / 100.0 + 1 / (2j * math.pi * freq * 1e-9))
    assert padcap.pad_capacitance_ff(freq, 1.0, current) < 0


@pytest.mark.parametrize("cap_p, cap_n", [(190e-15, 210e-15), (210e-15, 190e-15)])
def test_worst_pad_either_order(tmp_path, capsys, cap_p, cap_n):
    print("pads at %.0f fF and %.0f fF" % (cap_p * 1e15, cap_n * 1e15))
    write_case(str(tmp_path), cap_p, cap_n)
    assert padcap.main([str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pad_cap_ff"] == pytest.approx(190.0, rel=0.001)


def test_worst_of_list_either_order():
    assert padcap.worst_ff([180.0, 205.0]) == 180.0
    assert padcap.worst_ff([205.0, 180.0]) == 180.0


def test_termination_and_return_loss(tmp_path, capsys):
    print("75 ohm per side gives 150 ohm differential, reflection 0.2")
    write_case(str(tmp_path), 0.0, 0.0, resistance=75.0)
    assert padcap.main([str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["term_ohm"] == pytest.approx(75.0, rel=0.001)
    assert found["rl_8g_db"] == pytest.approx(-20 * math.log10(0.2), abs=0.02)


def test_recorded_bench_output(capsys):
    print("recorded termination run at tt")
    assert padcap.main([os.path.join(CASES, "tt")]) == 0
    found = figures(capsys.readouterr().out)
    assert 200.0 < found["pad_cap_ff"] < 240.0
    assert found["term_ohm"] == pytest.approx(50.0, abs=1.0)


def test_missing_file_fails(tmp_path):
    print("no data file")
    with pytest.raises(ValueError):
        padcap.read_pads(os.path.join(str(tmp_path), padcap.DATA_FILE))
    assert padcap.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "",
    "2e9 0.5 0 2e9 0.01 0.001\n",
    "2e9 0.5 0 2e9 0.01 x 2e9 -0.5 0 2e9 -0.01 -0.001\n",
    "2e9 0.5 0 2e9 0.01 nan 2e9 -0.5 0 2e9 -0.01 -0.001\n",
    "2e9 0.5 0 3e9 0.01 0.001 2e9 -0.5 0 2e9 -0.01 -0.001\n",
    "0 0.5 0 0 0.01 0.001 0 -0.5 0 0 -0.01 -0.001\n",
])
def test_garbled_file_fails(tmp_path, text):
    print("garbled data: %r" % text)
    path = os.path.join(str(tmp_path), padcap.DATA_FILE)
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(ValueError):
        padcap.read_pads(path)
    assert padcap.main([str(tmp_path)]) == 1


def test_missing_frequency_fails(tmp_path):
    print("data without the 8 GHz row")
    write_case(str(tmp_path), 200e-15, 200e-15)
    path = os.path.join(str(tmp_path), padcap.DATA_FILE)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:2])
    assert padcap.main([str(tmp_path)]) == 1


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        padcap.pad_capacitance_ff(0.0, 1.0, 1j)
    with pytest.raises(ValueError):
        padcap.pad_capacitance_ff(2e9, 0.0, 1j)
    with pytest.raises(ValueError):
        padcap.worst_ff([])
    with pytest.raises(ValueError):
        padcap.worst_ff([200.0, np.nan])
