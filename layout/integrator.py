#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# integrator.py        Drawn layout of the integrator
# ------------------------------------------------------------------------------
from drawing import WIRE, Canvas, Finger, microns

# ==============================================================================
# Devices
# ==============================================================================
# Sizes in um as in the schematic
CINT_SIDE = 32.91                  # XCINT
VTH_SIDE = 36.5                    # XCVTH
SWITCH = (2.0, 0.13)               # XMRST, w and l

# Divider units are folded into eight stripes, l being one stripe's length. The
# dummies have two stripes and every terminal on VSS, so LVS drops them.
STRIPE_W, STRIPE_L, STRIPE_GAP = 0.5, 36.715, 0.4      # w, l and ps
BENDS = {"unit": 7, "dummy": 1}

# Left to right at one stripe pitch. XRTOP sits in the middle, so that a linear
# gradient moves both lower units alike and leaves VTH / VREF where it was.
# Every unit has its higher end on the right.
#           name     kind    left   right
DIVIDER = """
            DL       dummy   VSS    VSS
            XRBOT1   unit    MID    VTH
            XRTOP    unit    VTH    VREF
            XRBOT2   unit    VSS    MID
            DR       dummy   VSS    VSS
"""

# ==============================================================================
# Drawing rules
# ==============================================================================
# One row: reset switch and its well tie, CINT, VTH, divider. The supply lanes
# run under the whole row on Metal2, and CINT and VTH leave through the bottom
# edge on Metal3. RSTB enters from the left, on the side of the switch away
# from CINT.

#           net      y      width
LANES = """
            VSS      1.0    1.0
            VREF     2.2    0.6
"""

EDGE = 1.0           # outline to the nearest shape
ROUTE_Y = 3.3        # Metal2 to the capacitor top plates
MID_Y = 4.1          # Metal2 between the lower units
ROW_Y = 5.1          # foot of the capacitors and of the divider's stripes
TIE_GAP = 0.8        # well tie to the switch's active
PLATE = 0.6          # Metal5 bottom plate beyond the MIM
PLATE_GAP = 1.0      # bottom plate to bottom plate
ISLAND = 1.2         # top-plate island centre inside the MIM's corner
ROW_GAP = 1.4        # switch or capacitor to its right-hand neighbour

canvas = Canvas("integrator")
box, horizontal, vertical, via, place = canvas.box, canvas.horizontal, canvas.vertical, canvas.via, canvas.place
LANE_Y = {}
LANE_WIDTH = {}


def drop(net, x, y):
    """Metal1 from y down to the net's lane, and a via onto it."""
    vertical("Metal1", x, LANE_Y[net] - WIRE / 2, y)
    via(x, LANE_Y[net], 1, 2)


# ==============================================================================
# Reset switch
# ==============================================================================
def draw_switch(x):
    """pMOS from VREF to CINT with its well tie on the left. Returns the
    finger, whose drain strip carries CINT at ROUTE_Y."""
    w, l = SWITCH
    y = ROUTE_Y - 0.19
    tie = x - TIE_GAP - 1.0
    finger = Finger(canvas, "pmos", w, l, x, y)

    # source and well to VREF
    place("ntap1", tie, finger.middle - 0.5, w="1u", l="1u")
    horizontal("Metal1", tie + 0.5, finger.left + 0.08, finger.middle)
    drop("VREF", tie + 0.5, finger.middle)
    box("NWell", tie - 0.3, y - 0.31, x + finger.length + 0.31, y + w + 0.31)

    # drain
    pad = finger.strip_pad(finger.right, at_top=False)
    via(finger.right, pad, 1, 2)

    # gate, out to the left edge
    line = finger.gate_contact("L", reach=(tie + 0.5,))
    via(tie + 0.5, line, 1, 2)
    horizontal("Metal2", 0.0, tie + 0.5 + WIRE / 2, line)
    canvas.label("RSTB", 0.3, line, "Metal2")
    return finger


# ==============================================================================
# Capacitors
# ==============================================================================
def draw_cap(x, side, net, island, tab):
    """A MIM with its foot at ROW_Y. The top plate reaches a Metal5 island under
    it at x = island and comes down to Metal2 there, and the net leaves the
    bottom edge on Metal3. The bottom plate goes to the VSS lane at x = tab."""
    place("cmim", x, ROW_Y, w=microns(side), l=microns(side))

    # top plate
    box("TopMetal1", island - 1.0, ROUTE_Y - 0.7, island + 1.0, ROW_Y + 2.0)
    box("TopVia1", island - 0.21, ROUTE_Y - 0.21, island + 0.21, ROUTE_Y + 0.21)
    box("Metal5", island - 0.5, ROUTE_Y - 0.5, island + 0.5, ROUTE_Y + 0.5)
    via(island, ROUTE_Y, 2, 5)
    vertical("Metal3", island, 0.0, ROUTE_Y)
    canvas.label(net, island, 0.3, "Metal3")

    # bottom plate
    box("Metal5", tab - 0.5, LANE_Y["VSS"] - 0.5, tab + 0.5, ROW_Y)
    via(tab, LANE_Y["VSS"], 2, 5)


