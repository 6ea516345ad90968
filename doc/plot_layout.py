#!/usr/bin/env python3
"""Renders a drawn cell's GDS to a small PNG with KLayout, in the kit's layer colours."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]


def gds_path(cell):
    path = pathlib.Path(cell)
    if path.suffix == ".gds":
        return path
    return ROOT / "build" / "layout" / f"{cell}.gds"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", help="cell name under build/layout, or a GDS file")
    parser.add_argument("--output", help="PNG to write (default doc/CELL.png)")
    parser.add_argument("--width", type=int, default=1000)
    arguments = parser.parse_args()

    properties = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"plot_layout: no layer properties at {properties} (set PDK_ROOT)")
    gds = gds_path(arguments.cell)
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds} (run make layout first)")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.top_cells():
        sys.exit(f"plot_layout: {gds} holds no cell")
    top = layout.top_cells()[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"plot_layout: {top.name} in {gds} is empty")

    height = max(64, round(arguments.width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    output = pathlib.Path(arguments.output) if arguments.output else ROOT / "doc" / f"{top.name}.png"
    view.save_image(str(output), arguments.width, height)
    print(f"plot_layout: {output} ({arguments.width} x {height}) from {gds}")


if __name__ == "__main__":
    main()
