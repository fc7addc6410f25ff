# Latch bank layout

import os
import sys

import pya

LIBRARY = "SG13_dev"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
DRAWING = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
           "Metal4": (50, 0), "Metal5": (67, 0)}
WIRE = 0.3
RAIL = 1.0


def fail(message):
    """Stop with a non-zero status, which KLayout's sys.exit would not give."""
    print("latch_bank: " + message, file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)


class Block:
    """One cell under construction, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pcells = {}
        self.pins = {}

    def layer(self, name, purpose=0):
        number = DRAWING[name][0]
        return self.layout.layer(number, purpose)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                fail("no PCell %s in library %s; set KLAYOUT_PATH to the kit's klayout folder" % (name, LIBRARY))
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False, rotate=0):
        trans = pya.DCplxTrans(1.0, rotate, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y, low, high, columns=1, rows=1):
        """Stack of vias from metal low to metal high, with pads on the metals between."""
        stack = self.pcell("via_stack", b_layer=low, t_layer=high, vn_columns=columns, vn_rows=rows)
        self.place(stack, x, y)
        levels = ["GatPoly"] + METALS
        for name in levels[levels.index(low) + 1:levels.index(high)]:
            if name != "GatPoly":
                self.box(name, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def label(self, layer, text, x, y):
        number = DRAWING[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def pin(self, layer, text, x, y, size=0.4):
        self.pins[text] = (x, y)
        number = DRAWING[layer][0]
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.label(layer, text, x, y)

    def instance(self, child, x, y, mirror_x=False, flip_y=False):
        """Place a drawn block, mirrored in x and flipped in y as asked; returns its pin finder."""
        rotate = 180 if mirror_x else 0
        trans = pya.DCplxTrans(1.0, rotate, mirror_x != flip_y, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell.cell_index(), trans))
        return Placed(child, x, y, mirror_x, flip_y)

    def route(self, points, start="Metal3", end="Metal3"):
        """Wire through points: horizontal runs on Metal4, vertical runs on Metal5, with vias at
        each change of layer and down to the start and end layers."""
        layers = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                self.hwire("Metal4", y1, x1, x2)
                layers.append("Metal4")
            else:
                self.vwire("Metal5", x1, y1, y2)
                layers.append("Metal5")
        for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
            if before != after:
                self.via(x, y, "Metal4", "Metal5")
        for (x, y), layer, pin in ((points[0], layers[0], start), (points[-1], layers[-1], end)):
            if layer != pin:
                low, high = sorted((layer, pin), key=METALS.index)
                self.via(x, y, low, high)


class Placed:
    """Pins of a placed block in the parent's um."""

    def __init__(self, block, x, y, mirror_x, flip_y):
        self.block, self.x, self.y = block, x, y
        self.sx = -1 if mirror_x else 1
        self.sy = -1 if flip_y else 1

    def __getitem__(self, name):
        px, py = self.block.pins[name]
        return round(self.x + self.sx * px, 3), round(self.y + self.sy * py, 3)


# Device outlines of the kit's PCells, from their own geometry
NPN_COLLECTOR = 1.13    # Metal1 strip above the emitter
NPN_BASE = -1.14        # Metal1 strip below the emitter
NPN_HALF = 3.35         # pSD extent each side
NPN_TOP = 3.78
NPN_BOTTOM = -3.33


def npn(block, x, y):
    """npn13G2 Nx=1 centred on (x, y): collector strip above, base below, emitter on Metal2."""
    block.place(block.pcell("npn13G2", Nx=1), x, y)


def mos_strips(width, length, fingers):
    """Centres of the source/drain strips and of the gates, from the PCell's left edge."""
    pitch = length + 0.38
    strips = [0.15 + k * pitch for k in range(fingers + 1)]
    gates = [0.34 + length / 2 + k * pitch for k in range(fingers)]
    return strips, gates, width / fingers


def nmos(block, x, y, width, length, fingers, gate_y, even, odd):
    """sg13_lv_nmos with its gates strapped in poly at gate_y; even and odd are (layer, y) for the
    two sets of source/drain strips. A Metal1 set is joined by a bar beyond the device on the side
    away from the gates, a Metal2 set by a bar across the device's middle."""
    block.place(block.pcell("nmos", w="%gu" % width, l="%gu" % length, ng=fingers), x, y)
    strips, gates, finger = mos_strips(width, length, fingers)
    top = y + finger

    # strap the gates in poly and contact the strap
    above = gate_y > top
    poly_edge = top + 0.18 if above else y - 0.18
    block.box("GatPoly", x + gates[0] - length / 2, poly_edge, x + gates[-1] + length / 2,
              gate_y + (0.15 if above else -0.15))
    for gate in gates:
        block.via(x + gate, gate_y, "GatPoly", "Metal1")
    block.hwire("Metal1", gate_y, x + gates[0], x + gates[-1], 0.26)

    # join the strips in two sets
    for first, (layer, bar_y) in ((0, even), (1, odd)):
        chosen = strips[first::2]
        if layer == "Metal1":
            for strip in chosen:
                block.box("Metal1", x + strip - 0.08, y + finger / 2, x + strip + 0.08, bar_y)
        else:
            for strip in chosen:
                block.via(x + strip, bar_y, "Metal1", layer)
        block.hwire(layer, bar_y, x + chosen[0], x + chosen[-1])
    return [x + strip for strip in strips], [x + gate for gate in gates]


