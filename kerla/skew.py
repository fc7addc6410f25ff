# Sampler skew check

import argparse
import sys
import tomllib
from pathlib import Path

from kerla.results import printed

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "kerla.limits.toml"
ROW = "phase_offset"


def offset_limit(path=LIMITS):
    """The specification's largest phase offset, in UI."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    return float(next(row["max"] for row in rows if row["name"] == ROW))


def judge(folder, limit):
    """Exit status and verdict of one skew run's folder."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return 2, f"skew check: no run in {folder}"
    found = printed(log.read_text(errors="replace"))
    if "phase_offset_ui" not in found:
        return 2, f"skew check: the run in {folder} printed no phase offset"
    offset = found["phase_offset_ui"]
    skew = found.get("edge_skew_ps", float("nan"))
    if not offset <= limit:
        return 1, (f"skew check: phase offset {offset:.4f} UI with the edge samplers {skew:.2f} ps after the data "
                   f"samplers is over the specification's {limit:g} UI")
    return 0, (f"skew check: phase offset {offset:.4f} UI with the edge samplers {skew:.2f} ps after the data "
               f"samplers, within the specification's {limit:g} UI")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.skew")
    parser.add_argument("folder", help="folder of one skew run, e.g. build/signoff/kerla.sim.skew/spec/skew/tt")
    args = parser.parse_args(argv)
    status, verdict = judge(args.folder, offset_limit())
    print(verdict)
    return status


if __name__ == "__main__":
    sys.exit(main())
