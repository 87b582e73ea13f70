# ==========================================================================
# si_pair.py  layout of the SI memory and reference cells
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
import route
from common import fail, microns, snap
from route import FIRST_X, ISLAND, PAD_HALF, PIECE_GAP, RING, RING_LEFT, TOP_WIRE, VDD_X

NAME  = "si_pair"
GROUP = "si_pair_memory"
CELLS = (("mem", "xmem"), ("ref", "xref"))

# ---------------------------------------------------------------- floorplan
# Rows of each cell from the bottom, pieces from the left. NAME:K is a piece
# of K fingers, and a device whose fingers add up over several pieces is one
# device split. ~NAME mirrors the piece. Both cells use the same rows side by
# side. In the switch rows G and F face only each other across two pieces,
# as D next to F coupled 0.5 fF onto F and moved it 3.3 mV on a 0.4 V output
# step in the extracted pair.
ROWS = (
    ("nmos", "MJ:8 MF1S MF2S"),
    ("nmos", "MJ:8 MRT:2"),
    ("nmos", "MJC:16 MSL:4 MRA MRB"),
    ("nmos", "MZN MF1 MF2 MNA MNB MNA2 MNB2 MCN ~M2N MD2N MDFN MFN ~MDN M1N MKN MON:2"),
    ("pmos", "M2:5 MLA MLB MS MZP MIE MIT:4 MIA MIB MPP MPP2 MCP M2P MD2P MDFP ~MFP MDP M1P MKP MOP:2"),
)

# Memory group: A is a unit of the memory cell, B of the reference cell and
# D a dummy unit held off; A and B share one centroid.
GROUP_ORDER = "D A B B A A B B A D"
DUMMY       = "MDM"
MEMORY      = "M1"

# Capacitors of each cell from the left, top plates toward the cell's top
CAPACITORS = ("CIN", "CC", "C2", "C1")

# Nets that swing with the samples and the phases, which keep a free track
# and trunk pitch from the quiet nets.
AGGRESSORS = ("M2N.d M2.d", "BL BLR OUTP OUTN S2 S2B S2F S2FB SD SDB S1 S1B SO SOB EN ENB")

# The followers' outputs, the memory gate, the attenuator node and the
# regulating amplifier's first-stage output, which keep free tracks and
# trunk pitches from every net but the supplies, the most from the
# aggressors. A held gate moves 0.27 mV for 0.1% of full scale, which
# 0.1 fF from the output node gives on a 0.4 V step. The first-stage
# output is the regulating loop's high-impedance node: 1.65 fF from D
# onto it made the extracted input loop ring at about 8 MHz in tracking.
SENSITIVE = "MF1.s MF2.s M1.g MFN.s MRB.d"

# ---------------------------------------------------------------- drawing
CELL_GAP = 2.00             # between the two cells
MIM_GAP  = 2.00             # keeps the top plates TM1.b apart

# ---------------------------------------------------------------- inputs
sizes_path, netlist_path, output_path = route.arguments(NAME, globals())
rules = common.kit_rules(NAME)
sizes = common.read_sizes(NAME, sizes_path, NAME, ("memory",), {("memory", "m"): 1})


# ==========================================================================
# netlist
# ==========================================================================

def read_netlist(path):
    """{subcircuit: (ports, [element tokens])} of a SPICE file."""
    circuits = {}
    current = None
    for line in route.spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            circuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            circuits[current][1].append(words)
    return circuits


def value(text):
    return route.spice_size(NAME, netlist_path, text)


def element(words, prefix, nets):
    """One device of the flat pair: kind, nets and sizes in um."""
    name = words[0][1:]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    model = [word for word in words[1:] if "=" not in word][-1]
    pins = [nets(net) for net in words[1:] if "=" not in net][:-1]
    if model == "cap_cmim":
        return name, {"kind": "cap", "top": pins[0], "bottom": pins[1],
                      "w": value(parameters["w"]), "l": value(parameters["l"])}
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    if model not in kinds:
        fail(NAME, f"{netlist_path}: {prefix}.{name} is a {model}, which the layout does not draw")
    width = value(parameters["w"]) * int(parameters.get("m", "1"))
    return name, {"kind": kinds[model], "d": pins[0], "g": pins[1], "s": pins[2], "b": pins[3],
                  "w": width, "l": value(parameters["l"])}


