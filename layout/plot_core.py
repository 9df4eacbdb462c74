#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_core.py         Writes doc/core_layout.png from the core's GDS
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PNG = ROOT / "doc" / "core_layout.png"
STYLE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH, HEIGHT = 1400, 660

# Layers shown. Cuts and implants would only blur the picture.
SHOWN = [(31, 0), (1, 0), (14, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)]


def save_picture(gds, png, shown, width, height, margin, target="make layout"):
    """A PNG of a GDS with only the shown (layer, datatype) pairs visible.
    A missing GDS stops the script with the make target that builds it."""
    if not gds.exists():
        sys.exit(f"{gds.relative_to(ROOT)} is missing: run {target} first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(STYLE))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(view.cellview(0).cell.dbbox().enlarged(margin, margin))
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


def main():
    save_picture(GDS, PNG, SHOWN, WIDTH, HEIGHT, 4.0)


if __name__ == "__main__":
    main()
