# Device stress over a transient

import os
import re
import sys
import warnings

import numpy as np

from kerla import post


NPN_MODELS = ("npn13g2_nx_vbic",)
MOS_MODELS = ("sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp")
GROUND = ("0", "gnd")
DUT_PREFIX = "xdut."
TAIL = re.compile(r"tail\d*$")

# ngspice writes this warning to stderr while it prints long model cards, and it can land in the
# middle of a card, so it is cut out together with its own line break before parsing.
TRUNCATION_WARNING = re.compile(r"Warning: output of command 'listing' will be truncated\r?\n?")
CARD = re.compile(r"^\s*\d+\s:\s(.*)$")


class StressError(Exception):
    pass


class Device:
    def __init__(self, element, nodes, model):
        self.element = element
        self.nodes = nodes
        self.model = model

    @property
    def instance(self):
        # Drop the element letter and the kit's own element to leave the instance path
        parts = self.element.split(".")
        if len(parts) >= 3:
            return ".".join(parts[1:-1])
        return self.element


def read_listing(path):
    if not os.path.isfile(path):
        raise StressError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = TRUNCATION_WARNING.sub("", handle.read())

    cards = []
    for line in text.splitlines():
        match = CARD.match(line)
        if match:
            cards.append(match.group(1).strip().lower())
    if not cards or cards[-1] != ".end":
        raise StressError(f"{path} holds no complete netlist listing (listing e after the transient)")
    return cards


def model_base(token):
    return token.rsplit(":", 1)[-1]


def parse_element(card):
    tokens = card.split()
    if len(tokens) < 3 or tokens[0].startswith((".", "*")):
        return None

    # Take the nodes up to the model, the last token before the first parameter
    end = len(tokens)
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            end = index
            break
    if end < 3:
        return None
    return Device(tokens[0], tokens[1:end - 1], tokens[end - 1])


def find_devices(cards):
    npns, moses = {}, {}
    for card in cards:
        device = parse_element(card)
        if device is None:
            continue
        base = model_base(device.model)
        if base in NPN_MODELS:
            if len(device.nodes) < 3:
                raise StressError(f"npn13G2 element with too few nodes: {card[:120]}")
            npns[device.element] = device
        elif base.startswith(MOS_MODELS):
            if len(device.nodes) < 4:
                raise StressError(f"sg13_lv MOS element with too few nodes: {card[:120]}")
            moses[device.element] = device
    return list(npns.values()), list(moses.values())


def listed_tail_nodes(cards):
    nodes = set()
    for card in cards:
        tokens = card.split()
        if not tokens or tokens[0].startswith((".", "*")):
            continue
        for token in tokens[1:]:
            if "=" in token or ":" in token or "(" in token:
                continue
            if is_tail(token):
                nodes.add(token)
    return nodes


def is_tail(node):
    return node.startswith(DUT_PREFIX) and TAIL.search(node.rsplit(".", 1)[-1]) is not None


