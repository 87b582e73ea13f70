# ==========================================================================
# cim_bitcell.py  layout of the one-bit compute-in-memory cell
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common
from common import box, fail, microns, snap, snap_up

NAME  = "cim_bitcell"
ROLES = ("pullup", "pulldown", "access", "weight", "input", "dump", "always", "input_bar",
         "inverter_p", "inverter_n", "unit")
PMOS  = ("pullup", "inverter_p")
TAPS  = ("ntap", "ptap")
RAIL  = 0.30                    # width of the rails and the word and input lines

# ---------------------------------------------------------------- inputs
sizes_path  = globals().get("sizes")
output_path = globals().get("output")
if not output_path:
    fail(NAME, "no output file given; run with -rd output=FILE")

rules = common.kit_rules(NAME)
sizes = common.read_sizes(NAME, sizes_path, NAME, ROLES + TAPS, {("unit", "segments"): 1})
segments = sizes["unit"]["segments"]
if segments != int(segments) or segments < 1:
    fail(NAME, f"unit segments must be a whole number of devices, not {segments}")
segments = int(segments)

contacted_width = round(2 * rules["Cnt_c"] + rules["Cnt_a"], 4)
for role in ROLES:
    kind = "pmos" if role in PMOS else "nmos"
    minimum = {"w": float(rules[f"{kind}_minW"].rstrip("u")), "l": float(rules[f"{kind}_minL"].rstrip("u"))}
    for dimension in ("w", "l"):
        value = sizes[role][dimension]
        if value < minimum[dimension] - 1e-9:
            fail(NAME, f"{role} {dimension} {value} um is below the kit's minimum {minimum[dimension]} um")
        common.check_grid(NAME, rules, f"{role} {dimension}", value)
    # The kit's PCell leaves a narrow finger without contacts unless W is on a 10 nm step.
    if sizes[role]["w"] < contacted_width:
        common.check_grid(NAME, rules, f"{role} w (narrower than {contacted_width:g} um)", sizes[role]["w"], 0.01)

# The kit's LVS compares tap sizes, so the taps are drawn as the sizes say.
for role in TAPS:
    minimum = float(rules[f"{role}1_minLW"].rstrip("u"))
    for dimension in ("w", "l"):
        value = sizes[role][dimension]
        if value < minimum - 1e-9:
            fail(NAME, f"{role} {dimension} {value} um is below the kit's minimum {minimum} um")
        common.check_grid(NAME, rules, f"{role} {dimension}", value)
if sizes["ntap"]["w"] < rules["NBL_a"] - 1e-9:
    fail(NAME, f"ntap w {sizes['ntap']['w']} um is narrower than its own nBuLay may be (NBL.a)")

canvas = common.Canvas(NAME)


def transistor(kind, role, rotation=0):
    parameters = {"w": microns(sizes[role]["w"]), "l": microns(sizes[role]["l"]), "ng": "1"}
    return canvas.shapes(kind, parameters, rotation)


def strips(device, rotated=False):
    return sorted(device.layers["Metal1"], key=lambda item: item.bottom if rotated else item.left)


def put(shapes, left):
    activ = shapes.bbox("Activ")
    return canvas.place(shapes, pya.DVector(snap(left - activ.left), snap(-activ.center().y)))


# ==========================================================================
# devices
# ==========================================================================

# ---------------------------------------------------------------- variants
pullup     = transistor("pmos", "pullup")
pulldown   = transistor("nmos", "pulldown")
access     = transistor("nmos", "access", rotation=1)
weight     = transistor("nmos", "weight")
dump       = transistor("nmos", "dump")
always     = transistor("nmos", "always")
complement = transistor("nmos", "input_bar")
switch     = transistor("nmos", "input")
inverter_p = transistor("pmos", "inverter_p")
inverter_n = transistor("nmos", "inverter_n")
unit       = transistor("nmos", "unit")
substrate_tap = canvas.shapes("ptap1", {"w": microns(sizes["ptap"]["w"]), "l": microns(sizes["ptap"]["l"])})

