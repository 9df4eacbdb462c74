#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py              Drawn layout of the onaratiopulse core
# ------------------------------------------------------------------------------
import functools

from drawing import GATE_LINE, WIRE, Canvas, Finger, microns, snap

# ==============================================================================
# Devices
# ==============================================================================
# Sizes in um as in the schematic, w summed over all units. A device named on
# several rows of its column is split into that many equal fingers, which LVS
# merges back. left is the terminal wired to the strap region on the left, and
# the other goes right. gate is the side its bar runs to.

#           name   model  w      l      d       g       s       left  gate
MIRROR = """
            XM1    nmos   4      80     D1      G       VSS     s     L
            XM2    nmos   4      80     D2      G       VSS     s     L
            XC1    nmos   10     40     IN      VCN     D1      s     L
            XC2    nmos   10     40     OUT     VCN     D2      s     L
            XF     nmos   0.15   14     VREF    IN      G       s     R
            XD     nmos   1      20     G       G       VSS     s     R
            XS     nmos   0.3    60     G       VCN     VSS     s     R
            XL     nmos   16     1      G       VSS     VSS     s     L
"""

LOOP = """
            XF1    pmos   4      1      VSS     SUM     P       s     L
            XF2    pmos   4      1      VSS     IB      Q       s     L
            XFX    pmos   10     0.5    VSS     IA      XB      s     L
            XM3C   pmos   4      0.5    IA      IB      D3      s     L
            XM4C   pmos   4      0.5    OUTIN   SUM     D4      s     L
            XS     pmos   20     10     S2      VBP     VDD     d     R
            XBP    pmos   4      10     P       VBP     VDD     s     L
            XBQ    pmos   4      10     Q       VBP     VDD     s     L
            XBX    pmos   2      10     XB      VBP     VDD     s     L
            XPB    pmos   20     10     VBP     VBP     VDD     s     L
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
            XFS    nmos   0.3    60     VGI     VCN     VSS     s     L
            XFD    nmos   16     20     VGI     VGI     VSS     s     R
            XNB    nmos   37     4      NB      VGI     VSS     d     L
            XNC    nmos   4      40     VBP     VREF    NB      d     L
            XIS    nmos   2.55   4      NI      VGI     VSS     d     L
            XV2    nmos   10     40     VCN     VCN     NV      d     L
            XIC    nmos   10     40     IBS     VCN     NI      d     L
            XSH    nmos   1      2      S2      XB      SB      d     L
            XF     nmos   0.15   14     VREF    IREF    VGI     d     L
            XFL    nmos   16     1      VGI     VSS     VSS     s     L
"""

# Translinear quad, drain and gate of each device, rows of fingers
QUAD = {"M1": ("SUM", "P"), "M2": ("IB", "Q"), "M3": ("D3", "Q"), "M4": ("D4", "P")}
QUAD_W, QUAD_L = 10.0, 1.5
QUAD_TOP = "M1 M2 M2 M1 M1 M2 M2 M1"       # on S1
QUAD_BOTTOM = "M3 M4 M4 M3 M3 M4 M4 M3"    # on S2

# Trim DAC units per branch: R reference, F fixed, 0 to 4 the bits
DAC_COUNTS = {"R": 58, "F": 46, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1}