def rppd(block, x, y, length, width=1.0):
    """rppd standing upright with its lower contact centred at (x, y); returns the upper contact's y."""
    block.place(block.pcell("rppd", w="%gu" % width, l="%gu" % length), x - width / 2, y + 0.28)
    return y + 0.28 + length + 0.28


def ptap(block, x, y):
    """Substrate tie centred at (x, y), tied to its Metal1 there."""
    block.place(block.pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)


def frame(block, edge, vcc_y, vss_y, tie_xs, pair_x=None):
    """Rails across the block with substrate ties on vss, and an npn13G2 at each of pair_x."""
    for x in pair_x or ():
        npn(block, x, 0.0)
    block.hwire("Metal2", vcc_y, -edge, edge, RAIL)
    block.hwire("Metal2", vss_y, -edge, edge, RAIL)
    for x in tie_xs:
        ptap(block, x, vss_y)
        block.via(x, vss_y, "Metal1", "Metal2", columns=2)


def rail_pins(block, edge, vcc_y, vss_y):
    """Supply pins at the left ends of the rails."""
    block.pin("Metal2", "vcc", -edge + 0.5, vcc_y)
    block.pin("Metal2", "vss", -edge + 0.5, vss_y)


def base_inputs(block, names, inner, pin_x):
    """Inputs on the pair's bases, brought out on Metal3 at +-pin_x."""
    for sign, name in zip((-1, 1), names):
        block.hwire("Metal1", NPN_BASE, sign * inner, sign * pin_x, 0.24)
        block.via(sign * pin_x, NPN_BASE, "Metal1", "Metal3")
        block.pin("Metal3", name, sign * pin_x, NPN_BASE)


def collector_outputs(block, names, inner, load_y, length, width=1.0):
    """Loads above the pair's collectors, outputs on Metal3 just above the npn; returns the loads' upper y."""
    upper = None
    for sign, name in zip((-1, 1), names):
        upper = rppd(block, sign * inner, load_y, length, width)
        block.vwire("Metal1", sign * inner, NPN_COLLECTOR, load_y)
        block.via(sign * inner, 2.9, "Metal1", "Metal3")
        block.pin("Metal3", name, sign * inner, 2.9)
    return upper


def common_mode(block, inner, load_y, upper, length, vcc_y):
    """Common-mode resistor from vcc to the joined tops of the two loads."""
    supply = rppd(block, 0.0, load_y, length)
    block.vwire("Metal1", 0.0, supply, vcc_y)
    block.via(0.0, vcc_y, "Metal1", "Metal2", columns=2)
    for sign in (-1, 1):
        block.via(sign * inner, upper, "Metal1", "Metal2")
    block.hwire("Metal2", upper, -inner, inner)
    block.vwire("Metal2", 0.0, upper, load_y)
    block.via(0.0, load_y, "Metal1", "Metal2")


def join_emitters(block, inner):
    """Emitters of the pair joined on Metal2, taken up to Metal3 at x = 0."""
    block.hwire("Metal2", 0.0, -inner, inner, 0.6)
    block.via(0.0, 0.0, "Metal2", "Metal3")


def degenerated_tail(block, vss_y, length, resistor_width, origin, tail_width, fingers):
    """Series resistor from the joined emitters to a tail whose gate strap lies below it;
    returns the tail's strips and gates."""
    tail_y, bar_y, source_y, nb_y = -6.6, -7.6, -9.5, -11.05
    emitter_y = rppd(block, 0.0, tail_y, length, resistor_width)
    block.vwire("Metal3", 0.0, 0.0, emitter_y)
    block.via(0.0, emitter_y, "Metal1", "Metal3")
    block.vwire("Metal1", 0.0, tail_y, bar_y)
    strips, gates = nmos(block, origin, -10.5, tail_width, 1.0, fingers, nb_y, ("Metal2", source_y), ("Metal1", bar_y))
    for x in (strips[0], strips[-1]):
        block.vwire("Metal2", x, source_y, vss_y)
    return strips, gates