gate_pad  = canvas.shapes("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
end_pad   = canvas.shapes("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}, 1)
via_metal2     = canvas.shapes("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1})
via_metal3     = canvas.shapes("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1})
cut       = gate_pad.bbox("Cont").width()
via_metal = via_metal2.bbox("Metal1")
via_top   = via_metal3.bbox("Metal2")
end_metal = end_pad.bbox("Metal1")
end_poly  = end_pad.bbox("GatPoly")

ntap_width = sizes["ntap"]["w"]

# ---------------------------------------------------------------- gaps
# Magic reads p+ diffusion that reaches a small nBuLay as a pnpMPA: keep the
# pull-ups clear of the tap's own nBuLay, which extends NW_e beyond its diffusion.
p_to_ntap = max(rules["Act_b"], rules["pSD_c"] + rules["pSD_d1"], rules["NW_e"] + rules["NBL_f"])
n_to_ptap = max(rules["Act_b"], rules["pSD_c1"] + rules["pSD_d"])
end_clear = rules["Gat_c"] + rules["Gat_d"]

access_strip = strips(access, True)[1]
access_width = access.bbox("Activ").width()
patch_width  = snap_up(rules["M1_d"] / via_metal.height())
access_patch = max(0.0, patch_width - access_strip.width())
access_inset = access_strip.left - access.bbox("Activ").left
to_access    = max(rules["Act_b"], end_clear, access_patch + rules["M1_b"] - access_inset)

# ---------------------------------------------------------------- access gate pads
pad_offset = (access_strip.right - access.bbox("Activ").right) + rules["M1_b"] + end_metal.width() / 2
if pad_offset - cut / 2 - rules["Cnt_d"] > rules["Gat_c"] + 1e-9:
    fail(NAME, "the access gate pad cannot reach the gate's end cap")
pad_pitch   = max(cut + rules["Cnt_b"], end_poly.width() + rules["Gat_b"])
to_wordline = snap_up(max(pad_offset + pad_pitch / 2,
                          rules["M1_b"] + via_metal3.bbox("Metal1").width() / 2,
                          RAIL / 2 + rules["Mn_b"] + via_top.width() / 2 - access_width / 2))

weight_strip = strips(weight)[0]
weight_patch = max(weight_strip.width(), via_metal.width(),
                   snap_up(rules["M1_d"] / max(weight_strip.height(), via_metal.height())))
weight_left  = weight_strip.center().x - weight.bbox("Activ").left - weight_patch / 2
to_weight    = max(rules["Act_b"], end_clear, access_patch + rules["M1_b"] - weight_left,
                   RAIL + rules["Mn_b"] - access_width / 2 - (weight_strip.center().x - weight.bbox("Activ").left))

# Keep the inverter's VSS contact, widened to the Metal1 area rule, clear of
# the Q strip of the pull-down beside it.
tie_strip   = strips(inverter_n)[1]
tie_patch   = max(tie_strip.width(), via_metal.width(),
                  snap_up(rules["M1_d"] / max(tie_strip.height(), via_metal.height())))
tie_reach   = tie_strip.center().x + tie_patch / 2 - inverter_n.bbox("Activ").right
q_inset     = strips(pulldown)[0].left - pulldown.bbox("Activ").left
to_pulldown = max(rules["Act_b"], tie_reach + rules["M1_b"] - q_inset)

# ---------------------------------------------------------------- row
nwell_left = rules["NW_b"] / 2
ntap_left  = nwell_left + rules["NW_e"]
mpl = put(pullup, ntap_left + ntap_width + p_to_ntap)
mpr = put(pullup, mpl.bbox("Activ").right + rules["Act_b"])
mpi = put(inverter_p, mpr.bbox("Activ").right + rules["Act_b"])
nwell_right = mpi.bbox("Activ").right + rules["NW_c"]
mni = put(inverter_n, nwell_right + rules["NW_d"])
mnl = put(pulldown, snap_up(mni.bbox("Activ").right + to_pulldown))
tap = put(substrate_tap, mnl.bbox("Activ").right + n_to_ptap)
mnr = put(pulldown, tap.bbox("Activ").right + n_to_ptap)
mal = put(access, snap_up(mnr.bbox("Activ").right + to_access))
x_wordline = mal.bbox("Activ").right + to_wordline
mar = put(access, x_wordline + to_wordline)
mw  = put(weight, snap_up(mar.bbox("Activ").right + to_weight))
mwb = put(dump, mw.bbox("Activ").right + rules["Act_b"])
ma  = put(always, mwb.bbox("Activ").right + rules["Act_b"])
mib = put(complement, ma.bbox("Activ").right + rules["Act_b"])
mi  = put(switch, mib.bbox("Activ").right + rules["Act_b"])
units = []
for _ in range(segments):
    units.append(put(unit, (units[-1] if units else mi).bbox("Activ").right + rules["Act_b"]))
mu = units[-1]
# A second substrate tap ends the row: the first one, by the latch, alone
# would leave the unit devices' far end over 20 um from a tie (LU.b).
far_tap = put(substrate_tap, mu.bbox("Activ").right + n_to_ptap)

# ---------------------------------------------------------------- nets of the strips
nets = [(mpl, ("VDD", "Q"), False), (mpr, ("QB", "VDD"), False), (mpi, ("VDD", "INB"), False),
        (mni, ("INB", "VSS"), False), (mnl, ("Q", "VSS"), False), (mnr, ("VSS", "QB"), False),
        (mal, ("Q", "WBL"), True), (mar, ("WBLB", "QB"), True), (mw, ("BL", "N1"), False),
        (mwb, ("N1", "DUMP"), False), (ma, ("DUMP", "N3"), False), (mib, ("N3", "N2"), False),
        (mi, ("N2", "N1"), False)]
stack_nets = ["N2"] + [f"N{index + 4}" for index in range(segments - 1)] + ["VSSC"]
nets += [(device, stack_nets[index:index + 2], False) for index, device in enumerate(units)]
for device, names, rotated in nets:
    for item, net in zip(strips(device, rotated), names):
        canvas.note(item, net)
canvas.note(tap.bbox("Metal1"), "VSS")
canvas.note(far_tap.bbox("Metal1"), "VSS")


# ==========================================================================
# wiring
# ==========================================================================

def pad_on(device, side, net):
    """A gate contact above (side 1) or below (side -1) the device, clear of its strips."""
    gate  = device.bbox("GatPoly")
    activ = device.bbox("Activ")
    edges = strips(device)
    if side > 0:
        near = max(max(item.top for item in edges) + rules["M1_b"], activ.top + rules["Cnt_e"])
        reach = near - rules["Cnt_d"] <= gate.top + 1e-9
        centre = near + cut / 2
    else:
        near = min(min(item.bottom for item in edges) - rules["M1_b"], activ.bottom - rules["Cnt_e"])
        reach = near + rules["Cnt_d"] >= gate.bottom - 1e-9
        centre = near - cut / 2
    if not reach:
        fail(NAME, f"a gate contact of net {net} cannot reach its gate")
    return canvas.via("GatPoly", "Metal1", gate.center().x, centre, net=net).bbox("Metal1")


def bridge(left, right, net):
    return canvas.rect("Metal1", box(left.left, max(left.bottom, right.bottom),
                                     right.right, min(left.top, right.top)), net)


def rail_via(strip, x, y, grow, net):
    via = canvas.via("Metal1", "Metal2", x, y, net=net)
    patch = common.metal1_patch(strip, via.bbox("Metal1"), rules["M1_d"], grow)
    canvas.rect("Metal1", patch, net)
    return via


def metal_patch(layer, item, horizontal):
    if horizontal:
        width = max(item.width(), snap_up(rules["Mn_d"] / item.height()))
        patch = box(item.center().x - width / 2, item.bottom, item.center().x + width / 2, item.top)
    else:
        height = max(item.height(), snap_up(rules["Mn_d"] / item.width()))
        patch = box(item.left, item.center().y - height / 2, item.right, item.center().y + height / 2)
    canvas.rect(layer, patch)


def track(terminals, net, above):
    left  = min(item.left for item in terminals)
    right = max(item.right for item in terminals)
    edge  = canvas.clear_of(left, right, net, rules["M1_b"], above)
    if edge is None:
        edge = max(item.top for item in terminals) if above else min(item.bottom for item in terminals)
    line  = box(left, edge, right, edge + rules["M1_a"]) if above else box(left, edge - rules["M1_a"], right, edge)
    canvas.rect("Metal1", line, net)
    for item in terminals:
        canvas.rect("Metal1", box(item.left, min(item.bottom, line.bottom), item.right, max(item.top, line.top)), net)
    return line


def stub(joint, net):
    """A Metal1 riser from the middle of a diffusion bridge, for a track to reach."""
    middle = joint.center().x
    return canvas.rect("Metal1", box(middle - rules["M1_a"] / 2, joint.bottom,
                                     middle + rules["M1_a"] / 2, joint.top), net)


def clear_height(*devices):
    """The lowest centre of a Via1 landing kept M1_b above the strips of the devices."""
    return max(item.top for device in devices for item in strips(device)) + rules["M1_b"] + via_metal.height() / 2


def drop(pad, y, y_line, net):
    """A Via1 on pad at height y, joined by a Metal2 column to the Metal3 line at y_line."""
    x = pad.center().x
    # A line just above the landing lifts the Via1 onto the Via2, so that the cuts stack.
    if y <= y_line < y + via_metal.height():
        y = y_line
    landing = canvas.via("Metal1", "Metal2", x, y, net=net).bbox("Metal1")
    canvas.rect("Metal1", common.metal1_patch(pad, landing, rules["M1_d"], "both"), net)
    canvas.via("Metal2", "Metal3", x, y_line)
    half = via_top.width() / 2
    metal_patch("Metal2", box(x - half, min(y, y_line) - via_top.height() / 2,
                              x + half, max(y, y_line) + via_top.height() / 2), False)
    return landing


# ---------------------------------------------------------------- gate contacts
pad_mpl = pad_on(mpl, 1, "QB")
pad_mpr = pad_on(mpr, -1, "Q")
pad_mpi = pad_on(mpi, 1, "IN")
pad_mni = pad_on(mni, 1, "IN")
pad_mnl = pad_on(mnl, 1, "QB")
pad_mnr = pad_on(mnr, -1, "Q")
pad_mw  = pad_on(mw, -1, "Q")
pad_mwb = pad_on(mwb, 1, "QB")
pad_ma  = pad_on(ma, 1, "VDD")
pad_mib = pad_on(mib, 1, "INB")
pad_mi  = pad_on(mi, 1, "IN")
unit_pads = [pad_on(device, 1, "VBN") for device in units]
pad_mu    = box(unit_pads[0].left, unit_pads[0].bottom, unit_pads[-1].right, unit_pads[-1].top)
canvas.rect("Metal1", pad_mu, "VBN")
row_y   = mal.bbox("GatPoly").center().y
pad_mal = canvas.via("GatPoly", "Metal1", mal.bbox("Activ").right + pad_offset, row_y, 1, "WL").bbox("Metal1")
pad_mar = canvas.via("GatPoly", "Metal1", mar.bbox("Activ").left - pad_offset, row_y, 1, "WL").bbox("Metal1")

# ---------------------------------------------------------------- diffusion bridges
bridge(strips(mpr)[1], strips(mpi)[0], "VDD")
inverse = bridge(strips(mpi)[1], strips(mni)[0], "INB")
bridge(strips(mnl)[1], strips(mnr)[0], "VSS")
weight_joint = bridge(strips(mw)[1], strips(mwb)[0], "N1")
bridge(strips(mwb)[1], strips(ma)[0], "DUMP")
bridge(strips(ma)[1], strips(mib)[0], "N3")
input_joint = bridge(strips(mib)[1], strips(mi)[0], "N2")
for index in range(1, segments):
    bridge(strips(units[index - 1])[1], strips(units[index])[0], stack_nets[index])

# ---------------------------------------------------------------- rail contacts
wbl_strip  = strips(mal, True)[1]
wblb_strip = strips(mar, True)[0]
x_wbl  = mal.bbox("Activ").center().x
x_wblb = mar.bbox("Activ").center().x
x_bl   = strips(mw)[0].center().x
x_dump = strips(mwb)[1].center().x
x_vssc = strips(mu)[1].center().x
x_vbn  = units[0].bbox("GatPoly").center().x
x_vss  = tap.bbox("Activ").center().x
x_far  = far_tap.bbox("Activ").center().x
x_vdd  = ntap_left + ntap_width / 2
x_tie  = strips(mni)[1].center().x
rail_via(wbl_strip, x_wbl, wbl_strip.center().y, "left", "WBL")
rail_via(wblb_strip, x_wblb, wblb_strip.center().y, "right", "WBLB")
rail_via(strips(mw)[0], x_bl, row_y, "both", "BL")
rail_via(strips(mwb)[1], x_dump, row_y, "both", "DUMP")
rail_via(strips(mu)[1], x_vssc, row_y, "both", "VSSC")
rail_via(strips(mpr)[1], strips(mpr)[1].center().x, row_y, "both", "VDD")
canvas.via("Metal1", "Metal2", x_vss, row_y, net="VSS")
canvas.via("Metal1", "Metal2", x_far, row_y, net="VSS")
vbn = canvas.via("Metal1", "Metal2", x_vbn, pad_mu.bottom + via_metal.height() / 2, net="VBN")
canvas.rect("Metal1", common.metal1_patch(unit_pads[0], vbn.bbox("Metal1"), rules["M1_d"], "both"), "VBN")

# ---------------------------------------------------------------- inverter to the VSS rail
rail_via(strips(mni)[1], x_tie, row_y, "both", "VSS")
canvas.rect("Metal2", box(x_tie, row_y - rules["Mn_a"] / 2, x_vss, row_y + rules["Mn_a"] / 2))

# ---------------------------------------------------------------- word line
canvas.rect("Metal1", box(pad_mal.left, pad_mal.bottom, pad_mar.right, pad_mar.top), "WL")
wordline = canvas.via("Metal1", "Metal3", x_wordline, row_y, net="WL")
metal_patch("Metal2", wordline.bbox("Metal2"), False)

# ---------------------------------------------------------------- Metal3 lines
# No Metal1 track is free over the latch, so INB and the VDD of the always-on
# gate cross it on Metal3, above the word line and at the narrowest width.
strap     = rules["Mn_a"]
y_input   = row_y - RAIL - rules["Mn_b"]
y_inverse = row_y + RAIL / 2 + rules["Mn_b"] + strap / 2
y_supply  = y_inverse + strap + rules["Mn_b"]

# ---------------------------------------------------------------- inverter
y_inverter = clear_height(mpi, mni)
input_landing = drop(pad_mpi, y_inverter, y_input, "IN")
canvas.rect("Metal1", box(pad_mpi.left, input_landing.bottom, pad_mni.right, input_landing.top), "IN")
drop(inverse, inverse.center().y, y_inverse, "INB")

# ---------------------------------------------------------------- stack gates
drop(pad_ma, clear_height(ma), y_supply, "VDD")
drop(pad_mib, clear_height(mib), y_inverse, "INB")
drop(pad_mi, clear_height(mi), y_input, "IN")
canvas.via("Metal2", "Metal3", x_vdd, y_supply)
half = via_top.width() / 2
canvas.rect("Metal3", box(inverse.center().x - half, y_inverse - strap / 2,
                          pad_mib.center().x + half, y_inverse + strap / 2))
canvas.rect("Metal3", box(x_vdd - half, y_supply - strap / 2,
                          pad_ma.center().x + half, y_supply + strap / 2))

# ---------------------------------------------------------------- latch tracks
track([pad_mpl, strips(mpr)[0], pad_mnl, strips(mnr)[1], strips(mar, True)[1], pad_mwb], "QB", True)
track([strips(mpl)[1], pad_mpr, strips(mnl)[0], pad_mnr, strips(mal, True)[0], pad_mw], "Q", False)

# ---------------------------------------------------------------- stack tracks
# The input switch closes a loop with the dump branch, so N1 returns under
# that branch and N2 passes over the input switch to the unit source.
track([stub(weight_joint, "N1"), strips(mi)[1]], "N1", False)
track([stub(input_joint, "N2"), strips(units[0])[0]], "N2", True)


# ==========================================================================
# outline
# ==========================================================================

# ---------------------------------------------------------------- extent
lines = [(row_y, "WL"), (y_input, "IN")]
rails = [(x_vdd, "VDD"), (x_wbl, "WBL"), (x_vss, "VSS"), (x_wblb, "WBLB"),
         (x_bl, "BL"), (x_dump, "DUMP"), (x_vbn, "VBN"), (x_vssc, "VSSC"), (x_far, "VSS")]
top, bottom, right = -1e9, 1e9, 0.0
for layer, rule in common.EDGE_RULES.items():
    extent = canvas.extent(layer)
    if extent.empty():
        continue
    top    = max(top, extent.top + rules[rule] / 2)
    bottom = min(bottom, extent.bottom - rules[rule] / 2)
    right  = max(right, extent.right + rules[rule] / 2)
for y, _ in lines:
    top    = max(top, y + RAIL / 2 + rules["Mn_b"] / 2)
    bottom = min(bottom, y - RAIL / 2 - rules["Mn_b"] / 2)
for x, _ in rails:
    right = max(right, x + RAIL / 2 + rules["Mn_b"] / 2)
shift  = snap_up(-bottom)
height = snap_up(top + shift)
width  = snap_up(right)
canvas.top.transform(pya.DTrans(pya.DVector(0, shift)))
row_y   += shift
y_input += shift
lines    = [(row_y, "WL"), (y_input, "IN")]

# ---------------------------------------------------------------- well and its tap
ntap_length = sizes["ntap"]["l"]
if ntap_length > height - 2 * rules["NW_e"] + 1e-9:
    fail(NAME, f"the cell of {height} um is too low for an n-well tap {ntap_length} um long")
ntap_shapes = canvas.shapes("ntap1", {"w": microns(ntap_width), "l": microns(ntap_length)})
ntap_activ  = ntap_shapes.bbox("Activ")
ntap_shift  = pya.DVector(snap(ntap_left - ntap_activ.left), snap(rules["NW_e"] - ntap_activ.bottom))
ntap = canvas.place(ntap_shapes, ntap_shift)
supply = strips(mpl)[0].moved(pya.DVector(0, shift))
canvas.rect("Metal1", box(ntap.bbox("Metal1").right - rules["M1_a"], supply.bottom, supply.right, supply.top))
canvas.via("Metal1", "Metal2", x_vdd, row_y)
x_pullup = strips(mpr)[1].center().x
canvas.rect("Metal2", box(x_vdd, row_y - rules["Mn_a"] / 2, x_pullup, row_y + rules["Mn_a"] / 2))
canvas.rect("NWell", box(nwell_left, 0, nwell_right, height))

# The tap's nBuLay runs the cell's full height. The deck grows nBuLay under
# a well as tall as a stack's, and the taps' own nBuLay would leave NBL.b
# notches against it.
buried = ntap.bbox("nBuLay")
canvas.rect("nBuLay", box(buried.left, 0, buried.right, height))

# ---------------------------------------------------------------- rails and lines
for x, name in rails:
    canvas.pin("Metal2", canvas.rect("Metal2", box(x - RAIL / 2, 0, x + RAIL / 2, height)), name)
for y, name in lines:
    canvas.pin("Metal3", canvas.rect("Metal3", box(0, y - RAIL / 2, width, y + RAIL / 2)), name)
canvas.rect("prBoundary", box(0, 0, width, height))

canvas.write(output_path)
print(f"{NAME}: {width} x {height} um, {round(width * height, 2)} um2, written to {output_path}")
