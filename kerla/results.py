# Results table from a sign-off run

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from kerla import cputable

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "kerla.limits.toml", ROOT / "signoff" / "kerla.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)

# Datasheet tables: the bench, then each figure with its label
DATASHEET = {
    "lane": ("lane", [
        ("bits", "bits compared"), ("bit_errors", "bit errors"),
        ("eye_width_ui", "eye width at the samplers (UI)"), ("eye_height_mv", "eye height at the samplers (mV)"),
        ("eye_width_pin_ui", "eye width at the pins (UI)"), ("eye_height_pin_mv", "eye height at the pins (mV)"),
        ("model_eye_width_ui", "model eye width (UI)"), ("eye_width_error_pct", "eye width error (%)"),
        ("pad_mean_pct", "pad mean (%)"), ("energy_pj_per_bit", "energy (pJ/bit)"),
        ("ck1g_to_data_ps", "ck1g to data at deser8's pins (ps)"), ("lane_cpu_s", "transient CPU (s)")]),
    "loops": ("blocks", [
        ("phase_offset_ui", "phase offset, Kerla (UI)"), ("plain_phase_offset_ui", "phase offset, plain loop (UI)"),
        ("wander_pp_ui", "wander, Kerla (UI)"), ("plain_wander_pp_ui", "wander, plain loop (UI)"),
        ("margin_ui", "margin at 1e-12, Kerla (UI)"), ("plain_margin_ui", "margin at 1e-12, plain loop (UI)"),
        ("lock_time_us", "lock time from 64 codes (us)"), ("pi_phase_inl_pp_ps", "settled interpolator INL (ps)"),
        ("pi_phase_max_step_ps", "settled interpolator largest step (ps)"), ("aperture_ps", "latch aperture (ps)"),
        ("offset_mv", "D0 offset (mV)"), ("edge_offset_mv", "E0 offset (mV)"),
        ("edge_skew_ps", "edge sampler skew (ps)")]),
    "pi": ("pi", [
        ("max_step_ps", "largest step (ps)"), ("reversals", "reversals"), ("codes_per_period", "codes a period"),
        ("boundary_step_ps", "boundary step (ps)"), ("ck4_skips", "ck4 skips"),
        ("curve_difference_ps", "model curve difference (ps)"), ("vce_max_v", "worst Vce (V)"),
        ("vds_max_v", "worst sg13_lv Vds (V)"), ("tail_min_v", "lowest tail (V)"), ("vcc_ma", "vcc current (mA)")]),
    "deser": ("deser", [
        ("bits", "bits compared"), ("bit_errors", "bit errors"), ("setup_slack_ps", "first-rank setup slack (ps)"),
        ("hold_slack_ps", "first-rank hold slack (ps)"), ("ck1g_to_data_ps", "ck1g to data at deser8's pins (ps)"),
        ("lane_ck1g_to_data_ps", "lane's ck1g to data, set by the deck (ps)"),
        ("ck1g_delay_mismatch_ps", "difference of the two (ps)")]),
    "sampling": ("timing", [
        ("setup_slack_min_ps", "setup slack at the first demux latch (ps)"),
        ("hold_slack_min_ps", "hold slack at the first demux latch (ps)"),
        ("pulse_min_ps", "shortest demux4 output pulse (ps)"), ("data_to_ck1_ps", "demux4 output to ck1 (ps)"),
        ("ck1_to_data_ps", "ck1 to demux4 output (ps)")]),
}
# Benches that hold latch_bank, whose rows moved when its extracted netlist replaced the schematic
DRAWN_BENCHES = ("lane", "blocks", "latch_bank", "timing")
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


def save_rows(readme, path, configs=CONFIGS):
    """Write the README's results table, as it stands, to a CSV of row names and figures."""
    begin, end = markers("results")
    text = Path(readme).read_text()
    if begin not in text or end not in text:
        raise SystemExit("results: no results markers in the README")
    block = text.split(begin, 1)[1].split(end, 1)[0]
    run = re.search(r"^From the (.+)\.$", block, re.M)
    names = {row.get("about", row["name"]).replace("|", "/"): row["name"] for row in rows(configs)}
    found = []
    for line in block.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(CORNERS) + 4 or cells[0] in ("Row", "---"):
            continue
        if cells[0] not in names:
            raise SystemExit(f"results: the README's row '{cells[0]}' is no row of the configuration")
        found.append([names[cells[0]]] + cells[2:2 + len(CORNERS)])
    if not run or not found:
        raise SystemExit("results: the README's results table holds no run name or no rows")
    with open(path, "w", newline="") as handle:
        handle.write(f"# The README's results table of the {run.group(1)}, written by python3 -m kerla.results --save-rows\n")
        writer = csv.writer(handle)
        writer.writerow(["row"] + CORNERS)
        writer.writerows(found)
    print(f"results: saved {len(found)} rows of the {run.group(1)} to {path}")


