#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py      Writes doc/channel_layout.png from the macro's GDS
# ------------------------------------------------------------------------------
from plot_core import ROOT, SHOWN, save_picture

GDS = ROOT / "build" / "layout" / "channel.gds"
PNG = ROOT / "doc" / "channel_layout.png"
WIDTH, HEIGHT = 1300, 720


def main():
    save_picture(GDS, PNG, SHOWN, WIDTH, HEIGHT, 4.0)


if __name__ == "__main__":
    main()
