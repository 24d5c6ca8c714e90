"""Picture of a layout drawn by KLayout"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from dintrel.area import AreaError, load

WIDTH = 1600

# Layers drawn, each with its GDS layer, datatype, name, colour and KLayout dither pattern
LAYERS = [
    (64, 20, "nwell", 0xA09000, 3),
    (65, 20, "diff", 0x00A000, 5),
    (65, 44, "tap", 0x8B4513, 9),
    (66, 20, "poly", 0xE00000, 8),
    (67, 20, "li1", 0x9050FF, 13),
    (68, 20, "met1", 0x0050FF, 4),
    (68, 44, "via", 0x002080, 0),
    (69, 20, "met2", 0xE000E0, 8),
    (69, 44, "via2", 0x700070, 0),
    (70, 20, "met3", 0x00B0B0, 5),
    (89, 44, "capm", 0xFFB000, 2),
    (70, 44, "via3", 0x005050, 0),
    (71, 20, "met4", 0xFF6000, 4),
    (71, 44, "via4", 0x803000, 0),
    (72, 20, "met5", 0x606060, 9),
]
LABEL_DATATYPES = (5, 16)

# Pin every option that changes the pixels, so that two runs write the same file
CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "true",
    "text-font": "0",
    "text-color": "#000000",
    "default-text-size": "0.1",
    "default-font-size": "0",
    "apply-text-trans": "true",
    "inst-visible": "false",
    "drop-small-cells": "false",
    "hide-empty-layers": "true",
    "no-stipple": "false",
    "stipple-offset": "true",
    "bitmap-oversampling": "1",
    "highres-mode": "false",
    "subres-mode": "false",
    "drawing-workers": "1",
    "text-lazy-rendering": "false",
    "markers-visible": "false",
    "guiding-shape-visible": "false",
    "abstract-mode-enabled": "false",
    "child-context-enabled": "false",
}


def layer(view, layer_number, datatype, name, colour, pattern, top_only=False):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer_number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.width = 1
    properties.transparent = False
    properties.visible = True
    if top_only:
        properties.set_upper_hier_level(1, False)
    view.insert_layer(view.end_layers(), properties)


def render(gds, png, width=WIDTH):
    layout = load(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{gds}: top cell {tops[0].name} is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    for name, value in CONFIG.items():
        view.set_config(name, value)

    # Load the file into the view and show every level of the hierarchy
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for entry in LAYERS:
        layer(view, *entry)

    # Show the top cell's labels only, framed in their metal's colour so that just the text stands out in black
    colours = {entry[0]: entry[3] for entry in LAYERS if entry[1] == 20}
    labels = sorted({(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())
                     if info.datatype in LABEL_DATATYPES})
    for layer_number, datatype in labels:
        colour = colours.get(layer_number, 0x000000)
        layer(view, layer_number, datatype, f"{layer_number}/{datatype} label", colour, 1, top_only=True)

    # Draw the top cell's box at a fixed size, with one drawing thread
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 1, box, False)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dintrel.picture", description="draw a GDS into a PNG with KLayout")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args(argv)
    try:
        width, height = render(arguments.gds, arguments.png, arguments.width)
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"picture: {arguments.gds} -> {arguments.png}, {width} x {height} px", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
