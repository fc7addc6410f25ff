"""Reading the flow's reports into the flow bench's figures."""

import subprocess
import sys

import pytest

from kerla import cputime, flow

CORNERS = """slow setup worst slack -0.1234
slow hold worst slack 0.0812
fast setup worst slack 1.5438
fast hold worst slack 0.0010
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_corner_report_gives_each_corner_and_check(tmp_path):
    write(tmp_path, "6_corners.rpt", CORNERS)
    slack = flow.corner_slack(tmp_path)
    print("slack read", slack, flush=True)
    assert slack[("slow", "setup")] == -0.1234 and slack[("fast", "hold")] == 0.001


@pytest.mark.parametrize("text", [CORNERS.replace("fast hold worst slack 0.0010\n", ""),
                                  CORNERS + "slow setup worst slack INF\n", ""])
def test_corner_report_missing_or_unparsed_fails(tmp_path, text):
    write(tmp_path, "6_corners.rpt", text)
    with pytest.raises(flow.FlowError):
        flow.corner_slack(tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_slack(tmp_path)


def test_derate_is_the_smaller_of_early_and_late(tmp_path):
    write(tmp_path, "6_final.sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0600\n")
    assert flow.derate(tmp_path) == pytest.approx(5.0)
    write(tmp_path, "6_final.sdc", "set_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError):
        flow.derate(tmp_path)


def test_route_violations_agree_between_log_and_report(tmp_path):
    entry = "violation type: Metal Spacing\n\tsrcs: net:VDD net:refclk\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"
    write(tmp_path, "5_2_route.log", "[INFO DRT-0199]   Number of violations = 6.\n"
                                     "[INFO DRT-0199]   Number of violations = 2.\n")
    write(tmp_path, "5_route_drc.rpt", entry * 2)
    assert flow.route_violations(tmp_path, tmp_path) == 2
    write(tmp_path, "5_route_drc.rpt", entry)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    write(tmp_path, "5_2_route.log", "no count here\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_command_cpu_counts_a_waited_child():
    before = cputime.command_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = cputime.command_cpu()
    print(f"command CPU {before:.3f} s before the child, {after:.3f} s after it", flush=True)
    assert after > before
