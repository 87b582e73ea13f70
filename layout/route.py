# ==========================================================================
# route.py  rows, channels and trunks of the routed cells
# ==========================================================================

import math
import os
import re

import pya

import common
from common import box, fail, microns, snap

# ---------------------------------------------------------------- drawing
PITCH         = 0.42        # tracks, stubs and trunks
WIRE          = 0.20        # Metal2 to Metal4 wires
CUT           = 0.19        # Via1 to Via4
ENDCAP        = 0.05
PIECE_GAP     = 0.45        # between the diffusions of two pieces
WELL_EDGE     = 0.60        # NWell beyond the diffusion of its run
RING          = 0.30        # tap diffusion of rails and rings
RING_METAL    = 0.28
CONTACT       = 0.16
CONTACT_PITCH = 0.34
TOP_WIRE      = 1.64        # TopMetal1 lead of a top plate
ISLAND        = 1.00        # height of the Metal5 landing under the lead
SUPPLY        = 0.38        # the supply straps
GATE_DROP     = 0.35        # gate pad centre below the diffusion
PAD_HALF      = 0.16

# ---------------------------------------------------------------- placement in x
RING_LEFT = 0.10
VDD_X     = 1.20
FIRST_X   = 2.60

# ---------------------------------------------------------------- layers
VIA_LAYERS = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
              3: ("Metal3", "Via3", "Metal4"), 4: ("Metal4", "Via4", "Metal5")}