def changes(folder, before, configs=CONFIGS):
    """RST table of the rows of the benches that hold latch_bank, before and after its extraction."""
    with open(before) as handle:
        title = handle.readline().strip()
        earlier = {record["row"]: record for record in csv.DictReader(handle)}
    run = re.search(r"of the (.+), written by", title)
    if not run:
        raise SystemExit(f"results: {before} does not name its run")
    figures = values(folder)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [("   * - " if k == 0 else "     - ") + head for k, head in enumerate(["Row"] + CORNERS)]
    count = 0
    for row in rows(configs):
        if row["figure"].split(".")[0] not in DRAWN_BENCHES:
            continue
        found = figures.get(row["name"], {})
        old = earlier.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            now = number(found[corner]) if corner in found else ""
            cells.append(f"{old.get(corner) or '-'} to {now}" if now else "")
        if not any(cells):
            continue
        lines += ["   * - " + row.get("about", row["name"])] + [f"     - {cell}".rstrip() for cell in cells]
        count += 1
    if not count:
        raise SystemExit("results: no row of a bench that holds latch_bank was measured")
    return f"Schematic from the {run.group(1)}, extracted from the run named above.\n\n" + "\n".join(lines)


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


def printed(text):
    """Every numeric figure that a run printed as 'name = value', the last of each name."""
    return {name: float(value) for name, value in FIGURE.findall(text) if re.fullmatch(r"[-+0-9.eE]+|nan|inf", value)}


def bench_figures(folder, bench):
    """Each printed figure of a bench by where it ran, from the logs in its run folders."""
    found = {}
    for where in sorted((Path(folder) / "spec" / bench).iterdir()):
        if not where.is_dir():
            continue
        text = "\n".join(log.read_text(errors="replace") for log in sorted(where.glob("*.log")))
        found[where.name.replace("_sample_", " sample ")] = printed(text)
    if not found:
        raise SystemExit(f"results: no runs of the {bench} bench in {folder}")
    return found


def rst_table(folder, bench, figures):
    """An RST list-table of some figures of a bench, one column a corner and one for the samples."""
    found = bench_figures(folder, bench)
    sampled = any(" sample " in where for where in found)
    head = ["Figure"] + CORNERS + (["5 samples at tt"] if sampled else [])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [("   * - " if k == 0 else "     - ") + title for k, title in enumerate(head)]
    for name, label in figures:
        cells = [number(found[corner][name]) if name in found.get(corner, {}) else "" for corner in CORNERS]
        if sampled:
            cells.append(samples({where: values[name] for where, values in found.items() if name in values}))
        if not any(cells):
            raise SystemExit(f"results: the {bench} bench printed no {name}")
        lines += ["   * - " + label] + [f"     - {cell}".rstrip() for cell in cells]
    return "\n".join(lines)


def markers(name, rst=False):
    if rst:
        return (f".. {name}: written by python3 -m kerla.results from a whole sign-off run; do not edit",
                f".. end of {name}")
    return (f"<!-- {name}: written by python3 -m kerla.results from a whole sign-off run; do not edit -->",
            f"<!-- end of {name} -->")


def replace(text, name, block, rst=False):
    """The text with the part between a pair of markers replaced by the block."""
    begin, end = markers(name, rst)
    if begin not in text or end not in text:
        raise SystemExit(f"results: no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + block + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.results")
    parser.add_argument("folder", help="a whole sign-off run's folder, such as build/signoff/kerla")
    parser.add_argument("--run", required=True, help="the run's name, as the README gives it")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--also", action="append", default=[],
                        help="another configuration's run folder whose runs join the CPU table")
    parser.add_argument("--before", help="a CSV that --save-rows wrote, for the table of changes")
    parser.add_argument("--save-rows", help="only write the README's table as it stands to this CSV")
    args = parser.parse_args(argv)
    if args.save_rows:
        save_rows(args.readme, args.save_rows)
        return 0

    # build the tables and put each between its markers
    path = Path(args.readme)
    text = path.read_text()
    runs = cputable.spec_runs(Path(args.folder) / "spec") | cputable.fault_runs(Path(args.folder) / "faults")
    for other in map(Path, args.also):
        label = other.name + ".toml: "
        runs |= cputable.spec_runs(other / "spec", label)
        runs |= {(label + bench, point): cpu for (bench, point), cpu in cputable.fault_runs(other / "faults").items()}
    cpu, _, missing = cputable.table(runs)
    if missing:
        raise SystemExit(f"results: {missing} runs printed no cpu_s")
    blocks = {"results": table(args.folder), "supplies": supplies(args.folder), "cpu": cpu}
    for name, block in blocks.items():
        text = replace(text, name, f"From the {args.run}.\n\n{block}")
        print(f"results: wrote the {name} table, {len(block.splitlines()) - 2} rows")
    path.write_text(text)

    # the datasheet's tables of bench figures
    path = Path(args.datasheet)
    text = path.read_text()
    for name, (bench, figures) in DATASHEET.items():
        block = rst_table(args.folder, bench, figures)
        text = replace(text, name, f"\nFrom the {args.run}.\n\n{block}\n", rst=True)
        print(f"results: wrote the datasheet's {name} table from the {bench} bench")
    if args.before:
        text = replace(text, "changes", "\n" + changes(args.folder, args.before) + "\n", rst=True)
        print("results: wrote the datasheet's changes table")
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
