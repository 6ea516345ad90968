#!/usr/bin/env python3
"""Draws a cell's GDS from build/layout into a small PNG under doc/, in the kit's layer colours."""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
WIDTH = 900


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py CELL")
    cell = sys.argv[1]
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (gds, colours):
        if not path.is_file():
            sys.exit(f"plot_layout: {path} is missing")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        sys.exit(f"plot_layout: {gds} holds no cell {cell}")
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    height = max(64, round(WIDTH * box.height() / box.width()))
    output = ROOT / "doc" / f"{cell}.png"
    view.save_image(str(output), WIDTH, height)
    print(f"plot_layout: wrote {output.relative_to(ROOT)} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
