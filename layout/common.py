# ==========================================================================
# common.py  shared helpers of the KLayout cell generators
# ==========================================================================

import json
import os
import re
import sys

import pya

LIBRARY    = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU        = 0.001

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "prBoundary": (189, 4),
}
PIN_TYPE  = 2
TEXT_TYPE = 25

# spacing rules at an abutted edge
EDGE_RULES = {
    "Activ":   "Act_b",
    "GatPoly": "Gat_b",
    "Cont":    "Cnt_b",
    "pSD":     "pSD_b",
    "Metal1":  "M1_b",
    "Via1":    "V1_b",
    "Metal2":  "Mn_b",
    "Via2":    "Vn_b",
    "Metal3":  "Mn_b",
}


# ==========================================================================
# errors and inputs
# ==========================================================================

def fail(generator, message):
    sys.stderr.write(f"{generator}: {message}\n")
    sys.exit(1)


def kit_rules(generator):
    try:
        import sg13g2_pycell_lib
        folder = os.path.dirname(sg13g2_pycell_lib.__file__)
    except ImportError:
        root = os.environ.get("PDK_ROOT", "")
        folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib")
    path = os.path.join(folder, "sg13g2_tech.json")
    if not os.path.isfile(path):
        fail(generator, f"the kit's technology file {path} is missing; set PDK_ROOT and KLAYOUT_PATH")
    with open(path) as handle:
        return json.load(handle)["techParams"]


def read_sizes(generator, path, cell, roles, optional=None):
    """{role: {"w": um, "l": um, ...}} of one cell from lines 'dict set sizes CELL ROLE KEY VALUE'.

    optional maps (role, key) to the value taken when the file does not give it.
    """
    if not path:
        fail(generator, "no sizes file given; run with -rd sizes=FILE")
    if not os.path.isfile(path):
        fail(generator, f"sizes file {path} not found")
    line_form = re.compile(r"^\s*dict\s+set\s+sizes\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = line_form.match(line)
            if not match or match.group(1) != cell:
                continue
            _, role, dimension, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                fail(generator, f"{path}:{number}: {cell} {role} {dimension} is '{text}', not a number")
            found[(role, dimension)] = (value, number)
    sizes = {}
    for role in roles:
        sizes[role] = {}
        for dimension in ("w", "l"):
            if (role, dimension) not in found:
                fail(generator, f"{path} gives no size '{cell} {role} {dimension}'")
            value, number = found[(role, dimension)]
            if not value > 0:
                fail(generator, f"{path}:{number}: {cell} {role} {dimension} must be positive, not {value}")
            sizes[role][dimension] = value
    for (role, key), default in (optional or {}).items():
        value, _ = found.get((role, key), (default, None))
        sizes.setdefault(role, {})[key] = value
    return sizes


def check_grid(generator, rules, role, value, step=None):
    step = step or rules["grid"]
    if abs(value / step - round(value / step)) > 1e-6:
        fail(generator, f"{role} size {value} um is not a multiple of {step} um")


def microns(value):
    return f"{round(value, 4):g}u"


# ==========================================================================
# geometry
# ==========================================================================

def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def snap_up(value, grid=0.005):
    steps = value / grid
    return round((int(steps) + (1 if steps - int(steps) > 1e-6 else 0)) * grid, 4)


def box(left, bottom, right, top):
    return pya.DBox(snap(left), snap(bottom), snap(right), snap(top))


class Boxes:
    """Boxes by layer name."""

    def bbox(self, name):
        result = pya.DBox()
        for item in self.layers.get(name, []):
            result += item
        return result


class Shapes(Boxes):
    """Boxes of one PCell variant by layer name, in a given orientation."""

    def __init__(self, layout, cell, rotation=0):
        self.cell = cell
        self.rotation = pya.DTrans(rotation, False, 0, 0)
        self.layers = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            # Some PCells draw their pins on the drawing layer again: keep each box once
            boxes = []
            for shape in cell.shapes(index).each():
                item = self.rotation * shape.dbbox()
                if item not in boxes:
                    boxes.append(item)
            if boxes:
                self.layers[name] = boxes


class Placed(Boxes):
    """A placed PCell: its boxes by layer name in top-cell coordinates."""

    def __init__(self, shapes, shift):
        self.layers = {name: [item.moved(shift) for item in boxes] for name, boxes in shapes.layers.items()}


class Canvas:
    """The top cell, the kit's PCells placed in it, and the nets of its Metal1."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.metal1 = []

    def index(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, parameters)
            if cell is None:
                raise RuntimeError(f"the library {LIBRARY} has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def shapes(self, name, parameters, rotation=0):
        return Shapes(self.layout, self.pcell(name, parameters), rotation)

    def place(self, shapes, shift):
        trans = pya.DTrans(shift) * shapes.rotation
        self.top.insert(pya.DCellInstArray(shapes.cell.cell_index(), trans))
        return Placed(shapes, shift)

    def place_centred(self, shapes, layer, x, y):
        centre = shapes.bbox(layer).center()
        return self.place(shapes, pya.DVector(snap(x - centre.x), snap(y - centre.y)))

    def via(self, bottom, top, x, y, rotation=0, net=None):
        """A via_stack centred on (x, y); the kit's PCell wants whole numbers of cuts."""
        parameters = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        placed = self.place(self.shapes("via_stack", parameters, rotation), pya.DVector(snap(x), snap(y)))
        if net and "Metal1" in placed.layers:
            self.note(placed.bbox("Metal1"), net)
        return placed

    def rect(self, layer, item, net=None):
        self.top.shapes(self.index(layer)).insert(item)
        if layer == "Metal1" and net:
            self.note(item, net)
        return item

    def note(self, item, net):
        self.metal1.append((item, net))

    def clear_of(self, left, right, net, spacing, above):
        """The nearest y past all Metal1 of other nets over [left, right], spacing kept."""
        edges = [item.top + spacing if above else item.bottom - spacing
                 for item, other in self.metal1
                 if other != net and item.left < right + spacing and left < item.right + spacing]
        if not edges:
            return None
        return max(edges) if above else min(edges)

    def pin(self, layer, item, text):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, PIN_TYPE)).insert(item)
        label = pya.DText(text, pya.DTrans(pya.DVector(item.center().x, item.center().y)))
        self.top.shapes(self.layout.layer(number, TEXT_TYPE)).insert(label)

    def extent(self, layer):
        return self.top.dbbox_per_layer(self.index(layer))

    def write(self, path):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)


def metal1_patch(strip, pad, area, grow):
    """A Metal1 box over strip and pad whose area reaches the minimum; grow is 'left', 'right' or 'both'."""
    bottom = min(strip.bottom, pad.bottom)
    top = max(strip.top, pad.top)
    left = min(strip.left, pad.left)
    right = max(strip.right, pad.right)
    width = max(right - left, snap_up(area / (top - bottom)))
    if grow == "left":
        left = right - width
    elif grow == "right":
        right = left + width
    else:
        middle = (left + right) / 2
        left, right = middle - width / 2, middle + width / 2
    return pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
