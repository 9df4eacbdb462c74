#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator.py        Drawn layout of the comparator
# ------------------------------------------------------------------------------
import functools

from drawing import WIRE, Canvas, Finger, snap

# ==============================================================================
# Devices
# ==============================================================================
# Sizes in um as in the schematic, w per unit and m units. A unit is drawn as
# split fingers of w / split, which LVS merges back. left is the terminal wired
# to the strap region on a column's left, the other goes right, and gate is the
# side its bar runs to. A mirrored column swaps both sides.

#           name    model  w       l      m    split  d      g      s      left  gate
DEVICES = """
            XMPB0   pmos   1       4      1    1      IBS    IBS    VDD    d     L
            XMPB1   pmos   1       4      5    1      VBN    IBS    VDD    d     L
            XMNB0   nmos   0.5     4      1    1      VBN    VBN    VSS    s     R
            XMNT    nmos   0.5     4      19   1      TAIL   VBN    VSS    s     R
            XMNS    nmos   0.5     4      10   1      TRIP   VBN    VSS    d     R
            XM1     nmos   4       2      1    2      OUTA   INP    TAIL   s     L
            XM2     nmos   4       2      1    2      DIOA   INN    TAIL   s     L
            XM3     pmos   0.3     0.48   1    1      DIOA   DIOA   VDD    d     L
            XM4     pmos   0.3     0.48   1    1      OUTA   DIOA   VDD    d     L
            XMP5    pmos   0.375   0.48   1    1      TRIP   OUTA   VDD    s     L
"""

# ==============================================================================
# Placement plan
# ==============================================================================
# Strap regions and device columns, left to right. A column stacks its rows
# upwards from a tie, through one or more patterns, to a tie:
#   centroid A B   fingers as A B B A A B B A ..., a dummy at each end
#   spread A B C   units interleaved evenly, a dummy at each end
#   plain A        A's fingers in a row, no dummies
# share (k, n) deals a spread out to n columns, row by row, and keeps the k-th.
# Ties and dummies are on the column's well net, or on VSS, and go to the side
# that has its strap. A finger right above a tie whose left terminal is the
# tie's net drops straight onto the tie. centre lifts a column until its middle
# is level with the named device's fingers, and pitch widens a region's straps.
#
# The input gates come into the region left of the pair, away from its drains.
# XM1 takes the pair's inner fingers and XM4 the load's lower one, so OUTA only
# spans the middle of the pair and the short load column beside it. XMP5 sits
# at the load column's foot with its source on the well tie, and the sink units
# have a column of their own to its right, so TRIP joins their drains and
# XMP5's drain on one strap. The wide pitches keep OUTA and TRIP clear of the
# straps beside them.

PLAN = [
    ("straps", "IBS VBN", {"outer": True}),
    ("column", "spread XMPB0 XMPB1", {"well": "VDD"}),
    ("straps", "VDD VSS", {}),
    ("column", "spread XMNB0 XMNT", {"share": (0, 2)}),
    ("straps", "VSS VBN TAIL", {}),
    ("column", "spread XMNB0 XMNT", {"share": (1, 2), "mirror": True}),
    ("straps", "VSS INN INP TAIL", {}),
    ("column", "centroid XM2 XM1", {}),
    ("straps", "OUTA DIOA", {"pitch": 1.2}),
    ("column", "plain XMP5 ; centroid XM4 XM3", {"well": "VDD", "centre": "XM1"}),
    ("straps", "VDD TRIP", {"pitch": 1.2}),
    ("column", "spread XMNS", {}),
    ("straps", "VBN VSS", {"outer": True}),
]

# Metal3 lanes under the columns, bottom to top. Straps drop onto them, and a
# lane runs between its straps, or on to the right edge for a pin.

#           net    width  pin
LANES = """
            VSS    1.0    right
            VDD    1.0    right
            VBN    0.3    -
            TAIL   0.3    -
"""

# Ports that leave through the top edge on Metal3, and the end they go to
TOP_PINS = {"INN": "left", "INP": "right"}

# Port that leaves through the bottom edge on its own strap
BOTTOM_PIN = "IBS"

# Port that leaves through the right edge on Metal3, between the lanes and the
# columns' feet, so that its strap stops short of the lanes
RIGHT_PIN = "TRIP"

# ==============================================================================
# Drawing rules
# ==============================================================================
PITCH = 0.60         # straps
ROW_GAP = 1.00       # active top to the next row
MARGIN = 1.20        # strap centre to a region's edge beside a column
WELL = 0.90          # n-well beyond the pMOS rows it holds
LANE_GAP = 0.30      # lane edge to lane edge
FOOT_GAP = 1.00      # top lane to the columns' ties
BAND_GAP = 0.60      # highest shape of the columns to the top pins' wire

canvas = Canvas("comparator")
box, horizontal, vertical, via, place = canvas.box, canvas.horizontal, canvas.vertical, canvas.via, canvas.place
Finger = functools.partial(Finger, canvas)
LANE_Y = {}
LANE_WIDTH = {}
LANE_PIN = {}


