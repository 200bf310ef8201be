#!/usr/bin/env python3
"""Draw the comparator bank tiq_bank as one row of GDS from the sizing table and the cell netlists."""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_comparators as sizing  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Dimensions in nm, on the 5 nm grid
GRID = 5
CUT = 170            # licon and mcon
CUT_PITCH = 360      # licon and mcon stacked, so mcon spacing sets it
VIA = 150
VIA_PITCH = 320
VIA2 = 200
VIA2_PITCH = 400
SOURCE_DRAIN = 600   # first inverter, one contact column between gates
GAIN_SOURCE_DRAIN = 500
TAP = 410
GAP = 440            # diff or tap to the next one; the implants butt half way
IMPLANT = GAP // 2
LVTN = 180
GATE_ROW = 400       # gate contacts, from the diff edge into the channel
FIRST_TRACK = 900
TRACK_PITCH = 500
PAD = 170            # half the height of a via1 landing, 0.26 um wide
BAR = 4000
VIN_BAR = 1000
MARGIN = 1000


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


# Netlists

def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0])
    return lines


def subcircuits(path, found=None):
    """{name: (ports, [(instance, nets, master, parameters)])} of a file and the files that it includes."""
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
            found[current][1].append((words[0], nets[:-1], nets[-1], parameters))
    return found


@dataclass
class Fet:
    kind: str          # "p" or "n"
    lvt: bool
    width: int
    length: int
    drain: str
    gate: str
    source: str


def fet(instance, nets, master, parameters, rename=lambda net: net):
    model = master.split("__")[-1]
    if int(float(parameters.get("nf", 1))) != 1 or int(float(parameters.get("m", 1))) != 1 \
            or int(float(parameters.get("mult", 1))) != 1:
        sys.exit(f"{instance}: only single fingers with m = 1 are drawn")
    drain, gate, source, bulk = map(rename, nets)
    kind = model[0]
    if bulk != {"p": "vrail", "n": "vss"}[kind]:
        sys.exit(f"{instance}: bulk {bulk}; the row has one n-well on vrail and the substrate on vss")
    return Fet(kind, model.endswith("_lvt"), nm(float(parameters["w"])), nm(float(parameters["l"])),
               drain, gate, source)


def is_fet(master):
    return re.search(r"[np]fet", master) is not None


@dataclass
class Comparator:
    name: str
    gate: str              # vin, or vss for a dummy
    outputs: dict          # comparator port (t, tb) to the bank's net
    first: str             # the first inverter's output
    fingers: dict          # kind to (count, finger width, length)
    lvt: dict              # kind to lvt or not
    gain: list             # Fet, nets at the comparator's level


def comparator(instance, nets, master, library):
    ports, parts = library[master]
    bank_nets = dict(zip(ports, nets))
    index = int(re.search(r"(\d+)$", master)[1])
    row = next(entry for entry in sizing.SIZES if entry[0] == index)
    totals = {"n": row[1], "p": row[3]}
    lengths = {"n": row[2], "p": row[4]}

    first_stage = [fet(*part) for part in parts if is_fet(part[2])]
    fingers = {kind: sum(device.kind == kind for device in first_stage) for kind in "np"}
    drains = {device.drain for device in first_stage}
    if len(drains) != 1 or 0 in fingers.values():
        sys.exit(f"{master}: the first inverter must be one NMOS and one PMOS group sharing a drain")
    for device in first_stage:
        if device.length != nm(lengths[device.kind]) or \
                abs(device.width * fingers[device.kind] - nm(totals[device.kind])) > GRID * fingers[device.kind]:
            sys.exit(f"{master}: {device} differs from the sizing table")

    gain = []
    for name, inner_nets, inner_master, _ in parts:
        if is_fet(inner_master):
            continue
        inner_ports, inner_parts = library[inner_master]
        outer = dict(zip(inner_ports, inner_nets))
        rename = lambda net, name=name, outer=outer: outer.get(net, f"{name}_{net}")
        gain += [fet(*part, rename=rename) for part in inner_parts]

    return Comparator(
        name=instance.lstrip("xX"),
        gate=bank_nets[ports[0]],
        outputs={port: bank_nets[port] for port in ports if port in ("t", "tb")},
        first=drains.pop(),
        fingers={kind: (fingers[kind], nm(totals[kind] / fingers[kind]), nm(lengths[kind])) for kind in "np"},
        lvt={kind: all(device.lvt for device in first_stage if device.kind == kind) for kind in "np"},
        gain=gain,
    )


