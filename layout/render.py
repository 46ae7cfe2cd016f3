#!/usr/bin/env python3
# ============================================================================
# render.py  PNG of the core layout, doc/sokvar_core_layout.png
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers shown, bottom up: (layer, datatype, colour, dither pattern)
SHOWN = [
    ((64, 20), 0x7a9a7a, 1),    # nwell
    ((65, 20), 0x40b040, 0),    # diff
    ((65, 44), 0x80c080, 0),    # tap
    ((66, 20), 0xd03030, 0),    # poly
    ((66, 13), 0xff9090, 0),    # polyres
    ((67, 20), 0x9a6fd0, 2),    # li
    ((68, 20), 0x3070e0, 2),    # met1
    ((69, 20), 0xe0a020, 2),    # met2
    ((70, 20), 0x20b0b0, 3),    # met3
]


def main():
    parser = argparse.ArgumentParser(description="Renders the core GDS to a PNG.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/sokvar_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/sokvar_core_layout.png"))
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        print(f"no layout at {args.gds}: run make layout first")
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(args.gds, True)
    view.max_hier()

    # shown layers only, in a fixed order
    view.clear_layers()
    for (layer, datatype), colour, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    cell = view.cellview(0).layout().top_cell()
    bbox = cell.dbbox()
    margin = 0.02 * max(bbox.width(), bbox.height())
    box = bbox.enlarged(margin, margin)
    view.zoom_box(box)

    height = max(1, round(args.width * box.height() / box.width()))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"wrote {args.png}: {args.width} x {height} px, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
