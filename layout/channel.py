#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel.py           Channel macro from the four drawn blocks
# ------------------------------------------------------------------------------
from drawing import BUILD, LAYER, WIRE, Canvas, pya, snap

BLOCKS = ("core", "integrator", "comparator", "oneshot")
TEXT_LAYERS = [spec for name, spec in LAYER.items() if name.endswith(".text")]

# ==============================================================================
# Floorplan
# ==============================================================================
# The core sits at the origin with its pins on the right edge (Metal3 lanes)
# and on the top edge (PDA, PDB, CINT on Metal2). The integrator stands over
# the core's CINT pin with the comparator under its VTH pin, so that CINT and
# VTH run straight and short. The one-shot sits to the left of the integrator,
# across the routing channel from both, and its TRIP, RSTB and PULSE leave
# upwards, away from CINT and VTH. The supplies, VREF and IBS climb the right
# edge on Metal4 trunks.

CHANNEL = 6.0        # core top to the routing channel's first track
ROW_GAP = 4.0        # between neighbouring blocks in the upper row
EDGE = 2.0           # macro outline beyond the outermost shape
TRUNK_PITCH = 1.6    # Metal4 trunks on the right edge

canvas = Canvas("channel")
box, horizontal, vertical, via = canvas.box, canvas.horizontal, canvas.vertical, canvas.via


# ==============================================================================
# Blocks
# ==============================================================================
class Block:
    """A drawn block copied in as a child cell, its labels stripped, with the
    pins that its labels marked."""

    def __init__(self, name):
        source = pya.Layout()
        source.read(str(BUILD / f"{name}.gds"))
        top = source.top_cell()
        self.pins = {}
        for layer_name, spec in LAYER.items():
            if not layer_name.endswith(".text"):
                continue
            metal = source.layer(*LAYER[layer_name[:-5]])
            shapes = pya.Region(top.begin_shapes_rec(metal)).merged()
            for text in top.shapes(source.layer(*spec)).each():
                point = pya.Region(pya.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1))
                touched = list(shapes.interacting(point).each())
                if len(touched) != 1:
                    raise ValueError(f"{name}: label {text.text_string} is on {len(touched)} shapes")
                box_ = touched[0].bbox()
                self.pins[text.text_string] = (layer_name[:-5], pya.DBox(box_.left / 1000, box_.bottom / 1000,
                                                                         box_.right / 1000, box_.top / 1000),
                                               (text.text.x / 1000, text.text.y / 1000))
        self.cell = canvas.layout.create_cell(name)
        self.cell.copy_tree(top)
        for spec in TEXT_LAYERS:
            self.cell.shapes(canvas.layout.layer(*spec)).clear()
        self.size = top.dbbox()
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        canvas.top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))

    def metal(self, layer):
        """Merged shapes of one metal in the macro's coordinates."""
        source = self.cell.layout()
        shapes = pya.Region(self.cell.begin_shapes_rec(source.layer(*LAYER[layer]))).merged()
        return [pya.DBox(box_.left / 1000 + self.x, box_.bottom / 1000 + self.y,
                         box_.right / 1000 + self.x, box_.top / 1000 + self.y)
                for box_ in (polygon.bbox() for polygon in shapes.each())]

    def pin(self, net):
        """Layer and box of a pin in the macro's coordinates."""
        layer, shape, _ = self.pins[net]
        return layer, shape.moved(self.x, self.y)

    def anchor(self, net):
        """The point that a pin's label marks, which lies on its metal."""
        _, _, (x, y) = self.pins[net]
        return snap(x + self.x), snap(y + self.y)

    @property
    def left(self):
        return self.x + self.size.left

    @property
    def right(self):
        return self.x + self.size.right

    @property
    def bottom(self):
        return self.y + self.size.bottom

    @property
    def top(self):
        return self.y + self.size.top


