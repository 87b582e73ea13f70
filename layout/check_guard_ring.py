# ==========================================================================
# check_guard_ring.py  checks the tap rings around the memory group
# ==========================================================================

import gzip
import os
import sys

import pya

NAME = "check-guard-ring"
GAP  = 0.30                     # widest edge-to-edge gap between ring contacts

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
TEXT_TYPE = 25
REQUIRED  = ("Activ", "Cont", "Metal1", "NWell", "pSD")
STACK     = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
             "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
GDS_HEAD  = b"\x00\x06\x00\x02"


class Problem(Exception):
    pass


# ==========================================================================
# report
# ==========================================================================

class Report:

    def __init__(self):
        self.problems = 0

    def line(self, text):
        sys.stdout.write(f"{NAME}: {text}\n")
        sys.stdout.flush()

    def passed(self, text):
        self.line(f"pass  {text}")

    def failed(self, text):
        self.problems += 1
        self.line(f"fail  {text}")

    def finish(self):
        if self.problems == 0:
            self.line("PASS")
            sys.exit(0)
        noun = "problem" if self.problems == 1 else "problems"
        self.line(f"FAIL ({self.problems} {noun})")
        sys.exit(1)


# ==========================================================================
# geometry
# ==========================================================================

def enclosing(region, target):
    """The innermost merged polygon of region with a hole holding target, and that hole."""
    best = None
    for polygon in region.each_merged():
        for n in range(polygon.holes()):
            hole = pya.Region(pya.Polygon(list(polygon.each_point_hole(n))))
            if (target - hole).is_empty() and (best is None or hole.area() < best[1].area()):
                best = (pya.Region(polygon), hole)
    return best


# ==========================================================================
# inputs
# ==========================================================================

def read_gds(report, path):
    if not path:
        raise Problem("no GDS given; run with -rd gds=FILE")
    if not os.path.isfile(path):
        raise Problem(f"GDS file {path} does not exist")
    opener = gzip.open if path.endswith(".gz") else open
    try:
        with opener(path, "rb") as handle:
            head = handle.read(len(GDS_HEAD))
    except OSError as error:
        raise Problem(f"GDS file {path} does not read: {error}")
    if head != GDS_HEAD:
        raise Problem(f"{path} is not a GDS file: it lacks the GDS header record")

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Problem(f"GDS file {path} does not read: {str(error).splitlines()[0]}")
    report.passed(f"GDS {path} reads")
    return layout


def find_cells(report, layout, path, top_name, group_name):
    if not top_name:
        raise Problem("no top cell given; run with -rd top=CELL")
    if not group_name:
        raise Problem("no group cell given; run with -rd group=CELL")
    top = layout.cell(top_name)
    if top is None:
        raise Problem(f"top cell {top_name} is not in {path}")
    report.passed(f"top cell {top_name}")

    group = layout.cell(group_name)
    if group is None:
        raise Problem(f"group cell {group_name} is not in {path}")
    if group.cell_index() not in top.called_cells():
        raise Problem(f"group cell {group_name} is not placed under {top_name}")
    return top, group


def placements(layout, top, group):
    walk = pya.RecursiveInstanceIterator(layout, top)
    walk.targets = [group.cell_index()]
    result = []
    while not walk.at_end():
        if walk.inst_cell().cell_index() == group.cell_index():
            result.append(walk.trans() * walk.inst_trans())
        walk.next()
    return result


