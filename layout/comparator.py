#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator.py        Drawn layout of the comparator
# ------------------------------------------------------------------------------
import functools

from drawing import GATE_LINE, WIRE, Canvas, Finger, microns, snap

# ==============================================================================
# Devices
# ==============================================================================
# Sizes in um as in the schematic. Every unit and finger is its own PCell.

#           w       l
SINK_UNIT = (0.3,   8.0)       # XMNB0, XMNT, XMNS
BIAS_UNIT = (1.0,   4.0)       # XMPB0, XMPB1
PAIR = (2.0, 2.0)              # each of the two fingers of XM1 and XM2
LOAD = (0.3, 0.175)            # XM3, XM4
PULL_UP = (0.38, 0.175)        # each of the two fingers of XMP5

# nMOS units under one gate sheet on VBN: D the diode, T the tail, S the sink
SINK_COUNTS = {"D": 1, "T": 10, "S": 13}
SINK_DRAIN = {"D": "VBN", "T": "TAIL", "S": "TRIP"}

# pMOS units under one gate sheet on IBS: D the diode, B the 100 nA leg
BIAS_ORDER = "BBBBBDBBBBB"
BIAS_DRAIN = {"D": "IBS", "B": "VBN"}

DUMMIES = 2                    # rows at each end of the nMOS unit column

# Input pair: one diffusion, dummy A B B A dummy. A is XM2 (INN), B is XM1
# (INP); B's drain is the middle strip, so OUTA carries one strip only. The
# dummies share A's drain strips, so every terminal of theirs is on DIOA.
PAIR_GATES = ["DIOA", "INN", "INP", "INP", "INN", "DIOA"]
PAIR_STRIPS = ["DIOA", "DIOA", "TAIL", "OUTA", "TAIL", "DIOA", "DIOA"]

# ==============================================================================
# Drawing rules
# ==============================================================================
PITCH = 0.60         # straps, lanes and unit rows
WELL = 0.90          # n-well beyond the pMOS it holds

canvas = Canvas("comparator")
box, horizontal, vertical, via, place = canvas.box, canvas.horizontal, canvas.vertical, canvas.via, canvas.place
Finger = functools.partial(Finger, canvas)


