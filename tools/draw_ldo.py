#!/usr/bin/env python3
"""Draw the LDO from its netlist: ldo_open in rows of devices, each with a routing channel above it, and ldo,
which places ldo_open over the decap cell, joins its two sides of the rail and ties the decap to vrail and vss."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABEL = (70, 5)
PORTS = ["avdd", "vss", "vref", "ibias", "vrail", "pda", "pdab"]
OPEN_PORTS = ["avdd", "vss", "vref", "ibias", "vrail", "rail_sense", "pda", "pdab"]

# Dimensions in nm
GRID = 5
STRIP = 600            # source or drain between gates
CUT = 170
CUT_PITCH = 360
LI_HALF = 125
STUB_HALF = 130
VIA = 150
VIA2 = 200
VIA3 = 200
VIA4 = 800
PAD = 400              # poly pad under a gate contact
ENDCAP = 200
LEVEL0 = 550           # diff edge to the first row of gate pads
LEVEL_PITCH = 850
SIDE = 500             # diff edge to the first gate stub beside a chain
SIDE_PITCH = 600
CHAIN_GAP = 1500
GROUP_GAP = 3000
TAP = 500
IMPLANT = 125
WELL = 400
TRACK = 320
TRACK_PITCH = 800
TRUNK = 400
TRUNK_PITCH = 1200
NEAR = ["follow_drain", "drive", "sensed", "shifted"]
LOCAL = ["gain"]         # joined by a met3 jog between two neighbouring channels, not by a trunk
ROW_GAP = 800
HEAD = 2200            # res_high_po contact head
RESISTOR = 350
RESISTOR_PITCH = 1600
MIM_GAP = 4000
BAR = 3000             # the pass device's avdd and vrail bars
PAD_HALF = 3000        # the vss pad that meets the decap's met5

# rows of chains, one diffusion each, left to right; a device's name once per finger
NMOS_ROW = [
    "dummy xnp xnb1 xnb2 xnb3 xnb4 xnb5 dummy", "dummy xn1 xn2 dummy", "xcbsink xwhold xnpa", "xn3", "xoffib xoffrail",
    "xpresetfw", "xwclr xwclrb xwclrb2", "xwoff", "xbleed1 xbleed2", "xfswitch",
]
PMOS_ROW = [
    "dummy xp1 xp2 xp2 xp1 dummy", "dummy xptail xpl1 xpl2 xppa dummy", "dummy xpp dummy", "xfsource " * 34,
    "xoffpb xwbias xwnorm xwen xoffpba", "xoffdr", "xwset",
]
OUTPUT_ROW = ["xsense " * 8, "xcbdiode", "xcascode " * 4, "xfollow xfollow", "xsink xsink"]
RESISTORS = ["dummy xrt1 xrt2 xrb1 xrb2 dummy", "xrz", "xshift", "xrgain"]
RESISTOR_SEGMENTS = {"xrgain": 3}
MIM_ROWS = [["xcc1", "xcc2", "xcc3", "xcf1", "xcf2"], ["xshiftc1+xshiftctop1", "xshiftc2+xshiftctop2", "xlag+xlagtop", "xwcap", "xcbcap"]]


def nm(microns):
    return int(round(float(microns) * 1000 / GRID)) * GRID


def snap(value):
    return int(value) // GRID * GRID


# Netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    parameters: dict

    @property
    def kind(self):
        return "n" if "nfet" in self.model else "p" if "pfet" in self.model else "r" if "res_" in self.model else "c"

    def size(self, key):
        return nm(self.parameters[key])


def read_netlist(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    devices = {}
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        devices[words[0]] = Device(words[0], model, nets, parameters)
    return devices


# Drawing

class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """A centred array of square cuts inside the box."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        left = x1 + (x2 - x1 - (columns - 1) * pitch - size) // 2
        bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) // 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * pitch), snap(bottom + row * pitch)
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        """A via1 with its met2 landing; the met1 is the caller's."""
        self.square("via", x, y, VIA)
        self.box("met2", x - 200, y - 200, x + 200, y + 200)

    def stack(self, x, y):
        """met1 to met3 at one point."""
        self.via1(x, y)
        self.square("via2", x, y, VIA2)

    def gate_contact(self, x, y):
        self.square("poly", x, y, PAD)
        self.square("licon", x, y, CUT)
        self.square("npc", x, y, CUT + 200)


@dataclass
class Stub:
    x: int
    y: int
    net: str