def dac_order(counts):
    """Units bottom to top, one letter a unit, reading the same both ways.

    The odd branch (bit 0) takes the centre. Each half is filled by taking at
    every row the branch furthest behind its even share, so every branch is
    spread along the column and centred on its middle row.
    """
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) != 1:
        raise ValueError(f"exactly one branch may have an odd count, not {odd}")
    half = {letter: count // 2 for letter, count in counts.items()}
    rows, placed = sum(half.values()), dict.fromkeys(counts, 0)
    order = []
    for row in range(rows):
        letter = max(half, key=lambda name: (half[name] * (row + 1) / rows - placed[name], half[name]))
        placed[letter] += 1
        order.append(letter)
    if placed != half:
        raise ValueError(f"unit order came out as {placed}, not {half}")
    return "".join(order) + odd[0] + "".join(reversed(order))


DAC_UNITS = dac_order(DAC_COUNTS)
DAC_UNIT = (0.3, 200.0)                    # XR, XFX, XB0 to XB4
DAC_CASCODE = (0.15, 200.0)                # XCR, XCF, XC0 to XC4
DAC_DRAIN = {"R": "IREF", "F": "SUM", "0": "K0", "1": "K1", "2": "K2", "3": "K3", "4": "K4"}
DAC_DUMMIES = 2                            # rows at each end of a gate sheet
DAC_SHEETS = 3                             # sheets of 49 rows (29.1 um): every unit within 15.3 um of a tie
TIE_STRIP = 0.6                            # substrate tie strip below and above each sheet
TIE_CLEAR = 0.75                           # sheet's outer rows to a tie strip: poly, contacts and bar fit

# MIM capacitors, left to right
#           name      side   top     bottom
CAPS = """
            A.XCC     36     PDA     VSS
            XCX       20     IA      VSS
            B.XCC     36     PDB     VSS
            XCB       45     IB      VSS
            O.XCC     36     OUTIN   VSS
            XCO       26     OUTIN   VSS
            DAC.XCC   52     IREF    VSS
            XCS       26     SUM     VSS
            XCBP      20     VBP     VDD
"""

# ==============================================================================
# Placement plans
# ==============================================================================
# A group is a row of strap regions and device columns, and each column stacks
# its rows upwards. tap is a substrate or well tie, ~NAME a dummy of NAME's
# finger with every terminal on the column's dummy net, | a break between wells.
# A region's guard runs a VSS strap on each side of that net's strap.
# A substrate tie spans its column, and every nMOS finger lies within the
# 20 um of the latch-up rule LU.b from a tie below or above it: the mirror's
# first column ends with a tie above its XL fingers for that.

MIRROR_PLAN = [
    ("straps", "VSS G", {}),
    ("column", "tap ~XM1 XM1 XM2 XM2 XM1 ~XM1 tap XD XS XL XL tap", {"dummy": "VSS"}),
    ("straps", "G D1 D2 VCN VSS", {}),
    ("column", "tap ~XC1 XC1 XC2 XC2 XC1 ~XC1 tap XF", {"dummy": "VSS"}),
    ("straps", "IN OUT VREF", {"guard": "OUT"}),
]

LOOP_PLAN = [
    ("quad", "", {}),
    ("straps", "P Q SUM IB S1 S2 D3 D4 IA XB", {"pad": 1.0}),
    ("column", "tap:P XF1 | tap:Q XF2 | tap:XB XFX | tap:D3 XM3C | tap:D4 XM4C", {"well": True}),
    ("straps", "VSS S2 IA OUTIN", {"pad": 1.2}),
    ("column", "tap:VDD XS XS XS XS XS XS XS XS XS XS tap:VDD", {"well": "VDD"}),
    ("straps", "VDD VBP", {}),
    ("column", "tap:VDD XPB XPB XPB XPB XPB XPB XPB XPB XPB XPB tap:VDD", {"well": "VDD"}),
    ("straps", "VDD VBP", {}),
    ("column", "tap:VDD XBP XBP XBQ XBQ XBX XPC tap:VDD", {"well": "VDD"}),
    ("straps", "P Q XB VCN VBP", {"pad": 1.0}),
]

SWITCH_PLAN = [
    ("straps", "K0 K1 K2 K3 K4 VSS", {}),
    ("column", "tap XS0 XD0 XIN0 XS1 XD1 XIN1 XS2 XD2 XIN2 tap XS3 XD3 XIN3 XS4 XD4 XIN4 tap", {}),
    ("straps", "SUM VREF TB0 TB1 TB2 TB3 TB4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4", {"pad": 0.6}),
    ("column", "tap:VDD XIP0 XIP1 XIP2 XIP3 XIP4", {"well": "VDD"}),
    ("straps", "VDD", {}),
]

# The strap order keeps IBS beyond VSS from S2, XB and IREF. VBP sits beside
# the quiet VREF, away from IBS and clear of VGI, which sets every DAC unit's
# current. The short sinks on VGI take a narrow column of their own.
BIAS_PLAN = [
    ("straps", "IBS VSS S2 XB IREF VCN VREF VBP", {}),
    ("column", "tap XV1 XSD XFS XFD XFD tap XV2 XIC XNC tap XSH XF XFL XFL tap", {}),
    ("straps", "NV SB VGI NI NB", {}),
    ("column", "tap XNB XNB XNB XNB XNB tap XNB XNB XNB XNB XNB tap XIS tap", {}),
    ("straps", "VSS", {}),
]

# ==============================================================================
# Channel
# ==============================================================================
# Metal3 lanes between the DAC and the device groups, bottom to top. Straps
# drop onto them from above, and the DAC, the bias group and the capacitors
# rise onto them from below. A lane runs only between its users and its pin.
# Nets that share a lane lie apart along it. S1 is VREF on a lane of its own,
# which meets the VREF lane at the pin only.
#
# The VSS lane keeps the supply, bias and trim lanes above it away from the
# loop's nodes below it. IBS moves with the comparator, so the trim lanes lie
# between it and VBP.

#           nets                         width  pin
LANES = """
            VGI                          0.3    -
            VCN                          0.3    -
            IREF                         0.3    right
            A.G,PDA,B.G,PDB,O.G          0.3    -
            K0                           0.3    -
            K1                           0.3    -
            K2                           0.3    -
            K3                           0.3    -
            K4                           0.3    -
            SUM                          0.3    -
            IA                           0.3    -
            OUTIN                        0.3    -
            IB                           0.3    -
            P                            0.3    -
            Q                            0.3    -
            S2                           0.3    -
            XB                           0.3    -
            S1                           0.3    -
            VREF                         0.6    right
            VSS                          1.0    left
            VBP                          0.3    -
            TRIM0                        0.3    right
            TRIM1                        0.3    right
            TRIM2                        0.3    right
            TRIM3                        0.3    right
            TRIM4                        0.3    right
            IBS                          0.3    right
            VDD                          1.0    right
"""

# Ports that leave through the top edge on their own group strap
TOP_PINS = ("PDA", "PDB", "CINT")

# ==============================================================================
# Drawing rules
# ==============================================================================
PITCH = 0.60         # straps and lanes
ROW_GAP = 1.00       # active top to the next row
MARGIN = 1.20        # strap centre to a region's edge
WELL = 0.90          # n-well beyond the pMOS rows it holds
WELL_BREAK = 2.80    # extra rows' gap between wells on different nets
LANE_GAP = 0.30      # lane edge to lane edge

canvas = Canvas("core")
top = canvas.top
box, horizontal, vertical, via, place = canvas.box, canvas.horizontal, canvas.vertical, canvas.via, canvas.place
Finger = functools.partial(Finger, canvas)
lane_users = []      # (net, x) where a strap or riser lands on its lane
risers = []          # (net, x, y, layer) rising from below the channel
to_top = []          # (net, x, y) straps run on to the top edge, None for a guard
LANE_Y = {}
LANE_WIDTH = {}
LANE_PIN = {}


# Wires into the region on a column's left run on Metal1, into the one on its
# right on Metal3, so that wires of the two columns beside a region never meet.

def to_left(region, net, x, y):
    strap = region.join(net, y)
    horizontal("Metal1", strap - WIRE / 2, x, y)
    via(strap, y, 1, 2)


def to_right(region, net, x, y):
    strap = region.join(net, y)
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(x, y, 1, 3)
    horizontal("Metal3", x - WIRE / 2, strap + WIRE / 2, y)
    via(strap, y, 2, 3)


# ==============================================================================
# Groups of columns and strap regions
# ==============================================================================
class Region:
    """Metal2 straps, one a net, between two columns. A guarded net has a
    VSS strap on each side."""

    def __init__(self, nets, x, pad, guarded=None):
        slots = []
        for net in nets:
            slots += [None, net, None] if net == guarded else [net]
        places = [x + pad + MARGIN + i * PITCH for i in range(len(slots))]
        self.nets = nets
        self.guarded = guarded
        self.x = {net: at for net, at in zip(slots, places) if net}
        self.guards = [at for net, at in zip(slots, places) if not net]
        self.width = 2 * (pad + MARGIN) + (len(slots) - 1) * PITCH
        self.joins = {net: [] for net in nets}

    def join(self, net, y):
        if net not in self.x:
            raise KeyError(f"no strap for {net} in the region with {' '.join(self.nets)}")
        self.joins[net].append(y)
        return self.x[net]


def parse(table):
    devices = {}
    for line in table.strip().splitlines():
        name, model, w, l, d, g, s, left, gate = line.split()
        devices[name] = dict(model=model, w=float(w), l=float(l), d=d, g=g, s=s, left=left, gate=gate)
    return devices


def finger_counts(plan):
    counts = {}
    for kind, rows, _ in plan:
        if kind == "column":
            for token in rows.split():
                if token[0] not in "~|" and not token.startswith("tap"):
                    counts[token] = counts.get(token, 0) + 1
    return counts


def column_rows(rows, devices, counts):
    """(well segment, token, y above the column's foot) for every row, and the height."""
    segments = " ".join(rows.split()).split("|")
    found, y = [], 0.0
    for index, segment in enumerate(segments):
        for token in segment.split():
            found.append((index, token, y))
            if token.startswith("tap"):
                y += 1.0 + ROW_GAP
            else:
                name = token.lstrip("~")
                y += max(devices[name]["w"] / counts[name], 0.3) + ROW_GAP
        y += WELL_BREAK if index + 1 < len(segments) else 0.0
    return found, y


def lay_out(plan, table, x0, rename):
    """Regions and columns from x0 on, and the group's width and height."""
    devices = parse(table)
    counts = finger_counts(plan)
    items, x, height = [], x0, 0.0
    for kind, rows, options in plan:
        if kind == "straps":
            guarded = rename(options["guard"]) if "guard" in options else None
            region = Region([rename(net) for net in rows.split()], x, options.get("pad", 0.0), guarded)
            items.append(region)
            x += region.width
        elif kind == "column":
            found, tall = column_rows(rows, devices, counts)
            width = max(devices[t.lstrip("~")]["l"] + 0.74 for _, t, _ in found if not t.startswith("tap"))
            items.append(("column", found, options, x, width))
            x, height = x + width, max(height, tall)
        else:
            items.append(("quad", x))
            x, height = x + QUAD_WIDTH, max(height, QUAD_HEIGHT)
    return devices, counts, items, x - x0, height


def build_group(plan, table, x0, y0, rename=lambda net: net, below=None):
    """Draws a group with its foot at y0, and returns its width and height.

    The straps of a group below the channel rise from y = below on Metal4,
    clear of the straps that come down from above."""
    devices, counts, items, width, height = lay_out(plan, table, x0, rename)
    for index, item in enumerate(items):
        if isinstance(item, Region):
            continue
        left = items[index - 1] if index > 0 else None
        right = items[index + 1] if index + 1 < len(items) else None
        if item[0] == "quad":
            draw_quad(item[1], y0, right)
        else:
            _, rows, options, x, column_width = item
            draw_column(rows, options, devices, counts, x, column_width, y0, left, right, rename)
    for item in items:
        if isinstance(item, Region):
            draw_straps(item, below)
    return width, height


def draw_column(rows, options, devices, counts, x, width, y0, left, right, rename):
    well = options.get("well")
    dummy = rename(options.get("dummy", "VSS"))
    extents = {}
    for segment, token, offset in rows:
        y = y0 + offset

        # substrate or well tie
        if token.startswith("tap"):
            net = rename(token.split(":")[1]) if ":" in token else ("VDD" if well else "VSS")
            on_left = net in left.x
            at = x if on_left else x + width - 1.0
            if well:
                place("ntap1", at, y, w="1u", l="1u")
            else:
                # across the column, so that every part of a long finger lies
                # within the 20 um of LU.b from a tie below or above it
                place("ptap1", x, y, w=microns(snap(width)), l="1u")
            (to_left if on_left else to_right)(left if on_left else right, net, at + 0.5, y + 0.5)
            extents.setdefault(segment, [y, y + 1.0, 0.0])[1] = y + 1.0
            continue

        name = token.lstrip("~")
        device = devices[name]
        finger = Finger(device["model"], device["w"] / counts[name], device["l"], x, y)
        extent = extents.setdefault(segment, [y, finger.top, 0.0])
        extent[1], extent[2] = finger.top, max(extent[2], finger.length)

        # dummy, every terminal on one net
        if token[0] == "~":
            to_left(left, dummy, finger.left, finger.middle)
            line = finger.gate_contact("L", reach=(finger.left, finger.right))
            vertical("Metal1", finger.left, finger.top, line, 0.16)
            vertical("Metal1", finger.right, finger.top, line, 0.16)
            continue

        # source, drain and gate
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

    if well:
        for low, high, length in extents.values():
            box("NWell", x - WELL, low - WELL, x + length + WELL, high + WELL)


def draw_straps(region, below=None):
    for net, joins in region.joins.items():
        if not joins:
            continue
        x, lane = region.x[net], LANE_Y.get(net)
        ends = list(joins)
        if lane is not None and below is not None:
            ends.append(below)
            via(x, below, 2, 4)
            vertical("Metal4", x, below - WIRE / 2, lane + WIRE / 2)
            via(x, lane, 3, 4)
            lane_users.append((net, x))
        elif lane is not None:
            ends.append(lane)
            via(x, lane, 2, 3)
            lane_users.append((net, x))
        if net in TOP_PINS:
            to_top.append((net, x, min(ends)))
        elif len(ends) > 1:
            vertical("Metal2", x, min(ends) - WIRE / 2, max(ends) + WIRE / 2)

    # guards from the VSS lane up past the guarded strap
    for x in region.guards:
        lane = LANE_Y["VSS"]
        via(x, lane, 2, 3)
        lane_users.append(("VSS", x))
        if region.guarded in TOP_PINS:
            to_top.append((None, x, lane))
        else:
            vertical("Metal2", x, lane - WIRE / 2, max(region.joins[region.guarded]) + WIRE / 2)


def draw_top_pins():
    """Straps on to the top edge, and the labels of the ports that end there."""
    edge = top.dbbox().top
    for net, x, y in to_top:
        vertical("Metal2", x, y - WIRE / 2, edge)
        if net:
            canvas.label(net, x, edge - 0.3, "Metal2")


# ==============================================================================
# Translinear quad
# ==============================================================================
QUAD_FIRST = 2.60                          # first finger from the left dummy
QUAD_STEP = QUAD_L + 0.38                  # fingers share source and drain strips
QUAD_ROW = QUAD_FIRST + 7 * QUAD_STEP + 2 * (QUAD_L + 0.68) + 0.42
QUAD_WIDTH = 2.5 + QUAD_ROW + 2.3 + WELL
QUAD_HEIGHT = 2.2 + 2 * QUAD_W + 5.0 + GATE_LINE + 2.0


def draw_quad(x0, y0, region):
    x = x0 + 2.5
    bottom = y0 + 2.2
    upper = bottom + QUAD_W + 5.0
    rows = ((upper, QUAD_TOP.split(), "S1", False), (bottom, QUAD_BOTTOM.split(), "S2", True))
    for y, order, source, gates_below in rows:
        fingers = [Finger("pmos", QUAD_W, QUAD_L, x + QUAD_FIRST + i * QUAD_STEP, y) for i in range(8)]
        dummies = [Finger("pmos", QUAD_W, QUAD_L, x, y),
                   Finger("pmos", QUAD_W, QUAD_L, fingers[-1].x + QUAD_L + 0.68 + 0.42, y)]

        # drain and source bars between the rows
        bars = {}
        for offset, net in zip((1.0, 1.6, 2.2), (QUAD[order[0]][0], QUAD[order[1]][0], source)):
            bars[net] = (y + QUAD_W + offset) if gates_below else (y - offset)
        strips = [fingers[0].left] + [finger.right for finger in fingers]
        for index, strip in enumerate(strips):
            net = source if index % 2 else QUAD[order[min(index, 7)]][0]
            pad = fingers[0].strip_pad(strip, at_top=gates_below)
            via(strip, pad, 1, 2)
            vertical("Metal2", strip, pad, bars[net])
            via(strip, bars[net], 2, 3)

        # dummies, every terminal on the row's source
        for dummy in dummies:
            for strip in (dummy.left, dummy.right):
                pad = dummy.strip_pad(strip, at_top=gates_below)
                via(strip, pad, 1, 2)
                vertical("Metal2", strip, pad, bars[source])
                via(strip, bars[source], 2, 3)
            line = dummy.gate_contact("L", reach=(dummy.left, dummy.right), below=gates_below)
            for strip in (dummy.left, dummy.right):
                vertical("Metal1", strip, dummy.y if gates_below else dummy.top, line, 0.16)

        # gate bars on the outer side
        gate_bars = {}
        for offset, net in ((0.9, "P"), (1.5, "Q")):
            gate_bars[net] = (y - GATE_LINE - offset) if gates_below else (y + QUAD_W + GATE_LINE + offset)
        for finger, name in zip(fingers, order):
            net = QUAD[name][1]
            centre = sum(finger.gate) / 2
            line = finger.gate_contact("L", below=gates_below, at=centre)
            via(centre, line, 1, 2)
            vertical("Metal2", centre, line, gate_bars[net])
            via(centre, gate_bars[net], 2, 3)

        # every bar to its strap
        for net, bar in list(bars.items()) + list(gate_bars.items()):
            strap = region.join(net, bar)
            horizontal("Metal3", dummies[0].left - WIRE / 2, strap + WIRE / 2, bar)
            via(strap, bar, 2, 3)

        # one implant over the row, so that no notch is left at the dummies
        box("pSD", x - 0.18, y - 0.30, x + QUAD_ROW + 0.18, y + QUAD_W + 0.30)

        # well ties at both ends of the S1 row
        if not gates_below:
            for tie, strip in ((x - 2.0, dummies[0].left), (x + QUAD_ROW + 0.8, dummies[1].right)):
                place("ntap1", tie, y + QUAD_W / 2 - 0.5, w="1u", l="1u")
                horizontal("Metal1", min(tie + 0.5, strip), max(tie + 0.5, strip), y + QUAD_W / 2)

    box("NWell", x0, bottom - WELL, x0 + QUAD_WIDTH - WELL, upper + QUAD_W + WELL)


# ==============================================================================
# Trim DAC unit array
# ==============================================================================
def dac_sheets(y0):
    """Rows of every gate sheet, bottom to top, as (y, letter), None for a dummy.

    The units are 200 um long, so ties at the ends of the rows alone leave
    their middles far beyond the 20 um that the kit's latch-up rule LU.b
    allows. The column is cut into sheets of equal size, each between two
    full-length tie strips; equal sheets keep the unit order centred."""
    size, rest = divmod(len(DAC_UNITS), DAC_SHEETS)
    if rest:
        raise ValueError(f"{len(DAC_UNITS)} units do not split into {DAC_SHEETS} equal sheets")
    sheets, y = [], y0 + TIE_STRIP + TIE_CLEAR
    for index in range(DAC_SHEETS):
        letters = [None] * DAC_DUMMIES + list(DAC_UNITS[index * size:(index + 1) * size]) + [None] * DAC_DUMMIES
        rows = [(y + i * PITCH, letter) for i, letter in enumerate(letters)]
        sheets.append(rows)
        y = rows[-1][0] + DAC_UNIT[0] + 2 * TIE_CLEAR + TIE_STRIP
    return sheets


def draw_dac(x0, y0):
    """Unit column, branch straps, cascode column and drain straps, and the array's width and height."""
    unit_w, unit_l = DAC_UNIT
    cascode_w, cascode_l = DAC_CASCODE
    unit_x = x0 + 1.6
    branch_x = {letter: unit_x + unit_l + 1.28 + i * PITCH for i, letter in enumerate("RF1234")}
    cascode_x = branch_x["4"] + 0.9
    drain_x = {letter: cascode_x + cascode_l + 1.34 + i * PITCH for i, letter in enumerate(DAC_DRAIN)}
    right_tap = drain_x["4"] + 0.9
    sheets = dac_sheets(y0)
    gate_x = {"VGI": unit_x + unit_l + 0.3, "VCN": cascode_x + 120.0}

    # units and their cascodes, middle node to the branch strap
    spans = {}
    for y, letter in (row for rows in sheets for row in rows):
        unit = Finger("nmos", unit_w, unit_l, unit_x, y)
        cascode = Finger("nmos", cascode_w, cascode_l, cascode_x, y)
        if letter:
            horizontal("Metal1", unit.right - 0.08, cascode.left + 0.08, unit.middle)
            if letter in branch_x:
                via(branch_x[letter], unit.middle, 1, 2)
            horizontal("Metal1", cascode.right - 0.08, drain_x[letter] + WIRE / 2, cascode.middle)
            via(drain_x[letter], cascode.middle, 1, 2)
            spans.setdefault(letter, []).append(unit.middle)

    # gate sheets with contact bars at both ends
    # The dummies sit under the same sheet, so their sources and drains go to
    # its bar as well. Shorted that way, they carry no current.
    bars = []
    for rows in sheets:
        ys = [y for y, _ in rows]
        low, high = ys[0], ys[-1]
        bars += [low - 0.22, high + 0.3 + 0.22]
        for column_x, (w, l), offset in ((unit_x, DAC_UNIT, 0.34), (cascode_x, DAC_CASCODE, 0.37)):
            start = column_x + offset
            box("GatPoly", start, low - 0.37, start + l, high + 0.3 + 0.37)
            for edge, sign in ((low, -1), (high + 0.3, 1)):
                for k in range(20):
                    centre = start + 0.5 + k * (l - 1.0) / 19
                    box("Cont", centre - 0.08, edge + sign * 0.14, centre + 0.08, edge + sign * 0.30)
                line = edge + sign * 0.22
                box("Metal1", column_x + 0.07, line - 0.15, column_x + l + (0.67 if w < 0.3 else 0.61), line + 0.15)
            for strip in (column_x + 0.15, column_x + l + (0.59 if w < 0.3 else 0.53)):
                vertical("Metal1", strip, low - 0.22, ys[DAC_DUMMIES - 1] + 0.3, 0.16)
                vertical("Metal1", strip, ys[-DAC_DUMMIES], high + 0.3 + 0.22, 0.16)

        # sources to the left tie
        box("Metal1", x0 + 0.08, ys[DAC_DUMMIES], unit_x + 0.23, ys[-DAC_DUMMIES - 1] + unit_w)

    # the sheets of each column joined on Metal2, which the riser continues
    for x in gate_x.values():
        for line in bars:
            via(x, line, 1, 2)
        vertical("Metal2", x, min(bars) - WIRE / 2, max(bars) + WIRE / 2)

    # substrate ties: a column at each side and a full-length strip below and
    # above every sheet, joined to the columns on Metal1
    strips = [rows[0][0] - TIE_CLEAR - TIE_STRIP for rows in sheets]
    strips.append(sheets[-1][-1][0] + unit_w + TIE_CLEAR)
    foot, head = strips[0], strips[-1] + TIE_STRIP
    for tap in (x0, right_tap):
        place("ptap1", tap, foot, w="1u", l=microns(snap(head - foot)))
    for y in strips:
        place("ptap1", x0 + 1.0, y, w=microns(snap(right_tap - x0 - 1.0)), l=microns(TIE_STRIP))
        for tap in (x0, right_tap):
            horizontal("Metal1", tap + 0.5, tap + 0.5 + (1.0 if tap == x0 else -1.0), y + TIE_STRIP / 2, 0.26)

    # branch straps
    for letter, ys in spans.items():
        if letter in branch_x and len(ys) > 1:
            vertical("Metal2", branch_x[letter], min(ys) - WIRE / 2, max(ys) + WIRE / 2)

    # risers to the channel
    top_bar = max(bars)
    for letter, ys in spans.items():
        risers.append((DAC_DRAIN[letter], drain_x[letter], min(ys), "Metal2"))
    risers.append(("VGI", gate_x["VGI"], top_bar, "Metal2"))
    risers.append(("VCN", gate_x["VCN"], top_bar, "Metal2"))
    risers.append(("VSS", x0 + 0.5, head - 0.5, "Metal2"))
    risers.append(("VSS", right_tap + 0.5, head - 0.5, "Metal2"))
    return right_tap + 1.0 - x0, head + 1.0 - y0


# ==============================================================================
# Capacitor row
# ==============================================================================
def cap_row_height():
    return max(float(line.split()[1]) for line in CAPS.strip().splitlines()) + 3.0


def cap_places(left, right):
    """Left edges of the capacitors. Each is centred under the point where its
    top net first meets the channel, then pushed along as little as the row
    between left and right allows."""
    rows = [line.split() for line in CAPS.strip().splitlines()]
    sides = [float(side) + 2.7 for _, side, _, _ in rows]
    users = [(net, x) for net, x in lane_users] + [(net, x) for net, x, _, _ in risers]
    places, start = [], left
    for (_, side, net, _), size in zip(rows, sides):
        wanted = min(x for user, x in users if user == net)
        places.append(max(start, wanted - 0.6 - float(side) / 2))
        start = places[-1] + size
    end = right
    for index in reversed(range(len(rows))):
        places[index] = min(places[index], end - sides[index])
        end = places[index]
    if places[0] < left:
        raise ValueError(f"the capacitors need {left - places[0]:.1f} um more than the row has")
    return places


def draw_caps(left, right, y0):
    """Bottom-aligned MIM capacitors."""
    plate = y0 + 0.6
    joined = []
    for line, x in zip(CAPS.strip().splitlines(), cap_places(left, right)):
        _, side, top_net, bottom_net = line.split()
        side = float(side)
        place("cmim", x + 0.6, plate, w=microns(side), l=microns(side))

        # top plate out to a Metal5 island beyond the bottom plate
        centre, lid = x + 0.6 + side / 2, plate + side
        box("TopMetal1", centre - 1.0, lid - 2.0, centre + 1.0, lid + 2.6)
        box("Metal5", centre - 0.5, lid + 1.4, centre + 0.5, lid + 2.4)
        box("TopVia1", centre - 0.21, lid + 1.69, centre + 0.21, lid + 2.11)
        via(centre, lid + 1.9, 4, 5)
        risers.append((top_net, centre, lid + 1.9, "Metal4"))

        # bottom plate
        if bottom_net == "VSS":
            joined.append((x, x + side + 1.2))
        else:
            box("Metal5", x + side + 1.2, plate + 1.0, x + side + 2.4, plate + 2.0)
            via(x + side + 1.8, plate + 1.5, 4, 5)
            risers.append((bottom_net, x + side + 1.8, plate + 1.5, "Metal4"))

    # VSS plates joined underneath
    box("Metal5", joined[0][0], y0 - 0.6, joined[-1][1], y0 + 0.2)
    via(joined[0][0] + 0.5, y0 - 0.2, 4, 5)
    risers.append(("VSS", joined[0][0] + 0.5, y0 - 0.2, "Metal4"))


def draw_risers():
    for net, x, y, layer in risers:
        lane = LANE_Y[net]
        if layer == "Metal2":
            via(x, y, 1, 2)
        vertical(layer, x, y - WIRE / 2, lane + WIRE / 2)
        via(x, lane, 2 if layer == "Metal2" else 3, 3 if layer == "Metal2" else 4)
        lane_users.append((net, x))


# ==============================================================================
# Lanes and pins
# ==============================================================================
def set_lanes(y0):
    y = y0
    for line in LANES.strip().splitlines():
        nets, width, pin = line.split()
        width = float(width)
        y += width / 2
        for net in nets.split(","):
            LANE_Y[net], LANE_WIDTH[net] = y, width
            if pin != "-":
                LANE_PIN[net] = pin
        y += width / 2 + LANE_GAP
    return y


def draw_lanes(left, right):
    pin_x = {net: left + 0.3 if side == "left" else right - 0.3 for net, side in LANE_PIN.items()}
    tie = pin_x["VREF"] + (0.6 if LANE_PIN["VREF"] == "left" else -0.6)

    spans = {}
    for net, x in lane_users:
        spans.setdefault(net, []).append(x)
    for net, x in pin_x.items():
        spans.setdefault(net, []).append(x)
    spans.setdefault("S1", []).append(tie)

    # nets on one lane must stay apart
    tracks = {}
    for net, xs in spans.items():
        tracks.setdefault(LANE_Y[net], []).append((min(xs) - 0.3, max(xs) + 0.3, net))
    for track in tracks.values():
        track.sort()
        for (_, end, first), (start, _, second) in zip(track, track[1:]):
            if start - end < 1.0:
                raise ValueError(f"{first} and {second} meet on their shared lane")

    for net, xs in spans.items():
        horizontal("Metal3", min(xs) - 0.3, max(xs) + 0.3, LANE_Y[net], LANE_WIDTH[net])

    # S1 meets VREF at the pin
    via(tie, LANE_Y["S1"], 2, 3)
    via(tie, LANE_Y["VREF"], 2, 3)
    vertical("Metal2", tie, LANE_Y["S1"] - WIRE / 2, LANE_Y["VREF"] + WIRE / 2)

    for net, x in pin_x.items():
        canvas.label(net, x, LANE_Y[net], "Metal3")


# ==============================================================================
# Floorplan
# ==============================================================================
def mirror_names(prefix, pins):
    def rename(net):
        if net in pins:
            return pins[net]
        return net if net in ("VCN", "VREF", "VSS") else f"{prefix}.{net}"
    return rename


def main():
    edge = 0.0

    # DAC above the capacitor row
    dac_y = 1.0 + cap_row_height() + 1.0
    dac_width, dac_height = draw_dac(edge + 3.0, dac_y)

    # channel, with the bias group below it beside the DAC
    channel = dac_y + dac_height + 1.0
    channel_top = set_lanes(channel)
    *_, bias_height = lay_out(BIAS_PLAN, BIAS, 0.0, lambda net: net)
    build_group(BIAS_PLAN, BIAS, edge + 3.0 + dac_width + 1.0, channel - 2.5 - bias_height, below=channel - 1.5)

    # mirrors, loop and switches above it
    group_y = channel_top + 1.5
    x = edge + 3.0
    for prefix, pins in (("A", {"IN": "PDA", "OUT": "IA"}), ("B", {"IN": "PDB", "OUT": "IB"}),
                         ("O", {"IN": "OUTIN", "OUT": "CINT"})):
        width, _ = build_group(MIRROR_PLAN, MIRROR, x, group_y, mirror_names(prefix, pins))
        x += width + 1.0
    width, _ = build_group(LOOP_PLAN, LOOP, x, group_y)
    x += width + 1.0
    build_group(SWITCH_PLAN, SWITCH, x, group_y)
    draw_top_pins()

    # capacitors along the bottom edge, under the nets they load
    right = max([top.dbbox().right] + [x + 0.3 for _, x in lane_users])
    draw_caps(edge + 3.0, right - 3.0, 1.0)

    draw_risers()
    draw_lanes(edge, right)
    canvas.write()


if __name__ == "__main__":
    main()
