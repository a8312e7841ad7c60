import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# ASAP7 GDS layers from M2 up, leaving out the cells' own M1
METALS = (
    ("M2", 20, 0x1f77b4),
    ("M3", 30, 0x2ca02c),
    ("M4", 40, 0xff7f0e),
    ("M5", 50, 0xd62728),
    ("M6", 60, 0x9467bd),
    ("M7", 70, 0x8c564b),
)
BOUNDARY = 235


def layer(view, name, number, colour, dither):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{number}/0@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"{args.gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), False)
    for name, number, colour in METALS:
        layer(view, name, number, colour, 1)
    layer(view, "boundary", BOUNDARY, 0x000000, 1)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), args.pixels, args.pixels)
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"{args.png}: {top.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
