# Extracted netlist with merged MOS fingers

import argparse
import re
import sys
from collections import OrderedDict

# Magic writes one sg13_lv device a finger; the simulations are twice as slow with the 257
# fingers of the latch bank as with its 52 devices, because every finger is a PSP instance
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kerla.extraction")
    parser.add_argument("netlist", help="the extracted netlist that signoff extract wrote")
    parser.add_argument("output", help="the netlist with merged fingers")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise ExtractionError("continuation lines are not read")
        merged, fingers, devices = merge(lines)
        if not devices:
            raise ExtractionError("no MOS device found")
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.netlist} with its MOS fingers merged, written by python3 -m kerla.extraction\n")
        handle.writelines(merged)
    print(f"extraction: {fingers} MOS fingers into {devices} devices, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
