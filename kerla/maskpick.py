# Pattern mask and edge trim from the corners' crossing tables

import argparse
import functools
import hashlib
import json
import re
import sys
import tomllib
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from kerla import loop, model, rtlloop
from kerla.lane import ASYM_UI, MODEL_BITS, MODEL_SEED, PPM, RJ_RMS_UI

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COMMITTED = rtlloop.ROOT / "characterisation"
REGISTERS = rtlloop.RTL_DIR / "registers.sv"
LIMITS = rtlloop.ROOT / "signoff" / "kerla.limits.toml"
FOLDER = rtlloop.ROOT / "build" / "maskpick"

CONDITIONS = [(ppm, asym) for ppm in (PPM, -PPM) for asym in (ASYM_UI, -ASYM_UI)]

# The wander at 200 ppm repeats every sweep of the 64 codes (about 10,000 bits), so a shorter
# run with a shorter frequency check ranks candidates as the full run does.
SEARCH_BITS = 150_000
SEARCH_CHECK_WORDS = 2500
SEARCH_TRIMS = (-3, -2, -1, 1, 2)
FINALISTS = 4
RTL_TRIES = 3
TIGHTEST = (4, 8, 12)
CONTEXT_BITS = {3: "b[n-2]", 2: "b[n-1]", 1: "b[n+2]", 0: "b[n+3]"}


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return dict(offset=float(rows["phase_offset"]["max"]), wander=float(rows["phase_wander"]["max"]),
                margin=float(rows["timing_margin"]["min"]), lock=float(rows["lock_time"]["max"]))


def reset_values(text=None):
    """(mask, signed edge trim) that registers.sv loads at reset."""
    text = REGISTERS.read_text() if text is None else text
    found = {}
    for name, width in (("mask", 16), ("edge_trim", 6)):
        match = re.search(rf"^\s*{name}\s*<=\s*{width}'([hdb])([0-9A-Fa-f_]+)\s*;", text, re.MULTILINE)
        if not match:
            raise ValueError(f"no {width}-bit reset value of {name} in {REGISTERS.name}")
        value = int(match.group(2).replace("_", ""), {"h": 16, "d": 10, "b": 2}[match.group(1)])
        if value >> width:
            raise ValueError(f"reset value of {name} does not fit {width} bits")
        found[name] = value
    trim = found["edge_trim"] - 64 if found["edge_trim"] >= 32 else found["edge_trim"]
    return found["mask"], trim


@functools.lru_cache(maxsize=None)
def corner_blocks(corner):
    path = COMMITTED / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no committed characterisation {path.relative_to(rtlloop.ROOT)}")
    return rtlloop.blocks_from_json(path)


def bools(mask):
    return np.array([(mask >> pattern) & 1 for pattern in range(16)], dtype=bool)


def pattern_name(pattern):
    bits = [(pattern >> 3) & 1, (pattern >> 2) & 1, (pattern >> 1) & 1, pattern & 1]
    return f"{bits[0]}{bits[1]} 01 {bits[2]}{bits[3]}"


def crossing_tables(blocks):
    """Rising crossing of each pattern from the mean, in UI, one column an asymmetry."""
    tables = np.array([model.crossing_times(blocks, asym)["rising"] for asym in (-ASYM_UI, 0.0, ASYM_UI)]).T
    if np.isnan(tables).any():
        raise ValueError(f"{blocks.corner}: a rising pattern has no crossing")
    return tables


def specification_mask(corners):
    """Rising patterns within the pattern-dependent jitter limit of the mean at every corner."""
    enabled = np.logical_and.reduce([loop.default_mask(blocks) for blocks in corners])
    return sum(1 << pattern for pattern in range(16) if enabled[pattern])