# ==============================================================================
# Wires
# ==============================================================================
def path(layer, points, width=WIRE):
    """Straight segments through the points, each axis-parallel, square ends
    reaching half a width past every corner."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"segment {x1},{y1} to {x2},{y2} on {layer} is not straight")
        half = width / 2
        box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def level(layer):
    return int(layer.replace("Metal", ""))


def label(net, x, y, layer):
    canvas.label(net, x, y, layer)


# ==============================================================================
# Right edge: the core's lanes out to the macro's edge, supplies up trunks
# ==============================================================================
# Metal4 trunks in the strip between the core and the one-shot, left to right
TRUNKS = ("VSS", "VREF", "IBS", "VDD")
EDGE_PINS = ("IREF", "VREF", "VSS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD")


def draw_right_edge(core, trunk_x, edge, top):
    """Every right-edge lane of the core runs on to the macro's edge, where
    the pins are labelled; IBS stops at its trunk. The trunks rise to top."""
    for net in EDGE_PINS + ("IBS",):
        layer, shape = core.pin(net)
        end = trunk_x[net] + WIRE / 2 if net == "IBS" else edge
        box(layer, shape.right - 0.5, shape.bottom, end, shape.top)
        if net in trunk_x:
            y = core.anchor(net)[1]
            via(trunk_x[net], y, 3, 4)
            path("Metal4", [(trunk_x[net], y), (trunk_x[net], top)], 0.6 if net in ("VDD", "VSS") else WIRE)
        if net in EDGE_PINS:
            label(net, edge - 0.3, core.anchor(net)[1], "Metal3")


# ==============================================================================
# Upper row: integrator, comparator, one-shot
# ==============================================================================
def stack_to(net_layer, x, y, upper):
    """Vias from a pin's metal up to Metal<upper>."""
    lower = level(net_layer)
    if lower < upper:
        via(x, y, lower, upper)


def draw_integrator_supplies(integrator, trunk_x):
    """The integrator's VSS and VREF lanes run on past its right edge, onto
    their trunks."""
    for net in ("VSS", "VREF"):
        layer, shape = integrator.pin(net)
        y = integrator.anchor(net)[1]
        box(layer, shape.right - 0.5, shape.bottom, trunk_x[net] + WIRE / 2, shape.top)
        via(trunk_x[net], y, level(layer), 4)


def draw_cint(core, integrator):
    """CINT straight up from the core's pin into the integrator's, on Metal3
    from just above the core."""
    _, pin = core.pin("CINT")
    _, into = integrator.pin("CINT")
    x = core.anchor("CINT")[0]
    if abs(x - integrator.anchor("CINT")[0]) > 0.05:
        raise ValueError("the integrator's CINT pin does not stand over the core's")
    turn = core.top + 1.0
    path("Metal2", [(x, pin.top - 0.5), (x, turn)])
    via(x, turn, 2, 3)
    path("Metal3", [(x, turn), (x, into.bottom + 1.0)])
    return x, turn


def draw_oneshot_supplies(oneshot, trunk_x):
    """VDD from its trunk onto the one-shot's rail on Metal4. VSS on Metal5
    onto the bottom plate of the hold capacitor, which the one-shot ties to
    its VSS rail."""
    layer, _ = oneshot.pin("VDD")
    x, y = oneshot.anchor("VDD")
    via(x, y, level(layer), 4)
    path("Metal4", [(trunk_x["VDD"], y), (x, y)], 0.6)

    plates = oneshot.metal("Metal5")
    plate = min((shape for shape in plates if shape.width() > 10), key=lambda shape: shape.left)
    y = snap(plate.bottom + 3.0)
    via(trunk_x["VSS"], y, 4, 5)
    path("Metal5", [(trunk_x["VSS"], y), (plate.left + 1.0, y)], 1.0)


def draw_rstb(oneshot, integrator, track):
    """RSTB leaves the one-shot upwards, crosses over the integrator's top
    edge and drops down its far side into the reset switch's gate."""
    _, start = oneshot.pin("RSTB")
    _, end = integrator.pin("RSTB")
    x = oneshot.anchor("RSTB")[0]
    side = integrator.left - 2.0
    y = integrator.anchor("RSTB")[1]
    path("Metal2", [(x, start.top - 0.5), (x, track)])
    via(x, track, 2, 3)
    path("Metal3", [(x, track), (side, track)])
    via(side, track, 2, 3)
    path("Metal2", [(side, track), (side, y), (end.left + 0.5, y)])


def draw_top_pins(core, oneshot, edge):
    """PDA and PDB run on up from the core, PULSE up from the one-shot, to the
    macro's top edge."""
    for block, net in ((core, "PDA"), (core, "PDB"), (oneshot, "PULSE")):
        layer, pin = block.pin(net)
        x = block.anchor(net)[0]
        path(layer, [(x, pin.top - 0.5), (x, edge)])
        label(net, x, edge - 0.3, layer)


# ==============================================================================
# Comparator
# ==============================================================================
# INN and INP sit on the comparator's top edge, TRIP on its right edge, and
# IBS, VDD and VSS on its bottom or right edge, all on Metal3.