def flat_pair(circuits):
    if NAME not in circuits or "si_cell" not in circuits:
        fail(NAME, f"{netlist_path} holds no subcircuits {NAME} and si_cell")
    ports, elements = circuits[NAME]
    cell_ports, cell_elements = circuits["si_cell"]
    devices = {}
    for words in elements:
        if words[-1] == "si_cell":
            prefix = dict((instance, cell) for cell, instance in CELLS).get(words[0].lower())
            if prefix is None:
                fail(NAME, f"{netlist_path}: unknown cell instance {words[0]}")
            outer = dict(zip(cell_ports, words[1:-1]))
            for inner in cell_elements:
                name, device = element(inner, prefix, lambda net: outer.get(net, f"{prefix}.{net}"))
                devices[f"{prefix}.{name}"] = device
        else:
            name, device = element(words, "pair", lambda net: net)
            devices[f"pair.{name}"] = device
    return ports, devices


ports, devices = flat_pair(read_netlist(netlist_path))
SUPPLIES = ("VDD", "VSS")


# ==========================================================================
# pieces
# ==========================================================================

class Piece:
    """One PCell of a device: its fingers, position and pins."""

    def __init__(self, device, fingers, mirrored=False):
        self.device = device
        self.fingers = fingers
        self.mirrored = mirrored
        self.info = devices[device]
        self.kind = self.info["kind"]


def parse_row(text, cell):
    pieces = []
    for token in text.split():
        name, _, count = token.partition(":")
        mirrored = name.startswith("~")
        name = name.lstrip("~")
        device = f"{cell}.{name}"
        if device not in devices:
            fail(NAME, f"the floorplan names {name}, which {netlist_path} does not hold")
        pieces.append(Piece(device, int(count or 1), mirrored))
    return pieces


# The reference cell is the memory cell mirrored, piece by piece too, so
# that the lines both share meet in the middle and every piece faces the
# same nets in both cells.
rows = []
for kind, text in ROWS:
    reference = parse_row(text, "ref")[::-1]
    for piece in reference:
        piece.mirrored = not piece.mirrored
    rows.append((kind, {"mem": parse_row(text, "mem"), "ref": reference}))

group = []
for letter in GROUP_ORDER.split():
    device = {"A": f"mem.{MEMORY}", "B": f"ref.{MEMORY}", "D": f"pair.{DUMMY}"}.get(letter)
    if device is None or device not in devices:
        fail(NAME, f"the memory group's unit {letter} has no device in {netlist_path}")
    group.append(Piece(device, 1))

# ---------------------------------------------------------------- finger widths
fingers = {}
for _, cells in rows:
    for pieces in cells.values():
        for piece in pieces:
            fingers[piece.device] = fingers.get(piece.device, 0) + piece.fingers
for piece in group:
    fingers[piece.device] = fingers.get(piece.device, 0) + 1

placed = {name for name, info in devices.items() if info["kind"] != "cap"}
missing = sorted(placed - set(fingers))
if missing:
    fail(NAME, f"the floorplan places no piece of {', '.join(missing)}")

finger_width = {}
for device, count in fingers.items():
    width = devices[device]["w"] / count
    if abs(width / 0.005 - round(width / 0.005)) > 1e-6 or width < 0.15 - 1e-9:
        fail(NAME, f"{device} of {devices[device]['w']:g} um in {count} fingers gives {width:g} um a finger")
    finger_width[device] = round(width, 3)

unit = finger_width[f"mem.{MEMORY}"]
if abs(unit - sizes["memory"]["w"]) > 1e-6:
    fail(NAME, f"the memory unit of {unit:g} um is not the {sizes['memory']['w']:g} um of {sizes_path}")
if fingers[f"mem.{MEMORY}"] != int(sizes["memory"]["m"]):
    fail(NAME, f"the memory group holds {fingers[f'mem.{MEMORY}']} units of each cell, "
               f"not the {int(sizes['memory']['m'])} of {sizes_path}")
for letter in ("A", "B"):
    places = [index for index, item in enumerate(GROUP_ORDER.split()) if item == letter]
    if abs(sum(places) / len(places) - (len(GROUP_ORDER.split()) - 1) / 2) > 1e-9:
        fail(NAME, f"the units {letter} of the memory group are off its centre")

canvas = common.Canvas(NAME)
pen = route.Pen(canvas)
memory_cell = canvas.layout.create_cell(GROUP)