def candidates(tables, reset_mask, rule_mask):
    """Masks to try, named: every rising pattern, each half by one context bit, each quarter by
    the two bits ahead of the edge, and the patterns whose worst crossing over the corners is
    smallest."""
    found = {reset_mask: "reset value"}
    found.setdefault(rule_mask, "specification's rule")
    found.setdefault(0xFFFF, "every rising pattern")
    for bit, label in CONTEXT_BITS.items():
        ones = sum(1 << pattern for pattern in range(16) if (pattern >> bit) & 1)
        found.setdefault(ones, f"{label} = 1")
        found.setdefault(0xFFFF ^ ones, f"{label} = 0")
    for group in range(4):
        found.setdefault(0xF << (4 * group), f"b[n-2] b[n-1] = {group >> 1}{group & 1}")
    worst = np.max([np.max(np.abs(table), axis=1) for table in tables.values()], axis=0)
    order = np.argsort(worst, kind="stable")
    for count in TIGHTEST:
        chosen = sum(1 << int(pattern) for pattern in order[:count])
        found.setdefault(chosen, f"{count} tightest (within {worst[order[count - 1]]:.3f} UI)")
    return found


@functools.lru_cache(maxsize=None)
def _stamp(corner):
    """Digest of what a Python loop run depends on, so that a kept run is never stale."""
    digest = hashlib.sha1()
    for path in (COMMITTED / f"{corner}.json", Path(loop.__file__), Path(model.__file__)):
        digest.update(path.read_bytes())
    digest.update(f"{SEARCH_BITS} {SEARCH_CHECK_WORDS} {MODEL_SEED}".encode())
    return digest.hexdigest()[:16]


def _key(job):
    corner, mask, trim, ppm, asym = job
    return f"{corner} {mask:04X} {trim:+d} {ppm:+.0f} {asym:+.2f} {_stamp(corner)}"


def _search_run(job):
    corner, mask, trim, ppm, asym = job
    blocks = corner_blocks(corner)
    try:
        result = loop.run(blocks, ppm, asym, SEARCH_BITS, MODEL_SEED, mask=bools(mask), edge_trim=trim,
                          frequency_words=SEARCH_CHECK_WORDS)
    except RuntimeError as error:
        return job, None, str(error)
    return job, (result["phase_offset_ui"], result["wander_pp_ui"]), None


def search(settings, openings, jobs, say=print):
    """Python loop at every corner and condition for each (mask, trim); worst figures per corner."""
    work = [(corner, mask, trim, ppm, asym) for mask, trim in settings for corner in CORNERS
            for ppm, asym in CONDITIONS]
    say(f"search: {len(settings)} settings, {len(work)} Python loop runs of {SEARCH_BITS} bits")
    # keep every run in build/maskpick/search.json, so that a second pick reruns nothing
    FOLDER.mkdir(parents=True, exist_ok=True)
    kept_file = FOLDER / "search.json"
    kept = json.loads(kept_file.read_text()) if kept_file.is_file() else {}
    runs = {job: kept[_key(job)] for job in work if _key(job) in kept}
    todo = [job for job in work if job not in runs]
    if runs:
        say(f"search: {len(runs)} runs kept from {kept_file.relative_to(rtlloop.ROOT)}")
    with Pool(jobs) as pool:
        for done, (job, figures, error) in enumerate(pool.imap(_search_run, todo), 1):
            runs[job] = figures
            kept[_key(job)] = figures
            if error:
                say(f"search: {job[0]} mask {job[1]:04X} trim {job[2]:+d} at {job[3]:+.0f} ppm: {error}")
            if done % 16 == 0:
                say(f"search: {done} of {len(todo)} runs")
                kept_file.write_text(json.dumps(kept))
    kept_file.write_text(json.dumps(kept))
    found = {}
    for mask, trim in settings:
        per_corner = {}
        for corner in CORNERS:
            figures = [runs[(corner, mask, trim, ppm, asym)] for ppm, asym in CONDITIONS]
            if any(value is None for value in figures):
                per_corner[corner] = None
                continue
            offset = max(value[0] for value in figures)
            wander = max(value[1] for value in figures)
            per_corner[corner] = dict(offset=offset, wander=wander, margin=openings[corner] - wander)
        found[(mask, trim)] = per_corner
    return found


def worst(per_corner, key):
    values = [figures[key] for figures in per_corner.values() if figures is not None]
    if len(values) < len(per_corner):
        return np.inf if key != "margin" else -np.inf
    return max(values) if key != "margin" else min(values)