# ==============================================================================
# Divider
# ==============================================================================
def draw_divider(x0):
    """Units and dummies side by side from x0, and their terminals wired below.
    Returns the right end and the x of the VTH terminals' drop."""
    terminals, x = [], x0
    for line in DIVIDER.strip().splitlines():
        _, kind, left, right = line.split()
        bends = BENDS[kind]
        place("rhigh", x, ROW_Y, w=microns(STRIPE_W), l=microns(STRIPE_L), b=str(bends), ps=microns(STRIPE_GAP))
        width = (bends + 1) * (STRIPE_W + STRIPE_GAP) - STRIPE_GAP
        terminals += [(left, x + STRIPE_W / 2), (right, x + width - STRIPE_W / 2)]
        x += width + STRIPE_GAP
    right_end = x - STRIPE_GAP

    # The PCells' implant and marker layers leave notches between the stripes'
    # ends and gaps between neighbours, so one set is drawn over the whole array.
    low, high = ROW_Y - STRIPE_W, ROW_Y + STRIPE_L + STRIPE_W
    for layer, margin in (("pSD", 0.18), ("nSD", 0.18), ("EXTBlock", 0.2)):
        box(layer, x0 - margin, low - margin, right_end + margin, high + margin)

    # neighbouring terminals on one net share a bar under the contacts
    pad_y = ROW_Y - 0.28
    groups = []
    for net, at in terminals:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(at)
        else:
            groups.append((net, [at]))

    mids, vth_x = [], None
    for net, places in groups:
        if len(places) > 1:
            horizontal("Metal1", min(places) - 0.23, max(places) + 0.23, pad_y, 0.26)
        at = sum(places) / len(places)
        if net in LANE_Y:
            drop(net, at, pad_y)
        elif net == "MID":
            vertical("Metal1", at, MID_Y - WIRE / 2, pad_y)
            via(at, MID_Y, 1, 2)
            mids.append(at)
        else:
            vertical("Metal1", at, ROUTE_Y - WIRE / 2, pad_y)
            via(at, ROUTE_Y, 1, 2)
            vth_x = at
    horizontal("Metal2", min(mids) - WIRE / 2, max(mids) + WIRE / 2, MID_Y)
    return right_end, vth_x


# ==============================================================================
# Lanes and substrate ties
# ==============================================================================
def set_lanes():
    for line in LANES.strip().splitlines():
        net, y, width = line.split()
        LANE_Y[net], LANE_WIDTH[net] = float(y), float(width)


def draw_lanes(right):
    for net, y in LANE_Y.items():
        horizontal("Metal2", 0.0, right, y, LANE_WIDTH[net])
        canvas.label(net, 0.3, y, "Metal2")


def draw_ties(places):
    """Substrate ties under the VSS lane."""
    for x in places:
        place("ptap1", x - 0.5, LANE_Y["VSS"] - 0.5, w="1u", l="1u")
        via(x, LANE_Y["VSS"], 1, 2)


# ==============================================================================
# Floorplan
# ==============================================================================
def main():
    set_lanes()

    # switch at the left edge, its drain on to the CINT plate
    switch = draw_switch(EDGE + 1.0 + TIE_GAP)
    cint_x = switch.x + switch.length + ROW_GAP + PLATE
    cint_island = cint_x + ISLAND
    horizontal("Metal2", switch.right - WIRE / 2, cint_island, ROUTE_Y)
    draw_cap(cint_x, CINT_SIDE, "CINT", cint_island, cint_x + CINT_SIDE - ISLAND)

    # VTH plate beside it, the divider on its right
    vth_x = cint_x + CINT_SIDE + 2 * PLATE + PLATE_GAP
    vth_island = vth_x + VTH_SIDE - ISLAND
    draw_cap(vth_x, VTH_SIDE, "VTH", vth_island, vth_x + ISLAND)
    divider_x = vth_x + VTH_SIDE + PLATE + ROW_GAP
    divider_end, vth_drop = draw_divider(divider_x)
    horizontal("Metal2", vth_island, vth_drop + WIRE / 2, ROUTE_Y)

    right = divider_end + 0.2 + EDGE
    draw_ties([switch.x + switch.length + 0.5, (divider_x + divider_end) / 2])
    draw_lanes(right)
    canvas.write()


if __name__ == "__main__":
    main()
