# Extracted netlist with merged MOS fingers

from pathlib import Path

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
