#!/usr/bin/env python3
"""Writes doc/plots/cco_pair_layout.png from the drawn CCO pair (run with $PYTHON_EXE)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/cco_pair.gds"
PNG = "doc/plots/cco_pair_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 600
    height = int(width * box.height() / box.width())
    view.save_image(PNG, width, height)
    print(f"wrote {PNG}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
