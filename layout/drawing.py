# ------------------------------------------------------------------------------
# drawing.py           Kit PCells, wires and vias for the layout scripts
# ------------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402

# The kit's PCell library writes a preprocessed module under a fixed name in
# the temporary folder and deletes it once imported, so layout scripts that
# start together delete each other's file. Each import gets a folder of its own.
_temporary = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycell_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir)
    tempfile.tempdir = _temporary

BUILD = ROOT / "build" / "layout"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0), "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "Metal5.text": (67, 25),
}

GRID = 0.005
WIRE = 0.30          # routed wires, Metal1 to Metal4
CUT = 0.19           # Via1 to Via4
PAD = 0.38           # via landing inside a stack, meets the Metal2 minimum area
GATE_LINE = 0.42     # gate bar centre beyond the active's edge


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{value:g}u"


# ==============================================================================
# Canvas
# ==============================================================================
class Canvas:
    """One top cell and the PCell variants placed in it."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def horizontal(self, layer, x1, x2, y, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, lower, upper):
        """Cuts from Metal<lower> up to Metal<upper>.

        Metals in between get a pad, the two ends a square as wide as a wire, so
        that two vias on one strap leave no notch between their pads."""
        for level in range(lower, upper):
            self.box(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for level in range(max(lower, 2), upper + 1):
            size = PAD if lower < level < upper else WIRE
            self.box(f"Metal{level}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, kind, x, y, rotation=0, **parameters):
        """One SG13_dev PCell with its origin at (x, y), turned by a multiple of 90 degrees."""
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", parameters)
        transform = pya.DTrans(rotation // 90, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(self.pcells[key].cell_index(), transform))
        return self.pcells[key]

    def label(self, net, x, y, layer):
        """A port label on metal, as LVS and the level above read it."""
        text = pya.DText(net, snap(x), snap(y))
        self.top.shapes(self.layout.layer(*LAYER[f"{layer}.text"])).insert(text)

    def bounds(self):
        return self.top.dbbox()

    def write(self, path=None):
        path = Path(path) if path else BUILD / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        size = self.top.dbbox()
        print(f"{self.name}: {size.width():.1f} x {size.height():.1f} um, written to {path.relative_to(ROOT)}")
        return path


# ==============================================================================
# Fingers
# ==============================================================================
class Finger:
    """One single-gate MOS PCell at (x, y): strip centres, gate span and outline."""

    def __init__(self, canvas, model, w, l, x, y):
        self.canvas = canvas
        self.x, self.y = x, y
        narrow = w < 0.3 - 1e-9                  # the PCell widens source and drain to 0.3
        self.height = 0.3 if narrow else w
        self.left = x + 0.15
        self.right = x + l + (0.59 if narrow else 0.53)
        start = x + (0.37 if narrow else 0.34)
        self.gate = (start, start + l)
        self.length = l + (0.74 if narrow else 0.68)
        self.middle = y + self.height / 2
        canvas.place(model, x, y, w=microns(w), l=microns(l), ng=1)

    @property
    def top(self):
        return self.y + self.height

    def gate_contact(self, side, reach=(), below=False, at=None):
        """Poly contacts at one end of the gate and a Metal1 bar through them,
        on to every x in reach. Returns the bar's centre line."""
        box = self.canvas.box
        start, end = self.gate
        edge = self.y if below else self.top
        sign = -1 if below else 1
        if at is not None:
            box("GatPoly", start, edge, end, edge + sign * 0.57)
            contacts = [at]
        elif end - start < 0.3:
            # short gate: a wider landing, kept 0.1 off the active
            centre = snap((start + end) / 2)
            box("GatPoly", centre - 0.15, edge + sign * 0.10, centre + 0.15, edge + sign * 0.57)
            box("GatPoly", start, edge, end, edge + sign * 0.10)
            contacts = [centre]
        else:
            box("GatPoly", start, edge, end, edge + sign * 0.57)
            count = 1 if end - start < 2 else 2
            first, step = (start + 0.15, 0.5) if side == "L" else (end - 0.15, -0.5)
            contacts = [first + step * i for i in range(count)]
        for centre in contacts:
            box("Cont", centre - 0.08, edge + sign * 0.34, centre + 0.08, edge + sign * 0.50)
        line = edge + sign * GATE_LINE
        x1 = min([min(contacts) - 0.15] + [x - WIRE / 2 for x in reach])
        x2 = max([max(contacts) + 0.15] + [x + WIRE / 2 for x in reach])
        self.canvas.horizontal("Metal1", x1, x2, line)
        return line

    def strip_pad(self, x, at_top):
        """Metal1 landing for a via at one end of a strip, and its y."""
        y = self.top - 0.19 if at_top else self.y + 0.19
        self.canvas.box("Metal1", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
        return y
