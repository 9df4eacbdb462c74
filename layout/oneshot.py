#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# oneshot.py           Drawn layout of the reset one-shot
# ------------------------------------------------------------------------------
import functools

from drawing import WIRE, Canvas, Finger, microns

# ==============================================================================
# Devices
# ==============================================================================
# One column a stage, the nMOS below and the pMOS above, in signal order from
# TRIP. Sizes in um as in the schematic. Every source is on its supply rail.

#           stage       input   output   nmos    w      pmos    w      l
STAGES = """
            square      TRIP    TRIPB    XMAN    0.15   XMAP    0.75   0.5
            logic       TRIPB   SET      XMBN    0.5    XMBP    1      0.13
            discharge   SET     HOLD     XMDN    2      -       0      0.13
            buffer      HOLD    ACTIVE   XMCN    0.5    XMCP    1      0.13
            reset       ACTIVE  RSTB     XMRN    1      XMRP    2      0.13
            pulse       RSTB    PULSE    XMPN    2      XMPP    4      0.13
"""

# Outputs that leave through the top edge, beside the TRIP input
TOP_PINS = ("RSTB", "PULSE")

# Hold resistor segments, left to right from VDD to HOLD
RES_W, RES_L = 0.5, 32.27
RES_COUNT = 6
RES_PITCH = 1.40     # keeps the SalBlock of neighbours 0.5 apart
RES_X = 1.0

# MIM capacitors, sides in um
HOLD_SIDE = 18.2
DECOUPLING_SIDE = 26.0

# ==============================================================================
# Drawing rules
# ==============================================================================
COLUMN_GAP = 1.25    # gate centre to gate centre, beyond the two half lengths
STUB = 0.60          # input via to the left of its gate line
RAIL = 1.0           # supply rails and their ties
N_FOOT = 2.0         # nMOS row above the VSS rail's foot
INPUT_LINE = 5.0     # input wires, between the rows
P_FOOT = 6.2         # pMOS row
VDD_RAIL = 11.1      # VDD rail and well ties
WELL_TOP = 12.4
WELL_BOTTOM = 5.3
RES_HEAD = 0.28      # head centre beyond the body's end

canvas = Canvas("oneshot")
box, horizontal, vertical, via, place = canvas.box, canvas.horizontal, canvas.vertical, canvas.via, canvas.place
Finger = functools.partial(Finger, canvas)


def parse(table):
    stages = []
    for line in table.strip().splitlines():
        name, net_in, net_out, nmos, wn, pmos, wp, length = line.split()
        stages.append(dict(name=name, input=net_in, output=net_out, nmos=nmos, wn=float(wn),
                           pmos=None if pmos == "-" else pmos, wp=float(wp), l=float(length)))
    return stages


# ==============================================================================
# Hold resistor
# ==============================================================================
def draw_resistor(x0, y0):
    """Segments in series, joined head to head on Metal1. Returns the centres of
    the VDD and HOLD heads, which both lie at the top."""
    xs = [x0 + i * RES_PITCH for i in range(RES_COUNT)]
    for x in xs:
        place("rppd", x, y0, w=microns(RES_W), l=microns(RES_L), b=0)
    bottom, top = y0 - RES_HEAD, y0 + RES_L + RES_HEAD
    for i in range(RES_COUNT - 1):
        y = bottom if i % 2 == 0 else top
        box("Metal1", xs[i] + 0.02, y - 0.15, xs[i + 1] + RES_W - 0.02, y + 0.15)
    return (xs[0] + RES_W / 2, top), (xs[-1] + RES_W / 2, top)


# ==============================================================================
# Logic rows
# ==============================================================================
def device(model, w, l, gate, y):
    """A finger whose gate is centred on x = gate."""
    offset = 0.37 if w < 0.3 - 1e-9 else 0.34
    return Finger(model, w, l, gate - offset - l / 2, y)


