# ==========================================================================
# cim_bias.py  layout of the read-out's bias cell
# ==========================================================================

import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
from common import box, fail, microns, snap

NAME = "cim_bias"

# ---------------------------------------------------------------- floorplan
# Rows from the bottom, pieces from the left. A piece is one PCell: A+B
# draws the devices A and B on one diffusion, joined where they share a
# net, and ~ mirrors the piece. Every unit of a device is a finger of its
# piece. Each divider device sits in a well of its own, tied to its source.
# The logic stands at the left of the two lowest rows, the loop node's
# devices at the right under CX and CH, and each PB mirror's switch beside
# it, but for MNFS: its gate SB keeps out of PB's channel in the second row.
ROWS = (
    ("nmos", "MLI1+MLI3 MLN1+MLN2+MLH2+MLH1 MLW2+MLW6+MLW5+MLH5 MLW1 MLWC MLE1+MLE2+MLE5 MLD1+MLD3 MLD5 "
             "~MCS2 MBD ~MBS2 MNB MNBC MNSC MVFS"),
    ("pmos", "MLI2+MLI4 MLN3+MLN4+MLH3+MLH4+MLH6 MLW3+MLW4+MLW8+MLW7 MLE3+MLE4+MLE6 MLD2+MLD4 MLD6 "
             "MDS MKD MCS1 MCS3 MBS1+MBS3 MNFS MDV5 MDV4 MDV3 MDV2 MDV1 MDV0"),
    ("nmos", "MVF MVCD MVB1+MVB2 MVB3 MRSW MNS MNCC MNC MCD"),
    ("pmos", "MMVC MVCS MMNC MNCW MMNS MNSW MMNF+MPB MPBS MMBB+MMCB MMNB MNBW MXP+MHS MIP MRR"),
    ("nmos", "MCP1+MCP2 MRS MNSS MSK+MKS MVC ~MF+MK MC MR1+MR2 MRP MIS"),
    ("pmos", "MRF1+MRF2+MRF3+MRF4"),
)

# Capacitors from the left, top plates toward the cell's top. The last and
# tallest hangs down beside the top row, which stands under the others.
CAPACITORS = ("CVC", "CRF", "CX", "CH")

# Devices whose sizes the sizes file gives by role, checked against the netlist
ROLES = (("CX", "loop_cap"), ("CH", "hold_cap"), ("CVC", "cascode_cap"), ("CRF", "filter_cap"),
         ("MF", "section"), ("MSK", "section_sink"))

# The phases and the wake logic: SAMPLE and PD, then S, SB, HB, H, WK, WKB,
# WKE, WKEB, WKD, WKDB and PDB by their drivers' drains, and the switched
# drains of MDS, MBS1 and MCS1.
AGGRESSORS = ("MLI3.d MLN1.d MLH1.d MLH5.d MLW1.d MLW5.d MLE1.d MLE5.d MLD3.d MLD5.d MLI1.d "
              "MDS.d MBS1.d MCS1.d", "PD SAMPLE")

# The loop node of the VBN driver, the held node, the cascode gate, the
# filtered node and the outputs.
SENSITIVE = ("MC.d CH.top CVC.top CRF.top", "VBN NB NC PB VREF")

# ---------------------------------------------------------------- drawing
PITCH      = 0.42           # tracks, stubs and trunks
WIRE       = 0.20           # Metal2 to Metal4 wires
CUT        = 0.19           # Via1 to Via4
ENDCAP     = 0.05
PIECE_GAP  = 0.45           # between the diffusions of two pieces
WELL_EDGE  = 0.60           # NWell beyond the diffusion of its run
FINGER_MAX = 1.00           # widest finger; wider units are split
RING       = 0.30           # tap diffusion of rails and rings
RING_METAL = 0.28
CONTACT    = 0.16
CONTACT_PITCH = 0.34
MIM_GAP    = 1.50           # keeps the bottom plates Mn.b and the top plates TM1.b apart
TOP_WIRE   = 1.64           # TopMetal1 lead of a top plate
ISLAND     = 1.00           # height of the Metal5 landing under the lead
SUPPLY     = 0.38           # the supply straps
SUPPLIES   = ("VDD", "VSS")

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
WELL_GAP = rules["NW_b1"] + 2 * WELL_EDGE
sizes = common.read_sizes(NAME, sizes_path, NAME, [role for _, role in ROLES],
                          {(role, "m"): 1 for _, role in ROLES})

