#!/usr/bin/env python3
"""Picture of one cell of a GDS, for the documents."""

# The PNG this writes is generated: draw it again from the GDS rather than edit it.

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 layer, fill, stipple; the first in the list is drawn on top
LAYERS = [
    ("met4", (71, 20), 0xe07b00, 5),
    ("MIM", (89, 44), 0x8c564b, 9),
    ("met3", (70, 20), 0x17becf, 5),
    ("met2", (69, 20), 0xd62ad6, 9),
    ("met1", (68, 20), 0x1f4fd0, 5),
    ("li", (67, 20), 0x9467bd, 9),
    ("poly", (66, 20), 0xd62728, 5),
    ("tap", (65, 44), 0x1b7a1b, 9),
    ("diff", (65, 20), 0x2ca02c, 9),
    ("nwell", (64, 20), 0xb8a000, 1),
]


def picture(gds, name, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"layout picture: no file {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise SystemExit(f"layout picture: cannot read {gds}: {str(error).splitlines()[0]}")
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"layout picture: no cell {name} in {gds}")
    view.cellview(index).cell = cell

    view.clear_layers()
    drawn = 0
    for label, (layer, purpose), color, stipple in LAYERS:
        if layout.find_layer(layer, purpose) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.name = label
        properties.source = f"{layer}/{purpose}@{index + 1}"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = stipple
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
        drawn += 1
    if drawn == 0:
        raise SystemExit(f"layout picture: none of the drawn layers is in {gds}")
    view.max_hier()

    box = cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)
    return height


def main():
    parser = argparse.ArgumentParser(description="PNG of one cell of a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="pixels")
    args = parser.parse_args()

    height = picture(args.gds, args.cell, args.png, args.width)
    print(f"{args.png}: {args.width} x {height} pixels, {Path(args.png).stat().st_size / 1000.0:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