def gate_pin(block, name, x, y, gate_x):
    """A gate strap's Metal1 taken out to a Metal3 pin at x."""
    block.hwire("Metal1", y, x, gate_x, 0.26)
    block.via(x, y, "Metal1", "Metal3")
    block.pin("Metal3", name, x, y)


def latch(layout):
    """CML latch: collector loads on top, the four npn13G2 in one row, clock pair and tail below.
    The row is qt1 qr1 qr2 qt2, so q_n lies left and q_p right, mirrored about x = 0."""
    block = Block(layout, "latch_bank_latch")
    edge = 14.4
    vcc_y, vss_y = 8.2, -12.8

    # place the npn13G2 at a 7.2 um pitch, their pSD 0.5 um apart
    inner, outer, load_x, data_x = 3.6, 10.8, 7.2, 12.9
    frame(block, edge, vcc_y, vss_y, (-12.0, -8.0, 8.0, 12.0), (-outer, -inner, inner, outer))

    # hang the loads from the common-mode resistor
    load_y = 4.6
    upper = rppd(block, -load_x, load_y, 0.9)
    rppd(block, load_x, load_y, 0.9)
    common_mode(block, load_x, load_y, upper, 2.06, vcc_y)

    # join the collectors to their loads: q_n left, q_p right
    for sign in (-1, 1):
        block.hwire("Metal1", NPN_COLLECTOR, sign * inner, sign * outer, 0.24)
        block.vwire("Metal1", sign * load_x, NPN_COLLECTOR, load_y)

    # take the data inputs to the track pair's bases
    for sign, name in ((-1, "d_p"), (1, "d_n")):
        block.hwire("Metal1", NPN_BASE, sign * outer, sign * data_x, 0.24)
        block.via(sign * data_x, NPN_BASE, "Metal1", "Metal3")
        block.pin("Metal3", name, sign * data_x, NPN_BASE)

    # cross-couple; q_n's path is 1.2 um longer than q_p's, about 0.1 fF
    for sign, name, cross_y in ((1, "q_p", -2.2), (-1, "q_n", -2.8)):
        base_x, riser_x = -sign * inner, sign * 5.4
        block.vwire("Metal1", base_x, NPN_BASE, cross_y)
        block.via(base_x, cross_y, "Metal1", "Metal2")
        block.hwire("Metal2", cross_y, base_x, riser_x)
        block.via(riser_x, cross_y, "Metal2", "Metal3")
        block.vwire("Metal3", riser_x, cross_y, NPN_COLLECTOR)
        block.via(riser_x, NPN_COLLECTOR, "Metal1", "Metal3")
        block.pin("Metal3", name, riser_x, 0.0)

    # join the emitters: hold the inner pair on Metal2, track the outer pair through a bus below
    track_y, drain_y = -4.0, -6.55
    join_emitters(block, inner)
    for x in (-outer, outer):
        block.via(x, 0.0, "Metal2", "Metal3")
        block.vwire("Metal3", x, 0.0, track_y)
        block.via(x, track_y, "Metal2", "Metal3")
    block.hwire("Metal2", track_y, -outer, outer)

    # place the clock pair: gates above, drains across on Metal2, sources joined below
    gate_y, tail_y = -4.75, -8.2
    _, gates_t = nmos(block, -4.2, -7.8, 10, 0.13, 4, gate_y, ("Metal1", tail_y), ("Metal2", drain_y))
    _, gates_h = nmos(block, 1.86, -7.8, 10, 0.13, 4, gate_y, ("Metal1", tail_y), ("Metal2", drain_y))
    block.hwire("Metal1", tail_y, -4.05, 4.05)
    block.via(-3.03, track_y, "Metal2", "Metal3")
    block.vwire("Metal3", -3.03, track_y, drain_y)
    block.via(-3.03, drain_y, "Metal2", "Metal3")
    block.vwire("Metal3", 0.0, 0.0, drain_y)
    block.via(0.0, drain_y, "Metal2", "Metal3")
    block.hwire("Metal2", drain_y, 0.0, 3.03)
    gate_pin(block, "ck_p", -6.0, gate_y, gates_t[0])
    gate_pin(block, "ck_n", 6.0, gate_y, gates_h[-1])

    # place the tail: drains up into the clock pair's sources, sources to vss, gate below
    nb_y, source_y = -11.55, -10.0
    strips, gates = nmos(block, -4.29, -11.0, 12, 1.0, 6, nb_y, ("Metal2", source_y), ("Metal1", tail_y))
    for x in (strips[0], strips[-1]):
        block.vwire("Metal2", x, source_y, vss_y)
    gate_pin(block, "nb", -6.0, nb_y, gates[0])
    rail_pins(block, edge, vcc_y, vss_y)
    return block