def draw_logic(x0, y0):
    """Both rows, the rails and their ties. Returns the x and y of each output's
    nMOS drain via, and the rows' left and right edges and rail centres."""
    stages = parse(STAGES)
    gates, x = [], x0
    for index, stage in enumerate(stages):
        if index:
            x += (stages[index - 1]["l"] + stage["l"]) / 2 + COLUMN_GAP
        gates.append(x)

    n_foot, p_foot, line = y0 + N_FOOT, y0 + P_FOOT, y0 + INPUT_LINE
    rail_vss, rail_vdd = y0 + RAIL / 2, y0 + VDD_RAIL + RAIL / 2
    left, right = x0 - 2.0, gates[-1] + 2.0
    trip_x = left + WIRE / 2
    outputs, previous = {}, None
    first_p = last_p = None

    for gate, stage in zip(gates, stages):
        lower = device("nmos", stage["wn"], stage["l"], gate, n_foot)
        upper = device("pmos", stage["wp"], stage["l"], gate, p_foot) if stage["pmos"] else None
        if upper:
            first_p = first_p or upper
            last_p = upper

        # sources to the rails
        vertical("Metal1", lower.left, rail_vss, lower.middle, 0.16)
        if upper:
            vertical("Metal1", upper.left, upper.middle, rail_vdd, 0.16)

        # gate line from the nMOS bar up to the pMOS bar, input via on its left
        at = None if stage["l"] < 0.3 else gate
        low = lower.gate_contact("L", at=at)
        high = upper.gate_contact("L", below=True, at=at) if upper else line
        vertical("Metal1", gate, low, high)
        horizontal("Metal1", gate - STUB - WIRE / 2, gate, line)
        via(gate - STUB, line, 1, 2)
        source = previous if previous is not None else trip_x
        horizontal("Metal2", source - WIRE / 2, gate - STUB + WIRE / 2, line)

        # drains joined on Metal2
        n_pad = lower.strip_pad(lower.right, at_top=True)
        via(lower.right, n_pad, 1, 2)
        if upper:
            p_pad = upper.strip_pad(upper.right, at_top=False)
            via(upper.right, p_pad, 1, 2)
            end = y0 + WELL_TOP if stage["output"] in TOP_PINS else p_pad + WIRE / 2
            box("Metal2", min(lower.right, upper.right) - WIRE / 2, n_pad - WIRE / 2,
                max(lower.right, upper.right) + WIRE / 2, end)
        outputs[stage["output"]] = (lower.right, n_pad)
        previous = lower.right

    # TRIP from the top edge
    vertical("Metal2", trip_x, line - WIRE / 2, y0 + WELL_TOP)
    canvas.label("TRIP", trip_x, y0 + WELL_TOP - 0.3, "Metal2")
    for net in TOP_PINS:
        canvas.label(net, outputs[net][0], y0 + WELL_TOP - 0.3, "Metal2")

    # rails, substrate and well ties
    box("Metal1", left, y0, right, y0 + RAIL)
    box("Metal1", left, y0 + VDD_RAIL, right, y0 + VDD_RAIL + RAIL)
    for gate in gates[::2]:
        place("ptap1", gate - 0.5, y0, w="1u", l="1u")
    for gate in (gates[0], gates[-1]):
        place("ntap1", gate - 0.5, y0 + VDD_RAIL, w="1u", l="1u")
    box("NWell", left, y0 + WELL_BOTTOM, right, y0 + WELL_TOP)

    # one implant over the pMOS row, so that no gap is left between columns
    tallest = max(stage["wp"] for stage in stages)
    box("pSD", first_p.x - 0.18, p_foot - 0.3, last_p.x + last_p.length + 0.18, p_foot + tallest + 0.3)
    return outputs, (left, right, rail_vss, rail_vdd)


# ==============================================================================
# Capacitors
# ==============================================================================
def draw_cap(x, y, side, lead):
    """One MIM with its top plate led out at x = lead to a Metal4 pad above it.
    Returns the pad's y."""
    place("cmim", x, y, w=microns(side), l=microns(side))
    lid = y + side
    box("TopMetal1", lead - 1.0, lid - 2.0, lead + 1.0, lid + 2.6)
    box("Metal5", lead - 0.5, lid + 1.4, lead + 0.5, lid + 2.4)
    box("TopVia1", lead - 0.21, lid + 1.69, lead + 0.21, lid + 2.11)
    via(lead, lid + 1.9, 4, 5)
    return lid + 1.9


# ==============================================================================
# Floorplan
# ==============================================================================
def main():
    # logic above the hold capacitor, the resistor beside both
    cap_y = 1.0
    logic_x = RES_X + RES_COUNT * RES_PITCH + 3.0
    logic_y = cap_y + HOLD_SIDE + 4.0
    outputs, (left, right, rail_vss, rail_vdd) = draw_logic(logic_x, logic_y)
    head_y = rail_vdd - RAIL / 2 - 0.45
    (vdd_x, _), (hold_x, _) = draw_resistor(RES_X, head_y - RES_HEAD - RES_L)

    # hold capacitor, its top plate up to HOLD's drain
    drain_x, drain_y = outputs["HOLD"]
    hold_cap_x = left - 1.0
    pad = draw_cap(hold_cap_x, cap_y, HOLD_SIDE, drain_x)
    vertical("Metal4", drain_x, pad - WIRE / 2, drain_y + WIRE / 2)
    via(drain_x, drain_y, 2, 4)

    # HOLD on to the last resistor head, over the pMOS row
    vertical("Metal2", drain_x, drain_y, head_y + WIRE / 2)
    via(drain_x, head_y, 2, 3)
    via(hold_x, head_y, 1, 3)
    horizontal("Metal3", hold_x - WIRE / 2, drain_x + WIRE / 2, head_y)

    # VDD rail on to the first resistor head and the decoupling top plate
    decoupling_x = hold_cap_x + HOLD_SIDE + 1.8
    lead = decoupling_x + 2.0
    pad = draw_cap(decoupling_x, cap_y, DECOUPLING_SIDE, lead)
    box("Metal1", vdd_x - 0.23, rail_vdd - RAIL / 2, lead + 0.5, rail_vdd + RAIL / 2)
    vertical("Metal1", vdd_x, head_y, rail_vdd, 0.46)
    vertical("Metal4", lead, pad - WIRE / 2, rail_vdd + WIRE / 2)
    via(lead, rail_vdd, 1, 4)

    # both bottom plates on VSS, up to the logic's VSS rail
    shorter = min(HOLD_SIDE, DECOUPLING_SIDE)
    box("Metal5", hold_cap_x + HOLD_SIDE, cap_y - 0.6, decoupling_x, cap_y + shorter + 0.6)
    tie = right - 0.5
    box("Metal5", tie - 0.5, cap_y + HOLD_SIDE, tie + 0.5, rail_vss + 0.5)
    via(tie, rail_vss, 1, 5)

    canvas.label("VDD", vdd_x, rail_vdd, "Metal1")
    canvas.label("VSS", left + 0.5, rail_vss, "Metal1")
    canvas.write()


if __name__ == "__main__":
    main()
