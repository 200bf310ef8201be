#!/usr/bin/env python3
"""Render the drawn bank to a PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "tiq_bank.gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "tiq_bank.png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show in um; the whole row by default")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # only wells, active, poly and the routing layers, or the contact arrays hide the devices
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        properties.next()

    box = db.DBox(*arguments.window) if arguments.window else view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.resize(arguments.width, height)
    view.zoom_box(box)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"{arguments.png}: {arguments.width} x {height}, {arguments.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