def shapes_of(piece):
    parameters = {"w": microns(finger_width[piece.device] * piece.fingers),
                  "l": microns(piece.info["l"]), "ng": str(piece.fingers)}
    return canvas.shapes(piece.kind, parameters)


def strip_nets(piece):
    """Nets of the diffusion strips from the left; even strips take the source,
    odd ones of a mirrored piece. The PCell is symmetric, so a mirrored piece
    is the same drawing with its strips' nets reversed."""
    nets = [piece.info["s"] if index % 2 == 0 else piece.info["d"] for index in range(piece.fingers + 1)]
    return nets[::-1] if piece.mirrored else nets


# ==========================================================================
# placement in x
# ==========================================================================

def pack(pieces, left):
    """Left edges of the pieces' diffusion, from left."""
    result = []
    for piece in pieces:
        piece.shapes = shapes_of(piece)
        activ = piece.shapes.bbox("Activ")
        piece.left = snap(left)
        result.append(piece)
        left = piece.left + activ.width() + PIECE_GAP
    return left - PIECE_GAP


half_width = 0.0
for _, cells in rows:
    for pieces in cells.values():
        half_width = max(half_width, pack(pieces, 0.0))
capacitor_width = 0.0
for name in CAPACITORS:
    key = f"mem.{name}"
    if key not in devices:
        fail(NAME, f"{netlist_path} holds no capacitor {name}")
    capacitor_width += devices[key]["w"] + MIM_GAP
half_width = snap(max(half_width, capacitor_width - MIM_GAP + 1.2))

origins = {"mem": FIRST_X, "ref": snap(FIRST_X + half_width + CELL_GAP)}
for _, cells in rows:
    for cell, pieces in cells.items():
        pack(pieces, origins[cell])
right_edge = origins["ref"] + half_width
VSS_X = snap(right_edge + 1.40)
centre = snap((FIRST_X + right_edge) / 2)

group_width = pack(group, 0.0)
pack(group, centre - group_width / 2)


# ==========================================================================
# pins and channels
# ==========================================================================
# Each row has a gate channel below it and a drain channel above it, with
# channel indices 2r and 2r + 1; the memory group is the last row, and the
# capacitors sit above its drain channel.

row_list = [(kind, [piece for cell, _ in CELLS for piece in cells[cell]]) for kind, cells in rows]
row_list.append(("group", group))
CAP_CHANNEL   = 2 * len(row_list)
GROUP_CHANNEL = CAP_CHANNEL - 2


def rail_net(kind):
    return "VSS" if kind == "nmos" else "VDD"


# A piece's gates are joined on one pad, with its stub at gate_x.
pins = []
for index, (kind, pieces) in enumerate(row_list):
    for piece in pieces:
        piece.strips, piece.gates = route.columns(piece)
        if len(piece.strips) != piece.fingers + 1:
            fail(NAME, f"{piece.device}: the PCell drew {len(piece.strips)} strips for {piece.fingers} fingers")
        piece.gate_x = snap((piece.gates[0].left + piece.gates[-1].right) / 2)
        if piece.fingers > 1:
            piece.gate_x = snap(piece.gates[0].center().x)
        piece.groups = [(piece.info["g"], 0, len(piece.gates) - 1, piece.gate_x)]
        pins.append(route.Pin(piece.info["g"], piece.gate_x, 2 * index, piece, "gate"))
        for strip, net in zip(piece.strips, strip_nets(piece)):
            if net == rail_net(kind):
                continue
            pins.append(route.Pin(net, strip.center().x, 2 * index + 1, piece, strip))

aggressors = set(AGGRESSORS[1].split())
for token in AGGRESSORS[0].split():
    name, _, terminal = token.partition(".")
    for cell, _ in CELLS:
        aggressors.add(devices[f"{cell}.{name}"][terminal])


sensitive = set()
for token in SENSITIVE.split():
    name, _, terminal = token.partition(".")
    for cell, _ in CELLS:
        sensitive.add(devices[f"{cell}.{name}"][terminal])