for name, layer in (("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)),
                    ("TopVia1", (125, 0)), ("TopMetal1", (126, 0))):
    common.LAYERS.setdefault(name, layer)


# ==========================================================================
# inputs
# ==========================================================================

def arguments(generator, variables):
    """The sizes, netlist and output paths given with -rd."""
    sizes_path   = variables.get("sizes")
    netlist_path = variables.get("netlist")
    output_path  = variables.get("output")
    if not output_path:
        fail(generator, "no output file given; run with -rd output=FILE")
    if not netlist_path or not os.path.isfile(netlist_path):
        fail(generator, f"netlist {netlist_path} not found; run with -rd netlist=FILE")
    return sizes_path, netlist_path, output_path


def spice_lines(path):
    """Lines of a SPICE file, continuations joined and comments left out."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.startswith("*"):
                lines.append(raw)
    return lines


def spice_size(generator, path, text):
    """A size of a SPICE file in um, where a number without the suffix u is in metres."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not match:
        fail(generator, f"{path}: size '{text}' is not a number")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


# ==========================================================================
# pieces and pins
# ==========================================================================

class Pin:
    def __init__(self, net, x, channel, piece, role):
        self.net, self.x, self.channel, self.piece, self.role = net, snap(x), channel, piece, role


class Trunk:
    def __init__(self, net, x, low, high, plate=None):
        self.net, self.x, self.low, self.high, self.plate = net, snap(x), low, high, plate


def columns(piece):
    """The Metal1 strips and the gates of a piece at its left edge, from the left, one box for each x."""
    shift = pya.DVector(piece.left - piece.shapes.bbox("Activ").left, 0)
    result = []
    for layer in ("Metal1", "GatPoly"):
        boxes = sorted((item.moved(shift) for item in piece.shapes.layers[layer]), key=lambda item: item.left)
        unique = []
        for item in boxes:
            if not unique or abs(item.left - unique[-1].left) > 1e-6:
                unique.append(item)
        result.append(unique)
    return result


def lift(piece, activ_y):
    """The shift that sets a piece's diffusion at activ_y. Its strips and gates move with it."""
    activ = piece.shapes.bbox("Activ")
    shift = pya.DVector(snap(piece.left - activ.left), snap(activ_y - activ.bottom))
    piece.strips = [item.moved(pya.DVector(0, shift.y)) for item in piece.strips]
    piece.gates = [item.moved(pya.DVector(0, shift.y)) for item in piece.gates]
    return shift


def extent(pieces):
    """Left and right edges of the pieces' diffusion and its greatest height."""
    left = min(piece.left for piece in pieces)
    right = max(piece.left + piece.shapes.bbox("Activ").width() for piece in pieces)
    height = max(piece.shapes.bbox("Activ").height() for piece in pieces)
    return left, right, height


# ==========================================================================
# drawing
# ==========================================================================

class Pen:
    """Boxes, cuts, taps and plates in the top cell of a canvas."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rect(self, layer, left, bottom, right, top):
        item = box(left, bottom, right, top)
        self.canvas.top.shapes(self.canvas.index(layer)).insert(item)
        return item

    def cut(self, level, x, y):
        lower, via, upper = VIA_LAYERS[level]
        half = CUT / 2
        self.rect(via, x - half, y - half, x + half, y + half)

    def vertical(self, layer, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(layer, x - WIRE / 2, low - CUT / 2 - ENDCAP, x + WIRE / 2, high + CUT / 2 + ENDCAP)

    def contact(self, x, y):
        self.rect("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def landing(self, x, y):
        """The Metal1 under a Via1 at the top of a strip."""
        self.rect("Metal1", x - 0.105, y - CUT / 2 - ENDCAP, x + 0.105, y + CUT / 2 + ENDCAP)

    def lead(self, x, y, end):
        """A Metal1 lead from the strap at x along y to end, with its Via1 on the strap."""
        self.rect("Metal1", x - 0.2, y - RING_METAL / 2, end, y + RING_METAL / 2)
        self.cut(1, x, y)

    # ---------------------------------------------------------------- gates
    def gate_pads(self, rows, levels):
        """Poly pads below the gates and a Metal1 pad over each gate group. Gives the pads' y by piece."""
        pad_y = {}
        for index, (kind, pieces) in enumerate(rows):
            y_pad = snap(levels[index]["activ"] - GATE_DROP)
            for piece in pieces:
                for gate in piece.gates:
                    x = snap(gate.center().x)
                    self.rect("GatPoly", gate.left, y_pad, gate.right, gate.bottom + 0.01)
                    self.rect("GatPoly", x - 0.15, y_pad - 0.15, x + 0.15, y_pad + 0.15)
                    self.contact(x, y_pad)
                for net, first, last, x in piece.groups:
                    left = piece.gates[first].center().x - 0.145
                    right = piece.gates[last].center().x + 0.145
                    self.rect("Metal1", left, y_pad - PAD_HALF, right, y_pad + PAD_HALF)
                    self.cut(1, x, y_pad)
                pad_y[piece] = y_pad
        return pad_y

    # ---------------------------------------------------------------- taps
    def contact_row(self, x0, y0, x1, y1, pitch):
        """Contacts along a line from (x0, y0) to (x1, y1) at the given pitch or less."""
        length = math.hypot(x1 - x0, y1 - y0)
        count = max(1, int(length / pitch + 1e-6)) + 1
        for step in range(count):
            fraction = step / (count - 1) if count > 1 else 0.5
            self.contact(snap(x0 + (x1 - x0) * fraction), snap(y0 + (y1 - y0) * fraction))

    def ring(self, left, bottom, right, top, implant):
        """A closed tap ring whose centre line spans whole contact pitches."""
        width = math.ceil((right - left - RING) / CONTACT_PITCH - 1e-6) * CONTACT_PITCH
        height = math.ceil((top - bottom - RING) / CONTACT_PITCH - 1e-6) * CONTACT_PITCH
        x0, y0 = snap(left + RING / 2), snap(bottom + RING / 2)
        x1, y1 = snap(x0 + width), snap(y0 + height)
        half, metal = RING / 2, RING_METAL / 2
        sides = ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1))
        for a, b, c, d in sides:
            self.rect("Activ", a - half, b - half, c + half, d + half)
            self.rect("Metal1", a - metal, b - metal, c + metal, d + metal)
            if implant:
                self.rect("pSD", a - half - 0.1, b - half - 0.1, c + half + 0.1, d + half + 0.1)
        for a, b, c, d in sides:
            self.contact_row(a, b, c, d, CONTACT_PITCH)
        return x0, y0, x1, y1

    def rail(self, kind, left, right, y_bottom):
        self.rect("Activ", left, y_bottom, right, y_bottom + RING)
        y = snap(y_bottom + RING / 2)
        self.rect("Metal1", left, y - RING_METAL / 2, right, y + RING_METAL / 2)
        self.contact_row(left + 0.5, y, right - 0.5, y, 2 * CONTACT_PITCH)
        if kind == "nmos":
            self.rect("pSD", left - 0.1, y_bottom - 0.1, right + 0.1, y_bottom + RING + 0.1)
        return y

    def well(self, left, right, levels):
        """The NWell of a PMOS run from left to right, over its rail."""
        self.rect("NWell", left - WELL_EDGE, levels["activ"] - WELL_EDGE, right + WELL_EDGE,
                  levels["rail"] + RING + 0.3)

    def implant(self, pieces, activ_y):
        """One pSD over a run of PMOS pieces."""
        left, right, height = extent(pieces)
        self.rect("pSD", left - 0.18, activ_y - 0.3, right + 0.18, activ_y + height + 0.3)

    # ---------------------------------------------------------------- capacitors
    def capacitor(self, info, left, middle, mim_top):
        """A cmim hung from mim_top with its top plate's lead and landing.

        Gives the plate's bottom and the landing's y.
        """
        bottom = snap(mim_top - info["l"])
        shapes = self.canvas.shapes("cmim", {"w": microns(info["w"]), "l": microns(info["l"])})
        self.canvas.place(shapes, pya.DVector(snap(left), bottom))
        island_top = snap(bottom - 0.6 - 0.45)
        island_bottom = snap(island_top - ISLAND)
        self.rect("Metal5", middle - TOP_WIRE / 2, island_bottom, middle + TOP_WIRE / 2, island_top)
        self.rect("TopMetal1", middle - TOP_WIRE / 2, island_bottom - 0.2, middle + TOP_WIRE / 2, bottom + 0.6)
        island_y = snap((island_top + island_bottom) / 2)
        self.rect("TopVia1", middle - 0.21, island_y - 0.21, middle + 0.21, island_y + 0.21)
        return bottom, island_y

    def plate_to_ring(self, left, width, mim_top, y_ring, reach):
        """A bottom plate on VSS tied down to the ring's top side at y_ring."""
        self.rect("Metal5", left - 0.6, mim_top, left + width + 0.6, y_ring + reach)
        for x in (left + 0.5, left + width / 2, left + width - 0.5):
            x = snap(x)
            for level in (1, 2, 3, 4):
                self.cut(level, x, y_ring)
            for layer in ("Metal2", "Metal3", "Metal4"):
                self.rect(layer, x - 0.2, y_ring - 0.2, x + 0.2, y_ring + 0.2)


