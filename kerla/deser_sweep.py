# Stream-rate sweep of the deser bench at ss_hot

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kerla.toml"
RATES_GBPS = [2.0, 2.1, 2.2]
FIGURES = ["bits", "bit_errors", "setup_slack_ps", "hold_slack_ps", "ck1g_to_data_ps"]


def figures(text):
    """The last value printed under each figure name as 'name = number', alone on its line or in
    signoff's one-line summary of a run ('deser ss_hot: bits=256, bit_errors=0, ...')."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?:^|[\s,])(?:deser\.)?{name}\s*[=:]\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text, re.M)
        if values:
            found[name] = float(values[-1])
    return found


def table(rows, corner, run):
    head = ["Rate (Gb/s)", "bits", "bit_errors", "setup_slack_ps", "hold_slack_ps"]
    lines = [f"deser bench, {corner}, schematic, {run}", ""]
    cells = [[f"{rate:.2f}"] + [found.get(name, "failed") if isinstance(found, dict) else "failed"
                                 for name in head[1:]] for rate, found in rows]
    cells = [[f"{value:g}" if isinstance(value, float) else value for value in row] for row in cells]
    widths = [max(len(row[k]) for row in cells + [head]) for k in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(name.ljust(width) for name, width in zip(head, widths)), rule]
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)) for row in cells]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.deser_sweep")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--rates", default=",".join(f"{rate:g}" for rate in RATES_GBPS), help="Gb/s, with commas")
    parser.add_argument("--out", default="build/deser_sweep")
    parser.add_argument("--jobs", type=int, default=1, choices=[1, 2], help="simulations at once")
    args = parser.parse_args(argv)
    rates = [float(rate) for rate in args.rates.split(",")]
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "an uncommitted tree"

    # run the rates, at most jobs simulations at once
    rows = {}
    pending = list(rates)
    running = {}
    while pending or running:
        while pending and len(running) < args.jobs:
            rate = pending.pop(0)
            print(f"deser_sweep: {rate:g} Gb/s at {args.corner}", flush=True)
            command = ["signoff", "sim", CONFIG, "deser", "--corner", args.corner, "--samples", "0", "-j", "1",
                       "--at", f"rate={rate * 1e9:g}", "--out", str(Path(args.out) / f"rate_{rate:g}")]
            log = open(out / f"rate_{rate:g}.log", "w")
            running[rate] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True), log)
        rate = next(iter(running))
        process, log = running.pop(rate)
        process.wait()
        log.close()
        found = figures((out / f"rate_{rate:g}.log").read_text())
        missing = [name for name in FIGURES[:4] if name not in found]
        if missing:
            print(f"deser_sweep: {rate:g} Gb/s printed no {', '.join(missing)}; see {out}/rate_{rate:g}.log",
                  flush=True)
        rows[rate] = found
        print(f"deser_sweep: {rate:g} Gb/s: {found}", flush=True)
    rows = [(rate, rows[rate]) for rate in rates]

    text = table(rows, args.corner, f"commit {revision}")
    (out / "table.rst").write_text(text)
    print(text, flush=True)
    return 0 if all(all(name in found for name in FIGURES[:4]) for _, found in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
