#!/usr/bin/env python3
"""Core layout picture."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="draw a GDS cell as a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900, help="width of the picture")
    args = parser.parse_args()

    # check the inputs
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            print(f"plot_core: {path} not found", file=sys.stderr)
            return 1

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect
    box = view.cellview(0).cell.dbbox()
    height = max(1, int(round(args.pixels * box.height() / max(box.width(), 1e-9))))
    view.save_image(args.png, args.pixels, height)
    print(f"plot_core: wrote {args.png}, {args.pixels} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