# ==========================================================================
# router
# ==========================================================================

class Router:
    """Trunks and channel tracks of a cell's pins.

    A cell's router gives apart(first, second), the free tracks and trunk
    pitches that two nets keep between them, and blocked(x, high, plate),
    true where a trunk up to channel high may not stand.
    """

    def __init__(self, generator, rules, pen, pins, ports, supplies, aggressors, sensitive, vss_x, channel_count):
        self.generator = generator
        self.rules = rules
        self.pen = pen
        self.pins = pins
        self.supplies = supplies
        self.aggressors = aggressors
        self.sensitive = sensitive
        self.vss_x = vss_x
        self.channel_count = channel_count

        # Neighbouring pins of one channel must clear a wire pitch.
        self.by_channel = {}
        for pin in pins:
            self.by_channel.setdefault(pin.channel, []).append(pin)
        for channel, items in self.by_channel.items():
            items.sort(key=lambda pin: pin.x)
            for left, right in zip(items, items[1:]):
                if right.x - left.x < PITCH - 1e-6 and left.net != right.net:
                    fail(generator, f"pins of {left.net} and {right.net} in channel {channel} "
                                    f"are {right.x - left.x:.3f} um apart")

        self.nets = {}
        for pin in pins:
            self.nets.setdefault(pin.net, []).append(pin)
        self.net_span = {}
        for net, items in self.nets.items():
            channels = sorted({pin.channel for pin in items})
            self.net_span[net] = (channels[0], channels[-1])

        self.port_nets = [net for net in ports if net not in supplies]
        self.trunks = []
        self.track_of = {}
        self.track_count = {}
        self.channel_tracks = {}
        self.spare = {}
        self.channel_base = {}

    def kind_of(self, net):
        if net in self.supplies:
            return "supply"
        return "aggressor" if net in self.aggressors else "sensitive" if net in self.sensitive else "quiet"

    # ---------------------------------------------------------------- trunks
    def free(self, x, low, high, net, plate):
        for trunk in self.trunks:
            distance = (1 + self.apart(net, trunk.net)[1]) * PITCH
            if abs(trunk.x - x) < distance - 1e-6 and not (low > trunk.high + 1 or high < trunk.low - 1):
                return False
        if self.blocked(x, high, plate):
            return False
        return VDD_X + 1.0 < x < self.vss_x - 1.0

    def claim(self, net, target, low, high, span=None, plate=None):
        """A trunk of net near target, or inside span = (left, right)."""
        candidates = []
        step = 0
        while step < 2000:
            for x in (target + step * PITCH / 2, target - step * PITCH / 2):
                x = snap(x)
                if span and not span[0] <= x <= span[1]:
                    continue
                if self.free(x, low, high, net, plate):
                    candidates.append(x)
            if candidates:
                break
            step += 1
        if not candidates:
            fail(self.generator, f"no room for a trunk of {net}")
        trunk = Trunk(net, candidates[0], low, high, plate)
        self.trunks.append(trunk)
        return trunk

    def claim_nets(self):
        """A trunk for each net without one that spans channels or is a port, most pins first."""
        for net in sorted(self.nets, key=lambda item: -len(self.nets[item])):
            if net in self.supplies or any(trunk.net == net for trunk in self.trunks):
                continue
            low, high = self.net_span[net]
            if net in self.port_nets:
                low = -1
            elif low == high:
                continue
            xs = sorted(pin.x for pin in self.nets[net])
            self.claim(net, xs[len(xs) // 2], low, high)

        for net in self.port_nets:
            if not any(trunk.net == net for trunk in self.trunks):
                fail(self.generator, f"the port {net} reaches no device")

    # ---------------------------------------------------------------- tracks
    def intervals(self, channel):
        """{net: [left, right]} of the wires in one channel."""
        result = {}
        for pin in self.by_channel.get(channel, []):
            result.setdefault(pin.net, []).append(pin.x)
        for trunk in self.trunks:
            if trunk.low <= channel <= trunk.high and channel in {pin.channel for pin in self.nets.get(trunk.net, [])}:
                result[trunk.net].append(trunk.x)
        for supply, x in (("VDD", VDD_X), ("VSS", self.vss_x)):
            if supply in result:
                result[supply].append(x)
        spans = {}
        for net, xs in result.items():
            left, right = min(xs) - CUT / 2 - ENDCAP, max(xs) + CUT / 2 + ENDCAP
            if right - left < self.rules["Mn_d"] / WIRE:
                grow = (self.rules["Mn_d"] / WIRE - (right - left)) / 2 + 0.01
                left, right = left - grow, right + grow
            spans[net] = (snap(left), snap(right))
        return spans

    def fits(self, tracks, index, net, left, right):
        gap = self.rules["Mn_b"] + 0.01
        for item_net, item_left, item_right in tracks.get(index, []):
            if item_left < right + gap and left < item_right + gap:
                return False
        for neighbour in range(max(0, index - 3), index + 4):
            for item_net, item_left, item_right in tracks.get(neighbour, []):
                if (neighbour != index and abs(neighbour - index) <= self.apart(net, item_net)[0]
                        and item_left < right + gap and left < item_right + gap):
                    return False
        return True

    def place_tracks(self):
        # Track 0 of a channel lies next to its row: the bottom of a drain
        # channel and the top of a gate channel. The sensitive nets take the
        # tracks next to the row, so that their stubs cross no other wire.
        for channel in range(self.channel_count):
            spans = self.intervals(channel)
            tracks = {}
            order = sorted(spans.items(), key=lambda item: (self.kind_of(item[0]) != "sensitive", item[1][0]))
            for net, (left, right) in order:
                index = 0
                while not self.fits(tracks, index, net, left, right):
                    index += 1
                tracks.setdefault(index, []).append((net, left, right))
                self.track_of[(channel, net)] = (index, left, right)
            self.track_count[channel] = max(tracks) + 1 if tracks else 0
            self.channel_tracks[channel] = tracks

    def space_channels(self):
        # A gate channel lies just above the drain channel of the row below;
        # spare tracks between them keep their outer wires apart.
        for channel in range(2, self.channel_count, 2):
            upper, lower = self.channel_tracks[channel], self.channel_tracks[channel - 1]
            need = 0
            for i, items in lower.items():
                for j, others in upper.items():
                    between = (self.track_count[channel - 1] - 1 - i) + (self.track_count[channel] - 1 - j)
                    for net, left, right in items:
                        for other, other_left, other_right in others:
                            if left < other_right + 0.3 and other_left < right + 0.3:
                                need = max(need, self.apart(net, other)[0] - between)
            self.spare[channel] = need

        # A trunk that a channel's net needs but passes without a track would
        # leave that channel unconnected; every channel of the net holds a track.
        for net in {trunk.net for trunk in self.trunks}:
            for channel in {pin.channel for pin in self.nets.get(net, [])}:
                if not any(trunk.low <= channel <= trunk.high for trunk in self.trunks if trunk.net == net):
                    fail(self.generator, f"the trunks of {net} miss its channel {channel}")

    # ---------------------------------------------------------------- placement in y
    def channel_height(self, channel):
        return (self.track_count.get(channel, 0) + self.spare.get(channel, 0)) * PITCH + 0.25

    def place_rows(self, rows, extra=None):
        """Levels of each row and the top of each row's drain channel, from the bottom.

        extra maps a row's index to the room added below it and above its drain channel.
        """
        extra = extra or {}
        levels, tops = [], []
        y = 1.0
        for index, (kind, pieces) in enumerate(rows):
            below, above = extra.get(index, (0, 0))
            self.channel_base[2 * index] = y
            y += self.channel_height(2 * index)
            y += below
            activ_bottom = snap(y + GATE_DROP + PAD_HALF + 0.25)
            strip_top = activ_bottom + max(max(item.top for item in piece.strips) -
                                           piece.shapes.bbox("Activ").bottom for piece in pieces)
            via_y = snap(strip_top + CUT / 2 + ENDCAP)
            rail_bottom = snap(via_y + CUT / 2 + ENDCAP + self.rules["M1_b"] + 0.02)
            levels.append({"activ": activ_bottom, "via": via_y, "rail": rail_bottom})
            self.channel_base[2 * index + 1] = snap(max(via_y + 0.35, rail_bottom + RING + 0.2))
            y = self.channel_base[2 * index + 1] + self.channel_height(2 * index + 1)
            y += above
            tops.append(snap(y + 0.4))
        return levels, tops

    def track_y(self, channel, net):
        index, _, _ = self.track_of[(channel, net)]
        if channel % 2 == 0:
            index = self.spare.get(channel, 0) + self.track_count[channel] - 1 - index
        return snap(self.channel_base[channel] + 0.25 / 2 + WIRE / 2 + index * PITCH)

    # ---------------------------------------------------------------- drawing
    def draw_tracks(self, start_of):
        """Stubs from start_of(pin) to the tracks, the tracks and their cuts on the straps.

        Gives the cuts' y by supply.
        """
        pen = self.pen
        for pin in self.pins:
            y_track = self.track_y(pin.channel, pin.net)
            pen.vertical("Metal2", pin.x, start_of(pin), y_track)
            pen.cut(2, pin.x, y_track)

        for (channel, net), (index, left, right) in self.track_of.items():
            y_track = self.track_y(channel, net)
            pen.rect("Metal3", left, y_track - WIRE / 2, right, y_track + WIRE / 2)

        supply_ys = {"VDD": [], "VSS": []}
        for supply, x in (("VDD", VDD_X), ("VSS", self.vss_x)):
            for channel in range(self.channel_count):
                if (channel, supply) in self.track_of:
                    pen.cut(2, x, self.track_y(channel, supply))
                    supply_ys[supply].append(self.track_y(channel, supply))
        return supply_ys

    def supply_straps(self, vdd_top, outer):
        """The VDD and VSS straps, VSS tied to the outer ring's bottom and top."""
        pen = self.pen
        pen.rect("Metal2", VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, vdd_top + 0.3)
        pen.rect("Metal2", self.vss_x - SUPPLY / 2, 0, self.vss_x + SUPPLY / 2, outer[3] + 0.2)
        for y_supply in (outer[1], outer[3]):
            pen.lead(self.vss_x, y_supply, outer[2])
        pen.canvas.pin("Metal2", box(VDD_X - SUPPLY / 2, 0, VDD_X + SUPPLY / 2, 0.8), "VDD")
        pen.canvas.pin("Metal2", box(self.vss_x - SUPPLY / 2, 0, self.vss_x + SUPPLY / 2, 0.8), "VSS")

    def draw_trunks(self, plate_y):
        """The trunks with their cuts to the tracks and, through plate_y(plate), to their plates."""
        pen = self.pen
        for trunk in self.trunks:
            ys = [self.track_y(channel, trunk.net) for channel in range(self.channel_count)
                  if trunk.low <= channel <= trunk.high and (channel, trunk.net) in self.track_of]
            for y_track in ys:
                pen.cut(3, trunk.x, y_track)
            if trunk.plate is not None:
                y_plate = plate_y(trunk.plate)
                pen.cut(4, trunk.x, y_plate)
                ys.append(y_plate)
            if not ys:
                fail(self.generator, f"the trunk of {trunk.net} connects nothing")
            low = 0.0 if trunk.low == -1 else min(ys) - CUT / 2 - ENDCAP
            pen.rect("Metal4", trunk.x - WIRE / 2, low, trunk.x + WIRE / 2, max(ys) + CUT / 2 + ENDCAP)
            if trunk.low == -1:
                pen.canvas.pin("Metal4", box(trunk.x - WIRE / 2, 0, trunk.x + WIRE / 2, 0.8), trunk.net)

    def write(self, outer, path, notes=()):
        """The outline just past the outer ring, the file and a summary."""
        cell_right = snap(outer[2] + RING / 2 + 0.1)
        cell_top = snap(outer[3] + RING / 2 + 0.1)
        self.pen.rect("prBoundary", 0, 0, cell_right, cell_top)
        self.pen.canvas.write(path)
        for line in notes:
            print(line)
        print("channels: " + " ".join(f"{channel}:{self.track_count.get(channel, 0)}"
                                      for channel in range(self.channel_count)))
        print(f"{self.generator}: {cell_right:g} x {cell_top:g} um, {round(cell_right * cell_top, 1)} um2, "
              f"{len(self.trunks)} trunks, written to {path}")