def dummy_pair(layout):
    """Dummy clock pair: the latch's clock pair with drains and sources on a Metal1 bar to the
    vss rail below, gates strapped and taken to Metal3 pins as in the latch."""
    block = Block(layout, "latch_bank_dummy")
    edge, bar_y, gate_y = 6.4, 1.4, 4.85

    # draw the rail with a substrate tie at each end
    block.hwire("Metal2", 0.0, -edge, edge, RAIL)
    for x in (-5.4, 5.4):
        ptap(block, x, 0.0)
        block.via(x, 0.0, "Metal1", "Metal2", columns=2)

    # place the pair as in the latch, every strip down to one bar
    _, gates_t = nmos(block, -4.2, 1.8, 10, 0.13, 4, gate_y, ("Metal1", bar_y), ("Metal1", bar_y))
    _, gates_h = nmos(block, 1.86, 1.8, 10, 0.13, 4, gate_y, ("Metal1", bar_y), ("Metal1", bar_y))
    block.hwire("Metal1", bar_y, -4.05, 4.05)
    block.vwire("Metal1", 0.0, 0.0, bar_y)
    block.via(0.0, 0.0, "Metal1", "Metal2")
    gate_pin(block, "g_p", -6.0, gate_y, gates_t[0])
    gate_pin(block, "g_n", 6.0, gate_y, gates_h[-1])
    block.pin("Metal2", "vss", -edge + 0.5, 0.0)
    return block


def clock_amp(layout):
    """Clock amplifier: loads above the pair, series resistor and tail below."""
    block = Block(layout, "latch_bank_ckamp")
    edge, inner = 7.4, 3.6
    vcc_y, vss_y = 8.4, -12.4
    frame(block, edge, vcc_y, vss_y, (-6.0, 6.0), (-inner, inner))

    # hang the loads straight from vcc
    load_y = 4.6
    top = collector_outputs(block, ("out_n", "out_p"), inner, load_y, 1.48)
    for sign in (-1, 1):
        block.vwire("Metal1", sign * inner, top, vcc_y)
        block.via(sign * inner, vcc_y, "Metal1", "Metal2", columns=2)
    base_inputs(block, ("in_p", "in_n"), inner, 5.9)

    # degenerate the tail
    join_emitters(block, inner)
    _, gates = degenerated_tail(block, vss_y, 0.7, 1.0, -5.67, 16, 8)
    gate_pin(block, "nb", -6.6, -11.05, gates[0])
    rail_pins(block, edge, vcc_y, vss_y)
    return block


def level_shift(layout):
    """Follower level shifter: followers on top, the two resistor strings, then the two sinks."""
    block = Block(layout, "latch_bank_shift")
    edge, inner = 9.4, 3.6
    vcc_y, vss_y = 5.0, -13.5
    frame(block, edge, vcc_y, vss_y, (-8.0, -4.0, 4.0, 8.0), (-inner, inner))
    base_inputs(block, ("in_p", "in_n"), inner, 6.2)

    sink_y, nb_y = -8.9, -12.05
    strings = []
    for sign, side in ((-1, "p"), (1, "n")):
        x = sign * inner

        # tie the follower's collector to vcc and take its emitter down to its string
        block.vwire("Metal1", x, NPN_COLLECTOR, vcc_y)
        block.via(x, vcc_y, "Metal1", "Metal2", columns=2)
        block.via(x, 0.0, "Metal2", "Metal3")

        # stack the 0.7 um shift resistor to the gate node on the 0.8 um resistor to the sink
        gate_y = -6.0
        follower_y = rppd(block, x, gate_y, 0.7)
        block.vwire("Metal3", x, 0.0, follower_y)
        block.via(x, follower_y, "Metal1", "Metal3")
        drain_y = -8.36
        rppd(block, x, drain_y, 0.8)
        block.vwire("Metal1", x, gate_y, -7.0)
        block.via(x, -6.5, "Metal1", "Metal3")
        block.pin("Metal3", "g_" + side, x, -6.5)
        block.vwire("Metal1", x, drain_y, sink_y)

        # place the sink; its sources reach vss from the outer strip only, clear of the nb via
        origin = -9.0 if sign < 0 else 0.42
        strips, gates = nmos(block, origin, -11.5, 12, 1.0, 6, nb_y, ("Metal2", -10.5), ("Metal1", sink_y))
        block.vwire("Metal2", strips[0] if sign < 0 else strips[-1], -10.5, vss_y)
        strings.append(gates)

    block.hwire("Metal1", nb_y, strings[0][0], strings[1][-1], 0.26)
    block.via(0.0, nb_y, "Metal1", "Metal3")
    block.pin("Metal3", "nb", 0.0, nb_y)
    rail_pins(block, edge, vcc_y, vss_y)
    return block