def feasible(per_corner, bounds):
    return worst(per_corner, "offset") <= bounds["offset"] and worst(per_corner, "margin") >= bounds["margin"]


def ranked(found, bounds):
    """Settings that keep offset and margin within limits, smallest worst wander first."""
    kept = [setting for setting, per_corner in found.items() if feasible(per_corner, bounds)]
    return sorted(kept, key=lambda setting: (worst(found[setting], "wander"), worst(found[setting], "offset")))


def rtl_figures(blocks, corner, mask, trim, jobs, build_dir, say=print):
    """The blocks bench's Kerla runs at one corner with the given mask and trim written."""
    folder = FOLDER / "rtl" / f"{corner}_{mask:04x}_{trim & 0x3F:02x}"
    runs = [(ppm, asym, "post") for ppm, asym in CONDITIONS]
    results, _ = rtlloop.loop_runs(blocks, runs, folder, bits=MODEL_BITS, seed=MODEL_SEED, jobs=jobs, say=say,
                                   build_dir=build_dir, mask=mask, edge_trim=trim)
    figures = [rtlloop.figures_of(result) for result in results]
    wander = max(value["wander_pp_ui"] for value in figures)
    return dict(offset=max(value["phase_offset_ui"] for value in figures), wander=wander,
                margin=model.margin(blocks, wander, RJ_RMS_UI), lock=max(value["lock_time_us"] for value in figures),
                bits=min(value["wander_bits"] for value in figures))


def unmet_rows(per_corner, bounds):
    """Rows 4 to 6 other than the wander that fail at some corner."""
    return [f"{corner} {key}" for corner, values in per_corner.items()
            for key, bad in (("offset", values["offset"] > bounds["offset"]),
                             ("margin", values["margin"] < bounds["margin"]),
                             ("lock", values["lock"] > bounds["lock"])) if bad]


def improves(new, old):
    """Wander no higher than old's at any corner and lower at one at least."""
    pairs = [(new[corner]["wander"], old[corner]["wander"]) for corner in CORNERS]
    return all(a <= b for a, b in pairs) and any(a < b for a, b in pairs)


def _row(label, figures, lock=False):
    if figures is None:
        return f"  {label:<34} no lock"
    text = f"  {label:<34} wander {figures['wander']:.4f}  offset {figures['offset']:.4f}  margin {figures['margin']:.4f}"
    return text + (f"  lock {figures['lock']:.3f} us" if lock else "")