for name, layer in (("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)),
                    ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))):
    common.LAYERS.setdefault(name, layer)


# ==========================================================================
# netlist
# ==========================================================================

def read_netlist(path):
    """Ports and element lines of the cell's subcircuit."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.startswith("*"):
                lines.append(raw)
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == NAME:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            if not keyword.startswith("x"):
                fail(NAME, f"{path}: {words[0]} is no X instance, which the layout does not draw")
            elements.append(words)
    if ports is None:
        fail(NAME, f"{path} holds no subcircuit {NAME}")
    return ports, elements


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        fail(NAME, f"{netlist_path}: size '{text}' is not a number")
    number = float(match.group(1))
    return round(number if match.group(2) else number * 1e6, 4)


def element(words):
    """One device: its kind, nets and sizes in um."""
    name = words[0][1:]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    model, pins = plain[-1], plain[:-1]
    if model == "cap_cmim":
        return name, {"kind": "cap", "top": pins[0], "bottom": pins[1],
                      "w": value(parameters["w"]), "l": value(parameters["l"]),
                      "m": int(parameters.get("m", "1"))}
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    if model not in kinds or len(pins) != 4:
        fail(NAME, f"{netlist_path}: {name} is a {model}, which the layout does not draw")
    return name, {"kind": kinds[model], "d": pins[0], "g": pins[1], "s": pins[2], "b": pins[3],
                  "w": value(parameters["w"]), "l": value(parameters["l"]),
                  "m": int(parameters.get("m", "1")) * int(parameters.get("ng", "1"))}


ports, elements = read_netlist(netlist_path)
devices = dict(element(words) for words in elements)
if len(devices) != len(elements):
    fail(NAME, f"{netlist_path} names a device twice")

for device, role in ROLES:
    if device not in devices:
        fail(NAME, f"{netlist_path} holds no {device}")
    for key in ("w", "l", "m"):
        if abs(devices[device][key] - sizes[role][key]) > 1e-6:
            fail(NAME, f"{device} has {key} = {devices[device][key]:g} in {netlist_path}, "
                       f"but {sizes_path} gives {role} {key} = {sizes[role][key]:g}")

for name, info in devices.items():
    if info["kind"] == "nmos" and info["b"] != "VSS":
        fail(NAME, f"the NMOS {name} has its bulk on {info['b']}; the layout has only the VSS substrate")
    if info["kind"] == "cap" and (info["bottom"] != "VSS" or info["m"] != 1):
        fail(NAME, f"the capacitor {name} needs its bottom plate on VSS and m = 1")


# ==========================================================================
# pieces
# ==========================================================================

def fingers_of(name):
    """Fingers of a device and the width of each; a unit wider than FINGER_MAX is split."""
    info = devices[name]
    split = max(1, math.ceil(info["w"] / FINGER_MAX - 1e-9))
    width = round(info["w"] / split, 4)
    if abs(width / 0.005 - round(width / 0.005)) > 1e-6 or width < 0.15 - 1e-9:
        fail(NAME, f"{name} of {info['w']:g} um in {split} fingers gives {width:g} um a finger")
    return info["m"] * split, width


class Piece:
    """One PCell: its devices' fingers, the nets of its strips and gates, its place."""

    def __init__(self, names, mirrored):
        self.names = names
        self.mirrored = mirrored
        first = devices[names[0]]
        self.kind, self.bulk, self.l = first["kind"], first["b"], first["l"]
        self.width = fingers_of(names[0])[1]
        for name in names[1:]:
            info = devices[name]
            if (info["kind"], info["b"], info["l"], fingers_of(name)[1]) != (self.kind, self.bulk, self.l, self.width):
                fail(NAME, f"{names[0]} and {name} differ in kind, bulk, length or finger width, "
                           "so they cannot share a diffusion")
        self.strips_nets, self.gate_nets = self.chain()
        if mirrored:
            self.strips_nets.reverse()
            self.gate_nets.reverse()
        self.fingers = len(self.gate_nets)
        self.label = "+".join(names)

    def chain(self):
        """Strip and gate nets from the left: each device's fingers in turn,
        the next device starting on the strip where the last one ended."""
        for start in ("s", "d"):
            strips, gates = [], []
            for name in self.names:
                info = devices[name]
                entry = strips[-1] if strips else info[start]
                if entry not in (info["s"], info["d"]):
                    break
                other = info["d"] if entry == info["s"] else info["s"]
                if not strips:
                    strips.append(entry)
                for finger in range(fingers_of(name)[0]):
                    strips.append(other if finger % 2 == 0 else entry)
                    gates.append(info["g"])
            else:
                return strips, gates
        fail(NAME, f"the devices {'+'.join(self.names)} share no net in that order")


