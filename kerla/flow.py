"""kerla_logic through the kit's stock OpenROAD flow, with its slack and violations as figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kerla import cputime

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = "ihp-sg13g2/kerla_logic/base"


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_flow(work, threads, minutes):
    """Runs the stock flow to a routed, finished design; its log goes beside the reports."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}", "finish"]
    say(f"running the stock flow with {threads} threads in {work}")
    started = time.monotonic()
    # OpenMP threads that wait by spinning took ten times their CPU time in global placement
    # beside the sign-off's other runs; passive waiting leaves those cores to the other runs
    environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=60 * minutes,
                                  env=environment)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran past {minutes} minutes") from error
    say(f"the flow ended with status {done.returncode} after {time.monotonic() - started:.0f} s")
    if done.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def corner_slack(reports):
    """Worst setup and hold slack at each Liberty corner, from the final report's own section."""
    text = read(reports / "6_corners.rpt", "the corner report of the final step")
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(slow|fast) (setup|hold) worst slack (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        found[(match.group(1), match.group(2))] = float(match.group(3))
    wanted = [(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [f"{corner} {check}" for corner, check in wanted if (corner, check) not in found]
    if missing:
        raise FlowError("the corner report has no " + ", ".join(missing))
    return found


def derate(results):
    """The early and late derates of the constraints the flow wrote with the finished design."""
    text = read(results / "6_final.sdc", "the final constraints")
    early = re.findall(r"^set_timing_derate -early ([0-9.]+)\s*$", text, re.MULTILINE)
    late = re.findall(r"^set_timing_derate -late ([0-9.]+)\s*$", text, re.MULTILINE)
    if len(early) != 1 or len(late) != 1:
        raise FlowError(f"the final constraints hold {len(early)} early and {len(late)} late derates, not one each")
    return 100 * min(1 - float(early[0]), float(late[0]) - 1)


def route_violations(logs, reports):
    """Violations left by the detailed router: its last count, held equal to its report's entries."""
    text = read(logs / "5_2_route.log", "the detailed router's log")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    entries = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt", "the router's DRC report"),
                             re.MULTILINE))
    if entries != int(counts[-1]):
        raise FlowError(f"the router's log counts {counts[-1]} violations and its report lists {entries}")
    return entries


def plot(reports, folder):
    """A small copy of the flow's own picture of the routed block, for the documents."""
    picture = reports / "final_all.webp.png"
    if not picture.is_file():
        say(f"no picture of the routed block at {picture}")
        return
    from PIL import Image
    with Image.open(picture) as image:
        small = image.convert("RGB").resize((400, 400), Image.LANCZOS).quantize(colors=32)
        small.save(folder / "logic_layout.png", optimize=True)
    say(f"wrote {folder / 'logic_layout.png'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--threads", type=int, default=int(os.environ.get("FLOW_THREADS", "4")))
    parser.add_argument("--minutes", type=int, default=95)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    try:
        run_flow(work, args.threads, args.minutes)
        reports, results, logs = (work / kind / STAGE for kind in ("reports", "results", "logs"))
        slack = corner_slack(reports)
        figure("setup_slack_slow_ns", slack[("slow", "setup")])
        figure("hold_slack_slow_ns", slack[("slow", "hold")])
        figure("setup_slack_fast_ns", slack[("fast", "setup")])
        figure("hold_slack_fast_ns", slack[("fast", "hold")])
        figure("derate_pct", derate(results))
        figure("route_violations", route_violations(logs, reports))
        plot(reports, folder)
        figure("cpu_s", cputime.command_cpu())
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
