# ==========================================================================
# cim_bias.py  layout of the read-out's bias cell
# ==========================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
import route
from common import fail, microns, snap
from route import FIRST_X, ISLAND, PIECE_GAP, RING, RING_LEFT, TOP_WIRE, VDD_X, WELL_EDGE

NAME = "cim_bias"

# ---------------------------------------------------------------- floorplan
# Rows from the bottom, pieces from the left. A piece is one PCell: A+B
# draws the devices A and B on one diffusion, joined where they share a
# net, and ~ mirrors the piece. Every unit of a device is a finger of its
# piece. Each divider device sits in a well of its own, tied to its source.
# The logic stands at the left of the two lowest rows. The PB mirrors
# drive their lines directly in the fourth row; the wake feeds' switches
# and their power-down clamps stand in the second row, out of PB's channel.
# MXP and MHS lead the fourth row, as S comes up at the
# cell's left edge; with them at the row's end, S ran 56 um beside PB in
# its gate channel and coupled 3.5 fF to it in the extracted cell. The copy
# string ends the fifth row so that the loop node's devices stay near CX's
# trunk; with the string ahead of them, the loop node ran 27 um beside VBN
# and coupled 8.8 fF to it. The keeper's unit string and the replica's two
# strings share one diffusion in the sixth row, the strings meeting at R.
# The dump regulator's pair, follower, standing sink and clamps fill the
# seventh row under its mirror and supply switch in the top row, which
# keeps DG short. MDEC and MDTC, which clamp DE and DT in power-down, share
# one diffusion between MDT and the pair. At the row's left end, PD's gate
# track ran 18 um over VBN's track in the sixth row's drain channel and
# coupled 1.4 fF to it in the extracted cell. The top row is the PMOS one,
# as the pair and the follower would reach CH's plate.
ROWS = (
    ("nmos", "MLI1+MLI3 MLN1+MLN2+MLH1+MLH2 MLW2+MLW6+MLW5+MLH5 MLW9 MLW1 MLWC MLE1+MLE2+MLE5 MLD1+MLD3 MLD5 "
             "~MCS2 MBD ~MBS2 MNB MNBC MVFS"),
    ("pmos", "MLI2+MLI4 MLN5+MLN3+MLN4+MLH3+MLH4+MLH6 MLW3+MLW4+MLW8+MLW7 MLE3+MLE4+MLE6 MLD2+MLD4 MLD6 "
             "MDS MKD MCS1 MCSC MCS3 MBS1+MBS3 MBSC MNFS MNFC MDV5 MDV4 MDV3 MDV2 MDV1 MDV0"),
    ("nmos", "MVF MVCD MVCC MVB1+MVB2 MVB3 MRSW MNCC MNC MCD"),
    ("pmos", "MXP+MHS MMVC MVCP MVCT MMNC MMNF+MPB MPBC MPBS MPBP MMBB+MMCB MMNB MRR"),
    ("nmos", "MRS MNSS MSK MVC ~MF+MK MC MRP MCP1+MCP2+MCP3+MCP4"),
    ("nmos", "MKS1+MKS2+MRA4+MRA3+MRA2+MRA1+MRB1+MRB2+MRB3+MRB4"),
    ("nmos", "MDT MDEC+MDTC ~MDA1+MDA2 MDF ~MDGC+MDC MDK"),
    ("pmos", "MDL1+MDL2 MDE"),
)

# Capacitors from the left, top plates toward the cell's top. The last and
# tallest hangs down beside the top row, which stands under the others.
CAPACITORS = ("CVC", "CX", "CH")

# Devices whose sizes the sizes file gives by role, checked against the netlist
ROLES = (("CX", "loop_cap"), ("CH", "hold_cap"), ("CVC", "cascode_cap"),
         ("MF", "section"), ("MSK", "section_sink"))

# The phases and the wake logic: SAMPLE and PD, then S, SB, HB, H, WK, WKB,
# WKE, WKEB, WKD, WKDB, PDB and LNM by their drivers' drains, and the
# switched drains of MDS, MBS1 and MCS1.
AGGRESSORS = ("MLI3.d MLN1.d MLH2.d MLH5.d MLW1.d MLW5.d MLE1.d MLE5.d MLD3.d MLD5.d MLI1.d MLN2.d "
              "MDS.d MBS1.d MCS1.d", "PD SAMPLE")

# The loop node of the VBN driver, which is the IREF pin, the held node,
# the cascode gate, the dump follower's gate and the outputs. DUMP is among
# them, as its trunk runs the cell's height past the switched drains.
SENSITIVE = ("MC.d CH.top CVC.top MDF.g", "VBN NB NC PB VREF DUMP")

# ---------------------------------------------------------------- drawing
FINGER_MAX = 1.00           # widest finger; wider units are split
MIM_GAP    = 1.50           # keeps the top plates TM1.b apart; the bottom plates are joined
SUPPLIES   = ("VDD", "VSS")

