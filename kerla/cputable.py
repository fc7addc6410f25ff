# CPU time of every run in a sign-off run folder

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^cpu_s = (\S+)$", re.M)
SUMMARY = re.compile(r"^(\w+) (\w+)(?: mismatch)?: .*\bcpu_s=([\d.]+)", re.M)


def run_cpu(folder):
    """The last cpu_s that a run printed, from its command log or its post-processing log."""
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            found = FIGURE.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def spec_runs(spec, label=""):
    """{(bench, point): cpu_s} of one spec folder, bench names prefixed by label."""
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs[(label + bench.name, point.name)] = run_cpu(point)
    return runs


def fault_runs(faults):
    """Runs that the faults planted: the spec folders of checks rerun in a copy, and the runs that
    a fault's command started through signoff sim, read from its summary lines."""
    runs = {}
    if not faults.is_dir():
        return runs
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        if spec.is_dir():
            runs |= spec_runs(spec, f"{fault.name}: ")
        log = fault / "command.log"
        if log.is_file():
            for bench, point, cpu in SUMMARY.findall(log.read_text(errors="replace")):
                runs[(f"{fault.name}: {bench}", point)] = float(cpu)
    for log in sorted(faults.glob("clean-*.log")):
        for bench, point, cpu in SUMMARY.findall(log.read_text(errors="replace")):
            runs[(f"clean copy: {bench}", point)] = float(cpu)
    return runs


def columns(runs):
    points = {point for _, point in runs}
    corners = [corner for corner in CORNERS if corner in points]
    return corners + sorted(points - set(corners), key=lambda point: (point.split("_sample_")[0], len(point), point))


def table(runs):
    """Markdown table: one row a bench, one column a corner or sample, and the totals."""
    if not runs:
        raise ValueError("no runs found")
    heads = columns(runs)
    benches = list(dict.fromkeys(bench for bench, _ in runs))
    lines = ["| Bench | " + " | ".join(heads) + " | Total |", "|---|" + "---:|" * (len(heads) + 1)]
    totals = dict.fromkeys(heads, 0.0)
    for bench in benches:
        cells, total = [], 0.0
        for point in heads:
            if (bench, point) not in runs:
                cells.append("")
            elif runs[(bench, point)] is None:
                cells.append("no figure")
            else:
                cells.append(f"{runs[(bench, point)]:.0f}")
                total += runs[(bench, point)]
                totals[point] += runs[(bench, point)]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total:.0f} |")
    whole = sum(totals.values())
    lines.append("| Total | " + " | ".join(f"{totals[point]:.0f}" for point in heads) + f" | {whole:.0f} |")
    missing = sum(value is None for value in runs.values())
    return "\n".join(lines), whole, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.cputable")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/kerla")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    if not (folder / "spec").is_dir():
        print(f"cputable: {folder} holds no spec folder of a sign-off run", file=sys.stderr)
        return 2
    runs = spec_runs(folder / "spec") | fault_runs(folder / "faults")
    try:
        text, whole, missing = table(runs)
    except ValueError as error:
        print(f"cputable: {error} in {folder}", file=sys.stderr)
        return 2
    print(text)
    print()
    print(f"{len(runs)} runs, {whole:.0f} CPU s in all" + (f"; {missing} printed no cpu_s" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
