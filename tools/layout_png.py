#!/usr/bin/env python3
# ==============================================================================
# layout_png.py -- picture of a drawn block from its GDS
# ==============================================================================
"""Write a PNG of a GDS's top cell with the kit's layer colours (run with $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"error: {arguments.gds}: no such file", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"error: {LAYERS}: no layer properties", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(arguments.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(arguments.png), arguments.width, height)
    print(f"{arguments.png}: {box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