@dataclass
class Block:
    """A drawn part in its own cell: its extent and the stubs that it leaves for the channel above."""
    cell: object
    left: int
    right: int
    bottom: int
    top: int
    stubs: list = field(default_factory=list)


# Transistor chains

def chain_fingers(names, devices):
    """Fingers of one diffusion: [(device or None, gate, left net, right net)], with dummies tied to their outer strip."""
    entries = names.split()
    real = [name for name in entries if name != "dummy"]
    for name in set(real):
        count = int(devices[name].parameters.get("nf", 1))
        if real.count(name) != count:
            sys.exit(f"{name}: {real.count(name)} fingers drawn against nf={count}")

    def walk(first_flip):
        fingers, last = [], None
        for index, name in enumerate(real):
            drain, gate, source, _ = devices[name].nets
            options = [(drain, source), (source, drain)]
            if last is None:
                left, right = options[first_flip]
            else:
                match = [pair for pair in options if pair[0] == last]
                if not match:
                    return None
                left, right = match[0]
            fingers.append((devices[name], gate, left, right))
            last = right
        return fingers

    fingers = walk(0) or walk(1)
    if fingers is None:
        sys.exit(f"chain '{names}': neighbouring fingers share no strip")
    if entries[0] == "dummy":
        fingers.insert(0, (None, fingers[0][2], fingers[0][2], fingers[0][2]))
    if entries[-1] == "dummy":
        fingers.append((None, fingers[-1][3], fingers[-1][3], fingers[-1][3]))
    return fingers


