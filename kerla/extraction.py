# Extracted netlist with merged MOS fingers and no floating conductors

import argparse
import re
import sys
from collections import OrderedDict, defaultdict

# Magic writes one sg13_lv device a finger; the simulations are twice as slow with the 257
# fingers of the latch bank as with its 52 devices, because every finger is a PSP instance
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)

# signoff extract ties each net that touches no device to ground through 1e15 ohm. Sparse 1.3
# then pivots on those 1e-15 S entries, and a latch deck spent twice as long in factoring as
# with the schematic.
FLOAT_TIE = re.compile(r"^(Rfloat\S*)\s+(\S+)\s+0\s+1e15\s*$", re.I)


class ExtractionError(Exception):
    pass


def value(text):
    """A SPICE number with its scale letter."""
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not found or found.group(2).lower() not in SCALE:
        raise ExtractionError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def merge(lines):
    """The netlist with the fingers of each MOS device (same model, gate, bulk, width, length and
    pair of drain and source nets) joined into one instance of m fingers, each finger's areas and
    perimeters taken as the fingers' mean after turning every finger to the first one's drain."""
    devices = OrderedDict()
    out = []
    for line in lines:
        found = MOS.match(line)
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        params = dict(PARAMETER.findall(rest))
        if "w" not in params or "l" not in params or "m" in params:
            raise ExtractionError(f"{name}: no w and l, or an m already: {line.strip()}")
        key = (model, gate, bulk, params["w"], params["l"], frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                            "model": model, "params": params, "sums": {}, "count": 0, "at": len(out)}
            out.append(None)
        device = devices[key]
        turned = drain != device["drain"]
        for param in ("ad", "as", "pd", "ps"):
            if param in params:
                target = SWAPPED[param] if turned else param
                device["sums"][target] = device["sums"].get(target, 0.0) + value(params[param])
        device["count"] += 1
    for device in devices.values():
        params = dict(device["params"])
        for param, total in device["sums"].items():
            params[param] = f"{total / device['count']:.6g}"
        text = " ".join(f"{key}={item}" for key, item in params.items())
        out[device["at"]] = (f"{device['name']} {device['drain']} {device['gate']} {device['source']} "
                             f"{device['bulk']} {device['model']} {text} m={device['count']}\n")
    return out, sum(device["count"] for device in devices.values()), len(devices)


def nodes(line):
    """Nets of a subcircuit call: every word after the name up to the model, none with '='."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1]


def float_out(lines):
    """The netlist with every floating conductor (a net that only capacitors and its ground tie
    touch, or the tie alone) taken out by the star-mesh transform: each pair of its neighbours gains Ca * Cb / sum C,
    which is exact for a node that holds no charge of its own. Conductors are taken in the order of
    fewest neighbours, parallel capacitors are joined, and every other line stays as it was."""
    ports, wired, ties = set(), set(), {}
    coupling = defaultdict(dict)
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports.update(words[2:])
        found = CAPACITOR.match(line)
        if found:
            _, first, second, text = found.groups()
            if first != second:
                size = value(text)
                coupling[first][second] = coupling[first].get(second, 0.0) + size
                coupling[second][first] = coupling[second].get(first, 0.0) + size
            continue
        tie = FLOAT_TIE.match(line)
        if tie:
            ties[tie.group(2)] = line
            continue
        if words and words[0][0] in "Xx":
            wired.update(nodes(line))
        elif words and words[0][0] in "RrLlVvIiDdQqMm":
            wired.update(words[1:3])
        kept.append(line)

    floating = [net for net in coupling if net not in wired and net not in ports and net != "0"]
    for net in sorted(floating, key=lambda net: (len(coupling[net]), net)):
        neighbours = coupling.pop(net)
        total = sum(neighbours.values())
        for other in neighbours:
            del coupling[other][net]
        pairs = list(neighbours.items())
        for index, (first, first_size) in enumerate(pairs):
            for second, second_size in pairs[index + 1:]:
                size = first_size * second_size / total
                coupling[first][second] = coupling[first].get(second, 0.0) + size
                coupling[second][first] = coupling[second].get(first, 0.0) + size
    untied = [line for net, line in ties.items() if net in wired or net in ports]
    if untied:
        raise ExtractionError(f"a ground tie on a net that a device or port touches: {untied[0].strip()}")

    capacitors, seen = [], set()
    for first in coupling:
        for second, size in coupling[first].items():
            if (second, first) not in seen:
                seen.add((first, second))
                capacitors.append(f"C{len(capacitors)} {first} {second} {size:.5g}\n")
    end = next((index for index, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if end is None:
        raise ExtractionError("no .ends line")
    return kept[:end] + capacitors + kept[end:], len(set(floating) | set(ties))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.extraction")
    parser.add_argument("netlist", help="the extracted netlist that signoff extract wrote")
    parser.add_argument("output", help="the netlist with merged fingers and no floating conductors")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise ExtractionError("continuation lines are not read")
        merged, fingers, devices = merge(lines)
        if not devices:
            raise ExtractionError("no MOS device found")
        merged, conductors = float_out(merged)
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with its MOS fingers merged and its floating conductors taken out, "
                     "written by python3 -m kerla.extraction\n")
        handle.writelines(merged)
    print(f"extraction: {fingers} MOS fingers into {devices} devices, {conductors} floating conductors taken out, "
          f"written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
