# ==========================================================================
# layouts.py  draws the guard-ring check's test layouts
# ==========================================================================

import math
import os
import sys

import pya

LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU        = 0.001
TOP        = "si_pair"
GROUP      = "si_pair_memory"

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "NWell":   (31, 0),
}
PIN_TYPE  = 2
TEXT_TYPE = 25

# ---------------------------------------------------------------- rings
PITCH     = 0.34                # contact pitch along a ring
CONTACT   = 0.16
VIA       = 0.19
WIDTH     = 0.36                # ring diffusion and its Metal1
CLEARANCE = 0.60                # group to n-tap ring
WELL      = 0.31                # n-well beyond the n-tap ring
SPACE     = 0.62                # n-well to p-tap ring
COVER     = 0.10                # pSD beyond the p-tap ring
STRAP     = 0.40                # Metal2 strap to the VDD pin

# ---------------------------------------------------------------- large case
ARRAY_SIDE  = 40
ARRAY_PITCH = 2.45

# ---------------------------------------------------------------- cases
CASES = {
    "good":         {},
    "good_plain":   {"group": "plain"},
    "contact_gap":  {"ntap_skip": "middle"},
    "corner_gap":   {"ntap_skip": "corner"},
    "ring_gap":     {"ntap_gap": "ring"},
    "metal_gap":    {"ntap_gap": "metal"},
    "wrong_type":   {"ntap_psd": True},
    "ring_beside":  {"beside": True},
    "untied":       {"supply": None},
    "wrong_supply": {"supply": "VSS"},
    "short":        {"short": True},
    "well_hole":    {"group": "plain", "well_hole": True},
    "ptap_gap":     {"ptap_gap": "ring"},
    "ptap_untied":  {"vss": False},
    "unplaced":     {"unplaced": True},
    "no_layers":    {"group": "bare"},
    "large":        {"group": "array"},
}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def square(x, y, side):
    return pya.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def region(*boxes):
    result = pya.Region()
    for item in boxes:
        result.insert(item.to_itype(DBU))
    return result


# ==========================================================================
# drawing
# ==========================================================================

class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(TOP)
        self.transistor = None

    def index(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def insert(self, name, shapes, cell=None):
        (cell or self.top).shapes(self.index(name)).insert(shapes)

    def label(self, name, text, item):
        self.top.shapes(self.index(name, PIN_TYPE)).insert(item)
        self.top.shapes(self.index(name, TEXT_TYPE)).insert(pya.DText(text, pya.DTrans(item.center() - pya.DPoint())))

    def pmos(self):
        if self.transistor is None:
            self.transistor = self.layout.create_cell("pmos", LIBRARY, {"w": "1u", "l": "0.13u", "ng": "1"})
            if self.transistor is None:
                raise RuntimeError(f"the library {LIBRARY} has no PCell pmos; set KLAYOUT_PATH to the kit")
        return self.transistor

    def extent(self, cell):
        result = pya.DBox()
        for name in ("Activ", "GatPoly"):
            result += cell.dbbox_per_layer(self.index(name))
        return result

    def write(self, path):
        self.layout.write(path)


# ---------------------------------------------------------------- groups
def kit_group(drawing):
    group = drawing.layout.create_cell(GROUP)
    dummy = drawing.layout.create_cell("si_pair_dummy")
    pmos = drawing.pmos()
    group.insert(pya.DCellInstArray(pmos.cell_index(), pya.DTrans()))
    dummy.insert(pya.DCellInstArray(pmos.cell_index(), pya.DTrans()))
    group.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(pya.DVector(2.0, 0))))
    return group


def array_group(drawing):
    group = drawing.layout.create_cell(GROUP)
    step = pya.DVector(ARRAY_PITCH, 0), pya.DVector(0, ARRAY_PITCH)
    group.insert(pya.DCellInstArray(drawing.pmos().cell_index(), pya.DTrans(), *step, ARRAY_SIDE, ARRAY_SIDE))
    return group


def plain_group(drawing, implant):
    group = drawing.layout.create_cell(GROUP)
    drawing.insert("Activ", pya.DBox(0, 0, 2.0, 1.0), group)
    drawing.insert("GatPoly", pya.DBox(0.935, -0.18, 1.065, 1.18), group)
    if implant:
        drawing.insert("pSD", pya.DBox(-0.18, -0.30, 2.18, 1.30), group)
    return group


# ---------------------------------------------------------------- rings
def centre_line(inside, clearance):
    """A ring centre line around inside whose sides are whole contact pitches."""
    left = snap(inside.left - clearance - WIDTH / 2)
    bottom = snap(inside.bottom - clearance - WIDTH / 2)
    columns = math.ceil((inside.right + clearance + WIDTH / 2 - left) / PITCH - 1e-6)
    rows = math.ceil((inside.top + clearance + WIDTH / 2 - bottom) / PITCH - 1e-6)
    return pya.DBox(left, bottom, snap(left + columns * PITCH), snap(bottom + rows * PITCH)), columns, rows


