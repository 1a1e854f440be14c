#!/usr/bin/env python3
"""Render the drawn aarom_core to a PNG.

usage: layout/plot.py [--gds build/gds/aarom_core.gds] [--out docs/plots/aarom_core_layout.png]
"""
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# layer, name, colour, dither pattern (0 solid, 1 hollow, others hatched or dotted)
LAYERS = [
    ((31, 0), "NWell", 0xc8c8c8, 5),
    ((14, 0), "pSD", 0xffd070, 1),
    ((1, 0), "Activ", 0x20a040, 0),
    ((5, 0), "GatPoly", 0xd02020, 0),
    ((6, 0), "Cont", 0x000000, 0),
    ((8, 0), "Metal1", 0x3060ff, 0),
    ((19, 0), "Via1", 0x202020, 0),
    ((10, 0), "Metal2", 0xb040d0, 9),
    ((189, 4), "boundary", 0x000000, 1),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds/aarom_core.gds")
    parser.add_argument("--out", default="docs/plots/aarom_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    if not pathlib.Path(args.gds).is_file():
        sys.exit(f"plot.py: {args.gds}: no such file; run layout/core.py first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.25")
    index = view.load_layout(args.gds, False)
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = pattern != 0
        view.insert_layer(view.end_layers(), node)
    for layer, datatype in ((8, 25), (10, 25)):
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.frame_color = node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(0.3, 0.3)
    height = round(args.width * box.height() / box.width())
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), args.width, height, 0, 0, 0, box, False)
    print(f"wrote {out} from {args.gds}")


if __name__ == "__main__":
    main()
