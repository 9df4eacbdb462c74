#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py       Writes doc/counter_layout.png from the routed GDS
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "window_counter" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "counter_layout.png"
STYLE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH, HEIGHT = 720, 720

# Layers shown: Metal1 to Metal5 and the TopMetal rings
SHOWN = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing: run make flow first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(STYLE))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(view.cellview(0).cell.dbbox().enlarged(2.0, 2.0))
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
