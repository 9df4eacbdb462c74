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
UNIT      = (0.3,   8.0)       # XMNB0, XMNT
BIAS_UNIT = (1.0,   4.0)       # XMPB0, XMPB1
PAIR      = (8.0,   3.0)       # XM1A, XM1B, XM2A, XM2B
LOAD      = (0.4,   2.0)       # XM3A, XM3B, XM4A, XM4B
PULL_UP   = (0.6,   0.175)     # XMP5
SINK      = (1.025, 0.52)      # XMNSA, XMNSB

# nMOS units under one gate sheet on VBN: D the diode, T the tail
UNIT_COUNTS = {"D": 1, "T": 15}
UNIT_DRAIN = {"D": "VBN", "T": "TAIL"}

# pMOS units under one gate sheet on IBS: D the diode, B the 100 nA leg
BIAS_ORDER = "BBBBBDBBBBB"
BIAS_DRAIN = {"D": "IBS", "B": "VBN"}

DUMMIES = 2                    # rows at each end of the nMOS unit column

# Input pair: one diffusion, dummy A B B A dummy. A is XM2 (INN), B is XM1
# (INP); B's drain is the middle strip, so OUTA carries one strip only. The
# dummies share A's drain strips, so every terminal of theirs is on DIOA.
PAIR_GATES = ["DIOA", "INN", "INP", "INP", "INN", "DIOA"]
PAIR_STRIPS = ["DIOA", "DIOA", "TAIL", "OUTA", "TAIL", "DIOA", "DIOA"]

