#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py       Writes doc/counter_layout.png from the routed GDS
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from plot_core import save_picture  # noqa: E402

GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "window_counter" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "counter_layout.png"
WIDTH, HEIGHT = 720, 720

# Layers shown: Metal1 to Metal5 and the TopMetal rings
SHOWN = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


def main():
    save_picture(GDS, PNG, SHOWN, WIDTH, HEIGHT, 2.0, target="make flow")


if __name__ == "__main__":
    main()