class Shapes:
    """Flat regions and texts of the top cell by layer name."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}
        self.texts = {}

    def index(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.find_layer(number, drawing if datatype is None else datatype)

    def region(self, name):
        if name not in self.regions:
            index = self.index(name)
            if index is None:
                self.regions[name] = pya.Region()
            else:
                self.regions[name] = pya.Region(self.layout.begin_shapes(self.top, index))
        return self.regions[name]

    def labels(self, name):
        if name not in self.texts:
            index = self.index(name, TEXT_TYPE)
            if index is None:
                self.texts[name] = pya.Texts()
            else:
                self.texts[name] = pya.Texts(self.layout.begin_shapes(self.top, index))
        return self.texts[name]

    def group_region(self, group, transforms, names):
        result = pya.Region()
        for name in names:
            index = self.index(name)
            if index is None:
                continue
            local = pya.Region(group.begin_shapes_rec(index))
            for transform in transforms:
                result += local.transformed(transform)
        return result.merged()


# ==========================================================================
# nets
# ==========================================================================

class Nets:
    """Nets of the tap rings through the contact, via and metal stack."""

    def __init__(self, shapes, taps):
        self.extractor = pya.LayoutToNetlist(shapes.top.name, shapes.layout.dbu)
        self.taps = taps
        self.extractor.register(taps, "taps")
        for name in STACK:
            self.extractor.register(shapes.region(name), name)
        for name in METALS:
            self.extractor.register(shapes.labels(name), f"{name}.text")

        self.extractor.connect(taps)
        self.extractor.connect(taps, shapes.region("Cont"))
        for name in STACK:
            self.extractor.connect(shapes.region(name))
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(shapes.region(lower), shapes.region(upper))
        for name in METALS:
            self.extractor.connect(shapes.region(name), shapes.labels(name))
        self.extractor.extract_netlist()

    def labels(self, point):
        net = self.extractor.probe_net(self.taps, point)
        if net is None or not net.name:
            return set()
        return set(net.name.split(","))


# ==========================================================================
# rings
# ==========================================================================

def ring_checks(report, kind, shapes, nets, ring_region, target, supply):
    half_gap = int(round(GAP / 2 / shapes.layout.dbu))
    contacts = shapes.region("Cont").inside(ring_region)
    if contacts.is_empty():
        report.failed(f"{kind} ring has no contacts")
    # Contacts grow along x and along y apart, so that two contacts diagonal
    # across an empty corner stay unjoined.
    elif enclosing(contacts.sized(half_gap, 0) + contacts.sized(0, half_gap), target):
        report.passed(f"{kind} ring contacts closed, no gap over {GAP:.2f} um ({contacts.count()} contacts)")
    else:
        report.failed(f"{kind} ring contacts open: a gap between contacts exceeds {GAP:.2f} um")

    if enclosing(shapes.region("Metal1") & ring_region, target):
        report.passed(f"{kind} ring Metal1 closed")
    else:
        report.failed(f"{kind} ring Metal1 open: no closed Metal1 over the ring")

    if contacts.is_empty():
        report.failed(f"{kind} ring not tied to {supply}: no contacts")
        return
    # The probe sits on a contact, so it lands on the ring and not in its hole.
    labels = nets.labels(next(contacts.each()).bbox().center())
    if labels == {supply}:
        report.passed(f"{kind} ring tied to {supply}")
    elif not labels:
        report.failed(f"{kind} ring not tied to {supply}: its net carries no label")
    elif supply in labels:
        others = ", ".join(sorted(labels - {supply}))
        report.failed(f"{kind} ring net carries {supply} and {others}, a short")
    else:
        report.failed(f"{kind} ring tied to {', '.join(sorted(labels))}, not {supply}")


# ==========================================================================
# check
# ==========================================================================

def check(report, path, top_name, group_name):
    layout = read_gds(report, path)
    top, group = find_cells(report, layout, path, top_name, group_name)
    transforms = placements(layout, top, group)
    noun = "instance" if len(transforms) == 1 else "instances"
    report.passed(f"{group_name} placed under {top_name} ({len(transforms)} {noun})")

    shapes = Shapes(layout, top)
    empty = [name for name in REQUIRED if shapes.region(name).is_empty()]
    if empty:
        raise Problem(f"no shapes under {top_name} on {', '.join(empty)}")
    report.passed(f"{', '.join(REQUIRED)} hold shapes")

    group_extent = shapes.group_region(group, transforms, ("Activ", "GatPoly"))
    group_activ = shapes.group_region(group, transforms, ("Activ",))
    if group_activ.is_empty():
        raise Problem(f"group cell {group_name} holds no Activ")

    # ------------------------------------------------------------ rings
    activ = shapes.region("Activ")
    nwell = shapes.region("NWell").merged()
    psd = shapes.region("pSD")
    inner = enclosing(((activ & nwell) - psd).merged(), group_extent)
    if inner:
        outer_target, around = (inner[0] + inner[1]).merged(), "the n-tap ring"
    else:
        outer_target, around = group_extent, group_name
    outer = enclosing(((activ & psd) - nwell).merged(), outer_target)

    taps = pya.Region()
    for found in (inner, outer):
        if found:
            taps += found[0]
    nets = Nets(shapes, taps) if not taps.is_empty() else None

    # ------------------------------------------------------------ n-tap ring
    if inner is None:
        report.failed(f"no closed n-tap ring around {group_name}")
    else:
        report.passed(f"closed n-tap ring around {group_name}")
        if (group_activ - nwell.interacting(inner[0])).is_empty():
            report.passed(f"{group_name} in the n-well of its n-tap ring")
        else:
            report.failed(f"{group_name} not in the n-well of its n-tap ring")
        ring_checks(report, "n-tap", shapes, nets, inner[0], group_extent, "VDD")

    # ------------------------------------------------------------ p-tap ring
    if outer is None:
        report.failed(f"no closed p-tap ring around {around}")
    else:
        report.passed(f"closed p-tap ring around {around}")
        ring_checks(report, "p-tap", shapes, nets, outer[0], outer_target, "VSS")


# ---------------------------------------------------------------- run
report = Report()
try:
    check(report, globals().get("gds"), globals().get("top"), globals().get("group"))
except Problem as problem:
    report.failed(str(problem))
except Exception as error:
    report.failed(f"the check stopped on {type(error).__name__}: {error}")
report.finish()
