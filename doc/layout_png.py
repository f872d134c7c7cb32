#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py   picture of the dh_core layout
# ---------------------------------------------------------------------------
# Writes doc/dh_core_layout.png from build/layout/dh_core.gds (make layout).
# The PNG file is generated and committed with this script. Run it with
# $PYTHON_EXE, whose Python has the klayout module.

import sys
from pathlib import Path

import klayout.lay as lay

ROOT    = Path(__file__).resolve().parents[1]
GDS     = ROOT / "build/layout/dh_core.gds"
PNG     = ROOT / "doc/dh_core_layout.png"
LAYERS  = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

WIDTH   = 1200
HEIGHT  = 800


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} missing, run `make layout` first")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
