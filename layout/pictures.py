#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pictures.py  writes the layout pictures in doc/
# ----------------------------------------------------------------------
#
# Run with a Python that has KLayout's module, after `make layout`:
#   $PYTHON_EXE layout/pictures.py
# It writes doc/CELL.png for each drawn cell from build/layout.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = sys.argv[1:] or [
    "bias_mirror", "amp_input", "amp_output", "trim_dac", "feedback_network",
]
SIDE   = 1200                  # pixels, the longer side

# drawn layers shown, by GDS layer and datatype
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (94, 20), (95, 20), (66, 13),
}


def picture(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        shown = layer.current()
        shown.visible = (shown.source_layer, shown.source_datatype) in SHOWN
        view.set_layer_properties(layer, shown)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    scale = SIDE / max(box.width(), box.height())
    width, height = int(scale * box.width()), int(scale * box.height())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        print(f"Error: no layer properties at {properties}", file=sys.stderr)
        return 1
    for cell in CELLS:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            print(f"Error: {gds.relative_to(ROOT)} is not built; run make layout", file=sys.stderr)
            return 1
        png = ROOT / "doc" / f"{cell}.png"
        picture(gds, png, properties)
        print(f"wrote {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
