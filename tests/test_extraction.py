# Extracted netlist with merged MOS fingers

from pathlib import Path

import numpy as np
import pytest

from kerla import extraction

CASES = Path(__file__).resolve().parent / "cases" / "extraction"


def merged():
    lines = (CASES / "fingers.spice").read_text().splitlines(keepends=True)
    out, fingers, devices = extraction.merge(lines)
    print("".join(out))
    return out, fingers, devices


def test_fingers_in_either_orientation_become_one_device_with_their_mean_areas():
    out, fingers, devices = merged()
    assert (fingers, devices) == (5, 3)
    tail = next(line for line in out if line.startswith("X0 "))
    assert tail.startswith("X0 tail nb vss vss sg13_lv_nmos ")
    assert tail.rstrip().endswith(" m=3")
    params = dict(item.split("=") for item in tail.split()[6:])

    # X1 has drain and source the other way, so its drain area on vss counts as a source area
    assert float(params["ad"]) == pytest.approx(0.38e-12, rel=1e-5)
    assert float(params["as"]) == pytest.approx((0.68 + 0.68 + 0.38) / 3 * 1e-12, rel=1e-5)
    assert float(params["pd"]) == pytest.approx(2.38e-6, rel=1e-5)
    assert float(params["ps"]) == pytest.approx((4.68 + 4.68 + 2.38) / 3 * 1e-6, rel=1e-5)
    assert params["w"] == "2u" and params["l"] == "1u"


def test_devices_on_other_nets_and_other_elements_stay_as_they_were():
    out, _, _ = merged()
    assert any(line.startswith("X3 track ck_p tail vss") and line.rstrip().endswith("m=1") for line in out)
    assert any(line.startswith("X4 hold ck_n tail vss") for line in out)
    assert "X5 track hold vss rppd l=0.9u w=1u b=0\n" in out
    assert "C0 track vss 1.5f\n" in out
    assert out[-1] == ".ends cell\n"


def test_a_device_without_its_sizes_or_with_a_multiplier_fails():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(["X0 d g s b sg13_lv_nmos l=1u\n"])
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(["X0 d g s b sg13_lv_nmos w=1u l=1u m=2\n"])
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(["X0 d g s b sg13_lv_nmos w=1u l=1u ad=0.3q\n"])


def test_the_command_writes_the_merged_netlist_and_fails_on_a_missing_file(tmp_path):
    output = tmp_path / "merged.spice"
    assert extraction.main([str(CASES / "fingers.spice"), str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* ") and "written by python3 -m kerla.extraction" in text.splitlines()[0]
    assert text.count("sg13_lv_nmos") == 3
    assert extraction.main([str(tmp_path / "none.spice"), str(output)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert extraction.main([str(empty), str(output)]) == 1


def capacitance_matrix(lines, nets):
    """Nodal capacitance matrix over nets, from the capacitor lines."""
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for line in lines:
        found = extraction.CAPACITOR.match(line)
        if found:
            _, first, second, text = found.groups()
            size = extraction.value(text)
            for one, other in ((first, second), (second, first)):
                matrix[index[one], index[one]] += size
                matrix[index[one], index[other]] -= size
    return matrix


def test_floating_conductors_go_and_the_network_between_the_other_nets_stays_exact():
    lines = (CASES / "floating.spice").read_text().splitlines(keepends=True)
    out, conductors = extraction.float_out(lines)
    print("".join(out))
    assert conductors == 2
    assert not any("f1" in line.split() or "f2" in line.split() for line in out)
    assert not any(line.startswith("Rfloat") for line in out)
    assert "X0 a b vss rppd l=0.9u w=1u b=0\n" in out
    assert out[-1] == ".ends cell\n"

    # the Schur complement of the floating nets is the reduced network
    kept, gone = ["a", "b", "vss"], ["f1", "f2"]
    full = capacitance_matrix(lines, kept + gone)
    inner = full[3:, 3:]
    expected = full[:3, :3] - full[:3, 3:] @ np.linalg.solve(inner, full[3:, :3])
    assert capacitance_matrix(out, kept) == pytest.approx(expected, rel=1e-4)


def test_a_ground_tie_on_a_wired_net_fails_and_one_on_a_bare_net_goes():
    with pytest.raises(extraction.ExtractionError):
        extraction.float_out(["X0 a b vss rppd l=1u w=1u b=0\n", "C0 a b 1f\n", "Rfloat0 a 0 1e15\n", ".ends cell\n"])
    out, conductors = extraction.float_out(["X0 a b vss rppd l=1u w=1u b=0\n", "Rfloat0 bare 0 1e15\n", ".ends cell\n"])
    assert conductors == 1
    assert out == ["X0 a b vss rppd l=1u w=1u b=0\n", ".ends cell\n"]
