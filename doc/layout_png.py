#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py   pictures of the drawn layouts
# ---------------------------------------------------------------------------
# Writes doc/dh_core_layout.png and doc/ith_dac_layout.png from the GDS files
# in build/layout (make layout). The PNG files are generated and committed
# with this script. Run it with $PYTHON_EXE, whose Python has the klayout
# module.

import sys
from pathlib import Path

import klayout.lay as lay

ROOT    = Path(__file__).resolve().parents[1]
LAYERS  = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Cell, width and height in pixels. ith_dac is 557 x 64 um.
PICTURES = [
    ("dh_core", 1200,  800),
    ("ith_dac", 2400,  360),
]


def picture(cell, width, height):
    gds = ROOT / f"build/layout/{cell}.gds"
    png = ROOT / f"doc/{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"{gds} missing, run `make layout` first")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)}")


def main():
    for cell, width, height in PICTURES:
        picture(cell, width, height)


if __name__ == "__main__":
    main()