def draw_chain(pen, x0, fingers, kind):
    """One diffusion from x0, diff bottom at y = 0. Returns its extent with the side stubs, its stubs, the lowest
    gate pad's edge and the finger width."""
    real = [device for device, *_ in fingers if device]
    widths = {device.size("w") // int(device.parameters.get("nf", 1)) for device in real}
    if len(widths) != 1:
        sys.exit(f"chain of {', '.join(device.name for device in real)}: fingers differ in width")
    width = widths.pop()
    lvt = {device.model.endswith("_lvt") for device in real}
    if len(lvt) != 1:
        sys.exit(f"chain of {', '.join(device.name for device in real)}: lvt and standard devices mixed")

    gates = []
    for device, gate, *_ in fingers:
        if device and gate not in gates:
            gates.append(gate)
    level = {gate: index + 1 for index, gate in enumerate(gates)}

    def level_y(number):
        return -LEVEL0 - LEVEL_PITCH * number

    stubs, x, centres = [], x0, []
    strips = [fingers[0][2]] + [right for *_, right in fingers]
    lengths = [device.size("l") if device else None for device, *_ in fingers]
    for index, length in enumerate(lengths):
        if length is None:
            lengths[index] = lengths[index + 1] if index == 0 else lengths[index - 1]
    strip_x = []
    for index in range(len(strips)):
        strip_x.append(x + STRIP // 2)
        x += STRIP
        if index < len(fingers):
            centres.append(x + lengths[index] // 2)
            x += lengths[index]
    right_edge = x
    pen.box("diff", x0, 0, right_edge, width)
    pen.box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, -IMPLANT, right_edge + IMPLANT, width + IMPLANT)
    if lvt.pop():
        pen.box("lvtn", x0 - 180, -180, right_edge + 180, width + 180)

    # source and drain strips
    count = max(1, (width - 120 - CUT) // CUT_PITCH + 1)
    first = (width - (count - 1) * CUT_PITCH) // 2
    for index, (sx, net) in enumerate(zip(strip_x, strips)):
        for row in range(count):
            pen.square("licon", sx, first + row * CUT_PITCH, CUT)
            pen.square("mcon", sx, first + row * CUT_PITCH, CUT)
        low, high = first - CUT // 2 - 80, first + (count - 1) * CUT_PITCH + CUT // 2 + 80
        outer = (index == 0 and fingers[0][0] is None) or (index == len(strips) - 1 and fingers[-1][0] is None)
        pen.box("li", sx - LI_HALF, level_y(0) - LI_HALF if outer else low, sx + LI_HALF, high)
        pen.box("met1", sx - STUB_HALF, low, sx + STUB_HALF, high)
        stubs.append(Stub(sx, low, net))

    # gates: fingers down to their level's pads, a li strap per gate net out to a stub beside the chain
    sides = {}
    for number, gate in enumerate(gates):
        side = 1 if number % 2 == 0 else -1
        step = number // 2
        sides[gate] = right_edge + SIDE + SIDE_PITCH * step if side > 0 else x0 - SIDE - SIDE_PITCH * step
    for (device, gate, *_), centre, length in zip(fingers, centres, lengths):
        depth = level_y(level[gate] if device else 0)
        pen.box("poly", centre - length // 2, depth, centre + length - length // 2, width + ENDCAP)
        pen.gate_contact(centre, depth)
        if device is None:
            outer_x = strip_x[0] if centre < strip_x[1] else strip_x[-1]
            pen.box("li", min(outer_x - LI_HALF, centre - 165), depth - LI_HALF, max(outer_x + LI_HALF, centre + 165),
                    depth + LI_HALF)
    for gate in gates:
        depth = level_y(level[gate])
        xs = [centre for (device, finger_gate, *_), centre in zip(fingers, centres) if device and finger_gate == gate]
        side = sides[gate]
        pen.box("li", min(xs + [side]) - 165, depth - LI_HALF, max(xs + [side]) + 165, depth + LI_HALF)
        pen.square("mcon", side, depth, CUT)
        pen.box("met1", side - STUB_HALF, depth - 145, side + STUB_HALF, depth + 145)
        stubs.append(Stub(side, depth - 145, gate))
    right = max([right_edge] + [side + STUB_HALF for side in sides.values()])
    left = min([x0] + [side - STUB_HALF for side in sides.values()])
    return left, right, stubs, level_y(len(gates)) - PAD // 2, width


def transistor_row(layout, name, chains, devices):
    """Chains left to right between two tap strips, grouped by kind and bulk net; each PMOS group in its own well."""
    cell = layout.create_cell(name)
    pen = Pen(cell)
    groups = []
    for names in chains:
        fingers = chain_fingers(names, devices)
        bulks = {device.nets[3] for device, *_ in fingers if device}
        if len(bulks) != 1:
            sys.exit(f"chain '{names}': bulks {bulks}")
        bulk = bulks.pop()
        kind = fingers[0][0].kind if fingers[0][0] else fingers[1][0].kind
        if kind == "n" and bulk != "vss":
            sys.exit(f"chain '{names}': an nmos bulk must be vss")
        if groups and groups[-1][:2] == (kind, bulk):
            groups[-1][2].append(fingers)
        else:
            groups.append((kind, bulk, [fingers]))

    x, stubs, bottom, top, spans = 0, [], 0, 0, []
    for kind, bulk, members in groups:
        start = x
        for fingers in members:
            # the first pass finds how far the side stubs reach to the left
            probe = Pen(layout.create_cell("probe"))
            left, *_ = draw_chain(probe, 0, fingers, kind)
            layout.delete_cell(probe.cell.cell_index())
            left_reach = -left
            _, right, chain_stubs, low, width = draw_chain(pen, x + left_reach, fingers, kind)
            stubs += chain_stubs
            bottom, top = min(bottom, low), max(top, width + ENDCAP)
            x = right + CHAIN_GAP
        spans.append((kind, bulk, start, x - CHAIN_GAP))
        x += GROUP_GAP

    # tap strip along the bottom, one rail and stub per well
    tap_top = bottom - 500
    tap_bottom = tap_top - TAP
    middle = (tap_top + tap_bottom) // 2
    upper_bottom = top + 500
    upper_middle = upper_bottom + TAP // 2
    top = upper_bottom + TAP
    for kind, bulk, start, end in spans:
        rail_x = end + 600
        pen.box("tap", start, tap_bottom, end, tap_top)
        pen.box("psdm" if kind == "n" else "nsdm", start - IMPLANT, tap_bottom - IMPLANT, end + IMPLANT, tap_top + IMPLANT)
        pen.cuts("licon", start + 200, middle - CUT // 2, end - 200, middle + CUT // 2, CUT, 500)
        pen.cuts("mcon", start + 200, middle - CUT // 2, end - 200, middle + CUT // 2, CUT, 500)
        pen.box("li", start, middle - LI_HALF, end, middle + LI_HALF)
        pen.box("met1", start, middle - 200, rail_x + STUB_HALF, middle + 200)
        stubs.append(Stub(rail_x, middle - 200, bulk))

        # a second tap strip over the chains, joined to the rail's stub in li, keeps every diff within 15 um of a tap
        pen.box("tap", start, upper_bottom, end, upper_bottom + TAP)
        pen.box("psdm" if kind == "n" else "nsdm", start - IMPLANT, upper_bottom - IMPLANT, end + IMPLANT,
                upper_bottom + TAP + IMPLANT)
        pen.cuts("licon", start + 200, upper_middle - CUT // 2, end - 200, upper_middle + CUT // 2, CUT, 500)
        pen.box("li", start, upper_middle - LI_HALF, rail_x + 165, upper_middle + LI_HALF)
        pen.square("mcon", rail_x, upper_middle, CUT)
        pen.box("met1", rail_x - STUB_HALF, middle - 200, rail_x + STUB_HALF, upper_middle + 200)
        if kind == "p":
            pen.box("nwell", start - WELL, tap_bottom - WELL, end + WELL, upper_bottom + TAP + WELL)
    right = spans[-1][3] + 600 + STUB_HALF
    return Block(cell, 0, right, tap_bottom - WELL, top + WELL, stubs)


# Pass device

def pass_row(layout, devices):
    """The pass device: drains straight down to the vrail bar, sources straight up to the avdd bar."""
    device = devices["xpass"]
    drain, gate, source, bulk = device.nets
    if (drain, source, bulk) != ("vrail", "avdd", "avdd"):
        sys.exit("xpass: drain vrail, source and bulk avdd expected")
    count = int(device.parameters.get("nf", 1))
    width, length = device.size("w") // count, device.size("l")
    cell = layout.create_cell("ldo_pass")
    pen = Pen(cell)

    gate_y = BAR + 700
    diff_y = gate_y + 600
    x = 0
    strip_x, centres = [], []
    for index in range(count + 1):
        strip_x.append(x + STRIP // 2)
        x += STRIP
        if index < count:
            centres.append(x + length // 2)
            x += length
    right_edge = x
    top = diff_y + width
    pen.box("diff", 0, diff_y, right_edge, top)
    pen.box("psdm", -IMPLANT, diff_y - IMPLANT, right_edge + IMPLANT, top + IMPLANT)
    pen.box("lvtn", -180, diff_y - 180, right_edge + 180, top + 180)
    head = right_edge + SIDE
    pen.box("poly", centres[0] - length // 2, gate_y - 200, head, gate_y + 200)
    for centre in centres:
        pen.box("poly", centre - length // 2, gate_y, centre + length - length // 2, top + ENDCAP)
    pen.gate_contact(head, gate_y)
    pen.square("mcon", head, gate_y, CUT)
    pen.box("li", head - 165, gate_y - LI_HALF, head + 165, gate_y + LI_HALF)
    pen.box("met1", head - STUB_HALF, gate_y - 145, head + STUB_HALF, gate_y + 145)

    avdd_y = top + 700
    count_cuts = max(1, (width - 120 - CUT) // CUT_PITCH + 1)
    first = diff_y + (width - (count_cuts - 1) * CUT_PITCH) // 2
    for index, sx in enumerate(strip_x):
        for row in range(count_cuts):
            pen.square("licon", sx, first + row * CUT_PITCH, CUT)
            pen.square("mcon", sx, first + row * CUT_PITCH, CUT)
        low, high = first - CUT // 2 - 80, first + (count_cuts - 1) * CUT_PITCH + CUT // 2 + 80
        pen.box("li", sx - LI_HALF, low, sx + LI_HALF, high)
        if index % 2 == 0:
            pen.box("met1", sx - STUB_HALF, low, sx + STUB_HALF, avdd_y + 500)
        else:
            pen.box("met1", sx - STUB_HALF, BAR - 500, sx + STUB_HALF, high)

    # bars, met1 under met2; the avdd bar's met1 stops short of the gate stub
    bar_end = right_edge + 200
    pen.box("met1", 0, 0, bar_end, BAR)
    pen.box("met2", 0, 0, bar_end, BAR)
    pen.cuts("via", 300, 300, bar_end - 300, BAR - 300, VIA, 600)
    pen.box("met1", 0, avdd_y, bar_end, avdd_y + BAR)
    pen.box("met2", 0, avdd_y, head + 2000, avdd_y + BAR)
    pen.cuts("via", 300, avdd_y + 300, bar_end - 300, avdd_y + BAR - 300, VIA, 600)
    pen.box("tap", 0, avdd_y + 300, bar_end, avdd_y + 300 + TAP)
    pen.box("nsdm", -IMPLANT, avdd_y + 300 - IMPLANT, bar_end + IMPLANT, avdd_y + 300 + TAP + IMPLANT)
    pen.cuts("licon", 300, avdd_y + 300 + 165, bar_end - 300, avdd_y + 300 + 335, CUT, 500)
    pen.cuts("mcon", 300, avdd_y + 300 + 165, bar_end - 300, avdd_y + 300 + 335, CUT, 500)
    pen.box("li", 0, avdd_y + 300 + 125, bar_end, avdd_y + 300 + 375)
    pen.box("nwell", -WELL, diff_y - WELL, bar_end + WELL, avdd_y + 300 + TAP + WELL)

    block = Block(cell, 0, head + 2000, 0, avdd_y + BAR, [Stub(head, gate_y - 145, gate)])
    block.bars = {"vrail": (0, BAR), "avdd": (avdd_y, avdd_y + BAR)}
    block.bar_end = {"vrail": bar_end, "avdd": head + 2000}
    return block


# Resistors

def resistor(pen, x, y, length, top_net, bottom_net, stubs, join_top=None, join_bottom=None):
    """A vertical res_high_po from y; the top head's stub rises from it, the bottom head's beside it."""
    pen.box("poly", x, y, x + RESISTOR, y + 2 * HEAD + length)
    pen.box("polyres", x, y + HEAD, x + RESISTOR, y + HEAD + length)
    pen.box("npc", x - 100, y - 100, x + RESISTOR + 100, y + 2 * HEAD + length + 100)
    for base in (y, y + HEAD + length):
        pen.box("licon", x + 80, base + 100, x + 270, base + 2100)
        pen.box("li", x, base + 20, x + RESISTOR, base + HEAD - 20)
        pen.cuts("mcon", x + 90, base + 200, x + 260, base + 2000, CUT, CUT_PITCH)
        pen.box("met1", x + 30, base + 140, x + 320, base + HEAD - 140)
    top_head = y + HEAD + length
    if top_net:
        pen.box("met1", x + 175 - STUB_HALF, top_head + 140, x + 175 + STUB_HALF, top_head + HEAD - 140)
        stubs.append(Stub(x + 175, top_head + 140, top_net))
    if bottom_net:
        stub_x = x + 820
        pen.box("met1", x + 30, y + 140, stub_x + STUB_HALF, y + 600)
        pen.box("met1", stub_x - STUB_HALF, y + 140, stub_x + STUB_HALF, top_head + HEAD - 140)
        stubs.append(Stub(stub_x, y + 140, bottom_net))
    if join_bottom is not None:
        pen.box("met1", x + 30, y + 140, join_bottom + 320, y + 600)
    if join_top is not None:
        pen.box("met1", x + 30, top_head + HEAD - 600, join_top + 320, top_head + HEAD - 140)


def resistor_row(layout, devices):
    cell = layout.create_cell("ldo_resistors")
    pen = Pen(cell)
    stubs, x, tallest = [], 0, 0
    for group in RESISTORS:
        names = group.split()
        lengths = {devices[name].size("l") for name in names if name != "dummy"}
        for name in names:
            if name == "dummy":
                length = max(lengths)
                resistor(pen, x, 0, length, "vss", "vss", stubs)
                tallest = max(tallest, 2 * HEAD + length)
                x += RESISTOR_PITCH
                continue
            device = devices[name]
            if device.size("w") != RESISTOR or device.nets[2] != "vss":
                sys.exit(f"{name}: only 0.35 um res_high_po on the substrate is drawn")
            first, second = device.nets[:2]
            parts = RESISTOR_SEGMENTS.get(name, 1)
            length = device.size("l") // parts
            if length * parts != device.size("l"):
                sys.exit(f"{name}: {device.size('l')} nm does not split into {parts} equal parts")
            for part in range(parts):
                top_net = first if part == 0 else None
                bottom_net = second if part == parts - 1 else None
                join_bottom = x + RESISTOR_PITCH if part < parts - 1 and part % 2 == 0 else None
                join_top = x + RESISTOR_PITCH if part < parts - 1 and part % 2 == 1 else None
                if part % 2 == 1:
                    top_net, bottom_net = (None, bottom_net) if part == parts - 1 else (None, None)
                resistor(pen, x, 0, length, top_net, bottom_net, stubs, join_top, join_bottom)
                tallest = max(tallest, 2 * HEAD + length)
                x += RESISTOR_PITCH
        x += RESISTOR_PITCH
    width = x - 2 * RESISTOR_PITCH + RESISTOR
    pen.box("rpm", -400, -400, width + 400, tallest + 400)
    pen.box("psdm", -400, -400, width + 400, tallest + 400)

    # substrate tap under the resistors
    tap_top = -1300
    pen.box("tap", 0, tap_top - TAP, width + 600, tap_top)
    pen.box("psdm", -IMPLANT, tap_top - TAP - IMPLANT, width + 600 + IMPLANT, tap_top + IMPLANT)
    middle = tap_top - TAP // 2
    pen.cuts("licon", 200, middle - CUT // 2, width + 400, middle + CUT // 2, CUT, 500)
    pen.cuts("mcon", 200, middle - CUT // 2, width + 400, middle + CUT // 2, CUT, 500)
    pen.box("li", 0, middle - LI_HALF, width + 600, middle + LI_HALF)
    rail_x = width + 1200
    pen.box("met1", 0, middle - 200, rail_x + STUB_HALF, middle + 200)
    stubs.append(Stub(rail_x, middle - 200, "vss"))
    return Block(cell, -400, rail_x + STUB_HALF, tap_top - TAP - IMPLANT, tallest + 400, stubs)


# MIM capacitors

def mim(pen, x, lower, upper, stubs):
    """One cap_mim_m3_1 at x, with a cap_mim_m3_2 over it if upper; met3 and met5 one net, met4 the other."""
    top_net, bottom_net = lower.nets
    wide, tall = lower.size("w"), lower.size("l")
    if upper and (upper.nets != [bottom_net, top_net] or (upper.size("w"), upper.size("l")) != (wide, tall)):
        sys.exit(f"{upper.name}: must match {lower.name} and share its met4")
    pen.box("capm", x, 0, x + wide, tall)
    pen.box("met3", x - 500, -500, x + wide + 500, tall + 500)
    tab_top = tall + (4500 if upper else 4000)
    pen.box("met3", x - 500, tall, x + 2500, tab_top)
    pen.stack(x + 1000, tall + 1500)
    pen.box("met1", x + 1000 - STUB_HALF, tall + 1340, x + 1000 + STUB_HALF, tall + 1660)
    stubs.append(Stub(x + 1000, tall + 1340, bottom_net))
    if upper:
        pen.box("cap2m", x, 600, x + wide, tall + 600)
        pen.cuts("via3", x + 140, 140, x + wide - 140, 340, VIA3, 400)
        pen.box("met4", x - 140, 0, x + wide + 140, tall + 740)
        pen.cuts("via4", x + 400, 1000, x + wide - 400, tall + 200, VIA4, 1600)
        pen.box("met5", x, 600, x + wide, tall + 600)
        pen.box("met5", x - 500, tall, x + 2500, tab_top)
        pen.box("met4", x - 300, tall + 2300, x + 2300, tall + 4300)
        pen.square("via4", x + 1000, tall + 3300, VIA4)
        pen.cuts("via3", x - 100, tall + 2500, x + 2100, tall + 4100, VIA3, 800)
    else:
        pen.cuts("via3", x + 140, 140, x + wide - 140, tall - 140, VIA3, 2000)
        pen.box("met4", x, 0, x + wide, tall)
    pen.box("met4", x + wide - 2500, tall, x + wide, tab_top)
    island_y = tab_top - 1700
    pen.box("met3", x + wide - 2000, island_y - 600, x + wide - 800, island_y + 600)
    pen.cuts("via3", x + wide - 1800, island_y - 400, x + wide - 1000, island_y + 400, VIA3, 800)
    pen.stack(x + wide - 1400, island_y)
    pen.box("met1", x + wide - 1400 - STUB_HALF, island_y - 160, x + wide - 1400 + STUB_HALF, island_y + 160)
    stubs.append(Stub(x + wide - 1400, island_y - 160, top_net))
    return tab_top


def mim_row(layout, name, entries, devices):
    cell = layout.create_cell(name)
    pen = Pen(cell)
    stubs, x, top = [], 0, 0
    for entry in entries:
        lower, *upper = [devices[part] for part in entry.split("+")]
        top = max(top, mim(pen, x, lower, upper[0] if upper else None, stubs))
        x += lower.size("w") + MIM_GAP
    return Block(cell, -500, x - MIM_GAP + 500, -500, top, stubs)


# Channels and trunks

def channel(block):
    """Track slots of the channel over a block, left to right by first stub, and how many slots it takes.
    gain keeps an empty slot on each side, so that the tracks beside it add little to its pole."""
    slots, slot = {}, 0
    for stub in sorted(block.stubs, key=lambda stub: stub.x):
        if stub.net in slots:
            continue
        if stub.net == "gain" and slot:
            slot += 1
        slots[stub.net] = slot
        slot += 2 if stub.net == "gain" else 1
    return slots, slot


def route(top, blocks, ports):
    """Each block's stubs rise to one met2 track per net in the channel above it; met3 trunks on the right join them."""
    pen = Pen(top)
    order, tracks = [], []
    right = max(block.x + block.right for block in blocks)
    for block in blocks:
        slots, _ = channel(block)
        base = block.y + block.top + ROW_GAP
        for net, number in slots.items():
            track_y = base + number * TRACK_PITCH + TRACK // 2
            xs = [block.x + stub.x for stub in block.stubs if stub.net == net]
            for stub in block.stubs:
                if stub.net == net:
                    x = block.x + stub.x
                    pen.box("met1", x - STUB_HALF, block.y + stub.y, x + STUB_HALF, track_y + 160)
                    pen.via1(x, track_y)
            tracks.append((net, min(xs), max(xs), track_y))
            if net not in order:
                order.append(net)
    for bar_net, (low, high) in getattr(blocks[0], "bars", {}).items():
        tracks.append((bar_net, None, None, blocks[0].y + (low + high) // 2))
        if bar_net not in order:
            order.append(bar_net)

    # A net within one channel keeps to its track. gain has no trunk, because wiring on gain lowers the pole
    # that xrgain sets there, and a short jog joins its two tracks instead. The output stage's other nodes take
    # the trunks nearest the rows. rail_sense goes next to vrail, so that ldo joins them with a short strap.
    channels = {net: sum(track[0] == net for track in tracks) for net in order}
    order = [net for net in order if (channels[net] > 1 or net in ports) and net not in LOCAL]
    order = [net for net in NEAR if net in order] + [net for net in order if net not in NEAR]
    order.remove("rail_sense")
    order.insert(order.index("vrail") + 1, "rail_sense")
    trunk_x, x = {}, right + 2000
    for net in order:
        trunk_x[net] = x
        x += TRUNK_PITCH
    spans = {}
    for net in LOCAL:
        local(pen, [track for track in tracks if track[0] == net])
    for net, start, end, track_y in tracks:
        if net in LOCAL:
            continue
        if net not in trunk_x:
            pen.box("met2", start - 200, track_y - TRACK // 2, end + 200, track_y + TRACK // 2)
            continue
        x = trunk_x[net]
        if start is not None:
            pen.box("met2", start - 200, track_y - TRACK // 2, x + 200, track_y + TRACK // 2)
        else:
            pen.box("met2", blocks[0].x, track_y - TRACK // 2, x + 200, track_y + TRACK // 2)
        pen.square("via2", x, track_y, VIA2)
        low, high = spans.get(net, (track_y, track_y))
        spans[net] = (min(low, track_y), max(high, track_y))
    for net, (low, high) in spans.items():
        x = trunk_x[net]
        pen.box("met3", x - TRUNK // 2, low - 400, x + TRUNK // 2, max(high + 400, low + 400))
        if net in ports:
            top.shapes(top.layout().layer(*LABEL)).insert(db.Text(net, db.Trans(x, (low + high) // 2)))
    missing = set(ports) - set(spans)
    if missing:
        sys.exit(f"ports with no trunk: {' '.join(sorted(missing))}")
    return trunk_x, spans


def local(pen, tracks):
    """Two tracks of one net in neighbouring channels, joined by a met3 jog over the row between them at the
    first stub of the lower track."""
    if len(tracks) != 2 or any(start is None for _, start, _, _ in tracks):
        sys.exit(f"{tracks[0][0] if tracks else 'local net'}: a jog joins exactly two channel tracks")
    lower, upper = sorted(tracks, key=lambda track: track[3])
    x = lower[1]
    for _, start, end, track_y in (lower, upper):
        pen.box("met2", min(start, x) - 200, track_y - TRACK // 2, max(end, x) + 200, track_y + TRACK // 2)
        pen.square("via2", x, track_y, VIA2)
    pen.box("met3", x - TRUNK // 2, lower[3] - 400, x + TRUNK // 2, upper[3] + 400)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuits" / "ldo.spice")
    parser.add_argument("--decap", type=Path, default=ROOT / "build" / "layout" / "ldo_decap.gds")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "ldo.gds")
    parser.add_argument("--open-gds", type=Path, default=ROOT / "build" / "layout" / "ldo_open.gds")
    arguments = parser.parse_args()

    devices = read_netlist(arguments.netlist, "ldo_open")
    drawn = set()
    for chains in (NMOS_ROW, PMOS_ROW, OUTPUT_ROW):
        drawn |= {name for names in chains for name in names.split() if name != "dummy"}
    drawn |= {name for group in RESISTORS for name in group.split() if name != "dummy"}
    drawn |= {part for row in MIM_ROWS for entry in row for part in entry.split("+")} | {"xpass"}
    if drawn != set(devices):
        sys.exit(f"netlist and floor plan differ: {' '.join(sorted(drawn ^ set(devices)))}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_open")
    decap_layout = db.Layout()
    decap_layout.read(str(arguments.decap))
    decap = layout.create_cell("ldo_decap")
    decap.copy_tree(decap_layout.top_cell())
    decap_box = decap.bbox()

    # The output stage's row sits just over the resistors, so that gain's jog is short.
    blocks = [pass_row(layout, devices),
              transistor_row(layout, "ldo_nmos", NMOS_ROW, devices),
              transistor_row(layout, "ldo_pmos", PMOS_ROW, devices),
              resistor_row(layout, devices),
              transistor_row(layout, "ldo_output", OUTPUT_ROW, devices)]
    blocks += [mim_row(layout, f"ldo_mim{index}", row, devices) for index, row in enumerate(MIM_ROWS)]

    y = 0
    for block in blocks:
        block.x, block.y = 0, y - block.bottom
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(block.x, block.y)))
        y = block.y + block.top + ROW_GAP + channel(block)[1] * TRACK_PITCH + ROW_GAP
    trunk_x, spans = route(top, blocks, OPEN_PORTS)

    # pads for the decap: the vrail bar up to met4, the vss trunk's foot up to met5
    pen = Pen(top)
    passing = blocks[0]
    bar_low, bar_high = passing.y, passing.y + BAR
    end = passing.bar_end["vrail"]
    pen.cuts("via2", 500, bar_low + 500, end - 500, bar_high - 500, VIA2, 800)
    pen.box("met3", 300, bar_low + 300, end - 300, bar_high - 300)
    pen.cuts("via3", 500, bar_low + 500, end - 500, bar_high - 500, VIA3, 800)
    pen.box("met4", 300, bar_low + 300, end - 300, bar_high - 300)
    vss_x = trunk_x["vss"]
    pad = (vss_x - PAD_HALF, bar_low - 500 - 2 * PAD_HALF, vss_x + PAD_HALF, bar_low - 500)
    pen.box("met3", *pad)
    pen.box("met3", vss_x - TRUNK // 2, pad[3], vss_x + TRUNK // 2, spans["vss"][0])
    pen.box("met4", *pad)
    pen.cuts("via3", *pad, VIA3, 800)
    pen.box("met5", *pad)
    pen.cuts("via4", pad[0] + 400, pad[1] + 400, pad[2] - 400, pad[3] - 400, VIA4, 1600)

    # ldo: the core over the decap, joined by a met4 vrail bar as wide as the pass device's and a met5 vss bar
    wrapper = layout.create_cell("ldo")
    core_y = decap_box.top + 1500 - pad[1]
    wrapper.insert(db.CellInstArray(top.cell_index(), db.Trans(0, core_y)))
    wrapper.insert(db.CellInstArray(decap.cell_index(), db.Trans(0, 0)))
    pen = Pen(wrapper)
    pen.box("met4", 300, decap_box.top - 3000, end - 300, core_y + bar_high - 300)
    pen.box("met5", pad[0], decap_box.top - 3000, pad[2], core_y + pad[3])

    # both trunks of the rail rise past the others and a met2 strap joins them
    strap_y = core_y + max(high for low, high in spans.values()) + 1500
    for net in ("vrail", "rail_sense"):
        x = trunk_x[net]
        pen.box("met3", x - TRUNK // 2, core_y + spans[net][1], x + TRUNK // 2, strap_y + 300)
        pen.square("via2", x, strap_y, VIA2)
    pen.box("met2", trunk_x["vrail"] - 200, strap_y - TRACK // 2, trunk_x["rail_sense"] + 200, strap_y + TRACK // 2)
    for net in PORTS:
        low, high = spans[net]
        wrapper.shapes(layout.layer(*LABEL)).insert(db.Text(net, db.Trans(trunk_x[net], core_y + (low + high) // 2)))

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.gds))
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(arguments.open_gds), options)
    box = wrapper.dbbox()
    print(f"ldo: {len(devices)} devices beside the decap, {box.width():.2f} x {box.height():.2f} um, "
          f"{arguments.gds} and {arguments.open_gds}")


if __name__ == "__main__":
    main()
