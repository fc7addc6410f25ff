# Device stress post script

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kerla import stress
from rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stress"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
WARNING = "Warning: output of command 'listing' will be truncated\n"

# Extremes of the case deck, as ngspice echoed them on this kit
CASE_VCE = 1.89117
CASE_MOS = 2.27413
CASE_TAIL = 0.225871
CASE_VDS = 2.27413
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_case(folder):
    """Run the case deck through ngspice in folder; return ngspice's own echoed extremes."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert KIT.is_dir(), "PDK_ROOT does not hold the IHP kit"
    init = ["set num_threads=1", f"setcs sourcepath = ( $sourcepath {KIT}/models )"]
    init += [f"osdi '{KIT}/osdi/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    shutil.copy(CASE / "case.spice", folder / "case.spice")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       timeout=60, check=True)
    log = (folder / "run.log").read_text()
    return dict(vce=float(re.search(r"check vce (\S+)", log).group(1)),
                mos=float(re.search(r"check pmos gd \S+ sd (\S+)", log).group(1)),
                vds=max(float(re.search(r"check nmos dg \S+ d (\S+)", log).group(1)),
                        float(re.search(r"check pmos gd \S+ sd (\S+)", log).group(1))),
                tail=float(re.search(r"ck_tail (\S+)", log).group(1)))


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    print("running the case deck through ngspice once for the module")
    folder = tmp_path_factory.mktemp("case")
    echoed = run_case(folder)
    assert echoed["vce"] == pytest.approx(CASE_VCE, abs=1e-3)
    assert echoed["mos"] == pytest.approx(CASE_MOS, abs=1e-3)
    assert echoed["tail"] == pytest.approx(CASE_TAIL, abs=1e-3)
    assert echoed["vds"] == pytest.approx(CASE_VDS, abs=1e-3)
    return folder


@pytest.fixture
def unpack_case(case_run):
    def copy(folder):
        for name in ("run.log", "stress.raw"):
            shutil.copy(case_run / name, folder / name)
        return folder
    return copy


def figures(output):
    found = {}
    for line in output.splitlines():
        if "=" in line:
            match = FIGURE.match(line)
            assert match, f"stray '=' in output line: {line}"
            found[match.group(1)] = float(match.group(2))
    return found


def run_module(folder, cwd_mode=False):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if cwd_mode:
        environment["PYTHONPATH"] = str(ROOT)
        cwd = folder
    else:
        environment["SIGNOFF_DIR"] = str(folder)
        cwd = ROOT
    return subprocess.run(
        [sys.executable, "-m", "kerla.stress"], cwd=cwd, env=environment, capture_output=True, text=True, timeout=60
    )


def write_listing(path, cards):
    lines = ["Circuit: synthetic", "", "\tsynthetic", ""]
    lines += [f"  {number + 1} : {card}" for number, card in enumerate(cards + [".end"])]
    path.write_text("\n".join(lines) + "\n")


def npn(name, c, b, e):
    return f"q.{name}.qnpn13g2 {c} {b} {e} {name}.s1 {name}.t {name}:npn13g2_nx_vbic dtemp= 0.0 m=1"


def mos(name, d, g, s, b, kind="n"):
    return f"n.{name}.nsg13_lv_{kind}mos {d} {g} {s} {b} {name}:sg13g2_lv_{kind}mos_psp w= 1e-06 l= 1.3e-07"


TIME = np.linspace(0.0, 1e-9, 11)


def ramp(start, stop):
    return np.linspace(start, stop, len(TIME))


# Real ngspice case
def test_case_from_signoff_dir(tmp_path, unpack_case):
    print("checking the committed ngspice case through SIGNOFF_DIR")
    result = run_module(unpack_case(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vce_max_v"] == pytest.approx(CASE_VCE, abs=1e-5)
    assert found["mos_max_v"] == pytest.approx(CASE_MOS, abs=1e-5)
    assert found["tail_min_v"] == pytest.approx(CASE_TAIL, abs=1e-5)
    assert found["vds_max_v"] == pytest.approx(CASE_VDS, abs=1e-5)
    assert "xdut.xq1" in result.stdout
    assert "xdut.x3.xp1" in result.stdout
    assert "lowest at xdut.ck_tail" in result.stdout


def test_case_from_run_folder(tmp_path, unpack_case):
    print("checking the committed ngspice case from its own folder")
    result = run_module(unpack_case(tmp_path), cwd_mode=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mos_max_v"] == pytest.approx(CASE_MOS, abs=1e-5)


def test_case_devices_and_tails(tmp_path, unpack_case):
    unpack_case(tmp_path)
    cards = stress.read_listing(tmp_path / "run.log")
    npns, moses = stress.find_devices(cards)
    assert [device.element for device in npns] == ["q.xdut.xq1.qnpn13g2"]
    assert npns[0].nodes[:3] == ["out", "in", "xdut.tail1"]
    assert sorted(device.element for device in moses) == [
        "n.xdut.x3.xp1.nsg13_lv_pmos",
        "n.xdut.xm1.nsg13_lv_nmos",
    ]
    time, vectors = stress.read_raw(tmp_path / "stress.raw")
    results = stress.evaluate(cards, time, vectors)
    assert results["tail_min_v"][3] == 2
    assert results["mos_max_v"][1].instance == "xdut.x3.xp1"


def test_case_mos_order_swapped(tmp_path, unpack_case):
    print("moving the worst MOS card ahead of the other")
    unpack_case(tmp_path)
    lines = (tmp_path / "run.log").read_text().splitlines()
    nmos = next(index for index, line in enumerate(lines) if ": n.xdut.xm1." in line)
    pmos = next(index for index, line in enumerate(lines) if ": n.xdut.x3.xp1." in line)
    assert nmos < pmos
    lines[nmos], lines[pmos] = lines[pmos], lines[nmos]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mos_max_v"] == pytest.approx(CASE_MOS, abs=1e-5)
    assert "xdut.x3.xp1" in result.stdout


def test_case_warning_inside_card(tmp_path, unpack_case):
    print("splitting an element card with the listing warning")
    unpack_case(tmp_path)
    text = (tmp_path / "run.log").read_text()
    anchor = "n.xdut.x3.xp1.nsg13_lv_pmos xdut.ck_"
    assert anchor in text
    (tmp_path / "run.log").write_text(text.replace(anchor, anchor + WARNING))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mos_max_v"] == pytest.approx(CASE_MOS, abs=1e-5)


def test_live_ngspice_run(tmp_path):
    print("running the case deck through ngspice and checking against its own echoes")
    echoed = run_case(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vce_max_v"] == pytest.approx(echoed["vce"], abs=2e-5)
    assert found["mos_max_v"] == pytest.approx(echoed["mos"], abs=2e-5)
    assert found["tail_min_v"] == pytest.approx(echoed["tail"], abs=2e-5)
    assert found["vds_max_v"] == pytest.approx(echoed["vds"], abs=2e-5)


# Synthetic cases
def synthetic(folder, cards, nodes):
    write_listing(folder / "run.log", cards)
    write_raw(folder / "stress.raw", TIME, nodes)
    return stress.run(folder)


def synthetic_in_order(folder, cards, nodes, worst_first):
    return synthetic(folder, cards if worst_first else cards[::-1], nodes)


@pytest.mark.parametrize("worst_first", [True, False])
def test_npn_worst_in_both_orders(tmp_path, worst_first):
    nodes = {"c1": ramp(2.0, 2.4), "e1": ramp(0.8, 0.8), "c2": ramp(2.0, 1.9), "e2": ramp(0.9, 0.7)}
    cards = [npn("xdut.xa", "c1", "b", "e1"), npn("xdut.xb", "c2", "b", "e2")]
    results = synthetic_in_order(tmp_path, cards, nodes, worst_first)
    assert results["vce_max_v"][0] == pytest.approx(1.6)
    assert results["vce_max_v"][1].instance == "xdut.xa"
    assert results["vce_max_v"][2] == pytest.approx(1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_mos_worst_in_both_orders(tmp_path, worst_first):
    nodes = {"d1": ramp(1.0, 1.2), "g1": ramp(0.5, 0.5), "s1": ramp(0.3, 0.1), "d2": ramp(1.4, 1.0), "g2": ramp(1.0, 1.0)}
    cards = [mos("xdut.xm1", "d1", "g1", "s1", "0"), mos("xdut.xm2", "vdd", "g2", "d2", "vdd", kind="p")]
    nodes["vdd"] = ramp(1.2, 1.2)
    results = synthetic_in_order(tmp_path, cards, nodes, worst_first)

    # Drain to bulk of xm1 at the end, 1.2 V against ground
    assert results["mos_max_v"][0] == pytest.approx(1.2)
    assert results["mos_max_v"][1].instance == "xdut.xm1"


def test_mos_sign_of_terminal_pair(tmp_path):
    nodes = {"d": ramp(0.2, 0.2), "g": ramp(1.5, -0.1), "s": ramp(0.0, 0.0)}
    results = synthetic(tmp_path, [mos("xdut.xm1", "d", "g", "s", "gnd")], nodes)
    assert results["mos_max_v"][0] == pytest.approx(1.5)
    assert results["mos_max_v"][2] == pytest.approx(0.0)


def test_vds_known_answer(tmp_path):
    # Drain to bulk spans 1.9 V, drain to source reaches 1.2 V at the end
    nodes = {"d": ramp(1.0, 1.4), "g": ramp(0.6, 0.6), "s": ramp(0.2, 0.2), "b": ramp(-0.5, -0.5)}
    results = synthetic(tmp_path, [mos("xdut.xm1", "d", "g", "s", "b")], nodes)
    assert results["mos_max_v"][0] == pytest.approx(1.9)
    assert results["vds_max_v"][0] == pytest.approx(1.2)
    assert results["vds_max_v"][2] == pytest.approx(1e-9)
    assert results["vds_max_v"][3] == 1


def test_vds_ignores_gate(tmp_path):
    # A gate 2 V off its source with the drain near it leaves Vds at 0.3 V
    nodes = {"d": ramp(0.3, 0.3), "g": ramp(2.0, 2.0), "s": ramp(0.0, 0.0)}
    results = synthetic(tmp_path, [mos("xdut.xm1", "d", "g", "s", "0")], nodes)
    assert results["mos_max_v"][0] == pytest.approx(2.0)
    assert results["vds_max_v"][0] == pytest.approx(0.3)


@pytest.mark.parametrize("worst_first", [True, False])
def test_vds_worst_in_both_orders(tmp_path, worst_first):
    # The pMOS has its drain 1.45 V below its source; the nMOS reaches 1.3 V with a wider gate pair
    nodes = {
        "vdd": ramp(1.45, 1.45), "pd": ramp(0.6, 0.0), "pg": ramp(0.8, 0.8),
        "nd": ramp(1.3, 1.3), "ng": ramp(-0.5, -0.5), "ns": ramp(0.0, 0.0),
    }
    cards = [mos("xdut.xp1", "pd", "pg", "vdd", "vdd", kind="p"), mos("xdut.xn1", "nd", "ng", "ns", "0")]
    results = synthetic_in_order(tmp_path, cards, nodes, worst_first)
    assert results["vds_max_v"][0] == pytest.approx(1.45)
    assert results["vds_max_v"][1].instance == "xdut.xp1"
    assert results["vds_max_v"][2] == pytest.approx(1e-9)
    assert results["mos_max_v"][1].instance == "xdut.xn1"


def test_vds_source_above_drain(tmp_path):
    nodes = {"d": ramp(0.1, 0.1), "g": ramp(0.5, 0.5), "s": ramp(0.2, 1.4)}
    results = synthetic(tmp_path, [mos("xdut.xm1", "d", "g", "s", "0")], nodes)
    assert results["vds_max_v"][0] == pytest.approx(1.3)


@pytest.mark.parametrize("worst_first", [True, False])
def test_tail_worst_in_both_orders(tmp_path, worst_first):
    low, high = ramp(0.5, 0.25), ramp(0.6, 0.4)
    nodes = {
        "xdut.a_tail": low if worst_first else high,
        "xdut.x2.tail2": high if worst_first else low,
        "xdut.tailor": ramp(0.0, 0.0),
        "xdut.ce": ramp(0.8, 0.8),
    }
    results = synthetic(tmp_path, [npn("xdut.xq1", "vcc", "b", "xdut.ce")], dict(nodes, vcc=ramp(2.0, 2.0)))
    assert results["tail_min_v"][0] == pytest.approx(0.25)
    assert results["tail_min_v"][1] == ("xdut.a_tail" if worst_first else "xdut.x2.tail2")
    assert results["tail_min_v"][3] == 2


@pytest.mark.parametrize("worst_first", [True, False])
def test_dut_only_leaves_out_a_load_block(tmp_path, worst_first):
    # A divider hung on the device under test reaches 1.5 V Vce and 1.4 V Vds, the device 1.2 V and 0.9 V
    nodes = {"c1": ramp(2.0, 2.0), "e1": ramp(0.8, 0.8), "c2": ramp(2.3, 2.3), "d1": ramp(0.9, 0.9),
             "d2": ramp(1.4, 1.4), "g": ramp(0.5, 0.5)}
    cards = [npn("xdut.xq1", "c1", "b", "e1"), mos("xdut.xm1", "d1", "g", "0", "0"),
             npn("xdiv.xq1", "c2", "b", "e1"), mos("xdiv.xm1", "d2", "g", "0", "0")]
    write_listing(tmp_path / "run.log", cards if worst_first else cards[::-1])
    write_raw(tmp_path / "stress.raw", TIME, nodes)
    every = stress.run(tmp_path)
    assert every["vce_max_v"][0] == pytest.approx(1.5) and every["vce_max_v"][1].instance == "xdiv.xq1"
    assert every["vds_max_v"][0] == pytest.approx(1.4) and every["vds_max_v"][3] == 2
    dut = stress.run(tmp_path, dut_only=True)
    assert dut["vce_max_v"][0] == pytest.approx(1.2) and dut["vce_max_v"][1].instance == "xdut.xq1"
    assert dut["vds_max_v"][0] == pytest.approx(0.9) and dut["vds_max_v"][3] == 1


def test_dut_only_from_the_command_line(tmp_path, unpack_case):
    print("checking --dut-only on the committed case, whose devices are all under xdut")
    unpack_case(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "kerla.stress", "--dut-only"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vce_max_v"] == pytest.approx(CASE_VCE, abs=1e-5)
    lines = (tmp_path / "run.log").read_text().replace("xdut.", "xload.")
    (tmp_path / "run.log").write_text(lines)
    result = subprocess.run([sys.executable, "-m", "kerla.stress", "--dut-only"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no npn13G2 and no sg13_lv MOS" in result.stderr


def test_absent_kinds_print_no_figure(tmp_path, capsys):
    synthetic(tmp_path, [npn("xdut.xq1", "c", "b", "e")], {"c": ramp(2, 2), "e": ramp(1, 1)})
    output = capsys.readouterr().out
    found = figures(output)
    assert set(found) == {"vce_max_v"}
    assert found["vce_max_v"] == pytest.approx(1.0)
    assert "no sg13_lv MOS devices found" in output
    assert "no tail nodes found" in output


# Missing and garbled input
def test_missing_files(tmp_path, unpack_case):
    unpack_case(tmp_path)
    (tmp_path / "stress.raw").unlink()
    with pytest.raises(stress.StressError, match="stress.raw is missing"):
        stress.run(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr

    unpack_case(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(stress.StressError, match="run.log is missing"):
        stress.run(tmp_path)


def test_listing_absent(tmp_path, unpack_case):
    unpack_case(tmp_path)
    text = (tmp_path / "run.log").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^\s*\d+ : ", line)]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    with pytest.raises(stress.StressError, match="no complete netlist listing"):
        stress.run(tmp_path)


def test_listing_cut_short(tmp_path, unpack_case):
    unpack_case(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(text[: text.index(".end\n")])
    with pytest.raises(stress.StressError, match="no complete netlist listing"):
        stress.run(tmp_path)


def test_node_without_vector(tmp_path):
    with pytest.raises(stress.StressError, match="no vector for node e2"):
        synthetic(tmp_path, [npn("xdut.xa", "c", "b", "e"), npn("xdut.xb", "c", "b", "e2")], {"c": ramp(2, 2), "e": ramp(1, 1)})


@pytest.mark.parametrize("missing", ["d", "s"])
def test_mos_drain_or_source_without_vector(tmp_path, missing):
    nodes = {"d": ramp(1.0, 1.0), "g": ramp(0.5, 0.5), "s": ramp(0.0, 0.0)}
    del nodes[missing]
    with pytest.raises(stress.StressError, match=f"no vector for node {missing} "):
        synthetic(tmp_path, [mos("xdut.xm1", "d", "g", "s", "0")], nodes)


def test_garbled_drain_value(tmp_path):
    nodes = {"d": ramp(1.0, 1.0), "g": ramp(0.5, 0.5), "s": ramp(0.0, 0.0)}
    write_listing(tmp_path / "run.log", [mos("xdut.xm1", "d", "g", "s", "0")])
    write_raw(tmp_path / "stress.raw", TIME, nodes)
    text = (tmp_path / "stress.raw").read_text()
    (tmp_path / "stress.raw").write_text(text.replace("1.000000000000000e+00", "1.0000x0000000000e+00", 1))
    with pytest.raises(stress.StressError, match="not a number"):
        stress.run(tmp_path)
    assert stress.main([str(tmp_path)]) != 0


def test_listed_tail_without_vector(tmp_path):
    cards = [npn("xdut.xa", "c", "b", "xdut.tail1")]
    with pytest.raises(stress.StressError, match="no vector for node xdut.tail1"):
        synthetic(tmp_path, cards, {"c": ramp(2, 2)})


def test_no_device_found(tmp_path):
    with pytest.raises(stress.StressError, match="no npn13G2 and no sg13_lv MOS"):
        synthetic(tmp_path, ["r.xdut.r1 a b 1k"], {"a": ramp(1, 1), "b": ramp(0, 0)})


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("\t2.5", "\t2.x5", 1),
        lambda text: text[: len(text) * 2 // 3],
        lambda text: text.replace("No. Variables: 34", "No. Variables: 35"),
        lambda text: text.replace("No. Points: 59", "No. Points: 60"),
        lambda text: text.replace("Transient Analysis", "AC Analysis"),
        lambda text: text.replace(" 7\t", " 9\t", 1),
        lambda text: text.replace("\t2.5", "\tnan", 1),
        lambda text: "",
    ],
)
def test_garbled_raw(tmp_path, damage, unpack_case):
    unpack_case(tmp_path)
    text = (tmp_path / "stress.raw").read_text()
    assert "No. Variables: 34" in text and "No. Points: 59" in text
    damaged = damage(text)
    assert damaged != text
    (tmp_path / "stress.raw").write_text(damaged)
    with pytest.raises(stress.StressError):
        stress.run(tmp_path)
    assert stress.main([str(tmp_path)]) != 0
