# ==========================================================================
# si_pair.py  layout of the SI memory and reference cells
# ==========================================================================

import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
from common import box, fail, microns, snap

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
PITCH      = 0.42           # tracks, stubs and trunks
WIRE       = 0.20           # Metal2 to Metal4 wires
CUT        = 0.19           # Via1 to Via4
ENDCAP     = 0.05
PIECE_GAP  = 0.45           # between the diffusions of two pieces
CELL_GAP   = 2.00           # between the two cells
RING       = 0.30           # tap diffusion of rails and rings
RING_METAL = 0.28
CONTACT    = 0.16
CONTACT_PITCH = 0.34
MIM_GAP    = 2.00           # keeps the top plates TM1.b apart
TOP_WIRE   = 1.64           # TopMetal1 lead of a top plate
ISLAND     = 1.00           # height of the Metal5 landing under the lead
SUPPLY     = 0.38           # the supply straps

VIA_LAYERS = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
              3: ("Metal3", "Via3", "Metal4"), 4: ("Metal4", "Via4", "Metal5")}

# ---------------------------------------------------------------- inputs
sizes_path   = globals().get("sizes")
netlist_path = globals().get("netlist")
output_path  = globals().get("output")
if not output_path:
    fail(NAME, "no output file given; run with -rd output=FILE")
if not netlist_path or not os.path.isfile(netlist_path):
    fail(NAME, f"netlist {netlist_path} not found; run with -rd netlist=FILE")

rules = common.kit_rules(NAME)
sizes = common.read_sizes(NAME, sizes_path, NAME, ("memory",), {("memory", "m"): 1})

for name, layer in (("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)),
                    ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))):
    common.LAYERS.setdefault(name, layer)


# ==========================================================================
# netlist
# ==========================================================================

