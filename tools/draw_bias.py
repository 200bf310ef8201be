#!/usr/bin/env python3
"""Draw the beta-multiplier bias as GDS from its netlist."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# Dimensions in nm, on the 5 nm grid
GRID = 5
CUT = 170
CUT_PITCH = 360
VIA = 150
PAD = 170            # half the height of a via or gate landing, 0.26 um wide
WIRE = 130           # half the width of a met1 wire
CONTACT = 500        # source and drain strips
GATE_ROW = 400       # gate contacts, from the diff edge
IMPLANT = 220
LVTN = 180
WELL = 500
MIRROR_FINGERS = 4   # per pmos mirror device, so that the three can share one centre
ISLAND_GAP = 600

# Rows, from the vss rail up
RAIL = 1000
TAP_LOW = 200
LEFT = 1500
SOURCE_TRACK = 1700
NMOS_TOP = 6800
CHANNEL = {"pda": 8000, "kick": 8500, "ngate": 9000, "pgate": 9500, "vss": 10000, "pdab": 10500,
           "ibias": 11000}
LINE_BOTTOM = 11900
MIRROR_BOTTOM = 13400
TOP_RAIL = 15900

# Resistor heads, as the kit's res_high_po cells draw them
HEAD = 2080
SLOT = 190
SLOT_LENGTH = 2000
RESISTOR_GAP = 600   # poly spacing 0.21 um, with room for the heads' met1
RESISTOR_BOTTOM = 1500


def nm(microns):
    return int(round(float(microns) * 1000 / GRID)) * GRID


# Netlist

def devices(path, name):
    """{instance: (nets, model, parameters)} of one subcircuit, comments and continuations taken out."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, inside = {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = {key.lower(): value for key, value in
                          (word.split("=", 1) for word in words[1:] if "=" in word)}
            for key in ("m", "mult", "nf"):
                if float(parameters.get(key, 1)) != 1:
                    sys.exit(f"{words[0]}: {key} = {parameters[key]} is not drawn")
            found[words[0].lower()] = (nets[:-1], nets[-1].split("__")[-1], parameters)
    return found


class Fet:
    def __init__(self, name, entry):
        nets, model, parameters = entry
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.width = nm(parameters["w"])
        self.length = nm(parameters["l"])
        self.pmos = model.startswith("pfet")
        self.lvt = model.endswith("_lvt")
        if self.bulk != ("avdd" if self.pmos else "vss"):
            sys.exit(f"{name}: bulk on {self.bulk}; the n-well is on avdd and the substrate on vss")


# Drawing

