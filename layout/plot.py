#!/usr/bin/env python3
"""Renders a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--gds", default="build/layout/core.gds")
parser.add_argument("--out", default="doc/img/core_layout.png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/plot.py: PDK_ROOT is not set")
colours = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
view = lay.LayoutView()
view.load_layout(args.gds)
view.load_layer_props(str(colours))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Hide the marker and fill layers, which would cover the devices.
for layer in view.each_layer():
    if layer.source_layer in (81, 82, 235, 236) or layer.source_datatype in (5, 13, 16, 44) and layer.source_layer in (66, 86, 89):
        layer.visible = False

box = view.box()
height = round(args.width * box.height() / box.width())
Path(args.out).parent.mkdir(parents=True, exist_ok=True)
view.save_image(args.out, args.width, height)
print(f"{args.out}: {args.width} x {height}")
