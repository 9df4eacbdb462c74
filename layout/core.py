#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py              Drawn layout of the onaratiopulse core
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = ROOT / "build" / "layout" / "core.gds"

# ==============================================================================
# Devices
# ==============================================================================
# Sizes are the schematic's (w and l in um, w the total over all units). A
# device named on several rows of its column is split into that many equal
# fingers, which LVS merges back. left: the terminal wired to the strap region
# on the left (s or d), the other goes right. gate: the side its bar runs to.

#           name   model  w      l      d       g       s       left  gate
MIRROR = """
            XM1    nmos   4      80     D1      G       VSS     s     L
            XM2    nmos   4      80     D2      G       VSS     s     L
            XC1    nmos   10     40     IN      VCN     D1      s     L
            XC2    nmos   10     40     OUT     VCN     D2      s     L
            XF     nmos   0.15   14     VDD     IN      G       s     R
            XD     nmos   1      20     G       G       VSS     s     R
            XS     nmos   0.3    60     G       VCN     VSS     s     R
            XL     nmos   16     1      G       VSS     VSS     s     L
"""

LOOP = """
            XF1    pmos   10     1      VSS     SUM     P       s     L
            XF2    pmos   10     1      VSS     IB      Q       s     L
            XFX    pmos   10     0.5    VSS     IA      XB      s     L
            XS     pmos   20     10     S2      VBP     VDD     d     R
            XBP    pmos   4      10     P       VBP     VDD     s     L
            XBQ    pmos   4      10     Q       VBP     VDD     s     L
            XBX    pmos   2      10     XB      VBP     VDD     s     L
            XPB    pmos   2      10     VBP     VBP     VDD     s     L
            XPC    pmos   2      10     VCN     VBP     VDD     s     L
"""

SWITCH = """
            XS0    nmos   0.15   0.13   SUM     TRIM0   K0      s     R
            XD0    nmos   0.15   0.13   VREF    TB0     K0      s     R
            XIN0   nmos   0.15   0.13   TB0     TRIM0   VSS     s     R
            XIP0   pmos   0.3    0.13   TB0     TRIM0   VDD     d     L
            XS1    nmos   0.15   0.13   SUM     TRIM1   K1      s     R
            XD1    nmos   0.15   0.13   VREF    TB1     K1      s     R
            XIN1   nmos   0.15   0.13   TB1     TRIM1   VSS     s     R
            XIP1   pmos   0.3    0.13   TB1     TRIM1   VDD     d     L
            XS2    nmos   0.15   0.13   SUM     TRIM2   K2      s     R
            XD2    nmos   0.15   0.13   VREF    TB2     K2      s     R
            XIN2   nmos   0.15   0.13   TB2     TRIM2   VSS     s     R
            XIP2   pmos   0.3    0.13   TB2     TRIM2   VDD     d     L
            XS3    nmos   0.15   0.13   SUM     TRIM3   K3      s     R
            XD3    nmos   0.15   0.13   VREF    TB3     K3      s     R
            XIN3   nmos   0.15   0.13   TB3     TRIM3   VSS     s     R
            XIP3   pmos   0.3    0.13   TB3     TRIM3   VDD     d     L
            XS4    nmos   0.15   0.13   SUM     TRIM4   K4      s     R
            XD4    nmos   0.15   0.13   VREF    TB4     K4      s     R
            XIN4   nmos   0.15   0.13   TB4     TRIM4   VSS     s     R
            XIP4   pmos   0.3    0.13   TB4     TRIM4   VDD     d     L
"""

BIAS = """
            XV1    nmos   2.5    80     NV      NV      VSS     s     R
            XSD    nmos   1      80     SB      SB      VSS     s     R
            XFS    nmos   0.3    60     VGI     VCN     VSS     s     R
            XFD    nmos   16     20     VGI     VGI     VSS     s     R
            XNB    nmos   3.25   4      VBP     VGI     VSS     s     R
            XIS    nmos   2.8    4      NI      VGI     VSS     s     R
            XV2    nmos   10     40     VCN     VCN     NV      s     R
            XIC    nmos   10     40     IBS     VCN     NI      s     L
            XSH    nmos   1      2      S2      XB      SB      s     R
            XF     nmos   0.15   14     VDD     IREF    VGI     s     R
            XFL    nmos   16     1      VGI     VSS     VSS     d     R
"""

