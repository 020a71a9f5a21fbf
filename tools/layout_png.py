"""Write doc/rf_core_layout.png from the built layout: the whole core, and the quad and its loads enlarged.

Run with make layout-png after make layout; the picture is generated, never drawn by hand.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "rf_core.gds"
PNG = ROOT / "doc" / "rf_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1000


def snapshot(layout_file, box, height):
    view = lay.LayoutView()
    view.load_layout(str(layout_file), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_box(box)
    return view.get_pixels(WIDTH, height)


def main():
    if not GDS.is_file():
        print(f"layout_png: {GDS} is missing, run make layout first", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    whole = top.dbbox()

    # the quad and its loads are the two bottom rows, centred on the differential axis
    quad = db.DBox(-30.0, whole.bottom, 30.0, whole.bottom + 0.09 * whole.height())
    upper = snapshot(GDS, whole, int(WIDTH * whole.height() / whole.width()))
    lower = snapshot(GDS, quad, int(WIDTH * quad.height() / quad.width()))

    picture = lay.PixelBuffer(WIDTH, upper.height() + lower.height())
    picture.fill(0xffffffff)
    for x in range(WIDTH):
        for y in range(upper.height()):
            picture.set_pixel(x, y, upper.pixel(x, y))
        for y in range(lower.height()):
            picture.set_pixel(x, upper.height() + y, lower.pixel(x, y))
    picture.write_png(str(PNG))
    return 0


if __name__ == "__main__":
    sys.exit(main())