def unit_order(counts):
    """Units bottom to top, one letter each, reading the same both ways but
    for the centre, which holds one unit of each branch with an odd count.

    Each half is filled by taking at every row the branch furthest behind its
    share."""
    odd = "".join(letter for letter, count in counts.items() if count % 2)
    half = {letter: count // 2 for letter, count in counts.items()}
    rows, placed, order = sum(half.values()), dict.fromkeys(counts, 0), []
    for row in range(rows):
        letter = max(half, key=lambda name: (half[name] * (row + 1) / rows - placed[name], half[name]))
        placed[letter] += 1
        order.append(letter)
    return "".join(order) + odd + "".join(reversed(order))


# ==============================================================================
# Unit columns
# ==============================================================================
def unit_column(model, size, order, drains, x0, y0, straps, pitch, dummies, mirrored=False):
    """Units stacked under one gate sheet, sources to a tap on the outer side,
    drains to their straps on the inner side (right, or left when mirrored).
    A drain net with no strap goes up to Metal2 on its own strip. Returns the
    centre lines of the two gate bars and the drain joins of every net."""
    w, l = size
    unit_x = x0 if mirrored else x0 + 1.6
    inner, outer = (unit_x + 0.15, unit_x + l + 0.53) if mirrored else (unit_x + l + 0.53, unit_x + 0.15)
    rows = [y0 + 1.2 + i * pitch for i in range(len(order) + 2 * dummies)]
    low, high = rows[0], rows[-1]
    joins = {net: [] for net in drains.values()}

    # units, drain to the strap of its branch
    for index, y in enumerate(rows):
        unit = Finger(model, w, l, unit_x, y)
        position = index - dummies
        if 0 <= position < len(order):
            net = drains[order[position]]
            strap = straps.get(net)
            if mirrored:
                # on Metal3, clear of the nMOS column's drain wires at the straps
                box("Metal1", inner - 0.15, unit.middle - 0.15, inner + 0.15, unit.middle + 0.15)
                via(inner, unit.middle, 1, 3)
                horizontal("Metal3", strap - WIRE / 2, inner + WIRE / 2, unit.middle)
                via(strap, unit.middle, 2, 3)
            elif strap is None:
                # up to a Metal2 strap over the drain strips
                box("Metal1", inner - 0.15, unit.middle - 0.15, inner + 0.15, unit.middle + 0.15)
                via(inner, unit.middle, 1, 2)
            else:
                horizontal("Metal1", inner - 0.08, strap + WIRE / 2, unit.middle)
                via(strap, unit.middle, 1, 2)
            joins[net].append(unit.middle)

    # gate sheet with contact bars at both ends; the dummies' strips go to the bars
    start = unit_x + 0.34
    box("GatPoly", start, low - 0.37, start + l, high + w + 0.37)
    bars = []
    for edge, sign in ((low, -1), (high + w, 1)):
        count = max(2, int((l - 0.6) / 0.5) + 1)
        for k in range(count):
            centre = start + 0.3 + k * (l - 0.6) / (count - 1)
            box("Cont", centre - 0.08, edge + sign * 0.14, centre + 0.08, edge + sign * 0.30)
        line = edge + sign * 0.22
        box("Metal1", unit_x + 0.07, line - 0.15, unit_x + l + 0.61, line + 0.15)
        bars.append(line)
    for strip in (inner, outer):
        vertical("Metal1", strip, low - 0.22, rows[dummies - 1] + w, 0.16)
        vertical("Metal1", strip, rows[-dummies], high + w + 0.22, 0.16)

    # sources to the tap
    tap_x = unit_x + l + 1.28 if mirrored else x0
    first, last = rows[dummies], rows[-dummies - 1] + w
    if mirrored:
        box("Metal1", outer - 0.08, first, tap_x + 0.92, last)
    else:
        box("Metal1", tap_x + 0.08, first, outer + 0.08, last)
    tap = "ntap1" if model == "pmos" else "ptap1"
    place(tap, tap_x, low - 0.5, w="1u", l=microns(snap(high + w + 1.0 - low)))
    if model == "pmos":
        box("pSD", unit_x - 0.18, low - 0.3, unit_x + l + 0.86, high + w + 0.3)
        box("NWell", unit_x - WELL, low - 0.5 - WELL, tap_x + 1.0 + WELL, high + w + 0.5 + WELL)
    return bars, joins


# ==============================================================================
# Input pair
# ==============================================================================
def pair_row(x0, y0):
    """One diffusion, gates contacted below: the A gates on a bar just under
    the row, the B gates further down. Returns the fingers, the x of every
    strip and the gate bars of every net."""
    w, l = PAIR
    step = l + 0.38
    fingers = [Finger("nmos", w, l, x0 + i * step, y0) for i in range(len(PAIR_GATES))]
    strips = [fingers[0].left] + [finger.right for finger in fingers]
    near, far = y0 - GATE_LINE, y0 - GATE_LINE - 1.0

    # gate contacts, three along each 2 um gate
    bars = {}
    for finger, net in zip(fingers, PAIR_GATES):
        start, end = finger.gate
        centre = (start + end) / 2
        line = far if net == "INP" else near
        box("GatPoly", start, line - 0.15, end, y0)
        contacts = [centre - 0.5, centre, centre + 0.5]
        for x in contacts:
            box("Cont", x - 0.08, line - 0.08, x + 0.08, line + 0.08)
        bars.setdefault(net, []).append((contacts[0] - 0.15, contacts[-1] + 0.15, line))
    for net, pieces in bars.items():
        if net == "DIOA":
            # dummy gate out to the dummy's outer strip
            for (x1, x2, line), finger in zip(pieces, (fingers[0], fingers[-1])):
                strip = finger.left if finger is fingers[0] else finger.right
                box("Metal1", min(x1, strip - 0.08), line - 0.15, max(x2, strip + 0.08), line + 0.15)
                vertical("Metal1", strip, line, y0 + 0.1, 0.16)
        else:
            line = pieces[0][2]
            bars[net] = [(min(p[0] for p in pieces), max(p[1] for p in pieces), line)]
            box("Metal1", bars[net][0][0], line - 0.15, bars[net][0][1], line + 0.15)
    return fingers, strips, bars


# ==============================================================================
# pMOS rows
# ==============================================================================
def load_row(size, x0, y0):
    """Two fingers sharing their middle strip, and a dummy on each side in a
    diffusion of its own with every terminal on its gate bar. Returns the two
    fingers, the dummies and the three strip x."""
    w, l = size
    first = Finger("pmos", w, l, x0, y0)
    second = Finger("pmos", w, l, x0 + l + 0.38, y0)
    dummies = [Finger("pmos", w, l, x0 - (l + 0.68) - 0.3, y0),
               Finger("pmos", w, l, second.x + l + 0.68 + 0.3, y0)]
    for dummy in dummies:
        line = short_gate_contact(dummy, reach=(dummy.left, dummy.right))
        for strip in (dummy.left, dummy.right):
            vertical("Metal1", strip, dummy.top, line, 0.16)
    return first, second, dummies, (first.left, first.right, second.right)


def short_gate_contact(finger, reach=(), below=False):
    """Poly landing, contact and Metal1 bar on a gate shorter than 0.3 um.

    The contact sits on the 5 nm grid next to the gate's centre: a centre
    2.5 nm off the grid snaps into a contact 5 nm too wide, which the deck
    reads as a contact bar. Returns the bar's centre line."""
    start, end = finger.gate
    centre = snap((start + end) / 2 - 0.001)
    edge = finger.y if below else finger.top
    sign = -1 if below else 1
    box("GatPoly", start, edge, end, edge + sign * 0.10)
    box("GatPoly", centre - 0.15, edge + sign * 0.10, centre + 0.15, edge + sign * 0.57)
    box("Cont", centre - 0.08, edge + sign * 0.34, centre + 0.08, edge + sign * 0.50)
    line = edge + sign * GATE_LINE
    horizontal("Metal1", min([centre - 0.15] + [x - WIRE / 2 for x in reach]),
               max([centre + 0.15] + [x + WIRE / 2 for x in reach]), line)
    return line


# ==============================================================================
# Floorplan
# ==============================================================================
# The pair lies at the bottom with OUTA in its middle strip. XM4's drain and
# XMP5's gates sit straight above that strip, and the nMOS unit column above
# them has its drain strips on the same line, so that OUTA and TRIP each run
# up one short vertical. The straps of the other nets lie right of the line.

def strip_via(x, y, upper):
    """A Metal1 landing on a strip and the cuts up to Metal<upper>."""
    box("Metal1", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    via(x, y, 1, upper)


def tie_dummies(dummies, centre, bar):
    """Each dummy's outer strip and gate bar onto a supply bar on Metal3."""
    for dummy in dummies:
        x = dummy.left if dummy.x < centre else dummy.right
        line = dummy.top + GATE_LINE
        via(x, line, 1, 2)
        vertical("Metal2", x, min(bar, line) - WIRE / 2, max(bar, line) + WIRE / 2)
        via(x, bar, 2, 3)


def main():
    # input pair, OUTA in the middle
    pair_x, pair_y = 3.0, 4.0
    fingers, strips, gate_bars = pair_row(pair_x, pair_y)
    outa = strips[PAIR_STRIPS.index("OUTA")]
    top = pair_y + PAIR[0] - 0.19
    tail_bar, dioa_bar = pair_y + PAIR[0] + 1.0, pair_y + PAIR[0] + 1.6
    for x, net in zip(strips, PAIR_STRIPS):
        strip_via(x, top, 2)
        if net == "OUTA":
            continue
        bar = tail_bar if net == "TAIL" else dioa_bar
        vertical("Metal2", x, top, bar + WIRE / 2)
        via(x, bar, 2, 3)
    horizontal("Metal3", strips[0] - WIRE / 2, strips[-1] + WIRE / 2, dioa_bar)

    # substrate ties under the pair
    tie_y = pair_y - 3.0
    pair_end = fingers[-1].x + PAIR[1] + 0.68
    place("ptap1", pair_x, tie_y, w=microns(snap(pair_end - pair_x)), l="1u")

    # inputs down to the bottom edge, INN from its bar's left end, INP from its bar's right end
    for net, end in (("INN", 0), ("INP", 1)):
        x1, x2, line = gate_bars[net][0]
        x = x1 + 0.15 if end == 0 else x2 - 0.15
        via(x, line, 1, 2)
        vertical("Metal2", x, 0.2, line + WIRE / 2)
        canvas.label(net, x, 0.4, "Metal2")

    # mirror load and pull-up rows, XM4's drain and the pull-up's shared drain on the OUTA line
    load_y, pull_y = 10.0, 12.0
    load_x = outa - 2 * LOAD[1] - 0.91
    xm3, xm4, load_dummies, (dioa, load_vdd, load_out) = load_row(LOAD, load_x, load_y)
    pull_x = outa - PULL_UP[1] - 0.53
    xp5a, xp5b, pull_dummies, (pull_left, trip, pull_right) = load_row(PULL_UP, pull_x, pull_y)

    # XM3 and XM4 gates on one bar above, XM3's drain up to it, DIOA down to the pair
    line = short_gate_contact(xm3, reach=(sum(xm4.gate) / 2, dioa))
    short_gate_contact(xm4, reach=(sum(xm3.gate) / 2,))
    vertical("Metal1", dioa, xm3.top, line, 0.16)
    via(dioa, line, 1, 2)
    vertical("Metal2", dioa, dioa_bar - WIRE / 2, line + WIRE / 2)
    via(dioa, dioa_bar, 2, 3)

    # OUTA: pair strip, XM4's drain, XMP5's gate bar
    gate_line = short_gate_contact(xp5a, reach=(sum(xp5b.gate) / 2,), below=True)
    short_gate_contact(xp5b, reach=(sum(xp5a.gate) / 2,), below=True)
    strip_via(load_out, load_y + 0.19, 2)
    vertical("Metal2", outa, top, gate_line + WIRE / 2)
    via(outa, gate_line, 1, 2)

    # supply bars under the load row and over the pull-up row
    vdd_low = load_y - 1.0
    pull_top = pull_y + PULL_UP[0] - 0.19
    vdd_high = pull_y + PULL_UP[0] + 1.0
    strip_via(load_vdd, load_y + 0.19, 2)
    vertical("Metal2", load_vdd, vdd_low - WIRE / 2, load_y + 0.19)
    via(load_vdd, vdd_low, 2, 3)
    tie_dummies(load_dummies, load_x, vdd_low)
    for x in (pull_left, pull_right):
        strip_via(x, pull_top, 2)
        vertical("Metal2", x, pull_top, vdd_high + WIRE / 2)
        via(x, vdd_high, 2, 3)
    tie_dummies(pull_dummies, pull_x, vdd_high)

    # n-well of both rows and its tie, which joins the two supply bars
    right = pull_dummies[1].x + PULL_UP[1] + 0.68
    tie_x = right + 0.6
    place("ntap1", tie_x, load_y, w="1u", l=microns(snap(pull_y + PULL_UP[0] - load_y)))
    tie = tie_x + 0.5
    via(tie, (load_y + pull_y + PULL_UP[0]) / 2, 1, 2)
    vertical("Metal2", tie, vdd_low - WIRE / 2, vdd_high + WIRE / 2)
    via(tie, vdd_low, 2, 3)
    via(tie, vdd_high, 2, 3)
    left = min(load_dummies[0].x, pull_dummies[0].x)
    box("NWell", left - WELL, load_y - WELL, tie_x + 1.0 + WELL, pull_y + PULL_UP[0] + WELL)
    horizontal("Metal3", load_dummies[0].left - WIRE / 2, tie + WIRE / 2, vdd_low)

    # nMOS units above, their drain strips on the OUTA line; TRIP straight up on Metal2
    column_y = vdd_high + 1.2
    sink_x = outa - SINK_UNIT[1] - 0.53 - 1.6
    straps = {"TAIL": tie + 1.2, "VBN": tie + 1.8, "IBS": tie + 2.4}
    sink_order = unit_order(SINK_COUNTS)
    sink_bars, sink_joins = unit_column(
        "nmos", SINK_UNIT, sink_order, SINK_DRAIN, sink_x, column_y, straps, PITCH, DUMMIES)
    horizontal("Metal1", outa - 0.1, straps["VBN"] + WIRE / 2, sink_bars[1])
    via(straps["VBN"], sink_bars[1], 1, 2)
    strip_via(trip, pull_top, 2)
    ends = sink_joins["TRIP"] + [pull_top]
    vertical("Metal2", trip, min(ends) - WIRE / 2, max(ends) + WIRE / 2)

    # pMOS bias units right of the straps, mirrored so that their drains face them
    bias_x = straps["IBS"] + 1.0
    bias_bars, bias_joins = unit_column(
        "pmos", BIAS_UNIT, BIAS_ORDER, BIAS_DRAIN, bias_x, column_y, straps, 1.3, 1, mirrored=True)
    horizontal("Metal1", straps["IBS"] - WIRE / 2, bias_x + 0.1, bias_bars[1])
    via(straps["IBS"], bias_bars[1], 1, 2)
    bias_tie = bias_x + BIAS_UNIT[1] + 1.28 + 0.5
    via(bias_tie, column_y + 1.2, 1, 2)
    vertical("Metal2", bias_tie, vdd_high - WIRE / 2, column_y + 1.2 + WIRE / 2)
    via(bias_tie, vdd_high, 2, 3)
    horizontal("Metal3", pull_dummies[0].left - WIRE / 2, bias_tie + WIRE / 2, vdd_high)

    # TAIL from its strap down to the pair's bar
    horizontal("Metal3", strips[PAIR_STRIPS.index("TAIL")] - WIRE / 2, straps["TAIL"] + WIRE / 2, tail_bar)
    via(straps["TAIL"], tail_bar, 2, 3)

    # straps
    for net, x in straps.items():
        ends = sink_joins.get(net, []) + bias_joins.get(net, [])
        ends.append({"TAIL": tail_bar, "VBN": sink_bars[1], "IBS": bias_bars[1]}[net])
        vertical("Metal2", x, min(ends) - WIRE / 2, max(ends) + WIRE / 2)

    # substrate ties joined on Metal1 along the left edge
    column_tie = sink_x + 0.5
    horizontal("Metal1", column_tie - WIRE / 2, pair_x + 0.5, tie_y + 0.5)
    vertical("Metal1", column_tie, tie_y + 0.5, column_y + 1.0)

    # ports
    canvas.label("TRIP", trip, pull_top + 1.0, "Metal2")
    canvas.label("IBS", straps["IBS"], bias_bars[1], "Metal2")
    canvas.label("VDD", tie, vdd_high, "Metal3")
    canvas.label("VSS", column_tie, (tie_y + column_y) / 2, "Metal1")
    canvas.write()
    size = canvas.bounds()
    print(f"comparator area: {size.width() * size.height():.0f} um^2")


if __name__ == "__main__":
    main()