def band(line):
    outer = line.enlarged(WIDTH / 2, WIDTH / 2)
    inner = line.enlarged(-WIDTH / 2, -WIDTH / 2)
    return region(pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                  pya.DBox(outer.left, inner.top, outer.right, outer.top),
                  pya.DBox(outer.left, inner.bottom, inner.left, inner.top),
                  pya.DBox(inner.right, inner.bottom, outer.right, inner.top))


def contacts(line, columns, rows):
    points = []
    for i in range(columns + 1):
        x = snap(line.left + i * PITCH)
        points += [pya.DPoint(x, line.bottom), pya.DPoint(x, line.top)]
    for j in range(1, rows):
        y = snap(line.bottom + j * PITCH)
        points += [pya.DPoint(line.left, y), pya.DPoint(line.right, y)]
    return points


def gap_box(line, x):
    """A cut across the bottom side of a ring, one contact wide, centred on x."""
    return pya.DBox(x - CONTACT / 2, line.bottom - WIDTH, x + CONTACT / 2, line.bottom + WIDTH)


def ring(drawing, line, columns, rows, implant, skip=None, gap=None):
    middle = snap(line.left + (columns // 2) * PITCH)
    cuts = pya.Region()
    metal_cuts = pya.Region()
    if gap == "ring":
        cuts = region(gap_box(line, middle))
    elif gap == "metal":
        metal_cuts = region(gap_box(line, middle + PITCH / 2))

    diffusion = band(line)
    drawing.insert("Activ", diffusion - cuts)
    drawing.insert("Metal1", diffusion - cuts - metal_cuts)
    if implant:
        drawing.insert("pSD", diffusion.sized(int(round(COVER / DBU))) - cuts)

    missing = {"middle": pya.DPoint(middle, line.bottom), "corner": pya.DPoint(line.left, line.bottom)}.get(skip)
    for point in contacts(line, columns, rows):
        if missing is not None and point == missing:
            continue
        cut = square(point.x, point.y, CONTACT)
        if not (region(cut) & cuts).is_empty():
            continue
        drawing.insert("Cont", cut)


# ==========================================================================
# cases
# ==========================================================================

def draw(options):
    drawing = Drawing()

    # group
    kind = options.get("group", "kit")
    if kind == "kit":
        group = kit_group(drawing)
    elif kind == "array":
        group = array_group(drawing)
    else:
        group = plain_group(drawing, implant=(kind == "plain"))
    if not options.get("unplaced"):
        drawing.top.insert(pya.DCellInstArray(group.cell_index(), pya.DTrans()))
    extent = drawing.extent(group)

    # n-tap ring and its well
    inside = extent
    if options.get("beside"):
        inside = extent.moved(pya.DVector(extent.width() + 2 * (CLEARANCE + WIDTH) + 0.5, 0))
    inner, columns, rows = centre_line(inside, CLEARANCE)
    ring(drawing, inner, columns, rows, implant=options.get("ntap_psd", False),
         skip=options.get("ntap_skip"), gap=options.get("ntap_gap"))
    well = (inner.enlarged(WIDTH / 2, WIDTH / 2) + extent).enlarged(WELL, WELL)
    if options.get("well_hole"):
        drawing.insert("NWell", region(well) - region(extent.enlarged(0.10, 0.10)))
    elif kind != "bare":
        drawing.insert("NWell", well)

    # p-tap ring
    outer, columns, rows = centre_line(well, SPACE)
    ring(drawing, outer, columns, rows, implant=(kind != "bare"), gap=options.get("ptap_gap"))

    # supplies
    supply = options.get("supply", "VDD")
    via = pya.DPoint(snap(inner.center().x), inner.top)
    if supply:
        drawing.insert("Via1", square(via.x, via.y, VIA))
    strap = pya.DBox(via.x - STRAP / 2, via.y - STRAP / 2, via.x + STRAP / 2, outer.top + 1.0)
    drawing.insert("Metal2", strap)
    drawing.label("Metal2", supply or "VDD", pya.DBox(strap.left, strap.top - STRAP, strap.right, strap.top))
    if options.get("vss", True):
        drawing.label("Metal1", "VSS", square(outer.left, snap(outer.center().y), WIDTH))
    if options.get("short"):
        drawing.label("Metal1", "VSS", square(inner.left, snap(inner.center().y), WIDTH))
    return drawing


# ---------------------------------------------------------------- run
folder = globals().get("output")
if not folder:
    sys.stderr.write("layouts.py: no output folder given; run with -rd output=FOLDER\n")
    sys.exit(1)
os.makedirs(folder, exist_ok=True)
for name, options in CASES.items():
    drawing = draw(options)
    drawing.write(os.path.join(folder, f"{name}.gds"))
    size = drawing.top.dbbox()
    sys.stdout.write(f"layouts.py: {name}.gds {size.width():.2f} x {size.height():.2f} um\n")