class PairRouter(route.Router):

    def apart(self, first, second):
        """Free tracks and free trunk pitches that two nets keep between them.

        Quiet nets of the two cells stay apart too, as a step on one cell's
        gate coupled to the other's does not cancel in H.
        """
        kinds = {self.kind_of(first), self.kind_of(second)}
        if "supply" in kinds:
            return 0, 0
        if kinds == {"sensitive", "aggressor"}:
            return 3, 7
        if "sensitive" in kinds:
            return 1, 2
        cells = {net.split(".")[0] for net in (first, second) if "." in net}
        if kinds == {"aggressor", "quiet"} or (kinds == {"quiet"} and cells == {"mem", "ref"}):
            return 1, 1
        return 0, 0

    def blocked(self, x, high, plate):
        # Only a plate's own trunk reaches in under the capacitors.
        if plate is None and high >= GROUP_CHANNEL:
            for capacitor in capacitors:
                if capacitor["left"] - 1.2 < x < capacitor["left"] + capacitor["info"]["w"] + 1.2:
                    return True
        return False


router = PairRouter(NAME, rules, pen, pins, ports, SUPPLIES, aggressors, sensitive, VSS_X, CAP_CHANNEL)


# Neighbouring pieces of a row must not set a sensitive strip against an
# aggressor's, as no track rule reaches the diffusion and its stubs.
for _, cells in rows:
    for pieces in cells.values():
        for left, right in zip(pieces, pieces[1:]):
            facing = (strip_nets(left)[-1], strip_nets(right)[0])
            if {router.kind_of(net) for net in facing} == {"sensitive", "aggressor"}:
                fail(NAME, f"{left.device} and {right.device} set {facing[0]} against {facing[1]}")


# ---------------------------------------------------------------- capacitors in x
# The capacitors stand beside the memory group, above every row and clear
# of every wire but their own, the reference cell's mirrored.
capacitors = []
for cell, _ in CELLS:
    left = origins[cell] + 0.6
    right = origins[cell] + half_width - 0.6
    for name in CAPACITORS:
        info = devices[f"{cell}.{name}"]
        if cell == "mem":
            capacitors.append({"name": f"{cell}.{name}", "info": info, "left": snap(left)})
        else:
            capacitors.append({"name": f"{cell}.{name}", "info": info, "left": snap(right - info["w"])})
        left += info["w"] + MIM_GAP
        right -= info["w"] + MIM_GAP


# ==========================================================================
# trunks
# ==========================================================================

# Capacitor plates: the bottom plate takes its net's trunk at its lower
# border, the top plate at a landing below the plate.
cap_points = []
for capacitor in capacitors:
    info, left = capacitor["info"], capacitor["left"]
    middle = left + info["w"] / 2
    capacitor["middle"] = snap(middle)
    island = (middle - TOP_WIRE / 2 + 0.25, middle + TOP_WIRE / 2 - 0.25)
    cap_points.append((info["top"], island, capacitor, "top"))
    if info["bottom"] != "VSS":
        border = (left - 0.35, left + info["w"] + 0.35)
        cap_points.append((info["bottom"], border, capacitor, "bottom"))

for net, span, capacitor, plate in sorted(cap_points, key=lambda item: item[1][1] - item[1][0]):
    if net not in router.net_span:
        fail(NAME, f"the capacitor net {net} reaches no device")
    low, high = router.net_span[net]
    if net in router.port_nets:
        low = -1
    if any(trunk.net == net for trunk in router.trunks):
        low = high
    router.claim(net, (span[0] + span[1]) / 2, low, CAP_CHANNEL, span, (capacitor, plate))

router.claim_nets()


# ==========================================================================
# tracks
# ==========================================================================

router.place_tracks()
router.space_channels()


# ==========================================================================
# placement in y
# ==========================================================================

# extra room around the memory group
row_y, row_tops = router.place_rows(row_list, {len(row_list) - 1: (RING + 0.9, 0.6)})
rows_top = row_tops[-1]
cap_base = router.channel_base[GROUP_CHANNEL]


# ==========================================================================
# drawing
# ==========================================================================

# ---------------------------------------------------------------- devices
for index, (kind, pieces) in enumerate(row_list):
    for piece in pieces:
        shift = route.lift(piece, row_y[index]["activ"])
        if kind == "group":
            memory_cell.insert(pya.DCellInstArray(piece.shapes.cell.cell_index(), pya.DTrans(shift)))
        else:
            canvas.place(piece.shapes, shift)
canvas.top.insert(pya.DCellInstArray(memory_cell.cell_index(), pya.DTrans()))

# ---------------------------------------------------------------- gate pads
pad_y = pen.gate_pads(row_list, row_y)