# Translinear quad, every device four 10u/1.5u fingers in one n-well on VREF
QUAD = {"M1": ("SUM", "P"), "M2": ("IB", "Q"), "M3": ("IA", "Q"), "M4": ("OUTIN", "P")}
QUAD_W, QUAD_L = 10.0, 1.5
QUAD_TOP = "M1 M2 M2 M1 M1 M2 M2 M1"      # on S1
QUAD_BOTTOM = "M3 M4 M4 M3 M3 M4 M4 M3"   # on S2

# Trim DAC units, bottom to top, one letter a unit: R reference, F fixed, 0 to 4
# the bits. The string reads the same both ways, so every branch is centred.
DAC_UNITS = ("RFRF4RFRFR3FRRF4RFRFRFR4FR2RF3RFRFR4FRFRRF4RFRFR3FRFR4RF1RFRFRFR4RF2RFR3FRFR4FR0"
             "RF4RFRF3RFR2FR4RFRFRFR1FR4RFRF3RFRFR4FRRFRF4RFRFR3FR2RF4RFRFRFR4FRRF3RFRFR4FRFR")
DAC_MAIN = (0.3, 200.0)                    # XR, XFX, XB0 to XB4 unit
DAC_CASCODE = (0.15, 200.0)                # XCR, XCF, XC0 to XC4 unit
DAC_BRANCH = {"R": ("DR", "IREF"), "F": ("DF", "SUM"), "0": ("D0", "K0"), "1": ("D1", "K1"),
              "2": ("D2", "K2"), "3": ("D3", "K3"), "4": ("D4", "K4")}
DAC_DUMMIES = 2

# MIM capacitors, left to right: name, side (um), top plate, bottom plate
CAPS = """
            A.XCC     36     PDA     VSS
            B.XCC     36     PDB     VSS
            O.XCC     36     OUTIN   VSS
            DAC.XCC   52     IREF    VSS
            XCX       40     IA      VSS
            XCS       26     SUM     VSS
            XCB       45     IB      VSS
            XCO       26     OUTIN   VSS
            XCBP      20     VBP     VDD
"""

# ==============================================================================
# Placement plans
# ==============================================================================
# A group is a row of strap regions and device columns. Each column stacks its
# rows upwards; tap is a substrate or well tie, ~NAME a dummy of NAME's finger
# with every terminal on the column's dummy net, | a break between n-wells.

MIRROR_PLAN = [
    ("straps", "VSS G", {}),
    ("column", "tap ~XM1 XM1 XM2 XM2 XM1 ~XM1 tap XD XS XL XL", {"dummy": "VSS"}),
    ("straps", "G D1 D2 VCN VSS", {}),
    ("column", "tap ~XC1 XC1 XC2 XC2 XC1 ~XC1 tap XF", {"dummy": "VSS"}),
    ("straps", "IN OUT VDD", {}),
]

LOOP_PLAN = [
    ("quad", "", {}),
    ("straps", "P Q SUM IB S1 S2 IA OUTIN XB", {"pad": 1.0}),
    ("column", "tap:P XF1 | tap:Q XF2 | tap:XB XFX", {"well": True}),
    ("straps", "VSS S2", {"pad": 1.2}),
    ("column", "tap:VDD XS XS XS XS XS XS XS XS XS XS tap:VDD", {"well": "VDD"}),
    ("straps", "VDD VBP", {}),
    ("column", "tap:VDD XBP XBP XBQ XBQ XBX XPB XPC tap:VDD", {"well": "VDD"}),
    ("straps", "P Q XB VBP VCN", {"pad": 1.0}),
]

SWITCH_PLAN = [
    ("straps", "K0 K1 K2 K3 K4 VSS", {}),
    ("column", "tap XS0 XD0 XIN0 XS1 XD1 XIN1 XS2 XD2 XIN2 tap XS3 XD3 XIN3 XS4 XD4 XIN4 tap", {}),
    ("straps", "SUM VREF TB0 TB1 TB2 TB3 TB4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4", {"pad": 0.6}),
    ("column", "tap:VDD XIP0 XIP1 XIP2 XIP3 XIP4", {"well": "VDD"}),
    ("straps", "VDD", {}),
]