def place_comparator(comparator, core, integrator):
    """Under the integrator, INP straight below the integrator's VTH pin."""
    _, _, (inp, _) = comparator.pins["INP"]
    comparator.place(integrator.anchor("VTH")[0] - inp, core.top + CHANNEL - comparator.size.bottom)


def edge_of(block, shape):
    """Which edge of its block a pin touches."""
    for name, distance in (("top", block.top - shape.top), ("bottom", shape.bottom - block.bottom),
                           ("right", block.right - shape.right), ("left", shape.left - block.left)):
        if distance < 0.05:
            return name
    raise ValueError(f"a pin of {block.cell.name} does not reach its edge")


def draw_comparator(comparator, core, integrator, oneshot, trunk_x):
    # VTH straight down into INP
    _, vth = integrator.pin("VTH")
    _, inp = comparator.pin("INP")
    x = integrator.anchor("VTH")[0]
    path("Metal3", [(x, vth.bottom + 1.0), (x, inp.top - 0.5)])

    # CINT from its riser across to INN, above the comparator
    _, cint = core.pin("CINT")
    _, inn = comparator.pin("INN")
    riser = core.anchor("CINT")[0]
    x = comparator.anchor("INN")[0]
    y = snap(comparator.top + 1.5)
    path("Metal3", [(riser, y), (x, y), (x, inn.top - 0.5)])

    # TRIP out of the right edge, up beside the one-shot and onto its pin
    _, trip = comparator.pin("TRIP")
    _, into = oneshot.pin("TRIP")
    side = oneshot.left - 1.5
    over = snap(into.top + 1.5)
    x = oneshot.anchor("TRIP")[0]
    y = comparator.anchor("TRIP")[1]
    path("Metal3", [(trip.right - 0.5, y), (side, y)])
    via(side, y, 2, 3)
    path("Metal2", [(side, y), (side, over)])
    via(side, over, 2, 3)
    path("Metal3", [(side, over), (x, over)])
    via(x, over, 2, 3)
    path("Metal2", [(x, over), (x, into.top - 0.5)])

    # bias and supplies onto their trunks; the rightmost bottom pin takes the
    # highest track, so that no drop crosses another net's track
    pins = {net: comparator.pin(net)[1] for net in ("IBS", "VDD", "VSS")}
    bottom = sorted((net for net in pins if edge_of(comparator, pins[net]) == "bottom"),
                    key=lambda net: -comparator.anchor(net)[0])
    for index, net in enumerate(bottom):
        x = comparator.anchor(net)[0]
        y = snap(comparator.bottom - 1.0 - index * 1.0)
        path("Metal3", [(x, pins[net].bottom + 0.5), (x, y), (trunk_x[net], y)])
        via(trunk_x[net], y, 3, 4)
    for net in pins:
        if net not in bottom:
            y = comparator.anchor(net)[1]
            path("Metal3", [(pins[net].right - 0.5, y), (trunk_x[net], y)])
            via(trunk_x[net], y, 3, 4)


# ==============================================================================
# Floorplan
# ==============================================================================
def main():
    core, integrator, comparator, oneshot = (Block(name) for name in BLOCKS)
    core.place(0.0, -core.size.bottom)

    # trunks beside the core's right edge
    trunk_x = {net: snap(core.right + 1.5 + i * TRUNK_PITCH) for i, net in enumerate(TRUNKS)}

    # the comparator in the channel, the integrator over it and the core's CINT
    row = core.top + CHANNEL + comparator.size.height() + CHANNEL
    _, _, (cint, _) = integrator.pins["CINT"]
    integrator.place(core.anchor("CINT")[0] - cint, row - integrator.size.bottom)
    place_comparator(comparator, core, integrator)

    # the one-shot beyond the trunks, its foot on the integrator's
    oneshot.place(trunk_x["VDD"] + 3.0 - oneshot.size.left, row - oneshot.size.bottom)

    track = max(integrator.top, oneshot.top) + 2.0
    top_edge = track + 2.0
    right_edge = oneshot.right + EDGE
    trunk_top = max(oneshot.pin("VDD")[1].top, integrator.pin("VREF")[1].top) + 1.0

    draw_right_edge(core, trunk_x, right_edge, trunk_top)
    draw_integrator_supplies(integrator, trunk_x)
    draw_oneshot_supplies(oneshot, trunk_x)
    draw_cint(core, integrator)
    draw_comparator(comparator, core, integrator, oneshot, trunk_x)
    draw_rstb(oneshot, integrator, track)
    draw_top_pins(core, oneshot, top_edge)
    canvas.write()


if __name__ == "__main__":
    main()