def read_netlist(path):
    """{subcircuit: (ports, [element tokens])} of a SPICE file."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.startswith("*"):
                lines.append(raw)
    circuits = {}
    current = None
    for line in lines:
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
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        fail(NAME, f"{netlist_path}: size '{text}' is not a number")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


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

RING_LEFT   = 0.10
VDD_X       = 1.20
FIRST_X     = 2.60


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
CAP_CHANNEL = 2 * len(row_list)


class Pin:
    def __init__(self, net, x, channel, piece, role):
        self.net, self.x, self.channel, self.piece, self.role = net, snap(x), channel, piece, role


def rail_net(kind):
    return "VSS" if kind == "nmos" else "VDD"


def columns(piece, layer, shift):
    """Boxes of one layer of a piece from the left, one for each x."""
    boxes = sorted((item.moved(shift) for item in piece.shapes.layers[layer]), key=lambda item: item.left)
    unique = []
    for item in boxes:
        if not unique or abs(item.left - unique[-1].left) > 1e-6:
            unique.append(item)
    return unique


pins = []
for index, (kind, pieces) in enumerate(row_list):
    for piece in pieces:
        shift = pya.DVector(piece.left - piece.shapes.bbox("Activ").left, 0)
        piece.strips = columns(piece, "Metal1", shift)
        if len(piece.strips) != piece.fingers + 1:
            fail(NAME, f"{piece.device}: the PCell drew {len(piece.strips)} strips for {piece.fingers} fingers")
        piece.gates = columns(piece, "GatPoly", shift)
        piece.gate_x = snap((piece.gates[0].left + piece.gates[-1].right) / 2)
        if piece.fingers > 1:
            piece.gate_x = snap(piece.gates[0].center().x)
        pins.append(Pin(piece.info["g"], piece.gate_x, 2 * index, piece, "gate"))
        for strip, net in zip(piece.strips, strip_nets(piece)):
            if net == rail_net(kind):
                continue
            pins.append(Pin(net, strip.center().x, 2 * index + 1, piece, strip))

# Neighbouring pins of one channel must clear a wire pitch.
by_channel = {}
for pin in pins:
    by_channel.setdefault(pin.channel, []).append(pin)
for channel, items in by_channel.items():
    items.sort(key=lambda pin: pin.x)
    for left, right in zip(items, items[1:]):
        if right.x - left.x < PITCH - 1e-6 and left.net != right.net:
            fail(NAME, f"pins of {left.net} and {right.net} in channel {channel} are {right.x - left.x:.3f} um apart")

nets = {}
for pin in pins:
    nets.setdefault(pin.net, []).append(pin)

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


def kind_of(net):
    if net in SUPPLIES:
        return "supply"
    return "aggressor" if net in aggressors else "sensitive" if net in sensitive else "quiet"


def apart(first, second):
    """Free tracks and free trunk pitches that two nets keep between them.

    Quiet nets of the two cells stay apart too, as a step on one cell's
    gate coupled to the other's does not cancel in H.
    """
    kinds = {kind_of(first), kind_of(second)}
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


# Neighbouring pieces of a row must not set a sensitive strip against an
# aggressor's, as no track rule reaches the diffusion and its stubs.
for _, cells in rows:
    for pieces in cells.values():
        for left, right in zip(pieces, pieces[1:]):
            facing = (strip_nets(left)[-1], strip_nets(right)[0])
            if {kind_of(net) for net in facing} == {"sensitive", "aggressor"}:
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

class Trunk:
    def __init__(self, net, x, low, high):
        self.net, self.x, self.low, self.high = net, snap(x), low, high


trunks = []
port_nets = [net for net in ports if net not in SUPPLIES]


GROUP_CHANNEL = CAP_CHANNEL - 2


def free(x, low, high, net, plate=False):
    for trunk in trunks:
        distance = (1 + apart(net, trunk.net)[1]) * PITCH
        if abs(trunk.x - x) < distance - 1e-6 and not (low > trunk.high + 1 or high < trunk.low - 1):
            return False
    if not plate and high >= GROUP_CHANNEL:
        for capacitor in capacitors:
            if capacitor["left"] - 1.2 < x < capacitor["left"] + capacitor["info"]["w"] + 1.2:
                return False
    return VDD_X + 1.0 < x < VSS_X - 1.0


def claim(net, target, low, high, span=None):
    """A trunk of net near target, or inside span = (left, right)."""
    candidates = []
    step = 0
    while step < 2000:
        for x in (target + step * PITCH / 2, target - step * PITCH / 2):
            x = snap(x)
            if span and not span[0] <= x <= span[1]:
                continue
            if free(x, low, high, net, span is not None):
                candidates.append(x)
        if candidates:
            break
        step += 1
    if not candidates:
        fail(NAME, f"no room for a trunk of {net}")
    trunk = Trunk(net, candidates[0], low, high)
    trunks.append(trunk)
    return trunk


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

net_span = {}
for net, items in nets.items():
    channels = sorted({pin.channel for pin in items})
    net_span[net] = (channels[0], channels[-1])

for net, span, capacitor, plate in sorted(cap_points, key=lambda item: item[1][1] - item[1][0]):
    if net not in net_span:
        fail(NAME, f"the capacitor net {net} reaches no device")
    low, high = net_span[net]
    if net in port_nets:
        low = -1
    if any(trunk.net == net for trunk in trunks):
        low = high
    trunk = claim(net, (span[0] + span[1]) / 2, low, CAP_CHANNEL, span)
    trunk.plate = (capacitor, plate)

for net in sorted(nets, key=lambda item: -len(nets[item])):
    if net in SUPPLIES or any(trunk.net == net for trunk in trunks):
        continue
    low, high = net_span[net]
    if net in port_nets:
        low = -1
    elif low == high:
        continue
    xs = sorted(pin.x for pin in nets[net])
    claim(net, xs[len(xs) // 2], low, high)

for net in port_nets:
    if not any(trunk.net == net for trunk in trunks):
        fail(NAME, f"the port {net} reaches no device")


# ==========================================================================
# tracks
# ==========================================================================

def intervals(channel):
    """{net: [left, right]} of the wires in one channel."""
    result = {}
    for pin in by_channel.get(channel, []):
        result.setdefault(pin.net, []).append(pin.x)
    for trunk in trunks:
        if trunk.low <= channel <= trunk.high and channel in {pin.channel for pin in nets.get(trunk.net, [])}:
            result[trunk.net].append(trunk.x)
    for supply, x in (("VDD", VDD_X), ("VSS", VSS_X)):
        if supply in result:
            result[supply].append(x)
    spans = {}
    for net, xs in result.items():
        left, right = min(xs) - CUT / 2 - ENDCAP, max(xs) + CUT / 2 + ENDCAP
        if right - left < rules["Mn_d"] / WIRE:
            grow = (rules["Mn_d"] / WIRE - (right - left)) / 2 + 0.01
            left, right = left - grow, right + grow
        spans[net] = (snap(left), snap(right))
    return spans


def fits(tracks, index, net, left, right):
    gap = rules["Mn_b"] + 0.01
    for item_net, item_left, item_right in tracks.get(index, []):
        if item_left < right + gap and left < item_right + gap:
            return False
    for neighbour in range(max(0, index - 3), index + 4):
        for item_net, item_left, item_right in tracks.get(neighbour, []):
            if (neighbour != index and abs(neighbour - index) <= apart(net, item_net)[0]
                    and item_left < right + gap and left < item_right + gap):
                return False
    return True


# Track 0 of a channel lies next to its row: the bottom of a drain
# channel and the top of a gate channel. The sensitive nets take the tracks
# next to the row, so that their stubs cross no other wire.
track_of = {}
track_count = {}
channel_tracks = {}
for channel in range(CAP_CHANNEL):
    spans = intervals(channel)
    tracks = {}
    order = sorted(spans.items(), key=lambda item: (kind_of(item[0]) != "sensitive", item[1][0]))
    for net, (left, right) in order:
        index = 0
        while not fits(tracks, index, net, left, right):
            index += 1
        tracks.setdefault(index, []).append((net, left, right))
        track_of[(channel, net)] = (index, left, right)
    track_count[channel] = max(tracks) + 1 if tracks else 0
    channel_tracks[channel] = tracks

# A gate channel lies just above the drain channel of the row below; spare
# tracks between them keep their outer wires apart.
spare = {}
for channel in range(2, CAP_CHANNEL, 2):
    upper, lower = channel_tracks[channel], channel_tracks[channel - 1]
    need = 0
    for i, items in lower.items():
        for j, others in upper.items():
            between = (track_count[channel - 1] - 1 - i) + (track_count[channel] - 1 - j)
            for net, left, right in items:
                for other, other_left, other_right in others:
                    if left < other_right + 0.3 and other_left < right + 0.3:
                        need = max(need, apart(net, other)[0] - between)
    spare[channel] = need


# A trunk that a channel's net needs but passes without a track would leave
# that channel unconnected; every channel of the net holds a track.
for net in {trunk.net for trunk in trunks}:
    for channel in {pin.channel for pin in nets.get(net, [])}:
        if not any(trunk.low <= channel <= trunk.high for trunk in trunks if trunk.net == net):
            fail(NAME, f"the trunks of {net} miss its channel {channel}")


# ==========================================================================
# placement in y
# ==========================================================================

GATE_DROP = 0.35            # gate pad centre below the diffusion
PAD_HALF  = 0.16


def channel_height(channel):
    return (track_count.get(channel, 0) + spare.get(channel, 0)) * PITCH + 0.25


y = 1.0
row_y = []
channel_base = {}
for index, (kind, pieces) in enumerate(row_list):
    channel_base[2 * index] = y
    y += channel_height(2 * index)
    if kind == "group":
        y += RING + 0.9
    activ_bottom = snap(y + GATE_DROP + PAD_HALF + 0.25)
    heights = [piece.shapes.bbox("Activ").height() for piece in pieces]
    strip_top = activ_bottom + max(max(item.top for item in piece.strips) -
                                   piece.shapes.bbox("Activ").bottom for piece in pieces)
    via_y = snap(strip_top + CUT / 2 + ENDCAP)
    rail_bottom = snap(via_y + CUT / 2 + ENDCAP + rules["M1_b"] + 0.02)
    row_y.append({"activ": activ_bottom, "via": via_y, "rail": rail_bottom})
    channel_base[2 * index + 1] = snap(max(via_y + 0.35, rail_bottom + RING + 0.2))
    y = channel_base[2 * index + 1] + channel_height(2 * index + 1)
    if kind == "group":
        y += 0.6

rows_top = snap(y + 0.4)
cap_base = channel_base[GROUP_CHANNEL]


def track_y(channel, net):
    index, _, _ = track_of[(channel, net)]
    if channel % 2 == 0:
        index = spare.get(channel, 0) + track_count[channel] - 1 - index
    return snap(channel_base[channel] + 0.25 / 2 + WIRE / 2 + index * PITCH)


# ==========================================================================
# drawing
# ==========================================================================

def rect(layer, left, bottom, right, top, cell=None):
    item = box(left, bottom, right, top)
    (cell or canvas.top).shapes(canvas.index(layer)).insert(item)
    return item


def cut(level, x, y):
    lower, via, upper = VIA_LAYERS[level]
    half = CUT / 2
    rect(via, x - half, y - half, x + half, y + half)


def vertical(layer, x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    rect(layer, x - WIRE / 2, low - CUT / 2 - ENDCAP, x + WIRE / 2, high + CUT / 2 + ENDCAP)


# ---------------------------------------------------------------- devices
for index, (kind, pieces) in enumerate(row_list):
    levels = row_y[index]
    for piece in pieces:
        activ = piece.shapes.bbox("Activ")
        shift = pya.DVector(snap(piece.left - activ.left), snap(levels["activ"] - activ.bottom))
        if kind == "group":
            trans = pya.DTrans(shift)
            memory_cell.insert(pya.DCellInstArray(piece.shapes.cell.cell_index(), trans))
        else:
            canvas.place(piece.shapes, shift)
        piece.strips = [item.moved(pya.DVector(0, shift.y)) for item in piece.strips]
        piece.gates = [item.moved(pya.DVector(0, shift.y)) for item in piece.gates]
canvas.top.insert(pya.DCellInstArray(memory_cell.cell_index(), pya.DTrans()))

# ---------------------------------------------------------------- gate pads
pad_y = {}
for index, (kind, pieces) in enumerate(row_list):
    y_pad = snap(row_y[index]["activ"] - GATE_DROP)
    for piece in pieces:
        for gate in piece.gates:
            x = snap(gate.center().x)
            rect("GatPoly", gate.left, y_pad, gate.right, gate.bottom + 0.01)
            rect("GatPoly", x - 0.15, y_pad - 0.15, x + 0.15, y_pad + 0.15)
            rect("Cont", x - CONTACT / 2, y_pad - CONTACT / 2, x + CONTACT / 2, y_pad + CONTACT / 2)
        first, last = piece.gates[0].center().x, piece.gates[-1].center().x
        rect("Metal1", first - 0.145, y_pad - PAD_HALF, last + 0.145, y_pad + PAD_HALF)
        cut(1, piece.gate_x, y_pad)
        pad_y[piece] = y_pad

# ---------------------------------------------------------------- strips
for index, (kind, pieces) in enumerate(row_list):
    levels = row_y[index]
    for piece in pieces:
        for strip, net in zip(piece.strips, strip_nets(piece)):
            x = strip.center().x
            if net == rail_net(kind):
                rect("Metal1", strip.left, strip.top - 0.01, strip.right, levels["rail"] + 0.05)
            else:
                rect("Metal1", strip.left, strip.top - 0.01, strip.right, levels["via"])
                rect("Metal1", x - 0.105, levels["via"] - CUT / 2 - ENDCAP, x + 0.105, levels["via"] + CUT / 2 + ENDCAP)
                cut(1, x, levels["via"])

# ---------------------------------------------------------------- stubs and tracks
for pin in pins:
    row = pin.channel // 2
    y_track = track_y(pin.channel, pin.net)
    start = pad_y[pin.piece] if isinstance(pin.role, str) else row_y[row]["via"]
    vertical("Metal2", pin.x, start, y_track)
    cut(2, pin.x, y_track)

for (channel, net), (index, left, right) in track_of.items():
    y_track = track_y(channel, net)
    rect("Metal3", left, y_track - WIRE / 2, right, y_track + WIRE / 2)

for supply, x in (("VDD", VDD_X), ("VSS", VSS_X)):
    for channel in range(CAP_CHANNEL):
        if (channel, supply) in track_of:
            cut(2, x, track_y(channel, supply))


# ==========================================================================
# wells, rails and rings
# ==========================================================================

def contact_row(x0, y0, x1, y1, pitch):
    """Contacts along a line from (x0, y0) to (x1, y1) at the given pitch or less."""
    length = math.hypot(x1 - x0, y1 - y0)
    count = max(1, int(length / pitch + 1e-6)) + 1
    for step in range(count):
        fraction = step / (count - 1) if count > 1 else 0.5
        x = snap(x0 + (x1 - x0) * fraction)
        y = snap(y0 + (y1 - y0) * fraction)
        rect("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def ring(left, bottom, right, top, implant):
    """A closed tap ring whose centre line spans whole contact pitches."""
    width = math.ceil((right - left - RING) / CONTACT_PITCH - 1e-6) * CONTACT_PITCH
    height = math.ceil((top - bottom - RING) / CONTACT_PITCH - 1e-6) * CONTACT_PITCH
    x0, y0 = snap(left + RING / 2), snap(bottom + RING / 2)
    x1, y1 = snap(x0 + width), snap(y0 + height)
    half, metal = RING / 2, RING_METAL / 2
    for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        rect("Activ", a - half, b - half, c + half, d + half)
        rect("Metal1", a - metal, b - metal, c + metal, d + metal)
        if implant:
            rect("pSD", a - half - 0.1, b - half - 0.1, c + half + 0.1, d + half + 0.1)
    for a, b, c, d in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        contact_row(a, b, c, d, CONTACT_PITCH)
    return x0, y0, x1, y1


def rail(kind, left, right, y_bottom):
    rect("Activ", left, y_bottom, right, y_bottom + RING)
    y = snap(y_bottom + RING / 2)
    rect("Metal1", left, y - RING_METAL / 2, right, y + RING_METAL / 2)
    contact_row(left + 0.5, y, right - 0.5, y, 2 * CONTACT_PITCH)
    if kind == "nmos":
        rect("pSD", left - 0.1, y_bottom - 0.1, right + 0.1, y_bottom + RING + 0.1)
    return y


# ---------------------------------------------------------------- outer p-tap ring
top_edge = max(rows_top, cap_base + ISLAND + 1.05 + max(info["info"]["l"] for info in capacitors) + 0.3)
group_left = min(piece.left for piece in group) - 2.0
group_right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in group) + 2.0
for capacitor in capacitors:
    if capacitor["left"] < group_right and group_left < capacitor["left"] + capacitor["info"]["w"]:
        fail(NAME, f"the capacitor {capacitor['name']} runs into the memory group")
outer = ring(RING_LEFT, RING_LEFT, VSS_X + 1.2, top_edge + RING, True)
mim_top = snap(outer[3] - RING / 2 - 0.3)
cell_right = snap(outer[2] + RING / 2 + 0.1)
cell_top = snap(outer[3] + RING / 2 + 0.1)

# ---------------------------------------------------------------- rows
for index, (kind, pieces) in enumerate(row_list):
    if kind == "group":
        continue
    levels = row_y[index]
    left = min(piece.left for piece in pieces)
    right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in pieces)
    if kind == "nmos":
        y_rail = rail(kind, outer[0], outer[2], levels["rail"])
    else:
        y_rail = rail(kind, left - 0.3, right + 0.3, levels["rail"])
        rect("NWell", left - 0.6, levels["activ"] - 0.6, right + 0.6, levels["rail"] + RING + 0.3)
        rect("Metal1", VDD_X - 0.2, y_rail - RING_METAL / 2, left, y_rail + RING_METAL / 2)
        cut(1, VDD_X, y_rail)

# ---------------------------------------------------------------- implant over PMOS pieces
# One pSD over the pieces of a cell's PMOS row, as the pieces' own implants
# would leave notches narrower than pSD.b between them.
for index, (kind, pieces) in enumerate(row_list):
    if kind == "nmos":
        continue
    levels = row_y[index]
    runs = [pieces] if kind == "group" else [[piece for piece in pieces if piece.device.startswith(cell)]
                                             for cell, _ in CELLS]
    for run in runs:
        left = min(piece.left for piece in run)
        right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in run)
        height = max(piece.shapes.bbox("Activ").height() for piece in run)
        rect("pSD", left - 0.18, levels["activ"] - 0.3, right + 0.18, levels["activ"] + height + 0.3)

# ---------------------------------------------------------------- memory group and its ring
levels = row_y[-1]
left = min(piece.left for piece in group) - 0.9
right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in group) + 0.9
bottom = min(pad_y[piece] for piece in group) - PAD_HALF - rules["M1_b"] - RING - 0.05
inner = ring(left - RING, bottom, right + RING, levels["rail"] + RING, False)
rect("NWell", inner[0] - RING / 2 - 0.3, inner[1] - RING / 2 - 0.3, inner[2] + RING / 2 + 0.3, inner[3] + RING / 2 + 0.3)
rect("Metal1", VDD_X - 0.2, inner[3] - RING_METAL / 2, inner[0], inner[3] + RING_METAL / 2)
cut(1, VDD_X, inner[3])
for piece in group:
    for strip, net in zip(piece.strips, strip_nets(piece)):
        if net == "VDD":
            rect("Metal1", strip.left, strip.top - 0.01, strip.right, inner[3])

# ---------------------------------------------------------------- supply straps
rect("Metal2", VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, inner[3] + 0.3)
rect("Metal2", VSS_X - SUPPLY / 2, 0, VSS_X + SUPPLY / 2, outer[3] + 0.2)
for y_supply in (outer[1], outer[3]):
    rect("Metal1", VSS_X - 0.2, y_supply - RING_METAL / 2, outer[2], y_supply + RING_METAL / 2)
    cut(1, VSS_X, y_supply)
canvas.pin("Metal2", box(VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, 0.8), "VDD")
canvas.pin("Metal2", box(VSS_X - SUPPLY / 2, 0, VSS_X + SUPPLY / 2, 0.8), "VSS")


# ==========================================================================
# capacitors
# ==========================================================================

for capacitor in capacitors:
    info, left = capacitor["info"], capacitor["left"]
    bottom = snap(mim_top - info["l"])
    shapes = canvas.shapes("cmim", {"w": microns(info["w"]), "l": microns(info["l"])})
    canvas.place(shapes, pya.DVector(snap(left), bottom))
    capacitor["bottom_y"] = bottom
    middle = capacitor["middle"]
    island_top = snap(bottom - 0.6 - 0.45)
    island_bottom = snap(island_top - ISLAND)
    rect("Metal5", middle - TOP_WIRE / 2, island_bottom, middle + TOP_WIRE / 2, island_top)
    rect("TopMetal1", middle - TOP_WIRE / 2, island_bottom - 0.2, middle + TOP_WIRE / 2, bottom + 0.6)
    island_y = snap((island_top + island_bottom) / 2)
    rect("TopVia1", middle - 0.21, island_y - 0.21, middle + 0.21, island_y + 0.21)
    capacitor["island_y"] = island_y
    capacitor["border_y"] = snap(bottom - 0.3)
    # A bottom plate on VSS reaches down to the outer ring.
    if info["bottom"] == "VSS":
        rect("Metal5", left - 0.6, mim_top, left + info["w"] + 0.6, outer[3] + 0.35)
        for x in (left + 0.5, left + info["w"] / 2, left + info["w"] - 0.5):
            x = snap(x)
            for level in (1, 2, 3, 4):
                cut(level, x, outer[3])
            for layer in ("Metal2", "Metal3", "Metal4"):
                rect(layer, x - 0.2, outer[3] - 0.2, x + 0.2, outer[3] + 0.2)

# ---------------------------------------------------------------- trunks
for trunk in trunks:
    ys = [track_y(channel, trunk.net) for channel in range(CAP_CHANNEL)
          if trunk.low <= channel <= trunk.high and (channel, trunk.net) in track_of]
    for y_track in ys:
        cut(3, trunk.x, y_track)
    if hasattr(trunk, "plate"):
        capacitor, plate = trunk.plate
        y_plate = capacitor["island_y"] if plate == "top" else capacitor["border_y"]
        cut(4, trunk.x, y_plate)
        ys.append(y_plate)
    if not ys:
        fail(NAME, f"the trunk of {trunk.net} connects nothing")
    low = 0.0 if trunk.low == -1 else min(ys) - CUT / 2 - ENDCAP
    rect("Metal4", trunk.x - WIRE / 2, low, trunk.x + WIRE / 2, max(ys) + CUT / 2 + ENDCAP)
    if trunk.low == -1:
        canvas.pin("Metal4", box(trunk.x - WIRE / 2, 0, trunk.x + WIRE / 2, 0.8), trunk.net)

# ---------------------------------------------------------------- outline
rect("prBoundary", 0, 0, cell_right, cell_top)
canvas.write(output_path)
print("channels: " + " ".join(f"{channel}:{track_count.get(channel, 0)}" for channel in range(CAP_CHANNEL)))
print(f"{NAME}: {cell_right:g} x {cell_top:g} um, {round(cell_right * cell_top, 1)} um2, "
      f"{len(trunks)} trunks, written to {output_path}")