def output_buffer(layout):
    """Output buffer: common-mode resistor and loads above, pair, tail below with its gate on top."""
    block = Block(layout, "latch_bank_outbuf")
    edge, inner = 7.4, 3.6
    vcc_y, vss_y = 9.3, -9.0
    frame(block, edge, vcc_y, vss_y, (-6.0, 6.0), (-inner, inner))

    load_y = 4.6
    upper = collector_outputs(block, ("out_n", "out_p"), inner, load_y, 1.37)
    common_mode(block, inner, load_y, upper, 0.77, vcc_y)
    base_inputs(block, ("in_p", "in_n"), inner, 5.9)

    # place the tail under the emitters, its gate above and its sources below to vss
    drain_y, gate_y, source_y = -6.0, -4.1, -7.9
    join_emitters(block, inner)
    block.vwire("Metal3", 0.0, 0.0, drain_y)
    block.via(0.0, drain_y, "Metal2", "Metal3")
    strips, gates = nmos(block, -2.22, -7.5, 9, 1.0, 3, gate_y, ("Metal1", source_y), ("Metal2", drain_y))
    block.vwire("Metal1", strips[0], source_y, vss_y)
    block.via(strips[0], vss_y, "Metal1", "Metal2")
    gate_pin(block, "nb", -4.8, gate_y, gates[0])
    rail_pins(block, edge, vcc_y, vss_y)
    return block


def data_buffer(layout):
    """Data buffer and bias reference: loads under their common-mode resistor above the pair,
    series resistor and tail below, the reference diode left of the tail."""
    block = Block(layout, "latch_bank_databuf")
    edge, inner = 11.6, 3.6
    vcc_y, vss_y = 9.0, -12.4
    frame(block, edge, vcc_y, vss_y, (-6.0, 6.0, 10.4), (-inner, inner))

    # draw the loads 2 um wide under the common-mode resistor
    load_y = 4.6
    upper = collector_outputs(block, ("sampler_n", "sampler_p"), inner, load_y, 1.03, 2.0)
    common_mode(block, inner, load_y, upper, 0.7, vcc_y)
    base_inputs(block, ("d_p", "d_n"), inner, 5.9)

    # degenerate the tail through a 2 um wide resistor
    join_emitters(block, inner)
    _, gates = degenerated_tail(block, vss_y, 0.95, 2.0, -8.43, 24, 12)

    # strap the reference diode's drain to its gate and take its source down to vss
    nb_y = -11.05
    ref_strips, ref_gates = nmos(block, -11.1, -10.5, 1, 1.0, 1, nb_y, ("Metal2", -10.0), ("Metal1", nb_y))
    block.vwire("Metal2", ref_strips[0], -10.0, vss_y)
    block.hwire("Metal1", nb_y, ref_gates[0], gates[0], 0.26)
    block.via(ref_strips[1], -8.8, "Metal1", "Metal3")
    block.vwire("Metal1", ref_strips[1], -10.0, -8.8)
    block.pin("Metal3", "ibias", ref_strips[1], -8.8)
    rail_pins(block, edge, vcc_y, vss_y)
    return block


def clock_tap(block, latch_cell, pin, track_y):
    """Tap a latch's clock pin from a Metal4 track: Metal5 up 1.2 um beside the latch's centre on
    the pin's side, Metal4 out to the pin; returns the tap's x."""
    x, y = latch_cell[pin]
    tap_x = latch_cell.x + (1.2 if x > latch_cell.x else -1.2)
    block.route([(tap_x, track_y), (tap_x, y), (x, y)], start="Metal4")
    return tap_x


