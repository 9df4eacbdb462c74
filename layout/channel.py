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
# VTH run straight and short. The supplies, VREF and IBS climb Metal4 trunks
# beside the core's right edge, and the one-shot sits beyond them, its TRIP,
# RSTB and PULSE leaving upwards, away from CINT and VTH.

CHANNEL = 6.0        # core top to the comparator, comparator to the integrator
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
        self.trans = pya.DTrans()

    def place(self, x, y, flipped=False):
        """Origin at (x, y), mirrored about the x axis when flipped."""
        self.trans = pya.DTrans(0, flipped, snap(x), snap(y))
        canvas.top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))

    def region(self, layer):
        """One metal of the block, in its own database units."""
        source = self.cell.layout()
        return pya.Region(self.cell.begin_shapes_rec(source.layer(*LAYER[layer])))

    def window(self, x, y, half):
        """A square round a point of the macro, in the block's own units."""
        box_ = self.trans.inverted() * pya.DBox(x - half, y - half, x + half, y + half)
        return pya.Region(box_.to_itype(self.cell.layout().dbu))

    def metal(self, layer):
        """Merged shapes of one metal in the macro's coordinates."""
        dbu = self.cell.layout().dbu
        return [self.trans * polygon.bbox().to_dtype(dbu) for polygon in self.region(layer).merged().each()]

    def pin(self, net):
        """Layer and box of a pin in the macro's coordinates."""
        layer, shape, _ = self.pins[net]
        return layer, self.trans * shape

    def anchor(self, net):
        """The point that a pin's label marks, which lies on its metal."""
        _, _, (x, y) = self.pins[net]
        point = self.trans * pya.DPoint(x, y)
        return snap(point.x), snap(point.y)

    def clear_along(self, net, layers):
        """The point of a pin's metal nearest its label that leaves room for a
        via stack from above: its own metal under a pad, the given metals
        clear round it."""
        layer, shape = self.pin(net)
        x, y = self.anchor(net)
        upright = shape.height() >= shape.width()
        steps = int(max(shape.height(), shape.width()) / 0.1)
        own = self.region(layer)
        others = [self.region(other) for other in layers]
        for step in sorted(range(-steps, steps + 1), key=abs):
            point = (x, snap(y + 0.1 * step)) if upright else (snap(x + 0.1 * step), y)
            covered = (self.window(*point, WIRE / 2) - own).is_empty()
            clear = all(metal.interacting(self.window(*point, 0.7)).is_empty() for metal in others)
            if covered and clear:
                return point
        raise ValueError(f"{self.cell.name}: no point of {net} has {', '.join(layers)} clear above it")

    @property
    def bounds(self):
        return self.trans * self.size

    @property
    def left(self):
        return self.bounds.left

    @property
    def right(self):
        return self.bounds.right

    @property
    def bottom(self):
        return self.bounds.bottom

    @property
    def top(self):
        return self.bounds.top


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
# The comparator is mirrored, so that INN and INP leave through its top edge
# on Metal2, towards CINT and VTH. TRIP, IBS, VDD and VSS are reached from
# above by via stacks at points clear of its own wiring, on Metal4 and Metal5,
# which the block leaves free.

def place_comparator(comparator, core, integrator):
    """Under the integrator, INP straight below the integrator's VTH pin."""
    _, _, (inp, _) = comparator.pins["INP"]
    comparator.place(integrator.anchor("VTH")[0] - inp, core.top + CHANNEL + comparator.size.top, flipped=True)


def draw_comparator(comparator, core, integrator, oneshot, trunk_x):
    # VTH straight down onto INP
    _, vth = integrator.pin("VTH")
    x, y = comparator.anchor("INP")
    path("Metal3", [(x, vth.bottom + 1.0), (x, y)])
    via(x, y, 2, 3)

    # CINT from its riser across to INN, above the comparator
    riser = core.anchor("CINT")[0]
    x, y = comparator.anchor("INN")
    over = snap(comparator.top + 1.5)
    path("Metal3", [(riser, over), (x, over), (x, y)])
    via(x, y, 2, 3)

    # TRIP on Metal5 over the comparator and the trunks, up beside the
    # one-shot and onto its pin
    x, y = comparator.clear_along("TRIP", ("Metal3",))
    via(x, y, 2, 5)
    _, into = oneshot.pin("TRIP")
    side = oneshot.left - 1.5
    above = snap(into.top + 1.5)
    end = oneshot.anchor("TRIP")[0]
    path("Metal5", [(x, y), (side, y)], 0.6)
    via(side, y, 2, 5)
    path("Metal2", [(side, y), (side, above)])
    via(side, above, 2, 3)
    path("Metal3", [(side, above), (end, above)])
    via(end, above, 2, 3)
    path("Metal2", [(end, above), (end, into.top - 0.5)])

    # bias and supplies: Metal4 down out of the block, then Metal3 tracks
    # under it to their trunks
    clear = {"IBS": ("Metal3",), "VDD": (), "VSS": ("Metal2", "Metal3")}
    for index, net in enumerate(("IBS", "VDD", "VSS")):
        layer, _ = comparator.pin(net)
        x, y = comparator.clear_along(net, clear[net])
        track = snap(comparator.bottom - 1.0 - index * 1.0)
        via(x, y, level(layer), 4)
        path("Metal4", [(x, y), (x, track)])
        via(x, track, 3, 4)
        path("Metal3", [(x, track), (trunk_x[net], track)])
        via(trunk_x[net], track, 3, 4)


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