# Load pair: the same order, A is XM3 and B is XM4, so that OUTA is again one
# strip. A dummy shares the DIOA drain strip of its A finger, so its gate and
# outer strip go to DIOA as well. With its gate on VDD instead it would be an
# off device between DIOA and itself, which LVS keeps and counts as extra.
LOAD_STRIPS = ["DIOA", "DIOA", "VDD", "OUTA", "VDD", "DIOA", "DIOA"]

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
    Returns the centre lines of the two gate bars and the drain joins of
    every net."""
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
            strap = straps[net]
            if mirrored:
                # on Metal3, clear of the nMOS column's drain wires at the straps
                box("Metal1", inner - 0.15, unit.middle - 0.15, inner + 0.15, unit.middle + 0.15)
                via(inner, unit.middle, 1, 3)
                horizontal("Metal3", strap - WIRE / 2, inner + WIRE / 2, unit.middle)
                via(strap, unit.middle, 2, 3)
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
# Interdigitated rows
# ==============================================================================
def finger_row(model, size, x0, y0, count):
    """Fingers in one diffusion, each sharing a strip with the next. Returns
    the fingers and the x of every strip, left to right."""
    pitch = size[1] + 0.38
    fingers = [Finger(model, *size, x0 + i * pitch, y0) for i in range(count)]
    return fingers, [fingers[0].left] + [finger.right for finger in fingers]


def pair_row(x0, y0):
    """The input pair, gates contacted below: the A gates on a bar just under
    the row, the B gates further down. Returns the fingers, the x of every
    strip and the gate bars of every net."""
    l = PAIR[1]
    fingers, strips = finger_row("nmos", PAIR, x0, y0, len(PAIR_GATES))
    near, far = y0 - GATE_LINE, y0 - GATE_LINE - 1.0

    # gate contacts every 0.5 um along each gate
    bars = {}
    for finger, net in zip(fingers, PAIR_GATES):
        start, end = finger.gate
        line = far if net == "INP" else near
        box("GatPoly", start, line - 0.15, end, y0)
        count = int(l / 0.5) - 1
        first = snap((start + end) / 2 - 0.25 * (count - 1))
        contacts = [first + 0.5 * k for k in range(count)]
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


def load_row(x0, y0):
    """The mirror load: every gate on a DIOA bar below, the DIOA strips down
    to it and the sources up to a VDD bar above. Returns the strips and the
    two bar lines."""
    fingers, strips = finger_row("pmos", LOAD, x0, y0, len(LOAD_STRIPS) - 1)
    reach = (strips[0], strips[-1])
    for finger in fingers:
        dioa = finger.gate_contact("L", reach=reach, below=True)
    vdd = fingers[0].top + GATE_LINE
    horizontal("Metal1", strips[0] - WIRE / 2, strips[-1] + WIRE / 2, vdd)
    for x, net in zip(strips, LOAD_STRIPS):
        if net == "DIOA":
            vertical("Metal1", x, dioa, y0 + 0.1, 0.16)
        elif net == "VDD":
            vertical("Metal1", x, fingers[0].top - 0.1, vdd, 0.16)
    return strips, dioa, vdd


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
# The pair lies at the bottom with OUTA in its middle strip. The load row's
# middle strip and XMP5's gate sit straight above that strip, and OUTA runs up
# one short vertical. XMP5's drain is just left of the line, with the sink's
# shared drain strip above the n-well on the same x, which gives TRIP a second
# short vertical. The nMOS unit column stands over the sink, the straps of
# TAIL, VBN and IBS lie right of the line, and the pMOS bias column beyond
# them shares the load's n-well.

def strip_via(x, y, upper):
    """A Metal1 landing on a strip and the cuts up to Metal<upper>."""
    box("Metal1", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    via(x, y, 1, upper)


def main():
    # input pair, OUTA in the middle
    pair_x, pair_y = 1.5, 4.0
    fingers, strips, gate_bars = pair_row(pair_x, pair_y)
    outa = strips[PAIR_STRIPS.index("OUTA")]
    pair_top = pair_y + PAIR[0]
    top = pair_top - 0.19
    tail_bar, dioa_bar = pair_top + 1.0, pair_top + 1.6
    for x, net in zip(strips, PAIR_STRIPS):
        strip_via(x, top, 2)
        if net == "OUTA":
            continue
        bar = tail_bar if net == "TAIL" else dioa_bar
        vertical("Metal2", x, top, bar + WIRE / 2)
        via(x, bar, 2, 3)
    horizontal("Metal3", strips[0] - WIRE / 2, strips[-1] + WIRE / 2, dioa_bar)

    # substrate ties under the pair, reaching out to the VSS edge
    edge = pair_x - 1.0
    tie_y = pair_y - 3.0
    pair_end = fingers[-1].x + PAIR[1] + 0.68
    place("ptap1", edge, tie_y, w=microns(snap(pair_end - edge)), l="1u")

    # inputs down to the bottom edge, INN from its bar's left end, INP from its bar's right end
    for net, end in (("INN", 0), ("INP", 1)):
        x1, x2, line = gate_bars[net][0]
        x = x1 + 0.15 if end == 0 else x2 - 0.15
        via(x, line, 1, 2)
        vertical("Metal2", x, 0.2, line + WIRE / 2)
        canvas.label(net, x, 0.4, "Metal2")

    # mirror load, XM4's shared drain on the OUTA line
    load_w, load_l = LOAD
    load_y = pair_top + 2.3
    load_x = outa - 2 * (load_l + 0.38) - load_l - 0.53
    load_strips, dioa_line, vdd_line = load_row(load_x, load_y)
    load_top = load_y + load_w
    strip_via(outa, load_y + load_w / 2, 2)
    dioa = load_strips[1]
    via(dioa, dioa_line, 1, 2)
    vertical("Metal2", dioa, dioa_bar - WIRE / 2, dioa_line + WIRE / 2)
    via(dioa, dioa_bar, 2, 3)

    # XMP5 over the load, its gate bar on the OUTA line and its drain left of it
    pull_y = load_top + 1.4
    xp5 = Finger("pmos", *PULL_UP, outa - 0.3 - PULL_UP[1] - 0.53, pull_y)
    gate_line = short_gate_contact(xp5, reach=(outa,), below=True)
    vertical("Metal2", outa, top, gate_line + WIRE / 2)
    via(outa, gate_line, 1, 2)
    trip = xp5.right
    trip_low = xp5.top - 0.19
    strip_via(trip, trip_low, 2)

    # n-well tie left of XMP5, joined to its source and to the load's VDD bar
    tie_x = load_x
    tie_end = snap(xp5.x - 0.6)
    place("ntap1", tie_x, pull_y - 0.4, w=microns(snap(tie_end - tie_x)), l="1u")
    horizontal("Metal1", tie_end - 0.5, xp5.left + 0.08, xp5.middle)
    for x in (tie_x + 0.5, tie_end - 0.5):
        vertical("Metal1", x, vdd_line, pull_y - 0.2)

    # straps right of the OUTA line, the bias column beyond them
    straps = {"TAIL": outa + 0.7, "VBN": outa + 0.7 + PITCH, "IBS": outa + 0.7 + 2 * PITCH}
    bias_x = straps["IBS"] + 1.0
    bias_tie = bias_x + BIAS_UNIT[1] + 1.28 + 0.5

    # The load's n-well runs out to the bias column's far edge as one box. The
    # deck derives a buried layer inside wide wells, and a step between two
    # wells leaves that layer a notch under 1.5 um (NBL.b).
    well_top = xp5.top + WELL
    box("NWell", load_x - WELL, load_y - WELL, bias_tie + 0.5 + WELL, well_top)

    # sink over the n-well, its shared drain strip on TRIP's line, its own tie below
    sink_w, sink_l = SINK
    sink_y = well_top + 2.1
    sink_x = trip - sink_l - 0.53
    sink = [Finger("nmos", sink_w, sink_l, sink_x + i * (sink_l + 0.38), sink_y) for i in range(2)]
    sink_tie = sink_y - 1.5
    sink_end = sink[1].right + 0.4
    place("ptap1", edge, sink_tie, w=microns(snap(sink_end - edge)), l="1u")
    for x in (sink[0].left, sink[1].right):
        vertical("Metal1", x, sink_tie + 0.9, sink_y + 0.1, 0.16)
    strip_via(trip, sink_y + 0.19, 2)
    vertical("Metal2", trip, trip_low, sink_y + 0.19 + WIRE / 2)
    for finger in sink:
        sink_gate = finger.gate_contact("L", reach=(sum(sink[0].gate) / 2, sum(sink[1].gate) / 2))

    # nMOS units over the sink, the lowest row 1.14 above it, drains right to their straps
    column_y = sink[0].top + 1.14 - 1.2
    unit_bars, unit_joins = unit_column(
        "nmos", UNIT, unit_order(UNIT_COUNTS), UNIT_DRAIN, edge, column_y, straps, PITCH, DUMMIES)

    # VBN: both bars of the sheet to the strap, the sink's gates up to the lower one
    for line in unit_bars:
        horizontal("Metal1", outa - 1.5, straps["VBN"] + WIRE / 2, line)
        via(straps["VBN"], line, 1, 2)
    vertical("Metal1", sink[0].gate[0] + 0.15, sink_gate, unit_bars[0])

    # pMOS bias units right of the straps, mirrored so that their drains face them
    bias_bars, bias_joins = unit_column(
        "pmos", BIAS_UNIT, BIAS_ORDER, BIAS_DRAIN, bias_x, load_top, straps, 1.3, 1, mirrored=True)
    horizontal("Metal1", straps["IBS"] - WIRE / 2, bias_x + 0.1, bias_bars[1])
    via(straps["IBS"], bias_bars[1], 1, 2)

    # VDD on Metal3 from the load's tie across to the bias column's
    vdd_y = pull_y + 0.1
    for x in (tie_end - 0.5, bias_tie):
        via(x, vdd_y, 1, 3)
    horizontal("Metal3", tie_end - 0.5 - WIRE / 2, bias_tie + WIRE / 2, vdd_y)

    # TAIL from its strap down to the pair's bar
    horizontal("Metal3", strips[PAIR_STRIPS.index("TAIL")] - WIRE / 2,
               strips[PAIR_STRIPS.index("TAIL", 3)] + WIRE / 2, tail_bar)
    via(straps["TAIL"], tail_bar, 2, 3)

    # straps
    for net, x in straps.items():
        ends = unit_joins.get(net, []) + bias_joins.get(net, [])
        ends += {"TAIL": [tail_bar], "VBN": unit_bars, "IBS": [bias_bars[1]]}[net]
        vertical("Metal2", x, min(ends) - WIRE / 2, max(ends) + WIRE / 2)

    # substrate ties joined on Metal1 along the left edge
    vss_x = edge + 0.5
    vertical("Metal1", vss_x, tie_y + 0.5, column_y + 1.0)

    # ports
    canvas.label("TRIP", trip, sink_y + 0.19, "Metal2")
    canvas.label("IBS", straps["IBS"], bias_bars[1], "Metal2")
    canvas.label("VDD", bias_tie, vdd_y, "Metal3")
    canvas.label("VSS", vss_x, load_y, "Metal1")
    canvas.write()
    size = canvas.bounds()
    print(f"comparator area: {size.width() * size.height():.0f} um^2")


if __name__ == "__main__":
    main()