def latch_bank(layout):
    """The bank, mirror-symmetric about x = 0: data samplers left, edge samplers right.
    Rows from the top: E0 retimers and two output buffers, the phase-0 samplers, the clock
    buffers with the data buffer between them, the phase-1 samplers flipped in y, then the
    D1 and E1 retimers with the other two output buffers. The dummy clock pairs sit right of
    the rows."""
    block = Block(layout, "latch_bank")
    latch_cell, clock_cell = latch(layout), clock_amp(layout)
    shift_cell, buffer_cell, data_cell = level_shift(layout), output_buffer(layout), data_buffer(layout)

    # place the rows
    row, outer_row, edge = 25.5, 49.0, 85.5
    inner, outer = 15.5, 46.5
    d0s = block.instance(latch_cell, -outer, row, mirror_x=True)
    d0m = block.instance(latch_cell, -inner, row)
    e0m = block.instance(latch_cell, inner, row, mirror_x=True)
    e0s = block.instance(latch_cell, outer, row)
    d1s = block.instance(latch_cell, -outer, -row, mirror_x=True, flip_y=True)
    d1m = block.instance(latch_cell, -inner, -row, flip_y=True)
    e1m = block.instance(latch_cell, inner, -row, mirror_x=True, flip_y=True)
    e1s = block.instance(latch_cell, outer, -row, flip_y=True)
    ob0 = block.instance(buffer_cell, -outer, 45.2)
    ob1 = block.instance(buffer_cell, -inner, 45.2)
    e0r2 = block.instance(latch_cell, inner, outer_row, mirror_x=True)
    e0r1 = block.instance(latch_cell, outer, outer_row)
    d1r = block.instance(latch_cell, -outer, -outer_row, mirror_x=True, flip_y=True)
    ob2 = block.instance(buffer_cell, -inner, -45.2, flip_y=True)
    ob3 = block.instance(buffer_cell, inner, -45.2, flip_y=True)
    e1r = block.instance(latch_cell, outer, -outer_row, flip_y=True)

    # place the dummy clock pairs right of every row, their rails on the rows' vss rails
    dummy_cell = dummy_pair(layout)
    dummies = [block.instance(dummy_cell, 72.0, rail_y, mirror_x=True, flip_y=rail_y < 0)
               for rail_y in (36.2, 12.7, -12.7, -36.2)]

    # place the clock buffers and the data buffer, their vss rails in line at y = -10.4
    shdb = block.instance(shift_cell, -71.0, 3.1)
    ckdamp = block.instance(clock_cell, -51.0, 2.0)
    shda = block.instance(shift_cell, -31.0, 3.1)
    databuf = block.instance(data_cell, 0.0, 2.0)
    shea = block.instance(shift_cell, 31.0, 3.1, mirror_x=True)
    ckeamp = block.instance(clock_cell, 51.0, 2.0, mirror_x=True)
    sheb = block.instance(shift_cell, 71.0, 3.1, mirror_x=True)

    # join the rails: Metal2 rows, Metal3 straps at both ends
    vcc_rails = [57.2, 33.7, 11.0, -33.7, -57.2]
    vss_rails = [36.2, 12.7, -10.4, -12.7, -36.2]
    for y in vcc_rails + vss_rails:
        block.hwire("Metal2", y, -edge, edge, RAIL)
    for buffer, sign in ((ob0, 1), (ob1, 1), (ob2, -1), (ob3, -1)):
        x, y = buffer["vcc"]
        block.box("Metal2", buffer.x - 7.9, y, buffer.x + 7.9, sign * 57.2)
    for shifter in (shdb, shda, shea, sheb):
        block.box("Metal2", shifter.x - 9.9, shifter["vcc"][1], shifter.x + 9.9, 11.0)
    for amplifier in (ckdamp, ckeamp):
        block.box("Metal2", amplifier.x - 7.9, amplifier["vcc"][1], amplifier.x + 7.9, 11.0)
    for sign in (-1, 1):
        vcc_x, vss_x = sign * (edge - 2.5), sign * (edge - 1.0)
        block.vwire("Metal3", vcc_x, -57.2, 57.2, RAIL)
        block.vwire("Metal3", vss_x, -36.2, 36.2, RAIL)
        for y in vcc_rails:
            block.via(vcc_x, y, "Metal2", "Metal3", columns=2)
        for y in vss_rails:
            block.via(vss_x, y, "Metal2", "Metal3", columns=2)
    block.pin("Metal3", "vcc", -(edge - 2.5), 0.0)
    block.pin("Metal3", "vss", -(edge - 1.0), 0.0)

    # run the data buffer's outputs to the four masters along equal paths: Metal4 across the
    # channel, Metal5 up and down beside each master's centre, Metal4 taps to its inputs.
    # The p and n wires of every pair run 3 to 4 um apart, because at the 0.5 um gap first drawn
    # their coupling was two thirds of each net's capacitance and slowed the clocks at ss_hot.
    split, data_y = 2.0, 1.5
    block.route([databuf["sampler_p"], (3.6, data_y)], end="Metal4")
    block.route([databuf["sampler_n"], (-3.6, -data_y)], end="Metal4")
    block.hwire("Metal4", data_y, -inner - split, inner + split)
    block.hwire("Metal4", -data_y, -inner + split, inner - split)
    block.label("Metal4", "sampler_p", 0.0, data_y)
    block.label("Metal4", "sampler_n", 0.0, -data_y)
    for master in (d0m, e0m, d1m, e1m):
        sign = 1 if master.x > 0 else -1
        for pin, start_y, trunk_x in (("d_p", data_y, master.x + sign * split),
                                      ("d_n", -data_y, master.x - sign * split)):
            x, y = master[pin]
            block.route([(trunk_x, start_y), (trunk_x, y), (x, y)], start="Metal4")

    # run each sampler clock as an H: Metal5 up and down from the shifter to a Metal4 track pair
    # under each row, Metal5 up at 1.2 um either side of each latch's centre, Metal4 to its pins
    for shifter, (first, second, third, fourth) in ((shda, (d0s, d0m, d1s, d1m)), (shea, (e0s, e0m, e1s, e1m))):
        sign = 1 if shifter.x > 0 else -1
        trunk = {"g_p": shifter.x + sign * split, "g_n": shifter.x - sign * split}
        track = {"g_p": 18.5, "g_n": 16.5}
        for pin in ("g_p", "g_n"):
            x, y = shifter[pin]
            block.route([(x, y), (x, 0.0), (trunk[pin], 0.0)], end="Metal5")
            block.vwire("Metal5", trunk[pin], -track[pin], track[pin])
        net = {}
        for latch_pair, clock_p, rows in (((first, second), ("g_p", "g_n"), 1), ((third, fourth), ("g_n", "g_p"), -1)):
            slave, master = latch_pair
            # the slave takes ck_p from g_p on phase 0, the master the opposite; phase 1 swaps both
            net[slave] = {"ck_p": clock_p[0], "ck_n": clock_p[1]}
            net[master] = {"ck_p": clock_p[1], "ck_n": clock_p[0]}
            for pin in ("g_p", "g_n"):
                taps = []
                for sampler in latch_pair:
                    for ck in ("ck_p", "ck_n"):
                        if net[sampler][ck] == pin:
                            taps.append(clock_tap(block, sampler, ck, rows * track[pin]))
                block.hwire("Metal4", rows * track[pin], min(taps + [trunk[pin]]), max(taps + [trunk[pin]]))
                block.via(trunk[pin], rows * track[pin], "Metal4", "Metal5")

    # feed each clock amplifier's outputs to its two shifters on a Metal4 pair above them
    for amplifier, near, far, sign in ((ckdamp, shda, shdb, -1), (ckeamp, shea, sheb, 1)):
        for out, pin, track_y in (("out_p", "in_p", 7.6), ("out_n", "in_n", 6.0)):
            ends = [amplifier[out], near[pin], far[pin]]
            for x, y in ends:
                block.route([(x, y), (x, track_y)], end="Metal4")
            xs = [x for x, _ in ends]
            block.hwire("Metal4", track_y, min(xs), max(xs))

    # run the retiming clock from the second CKD shifter to the four retimers
    rt = {"g_p": 42.6, "g_n": 39.3}
    retimers = [(e0r1, 1, {"ck_p": "g_n", "ck_n": "g_p"}), (e0r2, 1, {"ck_p": "g_p", "ck_n": "g_n"}),
                (d1r, -1, {"ck_p": "g_p", "ck_n": "g_n"}), (e1r, -1, {"ck_p": "g_p", "ck_n": "g_n"})]
    for pin in ("g_p", "g_n"):
        x, y = shdb[pin]
        block.vwire("Metal5", x, -rt[pin], rt[pin])
        block.via(x, y, "Metal3", "Metal5")
        for rows in (1, -1):
            taps = [x]
            for retimer, side, net in retimers:
                if side != rows:
                    continue
                for ck, source in net.items():
                    if source == pin:
                        taps.append(clock_tap(block, retimer, ck, rows * rt[pin]))
            block.hwire("Metal4", rows * rt[pin], min(taps), max(taps))
            block.via(x, rows * rt[pin], "Metal4", "Metal5")

    # run the dummy shifter's outputs as rt runs, mirrored, on the free tracks outside the links
    # Each track ends at the mirror image of rt's farthest tap, so it is as long as rt's. The
    # dummy pairs have no room there and sit right of the rows, on stubs from the trunks.
    sx = {"g_p": 57.8, "g_n": 54.5}
    reach = max(retimer.x for retimer, _, _ in retimers) + 1.2
    for pin in ("g_p", "g_n"):
        x, y = sheb[pin]
        block.vwire("Metal5", x, -sx[pin], sx[pin])
        block.via(x, y, "Metal3", "Metal5")
        for rows in (1, -1):
            block.hwire("Metal4", rows * sx[pin], -reach, x)
            block.via(x, rows * sx[pin], "Metal4", "Metal5")
        for dummy in dummies:
            block.route([(x, dummy[pin][1]), dummy[pin]], start="Metal5")

    # chain the latches: masters to slaves within a row, slaves on to retimers and buffers
    links = [(d0m, d0s, 27.5, 28.3), (e0m, e0s, 27.5, 28.3), (d1m, d1s, -27.5, -28.3), (e1m, e1s, -27.5, -28.3),
             (e0s, e0r1, 35.0, 35.8), (e1s, e1r, -35.0, -35.8), (d1s, d1r, -35.0, -35.8),
             (e0r1, e0r2, 51.0, 51.8), (e0r2, ob1, 52.6, 53.4), (d1r, ob2, -51.0, -51.8), (e1r, ob3, -51.0, -51.8)]
    for source, sink, track_p, track_n in links:
        inputs = ("in_p", "in_n") if sink.block is buffer_cell else ("d_p", "d_n")
        for out, pin, track_y in (("q_p", inputs[0], track_p), ("q_n", inputs[1], track_n)):
            (x1, y1), (x2, y2) = source[out], sink[pin]
            block.route([(x1, y1), (x1, track_y), (x2, track_y), (x2, y2)])

    # take D0 straight up into its buffer, with a short Metal4 step onto the buffer's inputs
    for out, pin in (("q_p", "in_p"), ("q_n", "in_n")):
        (x1, y1), (x2, y2) = d0s[out], ob0[pin]
        block.route([(x1, y1), (x2, y1), (x2, y2)])

    # tie every bias pin to one Metal5 spine at the left through a Metal4 line per row
    spine_x = -63.5
    rows = [(37.45, [e0r2, e0r1], [ob0, ob1]), (13.95, [d0s, d0m, e0m, e0s], []),
            (-13.95, [d1s, d1m, e1m, e1s], []), (-37.45, [d1r, e1r], [ob2, ob3])]
    for track_y, latches, buffers in rows:
        xs = [spine_x]
        for cell in latches:
            x, y = cell["nb"]
            block.via(x, y, "Metal3", "Metal4")
            xs.append(x)
        for cell in buffers:
            x, y = cell["nb"]
            block.route([(x, y), (x, track_y)], end="Metal4")
            xs.append(x)
        block.hwire("Metal4", track_y, min(xs), max(xs))
        block.via(spine_x, track_y, "Metal4", "Metal5")
    block.vwire("Metal5", spine_x, -37.45, 37.45)
    channel_y = -9.0
    xs = [-edge, spine_x]
    for cell in (shdb, ckdamp, shda, shea, ckeamp, sheb):
        x, y = cell["nb"]
        block.via(x, y, "Metal3", "Metal4")
        block.vwire("Metal4", x, y, channel_y)
        xs.append(x)
    x, y = databuf["ibias"]
    block.route([(x, y), (x, channel_y)], end="Metal4")
    block.hwire("Metal4", channel_y, min(xs), max(xs))
    block.via(spine_x, channel_y, "Metal4", "Metal5")
    block.pin("Metal4", "ibias", -edge + 0.2, channel_y)

    # bring the clock inputs in from the sides on Metal4
    for amplifier, sign, names in ((ckdamp, -1, ("ckd_p", "ckd_n")), (ckeamp, 1, ("cke_p", "cke_n"))):
        x, y = amplifier["in_p"]
        block.route([(sign * edge, y), (x, y)], start="Metal4")
        block.pin("Metal4", names[0], sign * (edge - 0.2), y)
        x, y = amplifier["in_n"]
        block.route([(sign * edge, -1.0), (x, -1.0), (x, y)], start="Metal4")
        block.pin("Metal4", names[1], sign * (edge - 0.2), -1.0)

    # bring the data inputs down on Metal3 out of the buffer, then on Metal5 to the bottom edge
    bottom, top = -58.5, 58.5
    for pin in ("d_p", "d_n"):
        x, y = databuf[pin]
        block.vwire("Metal3", x, y, -11.5)
        block.route([(x, -11.5), (x, bottom)], end="Metal5")
        block.pin("Metal5", pin, x, bottom + 0.2)

    # take the four outputs to the top and bottom edges on Metal5
    for buffer, index, end_y in ((ob0, 0, top), (ob1, 1, top), (ob2, 2, bottom), (ob3, 3, bottom)):
        for side in ("p", "n"):
            x, y = buffer["out_" + side]
            block.route([(x, y), (x, end_y)], end="Metal5")
            block.pin("Metal5", "q%d_%s" % (index, side), x, end_y - 0.2 if end_y > 0 else end_y + 0.2)
    return block


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = os.environ.get("LAYOUT_CELL", "latch_bank")
    out = os.environ.get("LAYOUT_OUT", "build/layout/%s.gds" % cell)
    builders = {"latch_bank_latch": latch, "latch_bank_ckamp": clock_amp,
                "latch_bank_shift": level_shift, "latch_bank_outbuf": output_buffer,
                "latch_bank_databuf": data_buffer, "latch_bank_dummy": dummy_pair,
                "latch_bank": latch_bank}
    top = builders[cell](layout)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print("wrote %s (%s)" % (out, top.cell.dbbox()))


try:
    main()
except Exception as error:
    fail("%s: %s" % (type(error).__name__, error))
