# Results table from a sign-off run

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "kerla.limits.toml", ROOT / "signoff" / "kerla.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- results: written by python3 -m kerla.results from a whole sign-off run; do not edit -->"
END = "<!-- end of results -->"
STATUS = {"pass": "met", "fail": "open"}


def rows(configs=CONFIGS):
    """Every [[spec]] row of the configuration files, in their order."""
    found = []
    for path in configs:
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


def values(folder):
    """Each row's figures by where they were taken, from the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing; run the whole sign-off first")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return found


def statuses(folder):
    """Each spec row's status in the run's report, open where it failed."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing; run the whole sign-off first")
    items = json.loads(path.read_text())["checks"]["spec"]["items"]
    return {item["name"]: STATUS.get(item["status"], item["status"]) for item in items}


def number(value):
    return f"{value:.4g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"at least {number(row['min'])}")
    if "max" in row:
        bounds.append(f"at most {number(row['max'])}")
    return ", ".join(bounds) + unit


def within(row, found):
    """Whether every figure of a row lies within its bounds."""
    return bool(found) and all(row.get("min", value) <= value <= row.get("max", value) for value in found.values())


def samples(found):
    taken = [value for where, value in found.items() if " sample " in where]
    if not taken:
        return ""
    low, high = min(taken), max(taken)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(folder, configs=CONFIGS):
    figures = values(folder)
    status = statuses(folder)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | 5 samples at tt | Status |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows(configs):
        found = figures.get(row["name"], {})
        cells = [number(found[corner]) if corner in found else "" for corner in CORNERS]
        about = row.get("about", row["name"]).replace("|", "/")

        # judge stretch rows here, because the run's report holds no item for them
        if row.get("stretch"):
            status[row["name"]] = "stretch met" if within(row, found) else "stretch missed"
        lines.append(f"| {about} | {limit(row)} | " + " | ".join(cells)
                     + f" | {samples(found)} | {status.get(row['name'], 'not run')} |")
    return "\n".join(lines)


def replace(text, block):
    """The text with the part between the markers replaced by the block."""
    if BEGIN not in text or END not in text:
        raise SystemExit("results: the README has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.results")
    parser.add_argument("folder", help="a whole sign-off run's folder, such as build/signoff/kerla")
    parser.add_argument("--run", required=True, help="the run's name, as the README gives it")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)

    # build the table and put it between the markers
    block = f"Figures of the {args.run}.\n\n" + table(args.folder)
    path = Path(args.readme)
    path.write_text(replace(path.read_text(), block))
    print(f"results: wrote {len(block.splitlines()) - 4} rows into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