def print_corner(corner, table, current, pick, search_found, rtl_found):
    print(f"\n{corner}: rising crossings from the mean, UI, at asymmetry {-ASYM_UI:+.1f} / 0 / {ASYM_UI:+.1f}")
    print("  pattern  b[n-2]b[n-1] 01 b[n+2]b[n+3]     -0.1     0.0    +0.1   reset  pick")
    for pattern in range(16):
        marks = ["x" if (setting[0] >> pattern) & 1 else "." for setting in (current, pick)]
        print(f"  {pattern:>7}  {pattern_name(pattern):>29}  {table[pattern, 0]:+.3f}  {table[pattern, 1]:+.3f}  "
              f"{table[pattern, 2]:+.3f}   {marks[0]:>5}  {marks[1]:>4}")
    for setting in dict.fromkeys([current, pick, *rtl_found]):
        name = "reset" if setting == current else "pick" if setting == pick else "tried"
        label = f"{name} {setting[0]:04X} trim {setting[1]:+d}"
        print(_row(f"{label}, Python loop", search_found[setting][corner]))
        if setting in rtl_found:
            print(_row(f"{label}, RTL loop", rtl_found[setting][corner], lock=True))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.maskpick")
    parser.add_argument("--jobs", type=int, default=2, help="Python loop runs or simulations at once")
    parser.add_argument("--no-rtl", action="store_true", help="leave out the RTL loop's confirmation")
    args = parser.parse_args(argv)
    bounds = limits()
    current = reset_values()
    print(f"reset values: mask {current[0]:04X}, edge trim {current[1]:+d}", flush=True)

    # read the corners' crossing tables and bathtub openings
    blocks = {corner: corner_blocks(corner) for corner in CORNERS}
    tables = {corner: crossing_tables(blocks[corner]) for corner in CORNERS}
    openings = {corner: model.margin(blocks[corner], 0.0, RJ_RMS_UI) for corner in CORNERS}
    rule_mask = specification_mask(blocks.values())
    print(f"specification's mask at every corner: {rule_mask:04X}", flush=True)
    masks = candidates(tables, current[0], rule_mask)

    # rank the masks at the reset trim, then the trims of the best few
    found = search([(mask, current[1]) for mask in masks], openings, args.jobs)
    best = [setting[0] for setting in ranked(found, bounds)][:FINALISTS]
    finalists = list(dict.fromkeys(best + [current[0], rule_mask]))
    print("search: trims tried on masks " + ", ".join(f"{mask:04X}" for mask in finalists), flush=True)
    trims = [(mask, trim) for mask in finalists for trim in SEARCH_TRIMS if trim != current[1]]
    found.update(search(trims, openings, args.jobs))
    order = ranked(found, bounds)
    if not order:
        raise RuntimeError("no mask and trim keeps offset and margin within limits at every corner")

    print("\nsearch on the Python loop, worst over the four corners:")
    for mask, trim in sorted(found, key=lambda setting: worst(found[setting], "wander")):
        per_corner = found[(mask, trim)]
        name = masks.get(mask, "")
        print(f"  mask {mask:04X} trim {trim:+d}  wander {worst(per_corner, 'wander'):.4f}  "
              f"offset {worst(per_corner, 'offset'):.4f}  margin {worst(per_corner, 'margin'):.4f}  {name}"
              + ("" if feasible(per_corner, bounds) else "  (outside a limit)"))

    # run the blocks bench's RTL loop with the reset values, then the best settings in turn,
    # those with the specification's mask first
    # The RTL loop reads a larger offset than the Python loop. After a setting fails the offset row
    # there, a setting whose Python offset leaves less room than that difference is passed over.
    rtl_found = {}
    pick = order[0] if args.no_rtl else current
    if not args.no_rtl:
        build_dir = rtlloop.build(FOLDER / "rtl" / "build")
        tries = [current] + sorted((setting for setting in order if setting != current),
                                   key=lambda setting: setting[0] != rule_mask)
        offset_room = bounds["offset"]
        for setting in tries:
            if len(rtl_found) > RTL_TRIES:
                break
            if setting != current and worst(found[setting], "offset") > offset_room:
                continue
            print(f"rtl: mask {setting[0]:04X}, edge trim {setting[1]:+d}", flush=True)
            rtl_found[setting] = {corner: rtl_figures(blocks[corner], corner, *setting, args.jobs, build_dir)
                                  for corner in CORNERS}
            unmet = unmet_rows(rtl_found[setting], bounds)
            verdict = "offset, margin and lock met" if not unmet else "unmet " + ", ".join(unmet)
            if setting != current:
                lower = improves(rtl_found[setting], rtl_found[current])
                verdict += f", wander {'below' if lower else 'not below'} the reset values'"
            print(f"rtl: mask {setting[0]:04X}, edge trim {setting[1]:+d}: {verdict}", flush=True)
            if any(row.endswith("offset") for row in unmet):
                excess = worst(rtl_found[setting], "offset") - worst(found[setting], "offset")
                offset_room = min(offset_room, bounds["offset"] - excess)
            if setting != current and not unmet and improves(rtl_found[setting], rtl_found[current]):
                pick = setting
                break
    print(f"pick: mask {pick[0]:04X} ({masks.get(pick[0], '')}), edge trim {pick[1]:+d}", flush=True)
    for corner in CORNERS:
        print_corner(corner, tables[corner], current, pick, found, rtl_found)

    # judge the pick against the reset values on the RTL loop
    if rtl_found:
        figures = rtl_found[pick]
        better = [corner for corner in CORNERS if figures[corner]["wander"] < rtl_found[current][corner]["wander"]]
        over = [corner for corner in CORNERS if figures[corner]["wander"] > bounds["wander"]]
        print(f"\npick on the RTL loop: wander below the reset values' at {', '.join(better) or 'no corner'}, "
              f"above the specification's {bounds['wander']} UI at {', '.join(over) or 'no corner'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