BIAS_PLAN = [
    ("straps", "VSS", {}),
    ("column", "tap XV1 XSD XFS XFD XFD tap XNB XIS", {}),
    ("straps", "NV SB NI VGI VCN VBP VSS", {}),
    ("column", "tap XV2 XIC XSH XF tap XFL XFL", {}),
    ("straps", "VCN IBS S2 XB VDD IREF VGI VSS", {}),
]

# ==============================================================================
# Channel
# ==============================================================================
# Horizontal Metal3 lanes under the device groups, bottom to top. Straps drop
# onto them from above, the DAC and the capacitors rise onto them from below.
# Nets that share a lane are drawn apart along it. S1 is VREF on its own lane,
# joined to the VREF pin at the block's edge only.

#           nets                 width  port
LANES = """
            VSS                  1.0    yes
            VGI                  0.3    -
            VCN                  0.3    -
            IREF                 0.3    yes
            SUM                  0.3    -
            K0                   0.3    -
            K1                   0.3    -
            K2                   0.3    -
            K3                   0.3    -
            K4                   0.3    -
            IA                   0.3    -
            IB                   0.3    -
            OUTIN                0.3    -
            P                    0.3    -
            Q                    0.3    -
            S2                   0.3    -
            XB                   0.3    -
            A.G,B.G,O.G          0.3    -
            VBP                  0.3    -
            PDA                  0.3    yes
            PDB                  0.3    yes
            CINT                 0.3    yes
            IBS                  0.3    yes
            TRIM0                0.3    yes
            TRIM1                0.3    yes
            TRIM2                0.3    yes
            TRIM3                0.3    yes
            TRIM4                0.3    yes
            S1                   0.3    -
            VREF                 0.6    yes
            VDD                  1.0    yes
"""

# ==============================================================================
# Layers and drawing rules
# ==============================================================================
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25),
}

GRID = 0.005
WIRE = 0.30          # routed wires, Metal1 to Metal4
PITCH = 0.60         # straps and lanes
CUT = 0.19           # Via1 to Via4
PAD = 0.38           # via landing inside a stack, meets the Metal2 minimum area
ROW_GAP = 1.00       # from a row's active top to the next row
MARGIN = 1.20        # strap centre to a region's edge
WELL = 0.90          # n-well beyond the pMOS rows it holds
LANE_GAP = 0.30      # lane edge to lane edge

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
library = pya.Library.library_by_name("SG13_dev")
variants = {}
lane_taps = []       # (net, x, layer) where a strap, drop or riser meets its lane


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYER[layer])).insert(shape)


def hwire(layer, x1, x2, y, width=WIRE):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, lower, upper):
    """Cuts from Metal<lower> up to Metal<upper>.

    The metals in between get a pad of their own, the ends one as wide as a wire,
    so that two vias on one strap leave no notch."""
    for level in range(lower, upper):
        box(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for level in range(max(lower, 2), upper + 1):
        size = PAD if lower < level < upper else WIRE
        box(f"Metal{level}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {k: v for k, v in params.items()})
    top.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(snap(x), snap(y))))


def um(value):
    return f"{value:g}u"


