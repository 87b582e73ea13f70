# ==========================================================================
# cim_bitcell_stack.py  sixteen one-bit cells stacked as a column
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
from common import fail

NAME  = "cim_bitcell_stack"
CELL  = "cim_bitcell"
ROWS  = 16
RAILS = ("BL", "DUMP", "VSSC", "VBN", "WBL", "WBLB", "VDD", "VSS")
LINES = ("WL", "IN")

# ---------------------------------------------------------------- inputs
cell_path   = globals().get("cell")
output_path = globals().get("output")
if not cell_path:
    fail(NAME, f"no layout of {CELL} given; run with -rd cell=FILE")
if not os.path.isfile(cell_path):
    fail(NAME, f"layout {cell_path} not found")
if not output_path:
    fail(NAME, "no output file given; run with -rd output=FILE")

canvas = common.Canvas(NAME)
canvas.layout.read(cell_path)
bitcell = canvas.layout.cell(CELL)
if bitcell is None:
    fail(NAME, f"{cell_path} holds no cell {CELL}")


def boxes(layer, datatype):
    index = canvas.layout.find_layer(common.LAYERS[layer][0], datatype)
    if index is None:
        return []
    return [shape.dbbox() for shape in bitcell.shapes(index).each(pya.Shapes.SBoxes)]


# ---------------------------------------------------------------- pitch
outline = boxes("prBoundary", common.LAYERS["prBoundary"][1])
if len(outline) != 1:
    fail(NAME, f"{CELL} must have one prBoundary box, not {len(outline)}")
outline = outline[0]
pitch   = outline.height()

# ---------------------------------------------------------------- pins of the cell
# Each label of the cell names the pin box under it. VSS has two rails, one
# from each substrate tap.
pins = {}
for layer in ("Metal2", "Metal3"):
    index = canvas.layout.find_layer(common.LAYERS[layer][0], common.TEXT_TYPE)
    texts = [] if index is None else [shape.dtext for shape in bitcell.shapes(index).each(pya.Shapes.STexts)]
    for text in texts:
        point = pya.DPoint(text.x, text.y)
        under = [item for item in boxes(layer, common.PIN_TYPE) if item.contains(point)]
        if len(under) != 1:
            fail(NAME, f"label {text.string} of {CELL} lies on {len(under)} pin boxes of {layer}")
        pins.setdefault(text.string, []).append((layer, under[0]))

for name in RAILS + LINES:
    layer = "Metal2" if name in RAILS else "Metal3"
    if name not in pins or any(found != layer for found, _ in pins[name]):
        fail(NAME, f"{CELL} has no {layer} pin {name}")
    if name in LINES and len(pins[name]) != 1:
        fail(NAME, f"{CELL} has {len(pins[name])} pins {name}, where a line has one")

# A rail joins the next cell only if it reaches both edges.
for name in RAILS:
    for _, item in pins[name]:
        if item.bottom > outline.bottom + 1e-6 or item.top < outline.top - 1e-6:
            fail(NAME, f"rail {name} of {CELL} does not run from the bottom to the top of its prBoundary")

# ---------------------------------------------------------------- cells
for row in range(ROWS):
    shift = pya.DVector(0, row * pitch)
    canvas.top.insert(pya.DCellInstArray(bitcell.cell_index(), pya.DTrans(shift)))

# ---------------------------------------------------------------- pins
height = ROWS * pitch
for name in RAILS:
    for layer, item in pins[name]:
        canvas.pin(layer, pya.DBox(item.left, outline.bottom, item.right, outline.bottom + height), name)
for row in range(ROWS):
    shift = pya.DVector(0, row * pitch)
    for name in LINES:
        layer, item = pins[name][0]
        canvas.pin(layer, item.moved(shift), f"{name}{row}")
canvas.rect("prBoundary", pya.DBox(outline.left, outline.bottom, outline.right, outline.bottom + height))

canvas.write(output_path)
print(f"{NAME}: {ROWS} x {CELL} at {pitch:g} um, {outline.width():g} x {height:g} um, written to {output_path}")