# ---------------------------------------------------------------- strips
for index, (kind, pieces) in enumerate(row_list):
    levels = row_y[index]
    for piece in pieces:
        for strip, net in zip(piece.strips, strip_nets(piece)):
            x = strip.center().x
            if net == rail_net(kind):
                pen.rect("Metal1", strip.left, strip.top - 0.01, strip.right, levels["rail"] + 0.05)
            else:
                pen.rect("Metal1", strip.left, strip.top - 0.01, strip.right, levels["via"])
                pen.landing(x, levels["via"])
                pen.cut(1, x, levels["via"])

# ---------------------------------------------------------------- stubs and tracks
# A gate's stub starts at its pad, a strip's at its via.
router.draw_tracks(lambda pin: pad_y[pin.piece] if isinstance(pin.role, str) else row_y[pin.channel // 2]["via"])


# ==========================================================================
# wells, rails and rings
# ==========================================================================

# ---------------------------------------------------------------- outer p-tap ring
top_edge = max(rows_top, cap_base + ISLAND + 1.05 + max(info["info"]["l"] for info in capacitors) + 0.3)
group_left = min(piece.left for piece in group) - 2.0
group_right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in group) + 2.0
for capacitor in capacitors:
    if capacitor["left"] < group_right and group_left < capacitor["left"] + capacitor["info"]["w"]:
        fail(NAME, f"the capacitor {capacitor['name']} runs into the memory group")
outer = pen.ring(RING_LEFT, RING_LEFT, VSS_X + 1.2, top_edge + RING, True)
mim_top = snap(outer[3] - RING / 2 - 0.3)

# ---------------------------------------------------------------- rows
for index, (kind, pieces) in enumerate(row_list):
    if kind == "group":
        continue
    levels = row_y[index]
    left, right, _ = route.extent(pieces)
    if kind == "nmos":
        pen.rail(kind, outer[0], outer[2], levels["rail"])
    else:
        y_rail = pen.rail(kind, left - 0.3, right + 0.3, levels["rail"])
        pen.well(left, right, levels)
        pen.lead(VDD_X, y_rail, left)

# ---------------------------------------------------------------- implant over PMOS pieces
# One pSD over the pieces of a cell's PMOS row, as the pieces' own implants
# would leave notches narrower than pSD.b between them.
for index, (kind, pieces) in enumerate(row_list):
    if kind == "nmos":
        continue
    runs = [pieces] if kind == "group" else [[piece for piece in pieces if piece.device.startswith(cell)]
                                             for cell, _ in CELLS]
    for run in runs:
        pen.implant(run, row_y[index]["activ"])

# ---------------------------------------------------------------- memory group and its ring
levels = row_y[-1]
left = min(piece.left for piece in group) - 0.9
right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in group) + 0.9
bottom = min(pad_y[piece] for piece in group) - PAD_HALF - rules["M1_b"] - RING - 0.05
inner = pen.ring(left - RING, bottom, right + RING, levels["rail"] + RING, False)
pen.rect("NWell", inner[0] - RING / 2 - 0.3, inner[1] - RING / 2 - 0.3,
         inner[2] + RING / 2 + 0.3, inner[3] + RING / 2 + 0.3)
pen.lead(VDD_X, inner[3], inner[0])
for piece in group:
    for strip, net in zip(piece.strips, strip_nets(piece)):
        if net == "VDD":
            pen.rect("Metal1", strip.left, strip.top - 0.01, strip.right, inner[3])

# ---------------------------------------------------------------- supply straps
router.supply_straps(inner[3], outer)


# ==========================================================================
# capacitors
# ==========================================================================

for capacitor in capacitors:
    info, left = capacitor["info"], capacitor["left"]
    bottom, capacitor["island_y"] = pen.capacitor(info, left, capacitor["middle"], mim_top)
    capacitor["border_y"] = snap(bottom - 0.3)
    # A bottom plate on VSS reaches down to the outer ring.
    if info["bottom"] == "VSS":
        pen.plate_to_ring(left, info["w"], mim_top, outer[3], 0.35)


def plate_y(plate):
    capacitor, side = plate
    return capacitor["island_y"] if side == "top" else capacitor["border_y"]


# ---------------------------------------------------------------- trunks and outline
router.draw_trunks(plate_y)
router.write(outer, output_path)
