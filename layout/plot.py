#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay


# name, layer, datatype, colour, stipple
LAYERS = [
    ("NWell", 31, 0, 0xC8C8A0, 1),
    ("pSD", 14, 0, 0xE0C080, 1),
    ("Activ", 1, 0, 0x00A000, 5),
    ("GatPoly", 5, 0, 0xD02020, 0),
    ("Metal1", 8, 0, 0x2040E0, 9),
    ("Metal2", 10, 0, 0xC040C0, 9),
    ("Metal3", 30, 0, 0x00B0B0, 9),
    ("Metal4", 50, 0, 0xE08000, 0),
    ("Metal5", 67, 0, 0x808080, 9),
    ("MIM", 36, 0, 0x604020, 5),
    ("TopMetal1", 126, 0, 0xB0A000, 9),
    ("Labels", 8, 25, 0x000000, 1),
    ("Labels", 10, 25, 0x000000, 1),
    ("Labels", 30, 25, 0x000000, 1),
    ("Labels", 50, 25, 0x000000, 1),
]


def main():
    parser = argparse.ArgumentParser(description="Draws a picture of a layout from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds} does not exist; run make layout first")

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = klay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = int(args.size * box.height() / box.width())
    view.save_image_with_options(args.out, args.size, height, 0, 1, 0, kdb.DBox(), False)
    print(f"wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)")


if __name__ == "__main__":
    main()