def parse_row(kind, text, number):
    pieces = []
    for token in text.split():
        mirrored = token.startswith("~")
        names = token.lstrip("~").split("+")
        for name in names:
            if name not in devices:
                fail(NAME, f"row {number} names {name}, which {netlist_path} does not hold")
            if devices[name]["kind"] != kind:
                fail(NAME, f"row {number} is {kind}, but {name} is {devices[name]['kind']}")
        pieces.append(Piece(names, mirrored))
    return pieces


rows = [(kind, parse_row(kind, text, number + 1)) for number, (kind, text) in enumerate(ROWS)]

drawn = [name for _, pieces in rows for piece in pieces for name in piece.names]
twice = sorted({name for name in drawn if drawn.count(name) > 1})
if twice:
    fail(NAME, f"the floorplan places {', '.join(twice)} twice")
missing = sorted(name for name, info in devices.items() if info["kind"] != "cap" and name not in drawn)
if missing:
    fail(NAME, f"the floorplan places no {', '.join(missing)}")
for name in CAPACITORS:
    if name not in devices or devices[name]["kind"] != "cap":
        fail(NAME, f"{netlist_path} holds no capacitor {name}")
extra = sorted(name for name, info in devices.items() if info["kind"] == "cap" and name not in CAPACITORS)
if extra:
    fail(NAME, f"the capacitor band has no place for {', '.join(extra)}")

canvas = common.Canvas(NAME)


def shapes_of(piece):
    parameters = {"w": microns(piece.width * piece.fingers), "l": microns(piece.l), "ng": str(piece.fingers)}
    return canvas.shapes(piece.kind, parameters)


# ==========================================================================
# placement in x
# ==========================================================================

RING_LEFT = 0.10
VDD_X     = 1.20
FIRST_X   = 2.60


def runs_of(pieces):
    """The pieces of a row in runs on one bulk net, from the left."""
    runs = []
    for piece in pieces:
        if runs and runs[-1][0] == piece.bulk:
            runs[-1][1].append(piece)
        else:
            runs.append((piece.bulk, [piece]))
    return runs


def pack(pieces, left):
    """Left edges of the pieces' diffusion; the right edge of the last."""
    previous = None
    for piece in pieces:
        piece.shapes = shapes_of(piece)
        if previous is not None:
            left += PIECE_GAP if previous.bulk == piece.bulk else WELL_GAP
        piece.left = snap(left)
        left = piece.left + piece.shapes.bbox("Activ").width()
        previous = piece
    return left


for number, (kind, pieces) in enumerate(rows, 1):
    bulks = [bulk for bulk, _ in runs_of(pieces) if bulk != "VDD"]
    if len(set(bulks)) != len(bulks):
        fail(NAME, f"row {number} holds two runs on one of {bulks}; each well net needs one run")