# ---------------------------------------------------------------- inputs
sizes_path, netlist_path, output_path = route.arguments(NAME, globals())
rules = common.kit_rules(NAME)
WELL_GAP = rules["NW_b1"] + 2 * WELL_EDGE
sizes = common.read_sizes(NAME, sizes_path, NAME, [role for _, role in ROLES],
                          {(role, "m"): 1 for _, role in ROLES})


# ==========================================================================
# netlist
# ==========================================================================

def read_netlist(path):
    """Ports and element lines of the cell's subcircuit."""
    ports, elements, inside = None, [], False
    for line in route.spice_lines(path):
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
    return round(route.spice_size(NAME, netlist_path, text), 4)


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
pen = route.Pen(canvas)


def shapes_of(piece):
    parameters = {"w": microns(piece.width * piece.fingers), "l": microns(piece.l), "ng": str(piece.fingers)}
    return canvas.shapes(piece.kind, parameters)


# ==========================================================================
# placement in x
# ==========================================================================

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
        piece.strips, piece.gates = route.columns(piece)
        if len(piece.strips) != piece.fingers + 1 or len(piece.gates) != piece.fingers:
            fail(NAME, f"{piece.label}: the PCell drew {len(piece.strips)} strips and {len(piece.gates)} gates "
                       f"for {piece.fingers} fingers")
        piece.groups = []
        for net, first, last in gate_groups(piece):
            x = snap(piece.gates[(first + last) // 2].center().x)
            piece.groups.append((net, first, last, x))
            pins.append(route.Pin(net, x, 2 * index, piece, "gate"))
        for number, (strip, net) in enumerate(zip(piece.strips, piece.strips_nets)):
            # A well net that is no supply also leaves the row, as the divider's do.
            if net != piece.bulk or net not in SUPPLIES:
                pins.append(route.Pin(net, strip.center().x, 2 * index + 1, piece, number))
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
                pins.append(route.Pin("VDD", strip.center().x, 2 * index + 1, piece, "rail"))

# A strip alone on its net, between two devices of one piece, needs no wire.
plates = {devices[name]["top"] for name in CAPACITORS}
count = {}
for pin in pins:
    count[pin.net] = count.get(pin.net, 0) + 1
pins = [pin for pin in pins if count[pin.net] > 1 or pin.net in ports or pin.net in plates]
wired = {(pin.piece, pin.role) for pin in pins if isinstance(pin.role, int)}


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


class BiasRouter(route.Router):

    def apart(self, first, second):
        """Free tracks and free trunk pitches that two nets keep between them.

        Trunks cost no height, so a sensitive trunk keeps six free pitches from
        an aggressor's; two trunks of PB and PD 1.3 um apart coupled 1.3 fF
        more than this in the extracted cell.
        """
        if {self.kind_of(first), self.kind_of(second)} == {"sensitive", "aggressor"}:
            return 1, 6
        return 0, 0

    def blocked(self, x, high, plate):
        # Only the hanging plate's own trunk reaches in under it.
        return high >= TOP_CHANNEL and plate is not hanging and x > hang_left - 0.4


router = BiasRouter(NAME, rules, pen, pins, ports, SUPPLIES, aggressors, sensitive, VSS_X, CAP_CHANNEL)


# Neighbouring pieces of a row must not set a sensitive strip against an
# aggressor's, as no track rule reaches the diffusion and its stubs.
for _, pieces in rows:
    for left, right in zip(pieces, pieces[1:]):
        facing = (left.strips_nets[-1], right.strips_nets[0])
        if {router.kind_of(net) for net in facing} == {"sensitive", "aggressor"}:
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

# Top plates: a trunk up to a landing below the plate
for capacitor in capacitors:
    net = capacitor["info"]["top"]
    if net not in router.net_span:
        fail(NAME, f"the capacitor net {net} reaches no device")
    low = -1 if net in router.port_nets else router.net_span[net][0]
    middle = capacitor["middle"]
    router.claim(net, middle, low, CAP_CHANNEL, (middle - TOP_WIRE / 2 + 0.25, middle + TOP_WIRE / 2 - 0.25),
                 capacitor)

router.claim_nets()


# ==========================================================================
# tracks
# ==========================================================================

router.place_tracks()

# The aggressors then move to the far side of the channel, as far from
# the sensitive tracks by the row as its tracks allow.
for channel, tracks in router.channel_tracks.items():
    moving = [(index, net, left, right) for index, items in tracks.items() for net, left, right in items
              if router.kind_of(net) == "aggressor"]
    for index, net, left, right in sorted(moving, reverse=True):
        tracks[index].remove((net, left, right))
        target = next(new for new in range(router.track_count[channel] - 1, index - 1, -1)
                      if router.fits(tracks, new, net, left, right))
        tracks.setdefault(target, []).append((net, left, right))
        router.track_of[(channel, net)] = (target, left, right)

for (channel, net), (index, left, right) in router.track_of.items():
    if channel >= TOP_CHANNEL and right > hang_left:
        fail(NAME, f"the track of {net} in the top row's channel {channel} runs under {hanging['name']}")

router.space_channels()


# ==========================================================================
# placement in y
# ==========================================================================

row_y, rows_top = router.place_rows(rows)


# ==========================================================================
# drawing
# ==========================================================================

# ---------------------------------------------------------------- devices
for index, (kind, pieces) in enumerate(rows):
    for piece in pieces:
        canvas.place(piece.shapes, route.lift(piece, row_y[index]["activ"]))

# ---------------------------------------------------------------- gate pads
pad_y = pen.gate_pads(rows, row_y)

# ---------------------------------------------------------------- strips
for index, (kind, pieces) in enumerate(rows):
    levels = row_y[index]
    for piece in pieces:
        for number, (strip, net) in enumerate(zip(piece.strips, piece.strips_nets)):
            x = strip.center().x
            top = levels["rail"] + 0.05 if net == piece.bulk else levels["via"]
            pen.rect("Metal1", strip.left, strip.top - 0.01, strip.right, top)
            # A narrow strip needs the landing for its area even without a via.
            if net != piece.bulk or (piece, number) in wired:
                pen.landing(x, levels["via"])
            if (piece, number) in wired:
                pen.cut(1, x, levels["via"])

# ---------------------------------------------------------------- stubs and tracks
# A gate's stub starts at its pad, a rail's on the rail, a strip's at its via.
def stub_start(pin):
    row = pin.channel // 2
    return {"gate": pad_y[pin.piece], "rail": row_y[row]["rail"] + RING / 2}.get(pin.role, row_y[row]["via"])


for pin in router.pins:
    if pin.role == "rail":
        pen.cut(1, pin.x, stub_start(pin))
supply_ys = router.draw_tracks(stub_start)


# ==========================================================================
# wells, rails and ring
# ==========================================================================

# ---------------------------------------------------------------- outer p-tap ring
# Every plate's landing clears the rows below it: the hanging plate's the
# row under the top row, the others' the top row.
others = [capacitor["info"]["l"] for capacitor in capacitors if capacitor is not hanging]
top_edge = max(rows_top[-2] + ISLAND + 1.05 + hanging["info"]["l"] + 0.3,
               rows_top[-1] + ISLAND + 1.05 + max(others) + 0.3)
outer = pen.ring(RING_LEFT, RING_LEFT, VSS_X + 1.2, top_edge + RING, True)
mim_top = snap(outer[3] - RING / 2 - 0.3)

# ---------------------------------------------------------------- rails and wells
# An NMOS rail runs from ring to ring, in the top row only to the row's end.
# A PMOS row has a rail and a well for each run of pieces on one bulk net,
# with one pSD over the run, as the pieces' own implants would leave notches
# narrower than pSD.b between them.
vdd_top = 0.0
for index, (kind, pieces) in enumerate(rows):
    levels = row_y[index]
    if kind == "nmos":
        right = outer[2] if index < len(rows) - 1 else route.extent(pieces)[1] + 0.3
        pen.rail(kind, outer[0], right, levels["rail"])
        continue
    for bulk, run in runs_of(pieces):
        left, right, _ = route.extent(run)
        y_rail = pen.rail(kind, left - 0.3, right + 0.3, levels["rail"])
        pen.well(left, right, levels)
        pen.implant(run, levels["activ"])
        if bulk == "VDD" and run[0] is pieces[0]:
            pen.lead(VDD_X, y_rail, left)
            vdd_top = max(vdd_top, y_rail)

# ---------------------------------------------------------------- supply straps
vdd_top = max([vdd_top] + supply_ys["VDD"])
router.supply_straps(vdd_top, outer)


# ==========================================================================
# capacitors
# ==========================================================================
# The plates hang from the top of the band. Each top plate's TopMetal1 lead
# drops past its bottom plate to a Metal5 landing over its trunk, and each
# bottom plate reaches up to the ring.

for capacitor in capacitors:
    info, left, middle = capacitor["info"], capacitor["left"], capacitor["middle"]
    capacitor["bottom"], capacitor["island_y"] = pen.capacitor(info, left, middle, mim_top)
    pen.plate_to_ring(left, info["w"], mim_top, outer[3], 0.2)

# The bottom plates, all on VSS and each wider than 10 um, would stand 0.3 um
# apart, under the 0.6 um that Mn.f asks beside so wide a line: Metal5 fills
# the gap between each two, down to the higher plate's bottom.
for first, second in zip(capacitors, capacitors[1:]):
    pen.rect("Metal5", first["left"] + first["info"]["w"] + 0.6, max(first["bottom"], second["bottom"]) - 0.6,
             second["left"] - 0.6, outer[3] + 0.2)

# ---------------------------------------------------------------- trunks and outline
router.draw_trunks(lambda capacitor: capacitor["island_y"])
router.write(outer, output_path,
             ["rows: " + " ".join(f"{snap(route.extent(pieces)[1] - FIRST_X):g}" for _, pieces in rows)])
