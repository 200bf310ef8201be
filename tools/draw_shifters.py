#!/usr/bin/env python3
"""Draw the level-shifter row and the pd shifter from their netlists."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
SUPPLIES = {"vss", "dvdd", "avdd"}

# Dimensions in nm, on the 5 nm grid
GRID = 5
CUT = 170             # licon and mcon
CUT_PITCH = 360       # mcon spacing sets it
STRIP = 500           # source or drain between gates, contact centred
EDGE = 300             # n diff edge to the nearest row of gate contacts
P_EDGE = 330           # the same from p diff, which keeps poly contacts further off
LEVEL = 360           # rows of gate contacts and li wires in the channel
TAP = 410
TAP_GAP = 440         # diff to tap; the implants butt half way
IMPLANT = TAP_GAP // 2
WELL = 200            # n-well around p diff and n-tap
LVTN = 180
BAR = 450             # half the height of a supply bar
MARGIN = 500          # cell edge beyond the outermost strip


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return value // GRID * GRID


# Netlists

def cards(path):
    """Lines of a netlist with continuations joined and '*', ';' and '$' comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def subcircuits(path, found=None):
    """{name: (ports, [(instance, nets, master, parameters)])} of a file and the files it includes."""
    found = {} if found is None else found
    current = None
    for line in cards(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith(".inc"):
            subcircuits(path.parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found[current][1].append((words[0].lower(), nets[:-1], nets[-1], parameters))
    return found


@dataclass
class Fet:
    name: str
    kind: str
    lvt: bool
    width: int
    length: int
    drain: str
    gate: str
    source: str
    bulk: str


def fets(library, name):
    found = {}
    for instance, nets, master, parameters in library[name][1]:
        if not re.search(r"[np]fet", master):
            sys.exit(f"{name}: {instance} is not a kit transistor")
        for key in ("nf", "m", "mult"):
            if int(float(parameters.get(key, 1))) != 1:
                sys.exit(f"{name}: {instance} has {key} other than 1; only single fingers are drawn")
        model = master.split("__")[-1]
        drain, gate, source, bulk = nets
        found[instance] = Fet(instance, model[0], model.endswith("_lvt"), nm(float(parameters["w"])),
                              nm(float(parameters["l"])), drain, gate, source, bulk)
    return found


# Plans
#
# A plan is the cell's columns from left to right: strips (the net in the NMOS
# row and in the PMOS row, None where that row has no diffusion), gates (the
# NMOS and PMOS instance) and gaps. Routes give each gate net its row of
# contacts in the channel, counted from the NMOS side.

LEVEL_SHIFTER = {
    # The output inverter sits beside the latch's x side and the channel has
    # only two rows. This keeps wiring off x and y, which the weak latch pmos
    # must pull up against it.
    "columns": [
        ("strip", "out", "out"), ("gate", "xmn3", "xmp3"), ("strip", "vss", "dvdd"), ("gap", 300),
        ("strip", "vss", None), ("gate", "xmn1", None), ("strip", "x", "x"),
        ("gate", "xmn4", "xmp1"), ("strip", "vss", "dvdd"), ("gate", "xmn5", "xmp2"),
        ("strip", "y", "y"), ("gate", "xmn2", None), ("strip", "vss", None),
    ],
    # in and inb come down from the bank on met3, to stacks over the end strips
    "routes": {"in": (0, {"stack": 4}), "y": (0, {}), "x": (1, {}), "inb": (1, {"stack": 12})},
}

PD_SHIFTER = {
    "columns": [
        ("strip", "pdb_low", "pdb_low"), ("gate", "xmni", "xmpi"), ("strip", "vss", "dvdd"),
        # room for the two n-wells
        ("gap", 1300),
        ("strip", "vss", None), ("gate", "xmn1", None), ("strip", "x", "x"),
        ("gate", None, "xmp1"), ("strip", None, "avdd"), ("gate", None, "xmp2"),
        ("strip", "y", "y"), ("gate", "xmn2", None), ("strip", "vss", None), ("gap", 300),
        ("strip", "pdab", "pdab"), ("gate", "xmnb", "xmpb"), ("strip", "vss", "avdd"),
        ("gate", "xmna", "xmpa"), ("strip", "pda", "pda"),
    ],
    "routes": {"pd": (0, {"pin": 3}), "pdb_low": (1, {}), "y": (2, {}), "x": (3, {})},
}


@dataclass
class Column:
    kind: str
    x1: int
    x2: int
    nets: tuple = (None, None)      # strips: (NMOS, PMOS)
    devices: tuple = (None, None)   # gates: (NMOS, PMOS)

    @property
    def centre(self):
        return snap((self.x1 + self.x2) // 2)


def place(plan, devices):
    columns, x = [], 0
    for entry in plan["columns"]:
        if entry[0] == "strip":
            columns.append(Column("strip", x, x + STRIP, nets=entry[1:]))
            x += STRIP
        elif entry[0] == "gap":
            columns.append(Column("gap", x, x + entry[1]))
            x += entry[1]
        else:
            pair = tuple(devices[name] if name else None for name in entry[1:])
            lengths = {device.length for device in pair if device}
            if len(lengths) != 1:
                sys.exit(f"{entry[1:]}: the NMOS and PMOS of one column must share a length")
            columns.append(Column("gate", x, x + lengths.pop(), devices=pair))
            x = columns[-1].x2

    # every device sits between the strips of its own drain and source
    used = set()
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        for row, device in enumerate(column.devices):
            if device is None:
                continue
            left, right = columns[index - 1].nets[row], columns[index + 1].nets[row]
            if {left, right} != {device.drain, device.source}:
                sys.exit(f"{device.name}: drain and source {device.drain}, {device.source}; "
                         f"the plan puts {left} and {right} beside it")
            wanted = "vss" if device.kind == "n" else device.source
            if device.bulk != wanted or (device.kind == "p" and device.source not in SUPPLIES):
                sys.exit(f"{device.name}: bulk {device.bulk}; the drawing puts it on {wanted}")
            used.add(device.name)
    missing = set(devices) - used
    if missing:
        sys.exit(f"devices in no column: {' '.join(sorted(missing))}")
    return columns


# Drawing

class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def cut_row(self, layer, x1, x2, y):
        """Cuts along a line from x1 to x2, centred."""
        count = max(1, (x2 - x1 - CUT) // CUT_PITCH + 1)
        left = x1 + snap((x2 - x1 - (count - 1) * CUT_PITCH - CUT) // 2) + CUT // 2
        for index in range(count):
            self.cut(layer, left + index * CUT_PITCH, y)

    def contacts(self, x, y1, y2, metal):
        """A column of diff contacts within y1..y2 with its li, and met1 on a drain: (li low, li high)."""
        count = max(1, (y2 - y1 - CUT) // CUT_PITCH + 1)
        bottom = y1 + snap((y2 - y1 - (count - 1) * CUT_PITCH - CUT) // 2)
        top = bottom + (count - 1) * CUT_PITCH + CUT
        for index in range(count):
            y = bottom + CUT // 2 + index * CUT_PITCH
            self.cut("licon", x, y)
            if metal:
                self.cut("mcon", x, y)
        self.box("li", x - 85, bottom - 80, x + 85, top + 80)
        if metal:
            self.box("met1", x - 130, bottom - 60, x + 130, top + 60)
        return bottom - 80, top + 80

    def gate_pad(self, x, y, length):
        half = max(135, length // 2)
        self.box("poly", x - half, y - 165, x + half, y + 165)
        self.cut("licon", x, y)
        self.box("li", x - 165, y - 85, x + 165, y + 85)

    def stack(self, x, y):
        """li up to a met3 pad."""
        self.cut("mcon", x, y)
        self.box("met1", x - 160, y - 200, x + 160, y + 200)
        self.cut("via", x, y, 150)
        self.box("met2", x - 185, y - 185, x + 185, y + 185)
        self.cut("via2", x, y, 200)
        self.box("met3", x - 250, y - 250, x + 250, y + 250)

    def pin(self, x, y):
        self.cut("mcon", x, y)
        self.box("met1", x - 160, y - 200, x + 160, y + 200)


@dataclass
class Drawn:
    cell: object
    width: int
    top: int            # upper edge of the vss bar
    bottom: int         # lower edge of the supply bars
    ports: dict         # net to (layer, x, y)


def islands(columns, row):
    """Runs of gates with a device in the row: [(first strip index, last strip index)]."""
    found = []
    for index, column in enumerate(columns):
        if column.kind != "gate" or column.devices[row] is None:
            continue
        if found and found[-1][1] == index - 1:
            found[-1] = (found[-1][0], index + 1)
        else:
            found.append((index - 1, index + 1))
    return found


def draw_cell(layout, name, plan, devices):
    columns = place(plan, devices)
    cell = layout.create_cell(name)
    pen = Pen(cell)
    levels = 1 + max(level for level, _ in plan["routes"].values())
    level_y = [-EDGE - index * LEVEL for index in range(levels)]
    pmos_top = level_y[-1] - P_EDGE

    heights = {row: max(device.width for column in columns if column.kind == "gate"
                        for device in [column.devices[row]] if device) for row in (0, 1)}
    substrate_tap = (heights[0] + TAP_GAP, heights[0] + TAP_GAP + TAP)
    well_tap = (pmos_top - heights[1] - TAP_GAP - TAP, pmos_top - heights[1] - TAP_GAP)

    def diff_span(row, width):
        return (0, width) if row == 0 else (pmos_top - width, pmos_top)

    # diffusion, device by device; a strip between two widths steps at its centre
    extents = {0: [], 1: []}
    for row in (0, 1):
        for first, last in islands(columns, row):
            extents[row].append((columns[first].x1, columns[last].x2, first, last))
            for index in range(first + 1, last, 2):
                device = columns[index].devices[row]
                x1 = columns[index - 1].x1 if index - 1 == first else columns[index - 1].centre
                x2 = columns[index + 1].x2 if index + 1 == last else columns[index + 1].centre
                y1, y2 = diff_span(row, device.width)
                pen.box("diff", x1, y1, x2, y2)
                if device.lvt:
                    pen.box("lvtn", columns[index - 1].x1 - LVTN, y1 - LVTN,
                            columns[index + 1].x2 + LVTN, y2 + LVTN)

    # gates, with their contact in the channel at the level of the gate net
    gate_levels = {net: level for net, (level, _) in plan["routes"].items()}
    for column in columns:
        if column.kind != "gate":
            continue
        nmos, pmos = column.devices
        net = (nmos or pmos).gate
        if nmos and pmos and nmos.gate != pmos.gate:
            sys.exit(f"{nmos.name} and {pmos.name} share a column but not a gate")
        if net not in gate_levels:
            sys.exit(f"gate net {net} has no route")
        pad_y = level_y[gate_levels[net]]
        top = nmos.width + 130 if nmos else pad_y + 165
        bottom = pmos_top - pmos.width - 130 if pmos else pad_y - 165
        pen.box("poly", column.x1, bottom, column.x2, top)
        pen.gate_pad(column.centre, pad_y, column.x2 - column.x1)

    # contacts: sources run on li to their tap, drains carry met1 into the channel
    drains = {}
    for row in (0, 1):
        for _, _, first, last in extents[row]:
            for index in range(first, last + 1, 2):
                net = columns[index].nets[row]
                neighbours = [columns[side].devices[row] for side in (index - 1, index + 1)
                              if first < side < last]
                width = min(device.width for device in neighbours)
                y1, y2 = diff_span(row, width)
                low, high = pen.contacts(columns[index].centre, y1 + 60, y2 - 60, net not in SUPPLIES)
                x = columns[index].centre
                if net in SUPPLIES:
                    tap = substrate_tap if row == 0 else well_tap
                    tap_y = (tap[0] + tap[1]) // 2
                    pen.box("li", x - 85, min(low, tap_y), x + 85, max(high, tap_y))
                else:
                    drains.setdefault(index, {})[row] = (low, high)

    # drain straps across the channel
    outputs = {}
    for index, rows in drains.items():
        x = columns[index].centre
        net = columns[index].nets[0] or columns[index].nets[1]
        ends = []
        if 0 in rows:
            ends.append(rows[0][0] + 20)
        if 1 in rows:
            ends.append(rows[1][1] - 20)
        if net in plan["routes"]:
            ends.append(level_y[plan["routes"][net][0]] - 145)
            ends.append(level_y[plan["routes"][net][0]] + 145)
        pen.box("met1", x - 130, min(ends), x + 130, max(ends))
        outputs[net] = ("met1", x, (min(ends) + max(ends)) // 2)

    # each channel row joins gate pads, straps and stacks on li
    ports, spans = {}, {}
    for net, (level, extra) in plan["routes"].items():
        y = level_y[level]
        xs = [column.centre for column in columns if column.kind == "gate"
              and (column.devices[0] or column.devices[1]).gate == net]
        straps = [columns[index].centre for index in drains if net in columns[index].nets]
        for x in straps:
            pen.cut("mcon", x, y)
        xs += straps
        if "stack" in extra:
            x = columns[extra["stack"]].centre
            pen.stack(x, y)
            ports[net] = ("met3", x, y)
            xs.append(x)
        if "pin" in extra:
            x = columns[extra["pin"]].centre
            pen.pin(x, y)
            ports[net] = ("met1", x, y)
            xs.append(x)
        left, right = min(xs) - 165, max(xs) + 165
        for other, (other_level, other_left, other_right) in spans.items():
            if other_level == level and left < other_right + 170 and other_left < right + 170:
                sys.exit(f"{net} and {other} overlap in channel row {level}")
        spans[net] = (level, left, right)
        pen.box("li", left, y - 85, right, y + 85)
    for net, port in outputs.items():
        ports.setdefault(net, port)

    # poly contact implant over the channel's rows
    width = columns[-1].x2 + MARGIN
    pen.box("npc", -MARGIN, level_y[-1] - 185, width, level_y[0] + 185)

    # implants over the diffusion
    n_left = min(x1 for x1, *_ in extents[0])
    n_right = max(x2 for _, x2, *_ in extents[0])
    pen.box("nsdm", n_left - 130, -130, n_right + 130, heights[0] + IMPLANT)
    p_left = min(x1 for x1, *_ in extents[1])
    p_right = max(x2 for _, x2, *_ in extents[1])
    pen.box("psdm", p_left - 130, pmos_top - heights[1] - IMPLANT, p_right + 130, pmos_top + 130)

    # substrate tap and vss bar along the top
    tap_left, tap_right = -MARGIN + 250, columns[-1].x2 + MARGIN - 250
    ports["vss"] = tap_row(pen, "p", tap_left, tap_right, substrate_tap, -MARGIN, width)

    # an n-well, its tap and its bar for each PMOS supply
    wells = {}
    for x1, x2, first, last in extents[1]:
        supply = columns[first + 1].devices[1].bulk
        wells.setdefault(supply, []).append((x1, x2))
    for supply, parts in wells.items():
        x1 = min(part[0] for part in parts)
        x2 = max(part[1] for part in parts)
        if len(wells) == 1:
            bar_left, bar_right = -MARGIN, width
        else:
            bar_left, bar_right = x1 - WELL, x2 + WELL
        pen.box("nwell", x1 - WELL - 120, well_tap[0] - WELL, x2 + WELL + 120, pmos_top + WELL)
        ports[supply] = tap_row(pen, "n", x1 - 120, x2 + 120, well_tap, bar_left, bar_right)

    pen.cell.transform(db.Trans(MARGIN, 0))
    ports = {net: (layer, x + MARGIN, y) for net, (layer, x, y) in ports.items()}
    return Drawn(cell, width + MARGIN, substrate_tap[1] + (BAR - TAP // 2),
                 well_tap[0] - (BAR - TAP // 2), ports), columns


def tap_row(pen, kind, x1, x2, span, bar_left, bar_right):
    """A tap strip under a met1 bar: the bar's label point."""
    y1, y2 = span
    middle = (y1 + y2) // 2
    pen.box("tap", x1, y1, x2, y2)
    # the side that faces the devices butts their implant
    below, above = (IMPLANT, 130) if kind == "p" else (130, IMPLANT)
    pen.box("psdm" if kind == "p" else "nsdm", x1 - 130, y1 - below, x2 + 130, y2 + above)
    pen.cut_row("licon", x1 + 120, x2 - 120, middle)
    pen.cut_row("mcon", x1 + 120, x2 - 120, middle)
    pen.box("li", x1 + 40, middle - 85, x2 - 40, middle + 85)
    pen.box("met1", bar_left, middle - BAR, bar_right, middle + BAR)
    return ("met1", bar_left + 400, middle)


def label(cell, net, layer, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(net, db.Trans(x, y)))


# The row under the bank

def bank_tracks(bank_gds):
    """The met2 track under each t and tb label of the bank, and the bank's width."""
    layout = db.Layout()
    layout.read(str(bank_gds))
    top = layout.top_cell()
    met2 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met2"])))
    found = {}
    for shape in top.shapes(layout.layer(*LABELS["met2"])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        track = met2.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        found[shape.text.string] = track.bbox()
    return found, top.bbox().width()


def draw_row(row_netlist, bank_gds, gds_path):
    library = subcircuits(row_netlist)
    row_ports, instances = library["level_shifter_row"]
    shifter_ports = library["level_shifter"][0]
    devices = fets(library, "level_shifter")

    layout = db.Layout()
    layout.dbu = 0.001
    drawn, columns = draw_cell(layout, "level_shifter", LEVEL_SHIFTER, devices)
    top = layout.create_cell("level_shifter_row")
    pen = Pen(top)

    # each cell sits centred under its comparator's t and tb tracks, so that
    # the two drops land on the stacks over the end strips
    bank, row_width = bank_tracks(bank_gds)
    t_x, tb_x = drawn.ports["in"][1], drawn.ports["inb"][1]
    previous = None
    for instance, nets, master, _ in instances:
        if master != "level_shifter":
            sys.exit(f"{instance}: {master}; the row holds level shifters only")
        nets = dict(zip(shifter_ports, nets))
        t_track, tb_track = bank[nets["in"]], bank[nets["inb"]]
        middle = (max(t_track.left, tb_track.left) + min(t_track.right, tb_track.right)) // 2
        offset = snap(middle - (t_x + tb_x) // 2)
        for x, track in ((offset + t_x, t_track), (offset + tb_x, tb_track)):
            if not track.left + 300 <= x <= track.right - 300:
                sys.exit(f"{instance}: a drop at {x} misses the track {track}")
        if previous is not None and offset < previous + drawn.width:
            sys.exit(f"{instance}: overlaps the cell before it")
        previous = offset
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(offset, 0)))
        for port in ("in", "inb", "out"):
            layer, x, y = drawn.ports[port]
            label(top, nets[port], layer, offset + x, y)
    if previous + drawn.width > row_width:
        sys.exit("the row runs past the bank")

    # supply bars along the row
    for net in ("vss", "dvdd"):
        _, _, y = drawn.ports[net]
        pen.box("met1", 0, y - BAR, row_width, y + BAR)
        label(top, net, "met1", 1000, y)

    missing = set(row_ports) - {shape.text.string for shape in top.shapes(
        layout.layer(*LABELS["met1"])).each()} - {shape.text.string for shape in top.shapes(
            layout.layer(*LABELS["met3"])).each()}
    if missing:
        sys.exit(f"ports with no label: {' '.join(sorted(missing))}")

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    height = drawn.top - drawn.bottom
    print(f"level_shifter_row: {len(instances)} cells of {drawn.width / 1000:.2f} um, "
          f"{row_width / 1000:.2f} x {height / 1000:.2f} um, {gds_path}")


def draw_pd(netlist, gds_path):
    library = subcircuits(netlist)
    ports = library["pd_shifter"][0]
    devices = fets(library, "pd_shifter")

    layout = db.Layout()
    layout.dbu = 0.001
    drawn, _ = draw_cell(layout, "pd_shifter", PD_SHIFTER, devices)
    for net in ports:
        if net not in drawn.ports:
            sys.exit(f"port {net} has no label point")
        label(drawn.cell, net, *drawn.ports[net])

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    height = drawn.top - drawn.bottom
    print(f"pd_shifter: {drawn.width / 1000:.2f} x {height / 1000:.2f} um, {gds_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--row", type=Path, help="GDS of the level-shifter row")
    parser.add_argument("--pd", type=Path, help="GDS of the pd shifter")
    parser.add_argument("--bank", type=Path, default=ROOT / "build" / "layout" / "tiq_bank.gds",
                        help="the drawn bank, whose t and tb tracks place the row's cells")
    arguments = parser.parse_args()
    if arguments.row:
        draw_row(ROOT / "circuits" / "level_shifter_row.spice", arguments.bank, arguments.row)
    if arguments.pd:
        draw_pd(ROOT / "circuits" / "pd_shifter.spice", arguments.pd)


if __name__ == "__main__":
    main()