row_width = max(pack(pieces, FIRST_X) for _, pieces in rows) - FIRST_X
band_width = sum(devices[name]["w"] for name in CAPACITORS) + MIM_GAP * (len(CAPACITORS) - 1) + 1.2
right_edge = snap(FIRST_X + max(row_width, band_width))
VSS_X = snap(right_edge + 1.40)


# ==========================================================================
# pins and channels
# ==========================================================================
# Each row has a gate channel below it and a drain channel above it, with
# channel indices 2r and 2r + 1; the capacitors sit above the last one.

CAP_CHANNEL = 2 * len(rows)


class Pin:
    def __init__(self, net, x, channel, piece, role):
        self.net, self.x, self.channel, self.piece, self.role = net, snap(x), channel, piece, role


def columns(piece, layer, shift):
    """Boxes of one layer of a piece from the left, one for each x."""
    boxes = sorted((item.moved(shift) for item in piece.shapes.layers[layer]), key=lambda item: item.left)
    unique = []
    for item in boxes:
        if not unique or abs(item.left - unique[-1].left) > 1e-6:
            unique.append(item)
    return unique


def gate_groups(piece):
    """Runs of neighbouring gates on one net: (net, first, last)."""
    groups = []
    for index, net in enumerate(piece.gate_nets):
        if groups and groups[-1][0] == net:
            groups[-1][2] = index
        else:
            groups.append([net, index, index])
    return groups


