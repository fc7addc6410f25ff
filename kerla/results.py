# Results table from a sign-off run

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "kerla.limits.toml", ROOT / "signoff" / "kerla.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SUPPLY = re.compile(r"^(\w+): ([0-9.]+) mA, budget ([0-9.]+) mA$", re.M)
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


def supplies(folder):
    """Each supply group's current in the lane at tt against its budget line."""
    path = Path(folder) / "spec" / "lane" / "tt" / "command.log"
    if not path.is_file():
        raise SystemExit(f"results: {path} is missing; the lane at tt did not run")
    found = SUPPLY.findall(path.read_text())
    if not found:
        raise SystemExit(f"results: {path} holds no supply currents")
    lines = ["| Supply | Measured (mA) | Budget (mA) |", "|---|---|---|"]
    lines += [f"| {name} | {measured} | {budget} |" for name, measured, budget in found]
    return "\n".join(lines)


def markers(name):
    return (f"<!-- {name}: written by python3 -m kerla.results from a whole sign-off run; do not edit -->",
            f"<!-- end of {name} -->")


def replace(text, name, block):
    """The text with the part between a pair of markers replaced by the block."""
    begin, end = markers(name)
    if begin not in text or end not in text:
        raise SystemExit(f"results: the README has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + block + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.results")
    parser.add_argument("folder", help="a whole sign-off run's folder, such as build/signoff/kerla")
    parser.add_argument("--run", required=True, help="the run's name, as the README gives it")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)

    # build the tables and put each between its markers
    path = Path(args.readme)
    text = path.read_text()
    blocks = {"results": table(args.folder), "supplies": supplies(args.folder)}
    for name, block in blocks.items():
        text = replace(text, name, f"From the {args.run}.\n\n{block}")
        print(f"results: wrote the {name} table, {len(block.splitlines()) - 2} rows")
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