# ==============================================================================
# Table and row orders
# ==============================================================================
def parse(table):
    devices = {}
    for line in table.strip().splitlines():
        name, model, w, l, m, split, d, g, s, left, gate = line.split()
        devices[name] = dict(model=model, w=float(w), l=float(l), fingers=int(m) * int(split),
                             d=d, g=g, s=s, left=left, gate=gate)
        devices[name]["finger_w"] = float(w) / int(split)
    return devices


def centroid(names, devices):
    """Fingers of two devices as A B B A A B B A ..."""
    first, second = names
    count = devices[first]["fingers"]
    if devices[second]["fingers"] != count:
        raise ValueError(f"{first} and {second} need equal finger counts for a common centroid")
    cycle = [first, second, second, first]
    return [cycle[i % 4] for i in range(2 * count)]


def spread(names, devices):
    """Units of several devices interleaved. Each device's units sit at even
    steps centred on the row, so a device of one unit takes the middle."""
    total = sum(devices[name]["fingers"] for name in names)
    units = []
    for rank, name in enumerate(names):
        count = devices[name]["fingers"]
        units += [((k + 0.5) * total / count, count, rank, name) for k in range(count)]
    return [name for *_, name in sorted(units)]


def column_tokens(rows, options, devices):
    """Row tokens of a column bottom to top: tap, ~NAME for a dummy, NAME."""
    tokens = ["tap"]
    for pattern in rows.split(";"):
        kind, *names = pattern.split()
        if kind == "plain":
            tokens += [name for name in names for _ in range(devices[name]["fingers"])]
            continue
        order = centroid(names, devices) if kind == "centroid" else spread(names, devices)
        index, count = options.get("share", (0, 1))
        order = order[index::count]
        tokens += [f"~{order[0]}"] + order + [f"~{order[-1]}"]
    return tokens + ["tap"]


# ==============================================================================
# Strap regions
# ==============================================================================
class Region:
    """Metal2 straps, one a net, between two columns."""

    def __init__(self, nets, x, outer_left=False, outer_right=False, pitch=PITCH):
        self.nets = nets
        start = WIRE / 2 if outer_left else MARGIN
        self.x = {net: x + start + i * pitch for i, net in enumerate(nets)}
        self.width = start + (len(nets) - 1) * pitch + (WIRE / 2 if outer_right else MARGIN)
        self.joins = {net: [] for net in nets}

    def join(self, net, y):
        if net not in self.x:
            raise KeyError(f"no strap for {net} in the region with {' '.join(self.nets)}")
        self.joins[net].append(y)
        return self.x[net]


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
# Columns
# ==============================================================================
def row_height(token, devices):
    if token == "tap":
        return 1.0
    return max(devices[token.lstrip("~")]["finger_w"], 0.3)


def column_width(tokens, devices):
    return max(devices[token.lstrip("~")]["l"] + 0.74 for token in tokens if token != "tap")


def row_bottoms(tokens, devices):
    """Each row's bottom above the column's foot."""
    bottoms, y = [], 0.0
    for token in tokens:
        bottoms.append(y)
        y += row_height(token, devices) + ROW_GAP
    return bottoms


def column_lift(tokens, options, devices, columns):
    """Height that puts the column's middle level with the middle of the
    fingers of the device named by centre, drawn in another column."""
    name = options.get("centre")
    if not name:
        return 0.0
    for other in columns:
        if name in other:
            middles = [bottom + row_height(token, devices) / 2
                       for token, bottom in zip(other, row_bottoms(other, devices)) if token == name]
            break
    else:
        raise KeyError(f"no column holds {name}")
    bottoms = row_bottoms(tokens, devices)
    height = bottoms[-1] + row_height(tokens[-1], devices)
    return max(0.0, snap(sum(middles) / len(middles) - height / 2))


def draw_column(tokens, options, x, width, y0, devices, left, right):
    """Rows from y0 up. Returns the column's top."""
    well = options.get("well")
    tie = well or "VSS"
    mirror = options.get("mirror", False)
    on_left = tie in left.x
    y, length, tap = y0, 0.0, None
    for token in tokens:

        # substrate or well tie
        if token == "tap":
            at = x if on_left else x + width - 1.0
            tap = (at + 0.5, y + 0.5)
            place("ntap1" if well else "ptap1", at, y, w="1u", l="1u")
            (to_left if on_left else to_right)(left if on_left else right, tie, at + 0.5, y + 0.5)
            y += 1.0 + ROW_GAP
            continue

        name = token.lstrip("~")
        device = devices[name]
        finger = Finger(device["model"], device["finger_w"], device["l"], x, y)
        length = max(length, finger.length)
        middle = snap(finger.middle)
        y = finger.top + ROW_GAP
        below, tap = tap, None

        # dummy, every terminal on the tie's net
        if token[0] == "~":
            if on_left:
                to_left(left, tie, finger.left, middle)
            else:
                to_right(right, tie, finger.right, middle)
            line = finger.gate_contact("L", reach=(finger.left, finger.right))
            vertical("Metal1", finger.left, finger.top, line, 0.16)
            vertical("Metal1", finger.right, finger.top, line, 0.16)
            continue

        # source, drain and gate
        near, far = ("s", "d") if device["left"] == "s" else ("d", "s")
        gate_side = device["gate"]
        if mirror:
            near, far = far, near
            gate_side = "R" if gate_side == "L" else "L"
        if device[near] == tie and below:
            # straight down onto the tie below, no strap on the left
            vertical("Metal1", finger.left, below[1], finger.y + 0.1, 0.16)
            box("Metal1", finger.left - 0.08, below[1] - 0.47, below[0], below[1] + 0.47)
        else:
            to_left(left, device[near], finger.left, middle)
        to_right(right, device[far], finger.right, middle)
        line = finger.top + 0.42
        gate = device["g"]
        if gate_side == "L":
            finger.gate_contact("L", reach=(left.join(gate, line),))
            via(left.x[gate], line, 1, 2)
        else:
            turn = finger.right + 0.6
            finger.gate_contact("R", reach=(turn,))
            to_right(right, gate, turn, line)

    top = y - ROW_GAP
    if well:
        box("NWell", x - WELL, y0 - WELL, x + length + WELL, top + WELL)
    return top