pins = []
for index, (kind, pieces) in enumerate(rows):
    for piece in pieces:
        shift = pya.DVector(piece.left - piece.shapes.bbox("Activ").left, 0)
        piece.strips = columns(piece, "Metal1", shift)
        piece.gates = columns(piece, "GatPoly", shift)
        if len(piece.strips) != piece.fingers + 1 or len(piece.gates) != piece.fingers:
            fail(NAME, f"{piece.label}: the PCell drew {len(piece.strips)} strips and {len(piece.gates)} gates "
                       f"for {piece.fingers} fingers")
        piece.groups = []
        for net, first, last in gate_groups(piece):
            x = snap(piece.gates[(first + last) // 2].center().x)
            piece.groups.append((net, first, last, x))
            pins.append(Pin(net, x, 2 * index, piece, "gate"))
        for number, (strip, net) in enumerate(zip(piece.strips, piece.strips_nets)):
            # A well net that is no supply also leaves the row, as the divider's do.
            if net != piece.bulk or net not in SUPPLIES:
                pins.append(Pin(net, strip.center().x, 2 * index + 1, piece, number))
    # The lead from the VDD strap reaches a PMOS row's first run; a later
    # run on VDD takes a VDD track from its rail over its last VDD strip.
    if kind == "pmos":
        for order, (bulk, run) in enumerate(runs_of(pieces)):
            if bulk == "VDD" and order > 0:
                strips = [(strip, piece) for piece in run
                          for strip, net in zip(piece.strips, piece.strips_nets) if net == "VDD"]
                if not strips:
                    fail(NAME, f"row {index + 1} has a run on VDD with no VDD strip to tie its rail")
                strip, piece = strips[-1]
                pins.append(Pin("VDD", strip.center().x, 2 * index + 1, piece, "rail"))

# A strip alone on its net, between two devices of one piece, needs no wire.
plates = {devices[name]["top"] for name in CAPACITORS}
count = {}
for pin in pins:
    count[pin.net] = count.get(pin.net, 0) + 1
pins = [pin for pin in pins if count[pin.net] > 1 or pin.net in ports or pin.net in plates]
wired = {(pin.piece, pin.role) for pin in pins if isinstance(pin.role, int)}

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


def terminal_nets(text):
    result = set()
    for token in text.split():
        name, _, terminal = token.partition(".")
        if name not in devices or terminal not in devices[name]:
            fail(NAME, f"{token} names no terminal of {netlist_path}")
        result.add(devices[name][terminal])
    return result


aggressors = terminal_nets(AGGRESSORS[0]) | set(AGGRESSORS[1].split())
sensitive = terminal_nets(SENSITIVE[0]) | set(SENSITIVE[1].split())
both = sorted((aggressors & sensitive) | ((aggressors | sensitive) & set(SUPPLIES)))
if both:
    fail(NAME, f"{', '.join(both)} cannot be kept apart from itself")


def kind_of(net):
    if net in SUPPLIES:
        return "supply"
    return "aggressor" if net in aggressors else "sensitive" if net in sensitive else "quiet"


def apart(first, second):
    """Free tracks and free trunk pitches that two nets keep between them.

    Trunks cost no height, so a sensitive trunk keeps six free pitches from
    an aggressor's; two trunks of PB and PD 1.3 um apart coupled 1.3 fF
    more than this in the extracted cell.
    """
    if {kind_of(first), kind_of(second)} == {"sensitive", "aggressor"}:
        return 1, 6
    return 0, 0


# Neighbouring pieces of a row must not set a sensitive strip against an
# aggressor's, as no track rule reaches the diffusion and its stubs.
for _, pieces in rows:
    for left, right in zip(pieces, pieces[1:]):
        facing = (left.strips_nets[-1], right.strips_nets[0])
        if {kind_of(net) for net in facing} == {"sensitive", "aggressor"}:
            fail(NAME, f"{left.label} and {right.label} set {facing[0]} against {facing[1]}")


# ---------------------------------------------------------------- capacitors in x
capacitors = []
left = FIRST_X + 0.6
for name in CAPACITORS:
    info = devices[name]
    capacitors.append({"name": name, "info": info, "left": snap(left), "middle": snap(left + info["w"] / 2)})
    left += info["w"] + MIM_GAP

# The hanging plate keeps the top row's wires and the other trunks that
# reach the top row out from under it.
hanging = capacitors[-1]
if any(capacitor["info"]["l"] > hanging["info"]["l"] for capacitor in capacitors):
    fail(NAME, f"the last capacitor {hanging['name']} hangs beside the top row, so it must be the tallest")
hang_left = snap(hanging["left"] - 0.6 - 1.0)
TOP_CHANNEL = CAP_CHANNEL - 2
top_right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in rows[-1][1])
if top_right + WELL_EDGE > hang_left:
    fail(NAME, f"the top row reaches x = {top_right:g} um, into the plate of {hanging['name']}")


# ==========================================================================
# trunks
# ==========================================================================

class Trunk:
    def __init__(self, net, x, low, high):
        self.net, self.x, self.low, self.high = net, snap(x), low, high


trunks = []
port_nets = [net for net in ports if net not in SUPPLIES]


def free(x, low, high, net, plate=None):
    for trunk in trunks:
        distance = (1 + apart(net, trunk.net)[1]) * PITCH
        if abs(trunk.x - x) < distance - 1e-6 and not (low > trunk.high + 1 or high < trunk.low - 1):
            return False
    if high >= TOP_CHANNEL and plate is not hanging and x > hang_left - 0.4:
        return False
    return VDD_X + 1.0 < x < VSS_X - 1.0


def claim(net, target, low, high, span=None, plate=None):
    """A trunk of net near target, or inside span = (left, right)."""
    candidates = []
    step = 0
    while step < 2000:
        for x in (target + step * PITCH / 2, target - step * PITCH / 2):
            x = snap(x)
            if span and not span[0] <= x <= span[1]:
                continue
            if free(x, low, high, net, plate):
                candidates.append(x)
        if candidates:
            break
        step += 1
    if not candidates:
        fail(NAME, f"no room for a trunk of {net}")
    trunk = Trunk(net, candidates[0], low, high)
    trunks.append(trunk)
    return trunk


net_span = {}
for net, items in nets.items():
    channels = sorted({pin.channel for pin in items})
    net_span[net] = (channels[0], channels[-1])

# Top plates: a trunk up to a landing below the plate
for capacitor in capacitors:
    net = capacitor["info"]["top"]
    if net not in net_span:
        fail(NAME, f"the capacitor net {net} reaches no device")
    low = -1 if net in port_nets else net_span[net][0]
    middle = capacitor["middle"]
    trunk = claim(net, middle, low, CAP_CHANNEL, (middle - TOP_WIRE / 2 + 0.25, middle + TOP_WIRE / 2 - 0.25),
                  capacitor)
    trunk.plate = capacitor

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

    # The aggressors then move to the far side of the channel, as far from
    # the sensitive tracks by the row as its tracks allow.
    moving = [(index, net, left, right) for index, items in tracks.items() for net, left, right in items
              if kind_of(net) == "aggressor"]
    for index, net, left, right in sorted(moving, reverse=True):
        tracks[index].remove((net, left, right))
        target = next(new for new in range(track_count[channel] - 1, index - 1, -1)
                      if fits(tracks, new, net, left, right))
        tracks.setdefault(target, []).append((net, left, right))
        track_of[(channel, net)] = (target, left, right)

for (channel, net), (index, left, right) in track_of.items():
    if channel >= TOP_CHANNEL and right > hang_left:
        fail(NAME, f"the track of {net} in the top row's channel {channel} runs under {hanging['name']}")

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
rows_top = []
for index, (kind, pieces) in enumerate(rows):
    channel_base[2 * index] = y
    y += channel_height(2 * index)
    activ_bottom = snap(y + GATE_DROP + PAD_HALF + 0.25)
    strip_top = activ_bottom + max(max(item.top for item in piece.strips) -
                                   piece.shapes.bbox("Activ").bottom for piece in pieces)
    via_y = snap(strip_top + CUT / 2 + ENDCAP)
    rail_bottom = snap(via_y + CUT / 2 + ENDCAP + rules["M1_b"] + 0.02)
    row_y.append({"activ": activ_bottom, "via": via_y, "rail": rail_bottom})
    channel_base[2 * index + 1] = snap(max(via_y + 0.35, rail_bottom + RING + 0.2))
    y = channel_base[2 * index + 1] + channel_height(2 * index + 1)
    rows_top.append(snap(y + 0.4))


def track_y(channel, net):
    index, _, _ = track_of[(channel, net)]
    if channel % 2 == 0:
        index = spare.get(channel, 0) + track_count[channel] - 1 - index
    return snap(channel_base[channel] + 0.25 / 2 + WIRE / 2 + index * PITCH)


# ==========================================================================
# drawing
# ==========================================================================

def rect(layer, left, bottom, right, top):
    item = box(left, bottom, right, top)
    canvas.top.shapes(canvas.index(layer)).insert(item)
    return item


def cut(level, x, y):
    lower, via, upper = VIA_LAYERS[level]
    half = CUT / 2
    rect(via, x - half, y - half, x + half, y + half)


def vertical(layer, x, y0, y1):
    low, high = min(y0, y1), max(y0, y1)
    rect(layer, x - WIRE / 2, low - CUT / 2 - ENDCAP, x + WIRE / 2, high + CUT / 2 + ENDCAP)


# ---------------------------------------------------------------- devices
for index, (kind, pieces) in enumerate(rows):
    for piece in pieces:
        activ = piece.shapes.bbox("Activ")
        shift = pya.DVector(snap(piece.left - activ.left), snap(row_y[index]["activ"] - activ.bottom))
        canvas.place(piece.shapes, shift)
        piece.strips = [item.moved(pya.DVector(0, shift.y)) for item in piece.strips]
        piece.gates = [item.moved(pya.DVector(0, shift.y)) for item in piece.gates]

# ---------------------------------------------------------------- gate pads
pad_y = {}
for index, (kind, pieces) in enumerate(rows):
    y_pad = snap(row_y[index]["activ"] - GATE_DROP)
    for piece in pieces:
        for gate in piece.gates:
            x = snap(gate.center().x)
            rect("GatPoly", gate.left, y_pad, gate.right, gate.bottom + 0.01)
            rect("GatPoly", x - 0.15, y_pad - 0.15, x + 0.15, y_pad + 0.15)
            rect("Cont", x - CONTACT / 2, y_pad - CONTACT / 2, x + CONTACT / 2, y_pad + CONTACT / 2)
        for net, first, last, x in piece.groups:
            left = piece.gates[first].center().x - 0.145
            right = piece.gates[last].center().x + 0.145
            rect("Metal1", left, y_pad - PAD_HALF, right, y_pad + PAD_HALF)
            cut(1, x, y_pad)
        pad_y[piece] = y_pad

# ---------------------------------------------------------------- strips
for index, (kind, pieces) in enumerate(rows):
    levels = row_y[index]
    for piece in pieces:
        for number, (strip, net) in enumerate(zip(piece.strips, piece.strips_nets)):
            x = strip.center().x
            top = levels["rail"] + 0.05 if net == piece.bulk else levels["via"]
            rect("Metal1", strip.left, strip.top - 0.01, strip.right, top)
            # A narrow strip needs the landing for its area even without a via.
            if net != piece.bulk or (piece, number) in wired:
                rect("Metal1", x - 0.105, levels["via"] - CUT / 2 - ENDCAP, x + 0.105, levels["via"] + CUT / 2 + ENDCAP)
            if (piece, number) in wired:
                cut(1, x, levels["via"])

# ---------------------------------------------------------------- stubs and tracks
for pin in pins:
    row = pin.channel // 2
    y_track = track_y(pin.channel, pin.net)
    start = {"gate": pad_y[pin.piece], "rail": row_y[row]["rail"] + RING / 2}.get(pin.role, row_y[row]["via"])
    if pin.role == "rail":
        cut(1, pin.x, start)
    vertical("Metal2", pin.x, start, y_track)
    cut(2, pin.x, y_track)

for (channel, net), (index, left, right) in track_of.items():
    y_track = track_y(channel, net)
    rect("Metal3", left, y_track - WIRE / 2, right, y_track + WIRE / 2)

supply_ys = {"VDD": [], "VSS": []}
for supply, x in (("VDD", VDD_X), ("VSS", VSS_X)):
    for channel in range(CAP_CHANNEL):
        if (channel, supply) in track_of:
            cut(2, x, track_y(channel, supply))
            supply_ys[supply].append(track_y(channel, supply))


# ==========================================================================
# wells, rails and ring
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


def extent(pieces):
    left = min(piece.left for piece in pieces)
    right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in pieces)
    height = max(piece.shapes.bbox("Activ").height() for piece in pieces)
    return left, right, height


