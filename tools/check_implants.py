#!/usr/bin/env python3
"""Implant enclosure of diffusion and tap, rules nsd.5a/5b and psd.5a/5b of the SKY130 periphery rules.

Each edge of n+ or p+ active must have its implant (nsdm, psdm) 0.125 um beyond it,
except where it butts active of the other implant. signoff's DRC passes a drawn
block whose implant stops flush with a free tap edge: the kit's KLayout deck that
it runs (sky130A_mr.drc) has no implant enclosure rule, and its Magic run did not
report the decap drawn that way (signoff run signoff/ldo_decap.toml in the CI run
of commit 951361f). This check stands in for that rule alone.
It prints each miss and exits 1 if there is one, or if a file can't be read.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIVE = {"diff": (65, 20), "tap": (65, 44)}
IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20)}
ENCLOSURE_NM = 125
RULES = {"nsdm": "nsd.5a/5b", "psdm": "psd.5a/5b"}


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def misses(path):
    """[(rule, (x um, y um), length um, enclosure um)] for one GDS file's top cell: each short
    edge's midpoint, the length of it that is short and the least implant beyond that part."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, need one")
    top = tops[0]
    active = region(layout, top, ACTIVE["diff"]) + region(layout, top, ACTIVE["tap"])
    active.merge()
    um = layout.dbu
    found = []
    for name, layer in IMPLANTS.items():
        implant = region(layout, top, layer)
        covered = active & implant
        other = active - implant
        # a band 0.125 um wide outside every edge of this implant's active, less what
        # the implant covers and less the other implant's active that butts it
        short = (covered.edges().extended_out(ENCLOSURE_NM) - implant - other - covered).merged()
        if short.is_empty():
            continue
        for edge in covered.edges().each():
            part = db.Edges([edge]).extended_out(ENCLOSURE_NM) & short
            if part.area() == 0:
                continue
            box = part.bbox()
            along, across = (box.width(), box.height()) if edge.dy() == 0 else (box.height(), box.width())
            middle = edge.bbox().center()
            found.append((RULES[name], (middle.x * um, middle.y * um), along * um, (ENCLOSURE_NM - across) * um))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", type=Path, nargs="+")
    arguments = parser.parse_args()

    failed = False
    for path in arguments.gds:
        try:
            found = misses(path)
        except (RuntimeError, ValueError) as error:
            print(f"{path}: can't be read: {error}")
            failed = True
            continue
        for rule, (x, y), length, enclosure in found:
            print(f"{path}: {rule}: implant encloses active by less than 0.125 um: {length:.3f} um of the edge at "
                  f"({x:.3f}, {y:.3f}) has {enclosure:.3f} um")
        print(f"{path}: {len(found)} implant enclosure misses")
        failed = failed or bool(found)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