# ==============================================================================
# Lanes and pins
# ==============================================================================
def set_lanes():
    y = 0.0
    for line in LANES.strip().splitlines():
        net, width, pin = line.split()
        width = float(width)
        LANE_Y[net], LANE_WIDTH[net] = y + width / 2, width
        if pin != "-":
            LANE_PIN[net] = pin
        y += width + LANE_GAP
    return y - LANE_GAP


def draw_straps(regions, band, foot, right):
    """Every strap from its lane, its pin's wire or the bottom edge to its
    highest join. Returns the x of each top pin's strap."""
    users, top_straps = {}, {}
    for region in regions:
        for net, joins in region.joins.items():
            if not joins:
                continue
            x = region.x[net]
            low, high = min(joins), max(joins)
            if net in LANE_Y:
                low = LANE_Y[net]
                via(x, low, 2, 3)
                users.setdefault(net, []).append(x)
            elif net == BOTTOM_PIN:
                low = WIRE
                via(x, low, 2, 3)
                box("Metal3", x - WIRE / 2, 0.0, x + WIRE / 2, 2 * WIRE)
                canvas.label(net, x, WIRE / 2, "Metal3")
            elif net == RIGHT_PIN:
                low = snap(foot - FOOT_GAP / 2)
                via(x, low, 2, 3)
                horizontal("Metal3", x - WIRE / 2, right, low)
                canvas.label(net, right - WIRE / 2, low, "Metal3")
            if net in TOP_PINS:
                high = band
                via(x, high, 2, 3)
                top_straps[net] = x
            vertical("Metal2", x, low - WIRE / 2, high + WIRE / 2)
    return users, top_straps


def draw_lanes(users, right):
    for net, xs in users.items():
        start = min(xs) - WIRE
        end = right if net in LANE_PIN else min(max(xs) + WIRE, right)
        horizontal("Metal3", start, end, LANE_Y[net], LANE_WIDTH[net])
        if net in LANE_PIN:
            canvas.label(net, right - 0.3, LANE_Y[net], "Metal3")


def draw_top_pins(top_straps, band, right):
    """The input wires along the top edge, each out to its own end."""
    for net, x in top_straps.items():
        if TOP_PINS[net] == "left":
            horizontal("Metal3", 0.0, x + WIRE / 2, band)
            canvas.label(net, WIRE / 2, band, "Metal3")
        else:
            horizontal("Metal3", x - WIRE / 2, right, band)
            canvas.label(net, right - WIRE / 2, band, "Metal3")


# ==============================================================================
# Floorplan
# ==============================================================================
def main():
    devices = parse(DEVICES)
    foot = set_lanes() + FOOT_GAP

    # regions and columns, left to right
    columns = [column_tokens(rows, options, devices) for kind, rows, options in PLAN if kind == "column"]
    items, x = [], 0.0
    for index, (kind, rows, options) in enumerate(PLAN):
        if kind == "straps":
            outer = options.get("outer", False)
            item = Region(rows.split(), x, outer and index == 0, outer and index == len(PLAN) - 1,
                          options.get("pitch", PITCH))
            x += item.width
        else:
            tokens = column_tokens(rows, options, devices)
            lift = column_lift(tokens, options, devices, columns)
            item = (tokens, options, x, column_width(tokens, devices), foot + lift)
            x += item[3]
        items.append(item)
    right = x

    # columns, then the straps that their wires reached
    for index, item in enumerate(items):
        if not isinstance(item, Region):
            draw_column(*item, devices=devices, left=items[index - 1], right=items[index + 1])
    regions = [item for item in items if isinstance(item, Region)]

    band = canvas.bounds().top + BAND_GAP + WIRE / 2
    users, top_straps = draw_straps(regions, band, foot, right)
    draw_lanes(users, right)
    draw_top_pins(top_straps, band, right)
    canvas.write()


if __name__ == "__main__":
    main()