def read_raw(path):
    if not os.path.isfile(path):
        raise StressError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()

    # Read every transient plot of the file
    vectors = {}
    times = []
    position = 0
    found_plot = False
    while True:
        start = text.find("Title:", position)
        if start < 0:
            break
        header_end = text.find("Values:", start)
        if header_end < 0:
            raise StressError(f"{path} has a plot without values")
        header = text[start:header_end]
        fields = dict(
            (key.strip().lower(), value.strip())
            for key, value in (line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
        )
        next_plot = text.find("Title:", header_end)
        body = text[header_end + len("Values:"):next_plot if next_plot >= 0 else len(text)]
        position = next_plot if next_plot >= 0 else len(text)

        if "complex" in fields.get("flags", ""):
            continue
        if not fields.get("plotname", "").lower().startswith("transient"):
            continue
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise StressError(f"{path} has a garbled plot header")

        names = []
        variables = header.split("\nVariables:", 1)
        if len(variables) != 2:
            raise StressError(f"{path} lists no variables")
        for line in variables[1].strip().splitlines():
            parts = line.split()
            if len(parts) < 3:
                raise StressError(f"{path} has a garbled variable line: {line.strip()}")
            names.append((parts[1].lower(), parts[2].lower()))
        if len(names) != count or count < 2:
            raise StressError(f"{path} lists {len(names)} variables, header says {count}")

        # Parse the values as one block of numbers, index first on every point
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                numbers = np.fromstring(body, sep=" ")
            except (ValueError, DeprecationWarning):
                raise StressError(f"{path} holds a value that is not a number")
        if numbers.size != points * (count + 1):
            raise StressError(f"{path} holds {numbers.size} numbers, expected {points * (count + 1)}")
        table = numbers.reshape(points, count + 1)
        if points == 0 or not np.array_equal(table[:, 0], np.arange(points)):
            raise StressError(f"{path} has garbled point indices")
        if not np.all(np.isfinite(table[:, 1:])):
            raise StressError(f"{path} holds a value that is not finite")

        found_plot = True
        times.append(table[:, 1])
        for column, (name, kind) in enumerate(names, start=1):
            if kind != "voltage":
                continue
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            vectors.setdefault(name, []).append(table[:, column])

    if not found_plot:
        raise StressError(f"{path} holds no transient plot")
    time = np.concatenate(times)
    merged = {}
    for name, pieces in vectors.items():
        if len(pieces) != len(times):
            raise StressError(f"{path}: node {name} is missing from some plot")
        merged[name] = np.concatenate(pieces)
    return time, merged


def voltage(vectors, node, length, owner):
    if node in GROUND:
        return np.zeros(length)
    if node not in vectors:
        raise StressError(f"no vector for node {node} of {owner} (save all before the transient)")
    return vectors[node]


def evaluate(cards, time, vectors, dut_only=False):
    npns, moses = find_devices(cards)

    # Leave out the blocks that a testbench hangs on the device under test
    if dut_only:
        npns = [device for device in npns if device.instance.startswith(DUT_PREFIX)]
        moses = [device for device in moses if device.instance.startswith(DUT_PREFIX)]
    if not npns and not moses:
        raise StressError("no npn13G2 and no sg13_lv MOS found in the listing")
    length = len(time)
    results = {}

    # Find the highest Vce of every npn13G2
    if npns:
        worst = None
        for device in npns:
            collector, _, emitter = device.nodes[:3]
            vce = voltage(vectors, collector, length, device.element) - voltage(vectors, emitter, length, device.element)
            index = int(np.argmax(vce))
            if worst is None or vce[index] > worst[0]:
                worst = (float(vce[index]), device, time[index])
        results["vce_max_v"] = worst + (len(npns),)

    # Find the widest spread over the four MOS terminals
    if moses:
        worst = None
        for device in moses:
            stack = np.vstack([voltage(vectors, node, length, device.element) for node in device.nodes[:4]])
            spread = stack.max(axis=0) - stack.min(axis=0)
            index = int(np.argmax(spread))
            if worst is None or spread[index] > worst[0]:
                worst = (float(spread[index]), device, time[index])
        results["mos_max_v"] = worst + (len(moses),)

        # Find the highest drain-source voltage, either sign, since the channel is symmetric
        worst = None
        for device in moses:
            drain, _, source = device.nodes[:3]
            vds = np.abs(voltage(vectors, drain, length, device.element) - voltage(vectors, source, length, device.element))
            index = int(np.argmax(vds))
            if worst is None or vds[index] > worst[0]:
                worst = (float(vds[index]), device, time[index])
        results["vds_max_v"] = worst + (len(moses),)

    # Find the lowest tail node of the device under test
    tails = sorted(set(name for name in vectors if is_tail(name)) | listed_tail_nodes(cards))
    if tails:
        worst = None
        for node in tails:
            trace = voltage(vectors, node, length, "the device under test")
            index = int(np.argmin(trace))
            if worst is None or trace[index] < worst[0]:
                worst = (float(trace[index]), node, time[index])
        results["tail_min_v"] = worst + (len(tails),)
    return results


def run(folder, dut_only=False):
    print(f"stress: reading run.log and stress.raw in {folder}")
    cards = read_listing(os.path.join(folder, "run.log"))
    time, vectors = read_raw(os.path.join(folder, "stress.raw"))
    print(f"stress: {len(cards)} listing cards, {len(vectors)} node vectors, {len(time)} time points")
    if dut_only:
        print(f"stress: devices under {DUT_PREFIX} only")
    results = evaluate(cards, time, vectors, dut_only)

    labels = {
        "vce_max_v": ("npn13G2 devices", "highest Vce"),
        "mos_max_v": ("sg13_lv MOS devices", "widest terminal pair"),
        "vds_max_v": ("sg13_lv MOS devices", "highest drain-source voltage"),
        "tail_min_v": ("tail nodes", "lowest"),
    }
    for figure, (kind, title) in labels.items():
        if figure not in results:
            print(f"stress: no {kind} found, so {figure} is not printed")
            continue
        value, where, at, count = results[figure]
        if isinstance(where, Device):
            where = f"{where.instance} ({where.element})"
        print(f"stress: {count} {kind} checked, {title} at {where}, {at * 1e9:.4f} ns")
        print(f"{figure} = {value:.5f}")
    return results


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    dut_only = "--dut-only" in argv
    if dut_only:
        argv.remove("--dut-only")
    return post.main(lambda folder: run(folder, dut_only), StressError, "stress", argv)


if __name__ == "__main__":
    sys.exit(main())