# ---------------------------------------------------------------- outer p-tap ring
# Every plate's landing clears the rows below it: the hanging plate's the
# row under the top row, the others' the top row.
others = [capacitor["info"]["l"] for capacitor in capacitors if capacitor is not hanging]
top_edge = max(rows_top[-2] + ISLAND + 1.05 + hanging["info"]["l"] + 0.3,
               rows_top[-1] + ISLAND + 1.05 + max(others) + 0.3)
outer = ring(RING_LEFT, RING_LEFT, VSS_X + 1.2, top_edge + RING, True)
mim_top = snap(outer[3] - RING / 2 - 0.3)
cell_right = snap(outer[2] + RING / 2 + 0.1)
cell_top = snap(outer[3] + RING / 2 + 0.1)

# ---------------------------------------------------------------- rails and wells
# An NMOS rail runs from ring to ring, in the top row only to the row's end.
# A PMOS row has a rail and a well for each run of pieces on one bulk net,
# with one pSD over the run, as the pieces' own implants would leave notches
# narrower than pSD.b between them.
vdd_top = 0.0
for index, (kind, pieces) in enumerate(rows):
    levels = row_y[index]
    if kind == "nmos":
        right = outer[2] if index < len(rows) - 1 else extent(pieces)[1] + 0.3
        rail(kind, outer[0], right, levels["rail"])
        continue
    for bulk, run in runs_of(pieces):
        left, right, height = extent(run)
        y_rail = rail(kind, left - 0.3, right + 0.3, levels["rail"])
        rect("NWell", left - WELL_EDGE, levels["activ"] - WELL_EDGE, right + WELL_EDGE, levels["rail"] + RING + 0.3)
        rect("pSD", left - 0.18, levels["activ"] - 0.3, right + 0.18, levels["activ"] + height + 0.3)
        if bulk == "VDD" and run[0] is pieces[0]:
            rect("Metal1", VDD_X - 0.2, y_rail - RING_METAL / 2, left, y_rail + RING_METAL / 2)
            cut(1, VDD_X, y_rail)
            vdd_top = max(vdd_top, y_rail)