# ==============================================================================
# Fingers
# ==============================================================================
class Finger:
    """One single-gate PCell at (x, y): its strips, gate and outline."""

    def __init__(self, model, w, l, x, y):
        self.model, self.w, self.l, self.x, self.y = model, w, l, x, y
        narrow = w < 0.3 - 1e-9
        self.height = 0.3 if narrow else w
        self.left = x + 0.15
        self.right = x + l + (0.59 if narrow else 0.53)
        self.gate = (x + (0.37 if narrow else 0.34), x + (0.37 if narrow else 0.34) + l)
        self.length = l + (0.74 if narrow else 0.68)
        self.middle = y + self.height / 2
        place(model, x, y, w=um(w), l=um(l), ng=1)

    @property
    def top(self):
        return self.y + self.height

    def gate_contact(self, side, reach=(), below=False, at=None):
        """Poly contacts at the gate's top (or bottom) end and the Metal1 bar through them.

        The bar runs on to every x in reach, or stays a pad. Returns its centre line."""
        g0, g1 = self.gate
        edge = self.y if below else self.top
        sign = -1 if below else 1
        if at is not None:
            box("GatPoly", g0, edge, g1, edge + sign * 0.57)
            contacts = [at]
        elif g1 - g0 < 0.3:
            centre = (g0 + g1) / 2
            box("GatPoly", centre - 0.15, edge + sign * 0.10, centre + 0.15, edge + sign * 0.57)
            box("GatPoly", g0, edge, g1, edge + sign * 0.10)
            contacts = [centre]
        else:
            box("GatPoly", g0, edge, g1, edge + sign * 0.57)
            count = 1 if g1 - g0 < 2 else 2
            start, step = (g0 + 0.15, 0.5) if side == "L" else (g1 - 0.15, -0.5)
            contacts = [start + step * i for i in range(count)]
        for cx in contacts:
            box("Cont", cx - 0.08, edge + sign * 0.34, cx + 0.08, edge + sign * 0.50)
        line = edge + sign * GATE_LINE
        x1 = min([min(contacts) - 0.15] + [x - WIRE / 2 for x in reach])
        x2 = max([max(contacts) + 0.15] + [x + WIRE / 2 for x in reach])
        hwire("Metal1", x1, x2, line)
        return line

    def strip_pad(self, x, at_top):
        """Metal1 landing for a via on one strip's end."""
        y = self.top - 0.19 if at_top else self.y + 0.19
        box("Metal1", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
        return y


GATE_LINE = 0.42     # gate bar centre beyond the active's edge


def to_left(region, net, x, y):
    """Metal1 from x to the net's strap on the left."""
    strap = region.join(net, y)
    hwire("Metal1", strap - WIRE / 2, x, y)
    via(strap, y, 1, 2)


def to_right(region, net, x, y):
    """Up to Metal3 at x and on to the net's strap on the right."""
    strap = region.join(net, y)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(x, y, 1, 3)
    hwire("Metal3", x - WIRE / 2, strap + WIRE / 2, y)
    via(strap, y, 2, 3)


# ==============================================================================
# Groups of columns and strap regions
# ==============================================================================
class Region:
    def __init__(self, nets, x, pad):
        self.nets = nets
        self.x = {net: x + pad + MARGIN + i * PITCH for i, net in enumerate(nets)}
        self.width = 2 * (pad + MARGIN) + (len(nets) - 1) * PITCH
        self.taps = {net: [] for net in nets}

    def join(self, net, y):
        if net not in self.x:
            raise KeyError(f"no strap for {net} in the region with {' '.join(self.nets)}")
        self.taps[net].append(y)
        return self.x[net]


def parse(table):
    rows = {}
    for line in table.strip().splitlines():
        name, model, w, l, d, g, s, left, gate = line.split()
        rows[name] = dict(model=model, w=float(w), l=float(l), d=d, g=g, s=s, left=left, gate=gate)
    return rows


def finger_counts(plan):
    counts = {}
    for kind, spec, _ in plan:
        if kind == "column":
            for token in spec.split():
                if token[0] not in "~|" and not token.startswith("tap"):
                    counts[token] = counts.get(token, 0) + 1
    return counts


def build_group(plan, table, x0, y0, rename=lambda net: net):
    devices = parse(table)
    counts = finger_counts(plan)
    items, x = [], x0
    for kind, spec, options in plan:
        if kind == "straps":
            region = Region([rename(net) for net in spec.split()], x, options.get("pad", 0.0))
            items.append(region)
            x += region.width
        elif kind == "column":
            width = max(devices[t.lstrip("~")]["l"] + 0.74 for t in spec.split() if t[0] != "|" and not t.startswith("tap"))
            items.append(("column", spec, options, x, width))
            x += width
        else:
            items.append(("quad", x))
            x += quad_width()
    height = 0.0
    for index, item in enumerate(items):
        if isinstance(item, Region):
            continue
        right = items[index + 1] if index + 1 < len(items) else None
        left = items[index - 1] if index > 0 else None
        if item[0] == "quad":
            height = max(height, draw_quad(item[1], y0, right))
        else:
            _, spec, options, cx, _ = item
            height = max(height, draw_column(spec, options, devices, counts, cx, item[4], y0, left, right, rename))
    for item in items:
        if isinstance(item, Region):
            draw_straps(item)
    return x, height


def draw_column(spec, options, devices, counts, x, width, y, left, right, rename):
    well = options.get("well")
    dummy = rename(options.get("dummy", "VSS"))
    segments = " ".join(spec.split()).split("|")
    start = y
    for segment in segments:
        first = y
        tie = None
        for token in segment.split():
            if token.startswith("tap"):
                net = rename(token.split(":")[1]) if ":" in token else ("VDD" if well else "VSS")
                tie = net
                on_left = net in left.x
                at = x if on_left else x + width - 1.0
                place("ntap1" if well else "ptap1", at, y, w="1u", l="1u")
                (to_left if on_left else to_right)(left if on_left else right, net, at + 0.5, y + 0.5)
                y += 1.0 + ROW_GAP
                continue
            name = token.lstrip("~")
            device = devices[name]
            finger = Finger(device["model"], device["w"] / counts[name], device["l"], x, y)
            if token[0] == "~":
                to_left(left, dummy, finger.left, finger.middle)
                line = finger.gate_contact("L", reach=(finger.left, finger.right))
                vwire("Metal1", finger.left, finger.top, line, 0.16)
                vwire("Metal1", finger.right, finger.top, line, 0.16)
            else:
                near, far = ("s", "d") if device["left"] == "s" else ("d", "s")
                to_left(left, rename(device[near]), finger.left, finger.middle)
                to_right(right, rename(device[far]), finger.right, finger.middle)
                line = finger.top + GATE_LINE
                gate = rename(device["g"])
                if device["gate"] == "L":
                    finger.gate_contact("L", reach=(left.join(gate, line),))
                    via(left.x[gate], line, 1, 2)
                else:
                    turn = finger.right + 0.6
                    finger.gate_contact("R", reach=(turn,))
                    to_right(right, gate, turn, line)
            y = finger.top + ROW_GAP
        if well:
            box("NWell", x - WELL, first - WELL, x + width_of(segment, devices) + WELL, y - ROW_GAP + WELL)
        y += 2.8 if len(segments) > 1 else 0.0
    return y - start


def width_of(segment, devices):
    return max(devices[t.lstrip("~")]["l"] + 0.74 for t in segment.split() if not t.startswith("tap"))


def draw_straps(region):
    for net, taps in region.taps.items():
        if not taps:
            continue
        lane = LANE_Y.get(net)
        ends = list(taps)
        if lane is not None:
            ends.append(lane)
            lane_taps.append((net, region.x[net], "Metal2"))
            via(region.x[net], lane, 2, 3)
        if len(ends) > 1:
            vwire("Metal2", region.x[net], min(ends) - WIRE / 2, max(ends) + WIRE / 2)


# ==============================================================================
# Translinear quad
# ==============================================================================
QUAD_FIRST = 2.60    # first active finger from the left dummy
QUAD_STEP = QUAD_L + 0.38


QUAD_ROW = QUAD_FIRST + 7 * QUAD_STEP + 2 * (QUAD_L + 0.68) + 0.42


def quad_width():
    return 2.5 + QUAD_ROW + 2.3 + WELL


def draw_quad(x0, y0, region):
    """Two rows of eight fingers that share diffusion, dummies at both ends."""
    x = x0 + 2.5                                     # room for the well tie
    bottom = y0 + 2.2
    upper = bottom + QUAD_W + 5.0
    rows = ((upper, QUAD_TOP.split(), "S1", False), (bottom, QUAD_BOTTOM.split(), "S2", True))
    for y, order, source, gates_below in rows:
        fingers = [Finger("pmos", QUAD_W, QUAD_L, x + QUAD_FIRST + i * QUAD_STEP, y) for i in range(8)]
        dummies = [Finger("pmos", QUAD_W, QUAD_L, x, y),
                   Finger("pmos", QUAD_W, QUAD_L, fingers[-1].x + QUAD_L + 0.68 + 0.42, y)]
        inner = -1 if gates_below else 1             # towards the other row
        # drains and sources between the rows
        bars = {}
        for offset, net in zip((1.0, 1.6, 2.2), ([QUAD[order[0]][0], QUAD[order[1]][0], source])):
            bars[net] = (y + QUAD_W + offset) if gates_below else (y - offset)
        strips = [fingers[0].left] + [f.right for f in fingers]
        for k, sx in enumerate(strips):
            if k % 2:
                net = source
            else:
                neighbour = order[k] if k < 8 else order[7]
                net = QUAD[neighbour][0]
            pad = fingers[0].strip_pad(sx, at_top=gates_below)
            via(sx, pad, 1, 2)
            vwire("Metal2", sx, pad, bars[net])
            via(sx, bars[net], 2, 3)
        for dummy in dummies:
            for sx in (dummy.left, dummy.right):
                pad = dummy.strip_pad(sx, at_top=gates_below)
                via(sx, pad, 1, 2)
                vwire("Metal2", sx, pad, bars[source])
                via(sx, bars[source], 2, 3)
            line = dummy.gate_contact("L", reach=(dummy.left, dummy.right), below=gates_below)
            for sx in (dummy.left, dummy.right):
                vwire("Metal1", sx, dummy.top if not gates_below else dummy.y, line, 0.16)
        # gates on the outer side
        gate_bars = {}
        for offset, net in ((0.9, "P"), (1.5, "Q")):
            gate_bars[net] = (y - GATE_LINE - offset) if gates_below else (y + QUAD_W + GATE_LINE + offset)
        for finger, name in zip(fingers, order):
            net = QUAD[name][1]
            centre = sum(finger.gate) / 2
            line = finger.gate_contact("L", below=gates_below, at=centre)
            via(centre, line, 1, 2)
            vwire("Metal2", centre, line, gate_bars[net])
            via(centre, gate_bars[net], 2, 3)
        for net, bar in list(bars.items()) + list(gate_bars.items()):
            strap = region.join(net, bar)
            hwire("Metal3", dummies[0].left - WIRE / 2, strap + WIRE / 2, bar)
            via(strap, bar, 2, 3)
        box("pSD", x - 0.18, y - 0.30, x + QUAD_ROW + 0.18, y + QUAD_W + 0.30)
        if not gates_below:
            for tie, strip in ((x - 2.0, dummies[0].left), (x + QUAD_ROW + 0.8, dummies[1].right)):
                place("ntap1", tie, y + QUAD_W / 2 - 0.5, w="1u", l="1u")
                hwire("Metal1", min(tie + 0.5, strip), max(tie + 0.5, strip), y + QUAD_W / 2)
    box("NWell", x0, bottom - WELL, x0 + quad_width() - WELL, upper + QUAD_W + WELL)
    return upper + QUAD_W + GATE_LINE + 1.5 + 0.5 - y0


# ==============================================================================
# Trim DAC unit array
# ==============================================================================
def draw_dac(x0, y0):
    """Unit column, branch straps, cascode column, drain straps; returns the width and height."""
    tap_x = x0
    main_x = x0 + 1.6
    main_w, main_l = DAC_MAIN
    casc_w, casc_l = DAC_CASCODE
    middle = [branch for branch in "RF1234"]
    middle_x = {b: main_x + main_l + 0.68 + 0.6 + i * PITCH for i, b in enumerate(middle)}
    casc_x = middle_x["4"] + 0.9
    drain = "RF01234"
    drain_x = {b: casc_x + casc_l + 0.74 + 0.6 + i * PITCH for i, b in enumerate(drain)}
    right_tap = drain_x["4"] + 0.9
    units = len(DAC_UNITS) + 2 * DAC_DUMMIES
    first = y0 + 1.2
    rows = [first + i * PITCH for i in range(units)]
    spans = {}
    for i, y in enumerate(rows):
        unit = Finger("nmos", main_w, main_l, main_x, y)
        casc = Finger("nmos", casc_w, casc_l, casc_x, y)
        branch = i - DAC_DUMMIES
        if 0 <= branch < len(DAC_UNITS):
            letter = DAC_UNITS[branch]
            hwire("Metal1", unit.right - 0.08, casc.left + 0.08, unit.middle)
            if letter in middle_x:
                via(middle_x[letter], unit.middle, 1, 2)
            hwire("Metal1", casc.right - 0.08, drain_x[letter] + WIRE / 2, casc.middle)
            via(drain_x[letter], casc.middle, 1, 2)
            spans.setdefault(letter, []).append(unit.middle)
    # gate sheets, contact bars at both ends, dummies tied to the bars
    low, high = rows[0], rows[-1]
    for finger_x, (w, l), gap in ((main_x, DAC_MAIN, 0.34), (casc_x, DAC_CASCODE, 0.37)):
        height = max(w, 0.3)
        g0, g1 = finger_x + gap, finger_x + gap + l
        box("GatPoly", g0, low - 0.37, g1, high + height + 0.37)
        for edge, sign in ((low, -1), (high + height, 1)):
            for k in range(20):
                cx = g0 + 0.5 + k * (l - 1.0) / 19
                box("Cont", cx - 0.08, edge + sign * 0.14, cx + 0.08, edge + sign * 0.30)
            line = edge + sign * 0.22
            left, right = finger_x + 0.07, finger_x + l + (0.67 if w < 0.3 else 0.61)
            box("Metal1", left, line - 0.15, right, line + 0.15)
        for sx in (finger_x + 0.15, finger_x + l + (0.59 if w < 0.3 else 0.53)):
            vwire("Metal1", sx, low - 0.22, rows[DAC_DUMMIES - 1] + height, 0.16)
            vwire("Metal1", sx, rows[-DAC_DUMMIES], high + height + 0.22, 0.16)
    # sources
    box("Metal1", tap_x + 0.08, rows[DAC_DUMMIES], main_x + 0.23, rows[-DAC_DUMMIES - 1] + main_w)
    place("ptap1", tap_x, low - 0.5, w="1u", l=um(snap(high + 1.0 - low)))
    place("ptap1", right_tap, low - 0.5, w="1u", l=um(snap(high + 1.0 - low)))
    # branch straps
    for letter, ys in spans.items():
        if letter in middle_x and len(ys) > 1:
            vwire("Metal2", middle_x[letter], min(ys) - WIRE / 2, max(ys) + WIRE / 2)
    top_edge = high + 1.0
    risers = {}
    for letter, ys in spans.items():
        net = DAC_BRANCH[letter][1]
        risers[net] = (drain_x[letter], min(ys))
    risers["VGI"] = (main_x + 120.0, high + main_w + 0.22)
    risers["VCN"] = (casc_x + 120.0, high + 0.3 + 0.22)
    risers["VSS"] = (tap_x + 0.5, high)
    dac_risers.extend(risers.items())
    dac_risers.append(("VSS", (right_tap + 0.5, high)))
    return right_tap + 1.0 - x0, top_edge + 0.5 - y0


dac_risers = []


def draw_risers():
    for net, (x, y) in dac_risers:
        via(x, y, 1, 2)
        lane = LANE_Y[net]
        vwire("Metal2", x, y - WIRE / 2, lane + WIRE / 2)
        via(x, lane, 2, 3)
        lane_taps.append((net, x, "Metal2"))


# ==============================================================================
# Capacitor row
# ==============================================================================
def draw_caps(x0, y0):
    """MIM capacitors bottom-aligned; each top plate rises on Metal4 to its lane."""
    x = x0
    plate = y0 + 0.6
    joined = []
    for line in CAPS.strip().splitlines():
        name, side, top_net, bottom_net = line.split()
        side = float(side)
        place("cmim", x + 0.6, plate, w=um(side), l=um(side))
        cx, lid = x + 0.6 + side / 2, plate + side
        box("TopMetal1", cx - 1.0, lid - 2.0, cx + 1.0, lid + 2.6)
        box("Metal5", cx - 0.5, lid + 1.4, cx + 0.5, lid + 2.4)
        box("TopVia1", cx - 0.21, lid + 1.69, cx + 0.21, lid + 2.11)
        via(cx, lid + 1.9, 4, 5)
        cap_risers.append((top_net, cx, lid + 1.9))
        if bottom_net == "VSS":
            joined.append((x, x + side + 1.2))
        else:
            box("Metal5", x + side + 1.2, plate + 1.0, x + side + 2.4, plate + 2.0)
            via(x + side + 1.8, plate + 1.5, 4, 5)
            cap_risers.append((bottom_net, x + side + 1.8, plate + 1.5))
        x += side + 1.2 + 1.5
    box("Metal5", joined[0][0], y0 - 0.6, joined[-1][1], y0 + 0.2)
    via(joined[0][0] + 0.5, y0 - 0.2, 4, 5)
    cap_risers.append(("VSS", joined[0][0] + 0.5, y0 - 0.2))
    return x - x0


cap_risers = []


def draw_cap_risers():
    for net, x, y in cap_risers:
        lane = LANE_Y[net]
        vwire("Metal4", x, y - WIRE / 2, lane + WIRE / 2)
        via(x, lane, 3, 4)
        lane_taps.append((net, x, "Metal4"))


# ==============================================================================
# Lanes and pins
# ==============================================================================
LANE_Y = {}
PORTS = []


def set_lanes(y0):
    y = y0
    for line in LANES.strip().splitlines():
        nets, width, port = line.split()
        width = float(width)
        y += width / 2
        for net in nets.split(","):
            LANE_Y[net] = y
            LANE_WIDTH[net] = width
            if port == "yes":
                PORTS.append(net)
        y += width / 2 + LANE_GAP
    return y


LANE_WIDTH = {}


def draw_lanes(x_edge):
    spans = {}
    for net, x, _ in lane_taps:
        spans.setdefault(net, []).append(x)
    for net in PORTS:
        spans.setdefault(net, []).append(x_edge + 0.3)
    spans.setdefault("S1", []).append(x_edge + 0.9)
    for net, xs in spans.items():
        hwire("Metal3", min(xs) - 0.3, max(xs) + 0.3, LANE_Y[net], LANE_WIDTH[net])
    # S1 meets VREF at the pin only
    via(x_edge + 0.9, LANE_Y["S1"], 2, 3)
    via(x_edge + 0.9, LANE_Y["VREF"], 2, 3)
    vwire("Metal2", x_edge + 0.9, LANE_Y["S1"] - WIRE / 2, LANE_Y["VREF"] + WIRE / 2)
    for net in PORTS:
        top.shapes(layout.layer(*LAYER["Metal3.text"])).insert(pya.DText(net, snap(x_edge + 0.3), snap(LANE_Y[net])))


# ==============================================================================
# Floorplan
# ==============================================================================
def mirror_names(prefix, pins):
    def rename(net):
        if net in pins:
            return pins[net]
        if net in ("VCN", "VDD", "VSS"):
            return net
        return f"{prefix}.{net}"
    return rename


def main():
    edge = 0.0
    cap_y = 1.0
    caps_width = draw_caps(edge + 3.0, cap_y)
    dac_y = cap_y + 0.6 + 52.0 + 4.0
    dac_width, dac_height = draw_dac(edge + 3.0, dac_y)
    channel = set_lanes(dac_y + dac_height + 1.0)
    group_y = channel + 1.5
    x = edge + 3.0
    for prefix, pins in (("A", {"IN": "PDA", "OUT": "IA"}), ("B", {"IN": "PDB", "OUT": "IB"}),
                         ("O", {"IN": "OUTIN", "OUT": "CINT"})):
        x, _ = build_group(MIRROR_PLAN, MIRROR, x, group_y, mirror_names(prefix, pins))
        x += 1.0
    x, _ = build_group(LOOP_PLAN, LOOP, x, group_y)
    x += 1.0
    x, _ = build_group(SWITCH_PLAN, SWITCH, x, group_y)
    x += 1.0
    x, _ = build_group(BIAS_PLAN, BIAS, x, group_y)
    draw_risers()
    draw_cap_risers()
    draw_lanes(edge)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box_um = top.dbbox()
    print(f"core: {box_um.width():.1f} x {box_um.height():.1f} um, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
