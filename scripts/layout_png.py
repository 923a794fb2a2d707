#!/usr/bin/env python3
"""Render a GDS to a small PNG with the kit's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Implants, markers and cut arrays hide the devices at this scale and swell
# the file, so we show the wells, diffusion, poly and metals only.
SHOWN = {"Activ": 1, "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
         "Metal4": 50, "Metal5": 67, "TopMetal1": 126}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/naikor_core.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/naikor_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        raise SystemExit(f"layout_png: {args.gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source_layer in SHOWN.values() and node.source_datatype == 0
        layer.next()

    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box.enlarged(1, 1), False)


if __name__ == "__main__":
    main()