class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size=CUT, pitch=CUT_PITCH):
        """A centred array of square cuts inside the box."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        left = x1 + (x2 - x1 - (columns - 1) * pitch - size) // 2 // GRID * GRID
        bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) // 2 // GRID * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def contact_strip(self, x, y1, y2):
        """Licon, li, mcon and met1 up a diff strip centred on x; returns the met1's ends."""
        count = max(1, (y2 - y1 - 200 - CUT) // CUT_PITCH + 1)
        bottom = y1 + (y2 - y1 - (count - 1) * CUT_PITCH - CUT) // 2 // GRID * GRID
        top = bottom + (count - 1) * CUT_PITCH + CUT
        for index in range(count):
            y = bottom + index * CUT_PITCH
            self.box("licon", x - CUT // 2, y, x + CUT // 2, y + CUT)
            self.box("mcon", x - CUT // 2, y, x + CUT // 2, y + CUT)
        self.box("li", x - 85, bottom - 80, x + 85, top + 80)
        self.box("met1", x - WIRE, bottom - 60, x + WIRE, top + 60)
        return bottom - 60, top + 60

    def gate_pad(self, x, y):
        """Poly contact, li, mcon and a met1 pad."""
        self.box("licon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.box("npc", x - 185, y - 185, x + 185, y + 185)
        self.box("poly", x - 135, y - 165, x + 135, y + 165)
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.box("mcon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.box("met1", x - WIRE, y - PAD, x + WIRE, y + PAD)

    def via(self, x, y):
        self.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.box("met1", x - WIRE, y - PAD, x + WIRE, y + PAD)
        self.box("met2", x - WIRE, y - PAD, x + WIRE, y + PAD)

    def wire(self, x, y1, y2, layer="met1", half=WIRE):
        self.box(layer, x - half, y1, x + half, y2)


class Block:
    """The drawing and its met2 tracks, each gathered as the wires land on it."""

    def __init__(self, pen):
        self.pen = pen
        self.landings = {}

    def land(self, net, x, y_from):
        """A met1 wire from y_from to the net's track, and a via onto it."""
        y = SOURCE_TRACK if net == "source" else CHANNEL[net]
        self.pen.wire(x, min(y_from, y - PAD), max(y_from, y + PAD))
        self.pen.via(x, y)
        self.landings.setdefault(net, []).append(x)

    def to_rail(self, x, y_from, net):
        if net == "vss":
            self.pen.wire(x, RAIL - 200, y_from)
        elif net == "avdd":
            self.pen.wire(x, y_from, TOP_RAIL + 200)
        else:
            sys.exit(f"{net} is no rail")

    def connect(self, net, x, y_from, upward):
        """Rails straight, every other net by its track."""
        if net in ("vss", "avdd") and not (net == "vss" and upward):
            self.to_rail(x, y_from, net)
        else:
            self.land(net, x, y_from)

    def tracks(self):
        for net, xs in self.landings.items():
            y = SOURCE_TRACK if net == "source" else CHANNEL[net]
            self.pen.box("met2", min(xs) - WIRE, y - WIRE, max(xs) + WIRE, y + WIRE)


def island(pen, x0, y1, width, lengths, pmos, lvt=False):
    """A diff strip with gates of the given lengths, CONTACT between and at both ends.
    Returns the contact strips' centres and the gates' (left, right)."""
    contacts, gates, x = [x0 + CONTACT // 2], [], x0 + CONTACT
    for length in lengths:
        gates.append((x, x + length))
        x += length + CONTACT
        contacts.append(x - CONTACT // 2)
    pen.box("diff", x0, y1, x, y1 + width)
    # implants run 0.1 um further along the row, so that islands 0.6 um apart share one
    pen.box("psdm" if pmos else "nsdm", x0 - IMPLANT - 100, y1 - IMPLANT, x + IMPLANT + 100, y1 + width + IMPLANT)
    if lvt:
        pen.box("lvtn", x0 - LVTN, y1 - LVTN, x + LVTN, y1 + width + LVTN)
    return contacts, gates


def gate_poly(pen, left, right, y1, y2, pad_below):
    """A gate across the diff from y1 to y2, run out to the pad row on one side."""
    if pad_below:
        pen.box("poly", left, y1 - GATE_ROW - 165, right, y2 + 130)
    else:
        pen.box("poly", left, y1 - 130, right, y2 + GATE_ROW + 165)


# Pmos mirror, common centroid
def draw_mirror(block, fets):
    pen = block.pen
    mirror = [fets[name] for name in ("xp1", "xp2", "xp3")]
    if len({(fet.width, fet.length, fet.gate, fet.source) for fet in mirror}) != 1:
        sys.exit("xp1 to xp3 must be equal units with one gate and one source")
    width = mirror[0].width // MIRROR_FINGERS // GRID * GRID
    length = mirror[0].length
    if width * MIRROR_FINGERS != mirror[0].width or MIRROR_FINGERS % 4:
        sys.exit(f"xp1: {mirror[0].width} nm does not split into {MIRROR_FINGERS} fingers")

    # pairs of fingers share a drain: xp1 xp2 xp3 ... xp3 xp2 xp1, a dummy at each end
    half = [fet for fet in mirror for _ in range(MIRROR_FINGERS // 4)]
    pairs = half + half[::-1]
    y1, y2 = MIRROR_BOTTOM, MIRROR_BOTTOM + width
    contacts, gates = island(pen, LEFT, y1, width, [length] * (2 * len(pairs) + 2), True, mirror[0].lvt)
    for left, right in gates:
        gate_poly(pen, left, right, y1, y2, True)
    pad_y = y1 - GATE_ROW
    for index, x in enumerate(contacts):
        low, high = pen.contact_strip(x, y1, y2)
        if index % 2 == 0 and 2 <= index <= len(contacts) - 3:
            fet = pairs[(index - 2) // 2]
            block.connect(fet.drain, x, low, False)
        else:
            block.to_rail(x, high, "avdd")

    # dummies: gate to the outer source strip
    for gate, strip in ((gates[0], contacts[0]), (gates[-1], contacts[-1])):
        middle = (gate[0] + gate[1]) // 2
        pen.gate_pad(middle, pad_y)
        pen.box("met1", min(middle, strip) - WIRE, pad_y - PAD, max(middle, strip) + WIRE, pad_y + PAD)
        pen.wire(strip, pad_y - PAD, y1 + 200)

    # one poly strap and one contact for each pair of fingers
    for pair, fet in enumerate(pairs):
        left, right = gates[1 + 2 * pair][0], gates[2 + 2 * pair][1]
        pen.box("poly", left, pad_y - 165, right, pad_y + 165)
        pad_x = (left + gates[1 + 2 * pair][1]) // 2
        pen.gate_pad(pad_x, pad_y)
        block.land(fet.gate, pad_x, pad_y)
    return contacts[-1] + CONTACT // 2


# Start-up pull-up, one line of pmos under the mirror: xs0, then xs1 and xs2
def draw_pullup(block, fets):
    pen = block.pen
    chain = [fets[name] for name in ("xs0", "xs1", "xs2")]
    if chain[0].drain != chain[1].source or chain[1].drain != chain[2].source \
            or len({fet.width for fet in chain}) != 1 or chain[1].gate != chain[2].gate:
        sys.exit("xs0 to xs2 must be one series chain of one width, xs1 and xs2 on one gate")
    width = chain[0].width
    y1, y2 = LINE_BOTTOM, LINE_BOTTOM + width
    contacts, gates = island(pen, LEFT, y1, width, [fet.length for fet in chain], True)
    pad_y = y1 - GATE_ROW
    for left, right in gates:
        gate_poly(pen, left, right, y1, y2, True)

    # only the ends are contacted; the inner nodes stay in the diff
    low, high = pen.contact_strip(contacts[0], y1, y2)
    block.connect(chain[0].source, contacts[0], high, True)
    low, high = pen.contact_strip(contacts[-1], y1, y2)
    block.connect(chain[2].drain, contacts[-1], low, False)

    x = (gates[0][0] + gates[0][1]) // 2
    pen.gate_pad(x, pad_y)
    block.land(chain[0].gate, x, pad_y)
    x = contacts[2]
    pen.box("poly", gates[1][1] - 400, pad_y - 165, gates[2][0] + 400, pad_y + 165)
    pen.gate_pad(x, pad_y)
    block.land(chain[1].gate, x, pad_y)
    return contacts[-1] + CONTACT // 2


# Power-down pull-up on pgate, beside the mirror
def draw_pgate_switch(block, fets, x0):
    pen = block.pen
    fet = fets["xoffp"]
    y1, y2 = MIRROR_BOTTOM, MIRROR_BOTTOM + fet.width
    contacts, gates = island(pen, x0, y1, fet.width, [fet.length], True, fet.lvt)
    gate_poly(pen, *gates[0], y1, y2, True)
    low, high = pen.contact_strip(contacts[0], y1, y2)
    block.connect(fet.source, contacts[0], high, True)
    low, high = pen.contact_strip(contacts[1], y1, y2)
    block.connect(fet.drain, contacts[1], low, False)
    x = (gates[0][0] + gates[0][1]) // 2
    pen.gate_pad(x, y1 - GATE_ROW)
    block.land(fet.gate, x, y1 - GATE_ROW)
    return contacts[-1] + CONTACT // 2


# Nmos pair: dummy, two xn2, xn1, two xn2, dummy
def draw_pair(block, fets):
    pen = block.pen
    reference = fets["xn1"]
    units = [fets[f"xn2{letter}"] for letter in "abcd"]
    if any((fet.width, fet.length) != (reference.width, reference.length) for fet in units) \
            or len({(fet.drain, fet.gate, fet.source) for fet in units}) != 1:
        sys.exit("xn2a to xn2d must be equal to xn1 and in parallel")
    unit = units[0]
    width, length = unit.width, unit.length
    y1, y2 = NMOS_TOP - width, NMOS_TOP
    pad_y = y2 + GATE_ROW
    gap = ISLAND_GAP
    x = LEFT + 500

    def dummy(x0):
        contacts, gates = island(pen, x0, y1, width, [length], False)
        gate_poly(pen, *gates[0], y1, y2, True)
        for strip in contacts:
            low, high = pen.contact_strip(strip, y1, y2)
            block.to_rail(strip, high, "vss")
        middle = (gates[0][0] + gates[0][1]) // 2
        pen.gate_pad(middle, y1 - GATE_ROW)
        block.to_rail(middle, y1 - GATE_ROW + PAD, "vss")
        return contacts[-1] + CONTACT // 2 + gap

    def pair(x0, pad_inner_right):
        contacts, gates = island(pen, x0, y1, width, [length, length], False)
        for gate in gates:
            gate_poly(pen, *gate, y1, y2, False)
        pen.box("poly", gates[0][0], pad_y - 165, gates[1][1], pad_y + 165)
        for index, strip in enumerate(contacts):
            low, high = pen.contact_strip(strip, y1, y2)
            if index == 1:
                block.connect(unit.drain, strip, high, True)
            else:
                block.connect(unit.source, strip, low, False)
        gate = gates[1] if pad_inner_right else gates[0]
        middle = (gate[0] + gate[1]) // 2
        pen.gate_pad(middle, pad_y)
        block.land(unit.gate, middle, pad_y)
        return contacts[-1] + CONTACT // 2 + gap

    def single(x0, fet):
        contacts, gates = island(pen, x0, y1, width, [length], False)
        gate_poly(pen, *gates[0], y1, y2, False)
        low, high = pen.contact_strip(contacts[0], y1, y2)
        block.connect(fet.source, contacts[0], low, False)
        low, high = pen.contact_strip(contacts[1], y1, y2)
        block.connect(fet.drain, contacts[1], high, True)
        middle = (gates[0][0] + gates[0][1]) // 2
        pen.gate_pad(middle, pad_y)
        block.land(fet.gate, middle, pad_y)
        return contacts[-1] + CONTACT // 2 + gap

    x = dummy(x)
    x = pair(x, True)
    x = single(x, reference)
    x = pair(x, False)
    x = dummy(x)
    return x - gap


# Start-up and power-down nmos, right of the resistors
def draw_switches(block, fets, x0):
    pen = block.pen
    gap = ISLAND_GAP
    pad_y = NMOS_TOP + GATE_ROW
    x = x0
    for names in (("xs3",), ("xs4",), ("xoffn", "xoffk")):
        group = [fets[name] for name in names]
        width = group[0].width
        y1 = NMOS_TOP - width
        contacts, gates = island(pen, x, y1, width, [fet.length for fet in group], False)
        # the second device of a group is mirrored, so the two share their source
        nets = [group[0].drain, group[0].source] + ([group[1].drain] if len(group) > 1 else [])
        if len(group) > 1 and group[1].source != group[0].source:
            sys.exit(f"{names}: no shared source")
        for strip, net in zip(contacts, nets):
            low, high = pen.contact_strip(strip, y1, NMOS_TOP)
            block.connect(net, strip, low if net == "vss" else high, net != "vss")
        for gate, fet in zip(gates, group):
            gate_poly(pen, *gate, y1, NMOS_TOP, False)
            middle = (gate[0] + gate[1]) // 2
            pen.gate_pad(middle, pad_y)
            block.land(fet.gate, middle, pad_y)
        x = contacts[-1] + CONTACT // 2 + gap
    return x - gap


# Resistors: dummy, xr2, xr1, dummy, as horizontal strips
def draw_resistors(block, parts, x0):
    pen = block.pen
    (source, middle, _), _, sizes = parts["xr1"]
    (middle_again, end, _), _, sizes_again = parts["xr2"]
    if sizes != sizes_again or middle != middle_again or end != "vss":
        sys.exit("xr1 and xr2 must be equal units in series into vss")
    width, length = nm(sizes["w"]), nm(sizes["l"])
    body = x0 + HEAD
    right = body + length + HEAD
    strips = [RESISTOR_BOTTOM + index * (width + RESISTOR_GAP) for index in range(4)]
    for y in strips:
        pen.box("poly", x0, y, right, y + width)
        pen.box("polyres", body, y, body + length, y + width)
        # each head: li over the poly and 80 nm into the body, one slot and mcon from the body edge out
        for head_left, head_right, slot_left, cut_left, cut_right in (
                (x0, body + 80, body - SLOT_LENGTH, x0 + 100, body),
                (body + length - 80, right, body + length, body + length, right - 100)):
            middle = y + width // 2
            slots = max(1, (width - 160 - SLOT) // (SLOT + 520) + 1)
            first = middle - ((slots - 1) * (SLOT + 520) + SLOT) // 2 // GRID * GRID
            for index in range(slots):
                low = first + index * (SLOT + 520)
                pen.box("licon", slot_left, low, slot_left + SLOT_LENGTH, low + SLOT)
            pen.box("li", head_left, y, head_right, y + width)
            pen.cuts("mcon", cut_left, y + 110, cut_right, y + width - 110)
        pen.box("met1", x0 + 30, y + 50, body + 55, y + width - 50)
        pen.box("met1", body + length - 55, y + 50, right - 30, y + width - 50)
    pen.box("rpm", x0 - 200, strips[0] - 200, right + 200, strips[-1] + width + 200)
    pen.box("psdm", x0 - 110, strips[0] - 110, right + 110, strips[-1] + width + 110)
    pen.box("npc", x0 - 95, strips[0] - 95, right + 95, strips[-1] + width + 95)

    dummy_low, low_strip, high_strip, dummy_high = strips
    left_x = x0 + 800
    right_x = right - 800

    # vss: the lower dummy and xr2's far end straight down, the upper dummy over its own body
    pen.box("met1", left_x - 500, RAIL - 200, left_x + 500, low_strip + width - 50)
    strap = right + 550
    pen.box("met1", strap - 200, RAIL - 200, strap + 200, dummy_high + width - 50)
    for y in (dummy_low, dummy_high):
        pen.box("met1", right - 30, y + 50, strap, y + width - 50)
    pen.box("met1", x0 + 30, dummy_high + 50, right - 30, dummy_high + width - 50)

    # xr1 into xr2 at the far ends
    pen.box("met1", right_x - 500, low_strip + 50, right_x + 500, high_strip + width - 50)

    # xr1's near end to its track, on met2 over the vss wire
    x = left_x + 800
    y = high_strip + width // 2
    pen.via(x, y)
    pen.box("met2", x - WIRE, SOURCE_TRACK - WIRE, x + WIRE, y)
    block.landings.setdefault(source, []).append(x)
    return strap + 200


def draw_bias(netlist, gds_path):
    parts = devices(netlist, "bias")
    fets = {name: Fet(name, entry) for name, entry in parts.items() if "fet" in entry[1]}
    drawn = {"xp1", "xp2", "xp3", "xn1", "xn2a", "xn2b", "xn2c", "xn2d", "xr1", "xr2",
             "xs0", "xs1", "xs2", "xs3", "xs4", "xoffp", "xoffn", "xoffk"}
    if set(parts) != drawn:
        sys.exit(f"devices not drawn: {sorted(set(parts) ^ drawn)}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    pen = Pen(top)
    block = Block(pen)

    # devices
    mirror_right = draw_mirror(block, fets)
    switch_right = draw_pgate_switch(block, fets, mirror_right + 1200)
    line_right = draw_pullup(block, fets)
    pair_right = draw_pair(block, fets)
    resistor_right = draw_resistors(block, parts, pair_right + 1600)
    right = draw_switches(block, fets, resistor_right + 800) + 500
    well_right = max(line_right, switch_right) + WELL

    # the vss track down to the rail at the left edge
    edge = LEFT - 1000
    pen.wire(edge, RAIL - 200, CHANNEL["vss"] + PAD, half=200)
    pen.via(edge, CHANNEL["vss"])
    block.landings["vss"].append(edge)

    # the ports' tracks run out to the right edge
    for net in ("ibias", "pda", "pdab"):
        block.landings[net].append(right - WIRE)
    block.tracks()

    # n-well and its taps under the avdd rail, substrate taps under the vss rail
    tap_top = TOP_RAIL + 300
    pen.box("nwell", LEFT - WELL, LINE_BOTTOM - 600, well_right, tap_top + 410 + 490)
    for y1, x1, x2, implant in ((tap_top, LEFT - 100, well_right - 400, "nsdm"),
                                (TAP_LOW, 300, right - 300, "psdm")):
        pen.box("tap", x1, y1, x2, y1 + 410)
        pen.box(implant, x1 - 125, y1 - 125, x2 + 125, y1 + 410 + 125)
        pen.cuts("licon", x1 + 100, y1 + 120, x2 - 100, y1 + 290, CUT, 2 * CUT_PITCH)
        pen.cuts("mcon", x1 + 100, y1 + 120, x2 - 100, y1 + 290, CUT, 2 * CUT_PITCH)
        pen.box("li", x1 + 40, y1 + 40, x2 - 40, y1 + 370)

    # rails
    pen.box("met1", 0, 0, right, RAIL)
    pen.box("met1", 0, TOP_RAIL, right, TOP_RAIL + RAIL)

    labels = [("vss", "met1", 250, RAIL // 2), ("avdd", "met1", 250, TOP_RAIL + RAIL // 2)]
    for net in ("ibias", "pda", "pdab"):
        labels.append((net, "met2", right - 250, CHANNEL[net]))
    for net, layer, x, y in labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(x, y)))

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    height = tap_top + 410 + 490
    print(f"bias: {len(parts)} devices, {right / 1000:.2f} x {height / 1000:.2f} um, {gds_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuits" / "bias.spice")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "bias.gds")
    arguments = parser.parse_args()
    draw_bias(arguments.netlist, arguments.gds)


if __name__ == "__main__":
    main()