# ---------------------------------------------------------------- supply straps
vdd_top = max([vdd_top] + supply_ys["VDD"])
rect("Metal2", VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, vdd_top + 0.3)
rect("Metal2", VSS_X - SUPPLY / 2, 0, VSS_X + SUPPLY / 2, outer[3] + 0.2)
for y_supply in (outer[1], outer[3]):
    rect("Metal1", VSS_X - 0.2, y_supply - RING_METAL / 2, outer[2], y_supply + RING_METAL / 2)
    cut(1, VSS_X, y_supply)
canvas.pin("Metal2", box(VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, 0.8), "VDD")
canvas.pin("Metal2", box(VSS_X - SUPPLY / 2, 0, VSS_X + SUPPLY / 2, 0.8), "VSS")


# ==========================================================================
# capacitors
# ==========================================================================
# The plates hang from the top of the band. Each top plate's TopMetal1 lead
# drops past its bottom plate to a Metal5 landing over its trunk, and each
# bottom plate reaches up to the ring.

for capacitor in capacitors:
    info, left, middle = capacitor["info"], capacitor["left"], capacitor["middle"]
    bottom = snap(mim_top - info["l"])
    shapes = canvas.shapes("cmim", {"w": microns(info["w"]), "l": microns(info["l"])})
    canvas.place(shapes, pya.DVector(snap(left), bottom))
    island_top = snap(bottom - 0.6 - 0.45)
    island_bottom = snap(island_top - ISLAND)
    rect("Metal5", middle - TOP_WIRE / 2, island_bottom, middle + TOP_WIRE / 2, island_top)
    rect("TopMetal1", middle - TOP_WIRE / 2, island_bottom - 0.2, middle + TOP_WIRE / 2, bottom + 0.6)
    island_y = snap((island_top + island_bottom) / 2)
    rect("TopVia1", middle - 0.21, island_y - 0.21, middle + 0.21, island_y + 0.21)
    capacitor["island_y"] = island_y
    rect("Metal5", left - 0.6, mim_top, left + info["w"] + 0.6, outer[3] + 0.2)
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
        cut(4, trunk.x, trunk.plate["island_y"])
        ys.append(trunk.plate["island_y"])
    if not ys:
        fail(NAME, f"the trunk of {trunk.net} connects nothing")
    low = 0.0 if trunk.low == -1 else min(ys) - CUT / 2 - ENDCAP
    rect("Metal4", trunk.x - WIRE / 2, low, trunk.x + WIRE / 2, max(ys) + CUT / 2 + ENDCAP)
    if trunk.low == -1:
        canvas.pin("Metal4", box(trunk.x - WIRE / 2, 0, trunk.x + WIRE / 2, 0.8), trunk.net)

# ---------------------------------------------------------------- outline
rect("prBoundary", 0, 0, cell_right, cell_top)
canvas.write(output_path)
print("rows: " + " ".join(f"{snap(extent(pieces)[1] - FIRST_X):g}" for _, pieces in rows))
print("channels: " + " ".join(f"{channel}:{track_count.get(channel, 0)}" for channel in range(CAP_CHANNEL)))
print(f"{NAME}: {cell_right:g} x {cell_top:g} um, {round(cell_right * cell_top, 1)} um2, "
      f"{len(trunks)} trunks, written to {output_path}")
