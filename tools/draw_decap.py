#!/usr/bin/env python3
"""Draw the LDO's decap, ldo_decap, as an array of one stacked MIM over MOS unit."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

ROWS = 4

# Dimensions in nm
GRID = 5
SLIVER = 330           # n-diff from the gate to the butted tap
TAP = 410
IMPLANT = 125          # psdm and nsdm beyond a free diff or tap edge
SOURCE_DRAIN = 2 * SLIVER + TAP
CUT = 170
CUT_PITCH = 1000       # along a source-drain strip
STRIP_LI = 1000
STRIP_MCON = 250
STRIP_MET1 = 800
VIA = 150
VIA2 = 200
VIA_STACK_PITCH = 5000
STACK_PAD = 370
GATE_GAP = 500         # diff edge to the poly bar
BAR = 2400             # poly bar between rows, under the vrail islands
BAR_LI = 600
ISLAND = 600
ISLAND_PITCH = 3000
VIA3 = 200
VIA3_PITCH = 400
CAPM_VIA3 = 140
VIA4 = 800
VIA4_PITCH = 1600
VIA4_ROW_PITCH = 4000
CAP2M_VIA4 = 200
PLATE_MARGIN = 200     # met3 beyond the lower plates
SPINE = 3200
SPINE_GAP = 2000
EDGE = 1000


def nm(microns):
    return int(round(float(microns) * 1000 / GRID)) * GRID


def devices(path):
    """{model: (nets, parameters)} of ldo_decap, one line each."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"^\.subckt ldo_decap (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    if not body or body[1].split() != ["vrail", "vss"]:
        sys.exit(f"{path}: no subcircuit ldo_decap vrail vss")
    found = {}
    for line in body[2].splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if model in found:
            sys.exit(f"{path}: {model} listed twice; the unit holds one of each")
        found[model] = (nets, parameters)
    return found


class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def cuts(self, layer, x1, x2, y, size, pitch):
        """A row of cuts centred in [x1, x2]."""
        count = max(1, (x2 - x1 - size) // pitch + 1)
        start = (x1 + x2 - (count - 1) * pitch) // 2 // GRID * GRID
        for index in range(count):
            self.square(layer, start + index * pitch, y, size)

    def column(self, layer, x, y1, y2, size, pitch):
        count = max(1, (y2 - y1 - size) // pitch + 1)
        start = (y1 + y2 - (count - 1) * pitch) // 2 // GRID * GRID
        for index in range(count):
            self.square(layer, x, start + index * pitch, size)

    def stack(self, x, y):
        """met1 up to met3 at one point."""
        self.square("via", x, y, VIA)
        self.square("met2", x, y, STACK_PAD)
        self.square("via2", x, y, VIA2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "circuits" / "ldo.spice")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "ldo_decap.gds")
    arguments = parser.parse_args()

    found = devices(arguments.netlist)
    mos_nets, mos = found["sky130_fd_pr__nfet_01v8"]
    lower_nets, lower = found["sky130_fd_pr__cap_mim_m3_1"]
    upper_nets, upper = found["sky130_fd_pr__cap_mim_m3_2"]
    if mos_nets != ["vss", "vrail", "vss", "vss"] or lower_nets != ["vrail", "vss"] or upper_nets != ["vss", "vrail"]:
        sys.exit("ldo_decap: the gate and met4 must be vrail, the rest vss")
    counts = {int(parameters.get("m", 1)) for parameters in (mos, lower, upper)}
    if len(counts) != 1 or int(mos.get("nf", 1)) != 1:
        sys.exit("ldo_decap: every device needs the same m and one finger")
    units = counts.pop()
    if units % ROWS:
        sys.exit(f"ldo_decap: {units} units do not fill {ROWS} rows")
    columns = units // ROWS

    width, length = nm(mos["w"]), nm(mos["l"])
    lower_x, lower_y = nm(lower["w"]), nm(lower["l"])
    upper_x, upper_y = nm(upper["w"]), nm(upper["l"])
    margin_x, margin_y = (length - lower_x) // 2, (width - lower_y) // 2
    band = (lower_y - upper_y) // 2
    if min(margin_x, margin_y) < 100 or upper_x > lower_x:
        sys.exit("ldo_decap: the lower plate must lie 0.1 um inside the gate, and the upper over it")
    if band < CAPM_VIA3 + VIA3 + 100:
        sys.exit("ldo_decap: the upper plate leaves no room for the lower plate's via3")

    layout = db.Layout()
    layout.dbu = 0.001
    pitch = length + SOURCE_DRAIN
    row_pitch = width + 2 * GATE_GAP + BAR

    # unit: gate, both plates and their cuts, origin at the gate's lower left
    unit = layout.create_cell("ldo_decap_unit")
    pen = Pen(unit)
    pen.box("poly", 0, -GATE_GAP, length, width + GATE_GAP)
    plate = (margin_x, margin_y, length - margin_x, width - margin_y)
    pen.box("capm", *plate)
    top_plate = ((length - upper_x) // 2, margin_y + band, (length + upper_x) // 2, width - margin_y - band)
    pen.box("cap2m", *top_plate)
    for y in (plate[1] + CAPM_VIA3 + VIA3 // 2, plate[3] - CAPM_VIA3 - VIA3 // 2):
        pen.cuts("via3", plate[0] + CAPM_VIA3, plate[2] - CAPM_VIA3, y, VIA3, VIA3_PITCH)
    rows = (top_plate[3] - top_plate[1] - 2 * CAP2M_VIA4 - VIA4) // VIA4_ROW_PITCH + 1
    first = (top_plate[1] + top_plate[3] - (rows - 1) * VIA4_ROW_PITCH) // 2
    for index in range(rows):
        pen.cuts("via4", top_plate[0] + CAP2M_VIA4, top_plate[2] - CAP2M_VIA4, first + index * VIA4_ROW_PITCH,
                 VIA4, VIA4_PITCH)

    # n-diff on both sides of the gate, contacted between the gate and the taps
    pen.box("diff", -SLIVER, 0, length + SLIVER, width)
    pen.box("nsdm", -SLIVER, -IMPLANT, length + SLIVER, width + IMPLANT)
    for x in (-SLIVER // 2, length + SLIVER // 2):
        pen.column("licon", x, 200, width - 200, CUT, CUT_PITCH)

    # source-drain strip: a butted p-tap column between two units, centred on its origin
    strip = layout.create_cell("ldo_decap_strip")
    pen = Pen(strip)
    pen.box("tap", -TAP // 2, 0, TAP // 2, width)
    pen.box("psdm", -TAP // 2, -IMPLANT, TAP // 2, width + IMPLANT)
    pen.column("licon", 0, 200 + CUT_PITCH // 2, width - 200, CUT, CUT_PITCH)
    pen.box("li", -STRIP_LI // 2, 100, STRIP_LI // 2, width - 100)
    for x in (-STRIP_MCON, STRIP_MCON):
        pen.column("mcon", x, 200, width - 200, CUT, CUT_PITCH)
    pen.box("met1", -STRIP_MET1 // 2, 100, STRIP_MET1 // 2, width - 100)
    count = (width - 2 * 2500) // VIA_STACK_PITCH + 1
    for index in range(count):
        pen.stack(0, (width - (count - 1) * VIA_STACK_PITCH) // 2 + index * VIA_STACK_PITCH)

    top = layout.create_cell("ldo_decap")
    pen = Pen(top)
    span = columns * pitch + SOURCE_DRAIN
    spine_x = ((-SPINE_GAP - SPINE, -SPINE_GAP), (span + SPINE_GAP, span + SPINE_GAP + SPINE))
    bars = [row * row_pitch - GATE_GAP - BAR for row in range(ROWS + 1)]

    for row in range(ROWS):
        y = row * row_pitch
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(SOURCE_DRAIN, y), db.Vector(pitch, 0), db.Vector(0, 0),
                                    columns, 1))
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans(SOURCE_DRAIN // 2, y), db.Vector(pitch, 0),
                                    db.Vector(0, 0), columns + 1, 1))
        pen.box("met3", spine_x[0][0], y + margin_y - PLATE_MARGIN, spine_x[1][1], y + width - margin_y + PLATE_MARGIN)
        # the row's end taps butt n-diff on one side only: psdm reaches 0.125 um past the free edge (psd.5a/5b)
        first, last = SOURCE_DRAIN // 2, SOURCE_DRAIN // 2 + columns * pitch
        pen.box("psdm", first - TAP // 2 - IMPLANT, y - IMPLANT, first + TAP // 2, y + width + IMPLANT)
        pen.box("psdm", last - TAP // 2, y - IMPLANT, last + TAP // 2 + IMPLANT, y + width + IMPLANT)

    # poly bars, vrail from the gates up to the met4 sheet
    for bar in bars:
        middle = bar + BAR // 2
        pen.box("poly", SOURCE_DRAIN, bar, span - SOURCE_DRAIN, bar + BAR)
        pen.box("npc", SOURCE_DRAIN, bar, span - SOURCE_DRAIN, bar + BAR)
        pen.cuts("licon", SOURCE_DRAIN + 100, span - SOURCE_DRAIN - 100, middle, CUT, 600)
        pen.box("li", SOURCE_DRAIN, middle - BAR_LI // 2, span - SOURCE_DRAIN, middle + BAR_LI // 2)
        pen.cuts("mcon", SOURCE_DRAIN + 100, span - SOURCE_DRAIN - 100, middle, CUT, 600)
        pen.box("met1", SOURCE_DRAIN, middle - BAR_LI // 2, span - SOURCE_DRAIN, middle + BAR_LI // 2)
        count = (span - 2 * SOURCE_DRAIN - 2 * ISLAND) // ISLAND_PITCH + 1
        start = (span - (count - 1) * ISLAND_PITCH) // 2 // GRID * GRID
        for index in range(count):
            x = start + index * ISLAND_PITCH
            pen.stack(x, middle)
            pen.square("met3", x, middle, ISLAND)
            pen.square("via3", x, middle, VIA3)

    # met3 spines join the rows' lower-plate sheets; met4 islands over them carry vss up to met5
    bottom, top_edge = bars[0] - EDGE, bars[-1] + BAR + EDGE
    for x1, x2 in spine_x:
        pen.box("met3", x1, bottom, x2, top_edge)
        pen.box("met4", x1, bottom, x2, top_edge)
        pen.column("via3", (x1 + x2) // 2 - 300, bottom + 500, top_edge - 500, VIA3, VIA3_PITCH * 2)
        pen.column("via3", (x1 + x2) // 2 + 300, bottom + 500, top_edge - 500, VIA3, VIA3_PITCH * 2)
        pen.column("via4", (x1 + x2) // 2, bottom + 500, top_edge - 500, VIA4, VIA4_PITCH)
    sheet = (0, bottom, span, top_edge)
    pen.box("met4", *sheet)
    pen.box("met5", spine_x[0][0], bottom, spine_x[1][1], top_edge)

    # ports
    middle_y = (bottom + top_edge) // 2
    top.shapes(layout.layer(*LABELS["met4"])).insert(db.Text("vrail", db.Trans(span // 2, middle_y)))
    top.shapes(layout.layer(*LABELS["met5"])).insert(db.Text("vss", db.Trans(span // 2, middle_y)))
    top.shapes(layout.layer(*LABELS["met3"])).insert(db.Text("vss", db.Trans(sum(spine_x[0]) // 2, middle_y)))

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.gds))
    box = top.dbbox()
    print(f"ldo_decap: {units} units in {ROWS} rows, {box.width():.2f} x {box.height():.2f} um, {arguments.gds}")


if __name__ == "__main__":
    main()