# Drawing

class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """A centred array of square cuts inside the box."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        left = x1 + (x2 - x1 - (columns - 1) * pitch - size) // 2 // GRID * GRID
        bottom = y1 + (y2 - y1 - (rows - 1) * pitch - size) // 2 // GRID * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def contact_strip(self, x, y1, y2, metal_half):
        """Licon, li, mcon and met1 down a diff or tap strip centred on x, contacts within y1..y2."""
        count = max(1, (y2 - y1 - CUT) // CUT_PITCH + 1)
        bottom = y1 + (y2 - y1 - (count - 1) * CUT_PITCH - CUT) // 2 // GRID * GRID
        top = bottom + (count - 1) * CUT_PITCH + CUT
        self.cuts("licon", x - CUT // 2, bottom, x + CUT // 2, top, CUT, CUT_PITCH)
        self.cuts("mcon", x - CUT // 2, bottom, x + CUT // 2, top, CUT, CUT_PITCH)
        self.box("li", x - 125, bottom - 80, x + 125, top + 80)
        self.box("met1", x - metal_half, bottom - 60, x + metal_half, top + 60)
        return bottom - 60, top + 60

    def via(self, x, y):
        self.box("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.box("met1", x - 130, y - PAD, x + 130, y + PAD)
        self.box("met2", x - 130, y - PAD, x + 130, y + PAD)

    def gate_pad(self, x, y):
        """Poly contact, li, mcon and a met1 pad."""
        self.box("licon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.box("poly", x - 135, y - 165, x + 135, y + 165)
        self.box("li", x - 85, y - 165, x + 85, y + 165)
        self.box("mcon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.box("met1", x - 130, y - PAD, x + 130, y + PAD)

    def implant(self, layer, x1, y1, x2, y2, grow=IMPLANT):
        self.box(layer, x1 - grow, y1 - grow, x2 + grow, y2 + grow)


@dataclass
class Frame:
    """Row-wide heights: the P diffs start at top_diff, the N diffs end at bottom_diff."""
    top_diff: int
    bottom_diff: int
    top_bar: int        # lower edge of the vrail bar
    bottom_bar: int     # upper edge of the vss bar

    def track(self, index):
        return self.top_diff - FIRST_TRACK - index * TRACK_PITCH

    @property
    def middle(self):
        return (self.top_diff + self.bottom_diff) // 2


def track_order(unit):
    nets = []
    for device in unit.gain:
        for net in (device.gate, device.drain, device.source):
            if net not in nets and net not in ("vrail", "vss"):
                nets.append(net)
    if unit.first not in nets:
        sys.exit(f"{unit.name}: no gain device takes {unit.first}")
    nets.remove(unit.first)
    return ["vrail", unit.first, *nets, "vss"]


def tap_column(pen, frame, x, upper):
    """An n-tap up to the vrail bar or a p-tap down to the vss bar, with its met1 into the bar."""
    if upper:
        y1, y2, implant, bar = frame.top_diff, frame.top_bar, "nsdm", frame.top_bar + BAR // 2
    else:
        y1, y2, implant, bar = frame.bottom_bar, frame.bottom_diff, "psdm", frame.bottom_bar - BAR // 2
    pen.box("tap", x, y1, x + TAP, y2)
    pen.implant(implant, x, y1, x + TAP, y2)
    pen.contact_strip(x + TAP // 2, y1 + 120, y2 - 120, 200)
    pen.box("met1", x + TAP // 2 - 200, min(y1, bar), x + TAP // 2 + 200, max(y2, bar))


def first_device(pen, frame, kind, x0, count, width, length, lvt):
    """Fingers side by side, sources on the outer strips, drains shared: (gate row, [(x, source, low, high)])."""
    upper = kind == "p"
    span = (count + 1) * SOURCE_DRAIN + count * length
    y1, y2 = (frame.top_diff, frame.top_diff + width) if upper else (frame.bottom_diff - width, frame.bottom_diff)
    pen.box("diff", x0, y1, x0 + span, y2)
    pen.implant("psdm" if upper else "nsdm", x0, y1, x0 + span, y2)
    if lvt:
        pen.implant("lvtn", x0, y1, x0 + span, y2, LVTN)

    # gates and the poly bar that joins them
    gate_y = frame.top_diff - GATE_ROW if upper else frame.bottom_diff + GATE_ROW
    bar_far = gate_y - 165 if upper else gate_y + 165
    for finger in range(count):
        left = x0 + (finger + 1) * SOURCE_DRAIN + finger * length
        pen.box("poly", left, bar_far, left + length, y2 + 130 if upper else y1 - 130)
    pen.box("poly", x0, gate_y - 165, x0 + span, gate_y + 165)
    pen.box("li", x0, gate_y - 165, x0 + span, gate_y + 165)
    pen.cuts("licon", x0 + 100, gate_y - CUT // 2, x0 + span - 100, gate_y + CUT // 2, CUT, 2 * CUT)

    # source and drain strips
    strips = []
    for index in range(count + 1):
        x = x0 + index * (SOURCE_DRAIN + length) + SOURCE_DRAIN // 2
        low, high = pen.contact_strip(x, y1 + 100, y2 - 100, 200)
        source = index % 2 == 0
        if source:
            bar = frame.top_bar + BAR // 2 if upper else frame.bottom_bar - BAR // 2
            pen.box("met1", x - 200, min(low, bar), x + 200, max(high, bar))
            pen.box("mcon", x - CUT // 2, gate_y - CUT // 2, x + CUT // 2, gate_y + CUT // 2)
            pen.via(x, gate_y)
        strips.append((x, source, low, high))
    return gate_y, strips


def gain_device(pen, frame, device, x0, rows):
    """One finger, its three terminals taken straight across the channel to their tracks."""
    upper = device.kind == "p"
    span = 2 * GAIN_SOURCE_DRAIN + device.length
    if upper:
        y1, y2 = frame.top_diff, frame.top_diff + device.width
    else:
        y1, y2 = frame.bottom_diff - device.width, frame.bottom_diff
    pen.box("diff", x0, y1, x0 + span, y2)
    pen.implant("psdm" if upper else "nsdm", x0, y1, x0 + span, y2)
    if device.lvt:
        pen.implant("lvtn", x0, y1, x0 + span, y2, LVTN)

    gate_x = x0 + GAIN_SOURCE_DRAIN + device.length // 2
    gate_y = frame.top_diff - GATE_ROW if upper else frame.bottom_diff + GATE_ROW
    gate_far = gate_y - 165 if upper else gate_y + 165
    pen.box("poly", gate_x - device.length // 2, gate_far, gate_x + device.length // 2, y2 + 130 if upper else y1 - 130)
    pen.gate_pad(gate_x, gate_y)

    terminals = [(x0 + GAIN_SOURCE_DRAIN // 2, device.source, None), (gate_x, device.gate, gate_y),
                 (x0 + span - GAIN_SOURCE_DRAIN // 2, device.drain, None)]
    for x, net, pad_y in terminals:
        if pad_y is None:
            low, high = pen.contact_strip(x, y1 + 100, y2 - 100, 130)
            end = low if upper else high
        else:
            end = pad_y
        track_y = rows[net]
        pen.box("met1", x - 130, min(end, track_y - PAD), x + 130, max(end, track_y + PAD))
        pen.via(x, track_y)


def terminals(device):
    return device.source, device.gate, device.drain


def columns(devices, rows):
    """Put a PMOS and the NMOS after it (or before it) in one column where their wires can share each x:
    the nets are the same, or the PMOS's track lies above the NMOS's."""
    placed = []
    for device in devices:
        last = placed[-1] if placed else {}
        other = last.get("n" if device.kind == "p" else "p")
        if other is None or device.kind in last:
            placed.append({device.kind: device})
            continue
        for candidate in (device, replace(device, source=device.drain, drain=device.source)):
            pmos, nmos = (candidate, other) if candidate.kind == "p" else (other, candidate)
            if pmos.length == nmos.length and all(
                    a == b or rows[a] > rows[b] for a, b in zip(terminals(pmos), terminals(nmos))):
                last[device.kind] = candidate
                break
        else:
            placed.append({device.kind: device})
    return placed


def draw_comparator(layout, unit, frame):
    cell = layout.create_cell(unit.name)
    pen = Pen(cell)
    count_p, width_p, length_p = unit.fingers["p"]
    count_n, width_n, length_n = unit.fingers["n"]
    span_p = (count_p + 1) * SOURCE_DRAIN + count_p * length_p
    span_n = (count_n + 1) * SOURCE_DRAIN + count_n * length_n
    span = max(span_p, span_n)

    # taps either side of the first inverter, which sits centred between them
    left_tap = IMPLANT
    start = left_tap + TAP + GAP
    right_tap = start + span + GAP
    for upper in (True, False):
        tap_column(pen, frame, left_tap, upper)
        tap_column(pen, frame, right_tap, upper)

    gate_rows, drains, sources = {}, [], {}
    for kind, device_span, count, width, length in (("p", span_p, count_p, width_p, length_p),
                                                     ("n", span_n, count_n, width_n, length_n)):
        x0 = start + (span - device_span) // 2 // GRID * GRID
        gate_rows[kind], strips = first_device(pen, frame, kind, x0, count, width, length, unit.lvt[kind])
        drains += [(x, kind, low, high) for x, source, low, high in strips if not source]
        sources[kind] = [x for x, source, _, _ in strips if source]

    # gate lines on met2, joined at the left tap
    link = left_tap + TAP // 2
    for kind in "pn":
        y = gate_rows[kind]
        pen.box("met2", link - 300, y - PAD, max(sources[kind]) + PAD, y + PAD)
    pen.box("met2", link - 300, gate_rows["n"] - PAD, link + 300, gate_rows["p"] + PAD)
    if unit.gate == "vin":
        pen.cuts("via2", link - 100, frame.middle - VIN_BAR // 2 + 65, link + 100,
                 frame.middle + VIN_BAR // 2 - 65, VIA2, VIA2_PITCH)
    elif unit.gate == "vss":
        # a dummy: the lower left tap's met1 reaches up to the NMOS gate pads
        y = gate_rows["n"]
        pen.box("met1", link - 200, frame.bottom_diff - 200, link + 200, y + PAD)
        pen.box("met1", link - 200, y - PAD, min(sources["n"]) + PAD, y + PAD)
    else:
        sys.exit(f"{unit.name}: gate on {unit.gate}; only vin and vss are drawn")

    # the first inverter's drains meet on met1 at the gain cell's input track
    nets = track_order(unit)
    rows = {net: frame.track(index) for index, net in enumerate(nets)}
    join_y = rows[unit.first]
    gain_start = right_tap + TAP + GAP
    entry = gain_start - 220
    for x, kind, low, high in drains:
        if kind == "p":
            pen.box("met1", x - 200, join_y - 200, x + 200, high)
        else:
            pen.box("met1", x - 200, low, x + 200, join_y + 200)
    pen.box("met1", min(x for x, *_ in drains) - 200, join_y - 200, entry + PAD, join_y + 200)
    pen.via(entry, join_y)

    # gain devices in netlist order; columns with no row in common may close up
    # until only the wires' spacing holds them apart
    x, previous = gain_start, None
    for column in columns(unit.gain, rows):
        if previous is not None:
            previous_span = 2 * GAIN_SOURCE_DRAIN + max(device.length for device in previous.values())
            x += previous_span + 300 if previous.keys() & column.keys() else previous_span - 100
        for device in column.values():
            gain_device(pen, frame, device, x, rows)
        previous = column
    x += 2 * GAIN_SOURCE_DRAIN + max(device.length for device in previous.values()) + GAP
    gain_tap = x
    for upper in (True, False):
        tap_column(pen, frame, gain_tap, upper)
    tie_x = gain_tap + TAP // 2
    pen.box("met1", tie_x - 130, rows["vrail"] - PAD, tie_x + 130, frame.top_diff)
    pen.box("met1", tie_x - 130, frame.bottom_diff, tie_x + 130, rows["vss"] + PAD)
    pen.via(tie_x, rows["vrail"])
    pen.via(tie_x, rows["vss"])

    # tracks
    for net, y in rows.items():
        right = tie_x + PAD if net in ("vrail", "vss") else x - GAP
        pen.box("met2", entry - PAD, y - 130, right, y + 130)

    width = gain_tap + TAP + IMPLANT
    labels = {port: (net, ((gain_start + x) // 2 // GRID * GRID, rows[port])) for port, net in unit.outputs.items()}
    return cell, width, labels


def frame_for(units):
    tracks = max(len(track_order(unit)) for unit in units)
    top_diff = FIRST_TRACK * 2 + (tracks - 1) * TRACK_PITCH
    tallest = {kind: max([unit.fingers[kind][1] for unit in units]
                         + [device.width for unit in units for device in unit.gain if device.kind == kind])
               for kind in "np"}
    return Frame(top_diff=top_diff, bottom_diff=0, top_bar=top_diff + tallest["p"] + MARGIN,
                 bottom_bar=-tallest["n"] - MARGIN)


def draw_bank(bank_path, gds_path):
    library = subcircuits(bank_path)
    ports, parts = library["tiq_bank"]
    units = [comparator(*part[:3], library) for part in parts if not is_fet(part[2])]
    frame = frame_for(units)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiq_bank")
    pen = Pen(top)

    x, labels = 0, []
    for unit in units:
        cell, width, outputs = draw_comparator(layout, unit, frame)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        labels += [(net, "met2", (x + px, py)) for net, (px, py) in outputs.values()]
        x += width
    row = x

    # wells, poly contact implant and the bars along the row
    pen.box("nwell", 0, frame.top_diff - 300, row, frame.top_bar + BAR)
    for y in (frame.top_diff - GATE_ROW, frame.bottom_diff + GATE_ROW):
        pen.box("npc", 0, y - 185, row, y + 185)
    for net, y1 in (("vrail", frame.top_bar), ("vss", frame.bottom_bar - BAR)):
        pen.box("met1", 0, y1, row, y1 + BAR)
        pen.box("met2", 0, y1, row, y1 + BAR)
        pen.cuts("via", 200, y1 + 200, row - 200, y1 + BAR - 200, VIA, 2 * VIA_PITCH)
        labels.append((net, "met1", (MARGIN, y1 + BAR // 2)))
    pen.box("met3", 0, frame.middle - VIN_BAR // 2, row, frame.middle + VIN_BAR // 2)
    labels.append(("vin", "met3", (MARGIN, frame.middle)))

    for net, layer, (lx, ly) in labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(lx, ly)))

    missing = set(ports) - {net for net, *_ in labels}
    if missing:
        sys.exit(f"ports with no label: {' '.join(sorted(missing))}")

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    height = frame.top_bar + BAR - (frame.bottom_bar - BAR)
    print(f"tiq_bank: {len(units)} cells, {row / 1000:.2f} x {height / 1000:.2f} um, {gds_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bank", type=Path, default=ROOT / "circuits" / "tiq_bank.spice",
                        help="bank netlist; its .include lines give the comparator and gain cells")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "tiq_bank.gds")
    arguments = parser.parse_args()
    draw_bank(arguments.bank, arguments.gds)


if __name__ == "__main__":
    main()
