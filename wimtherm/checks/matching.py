# ---------------------------------------------------------------------------
# matching.py   centroid, pitch, dummy and ring layout rules
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median

import klayout.db as db

from wimtherm import kit

CENTROID_LIMIT_DBU = 1
TERMINAL_SEARCH    = 2000
GRID_TOLERANCE_DBU = 200
DUMMY_NET          = "VSS"
TERMINALS          = {"C": "collector", "B": "base", "E": "emitter"}
METALS             = ["Metal1", "Metal2", "Metal3"]
VIAS               = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}

# nets of collector, base and emitter
GROUP_NETS = {
    "Q1":    {"C": "C1",  "B": "B1",  "E": "E"},
    "Q2":    {"C": "C2",  "B": "B2",  "E": "E"},
    "dummy": {"C": "VSS", "B": "VSS", "E": "VSS"},
}

ARRAY_LAYERS = ["EmWind", "TEXT", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
PAIR_RINGS   = ["ring 0 (left)", "ring 1 (right)"]
SIDES        = ["left", "right", "bottom", "top"]

MIRROR               = "unit_mirror"
MIRROR_TOLERANCE_DBU = 4
SUPPLY_NET           = "VDD"
BIAS_NET             = "VP"
MIRROR_LAYERS        = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2",
                        "Metal1.text", "Metal2.text"]

RESISTORS           = "rppd_array"
CAPACITORS          = "cmim_array"
ARRAY_TOLERANCE_DBU = 4
RESISTOR_LAYERS     = ["PolyRes", "SalBlock", "GatPoly", "Cont", "Metal1", "Metal1.text", "Activ", "pSD"]
CAPACITOR_LAYERS    = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "TopMetal1.text", "Metal5.text"]
HEAD_ENDS           = {"vertical": ("bottom", "top"), "horizontal": ("left", "right")}
PLUS_NET            = "PLUS"
MINUS_NET           = "MINUS"
TOP_NET             = "TOP"
BOTTOM_NET          = "BOTTOM"

BIAS                   = "bias_generator"
BIAS_LAYERS            = ["Activ", "GatPoly", "pSD", "NWell", "PolyRes", "Cont", "Metal1", "Via1", "Metal2",
                          "Via2", "Metal3", "Metal1.text", "Metal2.text"]
DUMMY_REACH            = 2     # pitches beyond an end copy searched for its dummy
MANUFACTURING_GRID_DBU = 5


class MatchingError(RuntimeError):
    """The layout can't be judged (unreadable, or missing what the rule needs)."""


def names(net):
    """Port labels on one net, which the extractor joins with commas."""
    return set(net.split(",")) if net else set()


def word_list(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


@dataclass(eq=False)
class Device:
    x: int
    y: int
    nets: dict  # terminal letter to net name, "" when unnamed

    # A short joins two port nets into one net named like 'C1,E'. The group is therefore the one
    # whose collector net the device is on and whose nets most of its terminals match, or None on
    # a tie, so that the devices left untouched by a short keep their group.
    @property
    def group(self):
        scores = {}
        for group, expected in GROUP_NETS.items():
            if expected["C"] in names(self.nets["C"]):
                scores[group] = sum(expected[terminal] in names(self.nets[terminal]) for terminal in TERMINALS)
        if not scores:
            return None
        best = max(scores.values())
        leaders = [group for group, score in scores.items() if score == best]
        return leaders[0] if len(leaders) == 1 else None

    def __str__(self):
        return describe(self)

    def misplaced(self, group):
        """(terminal, net, expected net) of every terminal off the nets of group."""
        expected = GROUP_NETS[group]
        return [(terminal, self.nets[terminal], expected[terminal]) for terminal in TERMINALS
                if expected[terminal] not in names(self.nets[terminal])]


@dataclass
class Result:
    cell: str
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.faults


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchingError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def rule(cell_name):
    """Whether the cell must hold devices, and how many guard rings, read from its name."""
    if re.fullmatch(r"npn_array_m\d+", cell_name):
        return True, 1
    if cell_name == "guard_ring":
        return False, 1
    if cell_name == "guard_ring_pair":
        return False, 2
    raise MatchingError(f"{cell_name}: no matching rule for this cell (npn_array_m<m>, {MIRROR}, "
                        f"{RESISTORS}, {CAPACITORS}, {BIAS}, guard_ring and guard_ring_pair have one)")


def region(layout, top, name):
    index = layout.find_layer(kit.layer_info(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, name):
    index = layout.find_layer(kit.layer_info(name))
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def require(layout, top, layer_names):
    for name in layer_names:
        index = layout.find_layer(kit.layer_info(name))
        if index is None or top.bbox(index).empty():
            raise MatchingError(f"{top.name}: nothing on layer {name}, which the rule needs")


class Nets:
    """Metal connectivity with the port labels as net names."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for metal in METALS:
            number, datatype = kit.layer(metal)
            self.layers[metal] = self.l2n.make_polygon_layer(layout.layer(number, datatype), metal)
            text_number, text_datatype = kit.layer(f"{metal}.text")
            text_layer = self.l2n.make_text_layer(layout.layer(text_number, text_datatype), f"{metal}.text")
            self.l2n.connect(self.layers[metal])
            self.l2n.connect(self.layers[metal], text_layer)
        for name, (lower, upper) in VIAS.items():
            number, datatype = kit.layer(name)
            cut = self.l2n.make_polygon_layer(layout.layer(number, datatype), name)
            self.l2n.connect(cut)
            self.l2n.connect(self.layers[lower], cut)
            self.l2n.connect(cut, self.layers[upper])
        self.l2n.extract_netlist()
        self.dbu = layout.dbu

    def name_at(self, metal, x, y):
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return None
        return net.name or ""

    def net_at(self, layer, point):
        """(name, key) of the net under a point, ("", None) where the layer has no shape."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            return "", None
        return net.name or "", net.expanded_name()

    def shorts(self):
        """Label sets of the nets that carry more than one port name."""
        found = []
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                labels = names(net.name)
                if len(labels) > 1 and labels not in found:
                    found.append(labels)
        return found


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def terminal_labels(centre, labels):
    """Position of the one C, B and E label of the device whose emitter window is at centre."""
    found = {}
    for terminal, terminal_name in TERMINALS.items():
        near = [text for text in labels if text.string == terminal
                and abs(text.position().x - centre.x) + abs(text.position().y - centre.y) <= TERMINAL_SEARCH]
        if len(near) != 1:
            raise MatchingError(f"emitter at {centre.x},{centre.y} dbu has {len(near)} {terminal_name} labels nearby")
        found[terminal] = near[0].position()
    return found


def devices(layout, top, nets):
    """One device per emitter window, with the Metal1 net under each terminal label of the PCell."""
    emitters = region(layout, top, "EmWind").merged()
    labels = [text for text in texts(layout, top, "TEXT") if text.string in TERMINALS]
    found = []
    for polygon in emitters.each():
        centre = polygon.bbox().center()
        terminal_nets = {}
        for terminal, position in terminal_labels(centre, labels).items():
            net = nets.name_at("Metal1", position.x, position.y)
            if net is None:
                raise MatchingError(f"{TERMINALS[terminal]} of the device at {centre.x},{centre.y} dbu "
                                    "is not on Metal1")
            terminal_nets[terminal] = net
        found.append(Device(centre.x, centre.y, terminal_nets))
    return found


def net_text(net):
    return f"net '{net}'" if net else "an unnamed net"


def describe(device, group=None):
    group = group or device.group
    if group == "dummy":
        return f"dummy at {device.x},{device.y} dbu"
    if group:
        return f"{group} device at {device.x},{device.y} dbu"
    return f"device at {device.x},{device.y} dbu"


def terminal_fault(device, group, off):
    """One sentence for the terminals of a device that are off the nets of group."""
    shared = {}
    for terminal, net, expected in off:
        shared.setdefault((net, expected), []).append(TERMINALS[terminal])
    parts = [f"{word_list(terminals)} on {net_text(net)} instead of {expected}"
             for (net, expected), terminals in shared.items()]
    return f"{describe(device, group)} has its " + ", ".join(parts)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

def clusters(values, tolerance=GRID_TOLERANCE_DBU):
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def lines(values, tolerance=GRID_TOLERANCE_DBU):
    """Median of every cluster holding at least half as many devices as the fullest one.

    A lone moved device therefore makes no grid line of its own.
    """
    groups = clusters(values, tolerance)
    if not groups:
        return []
    fullest = max(len(group) for group in groups)
    return [median(group) for group in groups if 2 * len(group) >= fullest]


def pitch(values):
    """The most frequent step between grid lines, the least one on a tie."""
    centres = lines(values)
    steps = [b - a for a, b in zip(centres, centres[1:])]
    if not steps:
        return None
    groups = clusters(steps)
    commonest = max(len(group) for group in groups)
    return median(next(group for group in groups if len(group) == commonest))


def offset(distance, step):
    return distance - round(distance / step) * step


def fit_axis(values):
    """Origin and pitch along one axis, or None for a single line."""
    step = pitch(values)
    if step is None:
        return None
    centres = lines(values)

    # origin on the line most others agree with
    def agreeing(origin):
        return sum(abs(offset(centre - origin, step)) <= GRID_TOLERANCE_DBU for centre in centres)

    return max(centres, key=agreeing), step


@dataclass
class Grid:
    x: tuple  # origin, pitch
    y: tuple  # origin, pitch

    def index(self, device):
        (x0, step_x), (y0, step_y) = self.x, self.y
        return round((device.x - x0) / step_x), round((device.y - y0) / step_y)

    def position(self, column, row):
        (x0, step_x), (y0, step_y) = self.x, self.y
        return x0 + column * step_x, y0 + row * step_y

    def shift(self, device):
        x, y = self.position(*self.index(device))
        return device.x - x, device.y - y

    def holds(self, device):
        return max(abs(value) for value in self.shift(device)) <= GRID_TOLERANCE_DBU


def fit(found):
    x = fit_axis([device.x for device in found])
    y = fit_axis([device.y for device in found])
    if x is None or y is None:
        return None
    return Grid(x, y)


def ring_positions(found, grid):
    """Indices of the dummy ring around the active devices that sit on the grid, row by row."""
    active = [grid.index(device) for device in found if device.group in ("Q1", "Q2") and grid.holds(device)]
    if not active:
        return None
    columns = [column for column, _ in active]
    rows = [row for _, row in active]
    left, right = min(columns) - 1, max(columns) + 1
    bottom, top = min(rows) - 1, max(rows) + 1
    return [(column, row) for row in range(bottom, top + 1) for column in range(left, right + 1)
            if column in (left, right) or row in (bottom, top)]


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def device_cells(layout, top):
    """Cells that draw an emitter window themselves, the npn13G2 PCell variants."""
    index = layout.find_layer(kit.layer_info("EmWind"))
    if index is None:
        return []
    return [cell.cell_index() for cell in layout.each_cell()
            if cell.cell_index() != top.cell_index() and not cell.shapes(index).is_empty()]


def ring_layer(layout, top, name, skipped):
    # The substrate ring inside every npn13G2 PCell is left out, because a moved device would
    # otherwise add its own Activ and pSD to the guard ring.
    index = layout.find_layer(kit.layer_info(name))
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if skipped:
        shapes.unselect_cells(skipped)
    return db.Region(shapes)


def touched_sides(box, frame):
    edges = [box.left == frame.left, box.right == frame.right, box.bottom == frame.bottom, box.top == frame.top]
    return [side for side, touches in zip(SIDES, edges) if touches]


def sides_text(sides):
    return f"the {word_list(sides)} side" + ("s" if len(sides) > 1 else "")


def ring_openings(spaces, frame, rings):
    """Faults for the rings that enclose no space of their own."""
    middle = frame.center().x

    def slot(space):
        if rings == 1:
            return 0
        box = space.bbox()
        if box.right <= middle:
            return 0
        if box.left >= middle:
            return 1
        return None

    faults = []
    shared = [space for space in spaces if slot(space) is None]
    if shared:
        outer = sorted({side for space in shared for side in touched_sides(space.bbox(), frame)}, key=SIDES.index)
        fault = "guard ring is not closed: the side shared by rings 0 (left) and 1 (right) is cut or missing"
        faults.append(fault + (f", and they are cut on {sides_text(outer)}" if outer else ""))
        return faults

    for index in range(rings):
        own = [space for space in spaces if slot(space) == index]
        if any(not touched_sides(space.bbox(), frame) for space in own):
            continue
        sides = sorted({side for space in own for side in touched_sides(space.bbox(), frame)}, key=SIDES.index)
        detail = f"cut on {sides_text(sides)}" if sides else "encloses nothing"
        if rings > 1:
            detail = f"{PAIR_RINGS[index]} " + ("is " if sides else "") + detail
        faults.append(f"guard ring is not closed: {detail}")
    return faults


def check_ring(layout, top, nets, found, rings, result):
    skipped = device_cells(layout, top)
    ring = (ring_layer(layout, top, "Activ", skipped) & ring_layer(layout, top, "pSD", skipped)
            & ring_layer(layout, top, "Metal1", skipped)).merged()
    if ring.is_empty():
        result.faults.append("guard ring is not closed: no ring of Activ, pSD and Metal1 is drawn")
        return

    # A closed ring leaves a space inside its frame that touches no side; a cut joins it to a side.
    frame = ring.bbox()
    spaces = list((db.Region(frame) - ring).merged().each())
    result.faults += ring_openings(spaces, frame, rings)

    for device in found:
        if not any(space.inside(db.Point(round(device.x), round(device.y))) for space in spaces):
            result.faults.append(f"{device} lies outside the guard ring")

    contacts = ring_layer(layout, top, "Cont", skipped)
    ring_nets = []
    for polygon in ring.each():
        cuts = contacts & db.Region(polygon)
        if cuts.is_empty():
            if "guard ring has no contacts" not in result.faults:
                result.faults.append("guard ring has no contacts")
            continue
        centre = next(iter(cuts.each())).bbox().center()
        net = nets.name_at("Metal1", centre.x, centre.y)
        if net not in ring_nets:
            ring_nets.append(net)
    result.figures["ring_net"] = ",".join(net or "unnamed" for net in ring_nets)
    for net in ring_nets:
        if DUMMY_NET not in names(net):
            result.faults.append(f"guard ring is on {net_text(net)}, not {DUMMY_NET}")


# ---------------------------------------------------------------------------
# The rule
# ---------------------------------------------------------------------------

def check_shorts(nets, result):
    for labels in nets.shorts():
        result.faults.append("short between port nets " + word_list(sorted(labels)))


def check_no_devices(layout, top, result):
    windows = region(layout, top, "EmWind").merged().count()
    if windows:
        result.faults.append(f"{top.name} holds {windows} npn13G2 emitter window{'s' if windows > 1 else ''}, "
                             "where its schematic holds no device")


def check_grid(found, grid, result):
    result.figures["pitch_dbu"] = (grid.x[1], grid.y[1])

    # Offsets within the tolerance are left to the centroid limit.
    for device in found:
        if not grid.holds(device):
            dx, dy = grid.shift(device)
            x, y = grid.position(*grid.index(device))
            result.faults.append(f"{describe(device)} is {dx:g},{dy:g} dbu off its grid position "
                                 f"{x:.0f},{y:.0f} dbu (tolerance {GRID_TOLERANCE_DBU} dbu)")


def check_dummies(found, grid, result):
    """Returns the devices judged here, so that check_terminals leaves them out."""
    if not any(device.group in ("Q1", "Q2") for device in found):
        return []
    if grid is None:
        result.faults.append("dummy position holds no device: the array has a single row or column")
        return []
    positions = ring_positions(found, grid)
    if positions is None:
        result.faults.append("dummy positions can't be placed: no Q1 or Q2 device sits on the grid")
        return []
    result.figures["dummy_positions"] = len(positions)

    missing, wrong, judged = [], {}, []
    for column, row in positions:
        here = [device for device in found if grid.index(device) == (column, row)]
        x, y = grid.position(column, row)
        spot = f"{x:.0f},{y:.0f}"
        if not here:
            missing.append(spot)
        for device in here:
            off = device.misplaced("dummy")
            off_nets = {net for _, net, _ in off}
            if len(off) == len(TERMINALS) and len(off_nets) == 1:
                wrong.setdefault(off_nets.pop(), []).append(spot)
            elif off:
                result.faults.append(terminal_fault(device, "dummy", off))
        judged += here

    if missing:
        result.faults.append("dummy position holds no device at " + " ".join(missing) + " dbu")
    for net, spots in wrong.items():
        result.faults.append(f"dummy on {net_text(net)} instead of {DUMMY_NET} at " + " ".join(spots) + " dbu")
    return judged


def check_terminals(found, result, judged=()):
    for device in found:
        if device in judged:
            continue
        group = device.group
        if group is None:
            result.faults.append(f"collector of the device at {device.x},{device.y} dbu "
                                 f"is on {net_text(device.nets['C'])}")
            continue
        off = device.misplaced(group)
        if off:
            result.faults.append(terminal_fault(device, group, off))


def check_centroids(found, result):
    groups = {name: [d for d in found if d.group == name] for name in ("Q1", "Q2")}
    for name, members in groups.items():
        result.figures[f"{name.lower()}_devices"] = len(members)
        if not members:
            result.faults.append(f"no {name} device found")
    if not all(groups.values()):
        return
    if len(groups["Q1"]) != len(groups["Q2"]):
        result.faults.append(f"Q1 has {len(groups['Q1'])} and Q2 has {len(groups['Q2'])} devices")
    centroid = {name: (sum(d.x for d in members) / len(members), sum(d.y for d in members) / len(members))
                for name, members in groups.items()}
    dx = centroid["Q1"][0] - centroid["Q2"][0]
    dy = centroid["Q1"][1] - centroid["Q2"][1]
    worst = max(abs(dx), abs(dy))
    result.figures.update({"q1_centroid_dbu": centroid["Q1"], "q2_centroid_dbu": centroid["Q2"],
                           "centroid_difference_dbu": worst})
    if worst > CENTROID_LIMIT_DBU:
        axis = "x" if abs(dx) >= abs(dy) else "y"
        result.faults.append(f"centroids of Q1 and Q2 differ by {worst:g} dbu in {axis} "
                             f"(limit {CENTROID_LIMIT_DBU} dbu)")


def check(path):
    layout, top = read(path)
    if top.name == MIRROR:
        return check_mirror(layout, top)
    if top.name == RESISTORS:
        return check_resistors(layout, top)
    if top.name == CAPACITORS:
        return check_capacitors(layout, top)
    if top.name == BIAS:
        return check_bias(layout, top)
    holds_devices, rings = rule(top.name)
    if holds_devices:
        require(layout, top, ARRAY_LAYERS)
    result = Result(top.name)
    nets = Nets(layout, top)
    check_shorts(nets, result)

    if not holds_devices:
        result.figures["devices"] = 0
        check_no_devices(layout, top, result)
        check_ring(layout, top, nets, [], rings, result)
        return result

    found = devices(layout, top, nets)
    result.figures["devices"] = len(found)
    check_ring(layout, top, nets, found, rings, result)
    grid = fit(found)
    if grid is not None:
        check_grid(found, grid, result)
    judged = check_dummies(found, grid, result)
    check_terminals(found, result, judged)
    check_centroids(found, result)
    return result


# ---------------------------------------------------------------------------
# Unit mirror
# ---------------------------------------------------------------------------

@dataclass(eq=False)
class Transistor:
    """One extracted MOS, placed by the centre of its channel."""
    x:      float
    y:      float
    w:      int
    l:      int
    axis:   str    # "vertical" when source and drain lie below and above the gate
    nets:   dict   # gate, source (below or left) and drain (above or right) to (name, key)
    role:   str = ""
    kind:   str = "PMOS"

    def __str__(self):
        return f"{self.role or self.kind + ' device'} at {self.x:g},{self.y:g} dbu"

    @property
    def size(self):
        return self.w, self.l

    def name(self, terminal):
        return self.nets[terminal][0]

    def key(self, terminal):
        return self.nets[terminal][1]


@dataclass(eq=False)
class SwitchPair:
    """The two switches of one unit, drawn on one Activ with a shared middle diffusion."""
    left:  Transistor
    right: Transistor
    unit:  int = -1     # index of the unit below
    role:  str = ""

    @property
    def x(self):
        return (self.left.x + self.right.x) / 2

    @property
    def y(self):
        return (self.left.y + self.right.y) / 2

    def __str__(self):
        return f"{self.role or 'switch pair'} at {self.x:g},{self.y:g} dbu"


class MirrorNets(Nets):
    """PMOS devices and their nets, with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu

        def polygons(name):
            return self.l2n.make_polygon_layer(layout.layer(kit.layer_info(name)), name)

        def labels(name):
            return self.l2n.make_text_layer(layout.layer(kit.layer_info(name)), name)

        activ, poly, select, well = (polygons(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
        contact, via = polygons("Cont"), polygons("Via1")
        self.layers = {"Metal1": polygons("Metal1"), "Metal2": polygons("Metal2")}
        self.p_active = activ & select & well
        tap = (activ - select) & well
        gate = self.p_active & poly
        diffusion = self.p_active - poly
        for layer, name in ((self.p_active, "p_active"), (tap, "tap"), (gate, "gate"), (diffusion, "diffusion")):
            self.l2n.register(layer, name)

        # The gate terminal is taken on the poly, so that a gate reaches its contact.
        extractor = db.DeviceExtractorMOS4Transistor("PMOS")
        self.l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": poly, "W": well})

        for layer in (diffusion, poly, tap, well, contact, via, *self.layers.values()):
            self.l2n.connect(layer)
        for lower, upper in ((diffusion, contact), (poly, contact), (tap, contact), (tap, well),
                             (contact, self.layers["Metal1"]), (self.layers["Metal1"], via),
                             (via, self.layers["Metal2"])):
            self.l2n.connect(lower, upper)
        for metal in ("Metal1", "Metal2"):
            self.l2n.connect(self.layers[metal], labels(f"{metal}.text"))
        self.l2n.extract_netlist()

    def terminal_box(self, device, terminal):
        ref = device.terminal_ref(device.device_class().terminal_id(terminal))
        shapes = db.Region()
        for region in self.l2n.shapes_of_terminal(ref).values():
            shapes += region
        return shapes.bbox()

    def transistors(self):
        found = []
        for circuit in self.l2n.netlist().each_circuit():
            for device in circuit.each_device():
                found.append(self.transistor(device))
        return found

    def transistor(self, device):
        gate = self.terminal_box(device, "G")
        x, y = (gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2

        # source and drain are told apart by where they lie, because the extractor names them at random
        sides = []
        for terminal in ("S", "D"):
            box = self.terminal_box(device, terminal)
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            sides.append((box, (net.name or "", net.expanded_name())))
        (first, first_net), (second, second_net) = sides
        dx = (first.left + first.right) / 2 - (second.left + second.right) / 2
        dy = (first.bottom + first.top) / 2 - (second.bottom + second.top) / 2
        axis, along = ("vertical", dy) if abs(dy) > abs(dx) else ("horizontal", dx)
        source, drain = (first_net, second_net) if along < 0 else (second_net, first_net)

        gate_net = device.net_for_terminal(device.device_class().terminal_id("G"))
        nets = {"gate": (gate_net.name or "", gate_net.expanded_name()), "source": source, "drain": drain}
        return Transistor(x, y, round(device.parameter("W") / self.dbu), round(device.parameter("L") / self.dbu),
                          axis, nets, kind=device.device_class().name)


def consensus(values, tolerance=MIRROR_TOLERANCE_DBU):
    """The value that most of the others lie within the tolerance of, the least one on a tie."""
    return min(values, key=lambda value: (-sum(abs(other - value) <= tolerance for other in values), value))


def fit_row(values, tolerance=MIRROR_TOLERANCE_DBU):
    """Origin and pitch of one row of positions, or None when no pitch stands out."""
    values = sorted(values)
    if len(values) < 2:
        return None
    step = consensus([b - a for a, b in zip(values, values[1:])], tolerance)
    if step <= tolerance:
        return None

    def agreeing(origin):
        return sum(abs(offset(value - origin, step)) <= tolerance for value in values)

    return max(values, key=agreeing), step


def selection_lines(layout, top):
    """Number of SEL<k> port labels the mirror is drawn for, which is p + 1."""
    found = {int(match.group(1)) for text in texts(layout, top, "Metal2.text")
             if (match := re.fullmatch(r"SEL(\d+)", text.string))}
    if not found:
        raise MatchingError(f"{top.name}: no SEL<k> port label, so the number of units is unknown")
    return max(found) + 1


def by_activ(found, nets):
    """Devices alone on their P+ Activ, switch pairs, and faults for Activ holding more gates."""
    islands = list(nets.p_active.merged().each())
    sharing = {}
    for device in found:
        centre = db.Point(round(device.x), round(device.y))
        index = next((index for index, island in enumerate(islands) if island.inside(centre)), None)
        if index is None:
            raise MatchingError(f"the channel centre of the {device} lies on no P+ Activ")
        sharing.setdefault(index, []).append(device)
    singles, pairs, faults = [], [], []
    for members in sharing.values():
        members.sort(key=lambda device: device.x)
        if len(members) == 1:
            singles.append(members[0])
        elif len(members) == 2:
            pairs.append(SwitchPair(*members))
        else:
            faults.append(f"one P+ Activ holds {len(members)} gates, from {members[0]} to {members[-1]}, "
                          "where the mirror draws one or two")
    return singles, sorted(pairs, key=lambda pair: pair.x), faults


def commonest(devices, attribute):
    """The value most devices share, or None on a tie."""
    counts = {}
    for device in devices:
        value = getattr(device, attribute)
        counts[value] = counts.get(value, 0) + 1
    best = max(counts.values())
    leaders = [value for value, count in counts.items() if count == best]
    return leaders[0] if len(leaders) == 1 else None


def size_text(size):
    w, l = size
    return f"W {w / 1000:g} um and L {l / 1000:g} um"


def check_row_likeness(row, result, where="the unit row", figure="unit", turned=True):
    if not row:
        return
    size = commonest(row, "size")
    if size is None:
        sizes = sorted({device.size for device in row})
        result.faults.append(f"{where} holds devices of " + word_list([size_text(s) for s in sizes])
                             + " in equal numbers")
    else:
        result.figures[f"{figure}_w_um"] = size[0] / 1000
        result.figures[f"{figure}_l_um"] = size[1] / 1000
        for device in row:
            if device.size != size:
                result.faults.append(f"{device} is {size_text(device.size)}, where {where}'s other "
                                     f"devices are {size_text(size)}")
    if not turned:
        return
    axis = commonest(row, "axis")
    if axis is None:
        result.faults.append(f"{where} holds as many vertical as horizontal devices")
    else:
        for device in row:
            if device.axis != axis:
                result.faults.append(f"{device} is turned {device.axis}, where {where}'s other devices "
                                     f"are turned {axis}")


def pitch_fault(thing, dx, dy, x, y, where="pitch position", tolerance=MIRROR_TOLERANCE_DBU):
    return (f"{thing} is {dx:g},{dy:g} dbu off its {where} {x:g},{y:g} dbu "
            f"(tolerance {tolerance} dbu)")


def place_mirror(singles, pairs, result):
    """Roles of the unit row and of the switch pairs; returns units, dummies and the row's devices."""
    fitted = fit_row([device.x for device in singles])
    if fitted is None:
        result.faults.append(f"no pitch can be found in the unit row of {len(singles)} PMOS device"
                             f"{'' if len(singles) == 1 else 's'}")
        return [], [], singles
    origin, step = fitted
    row_y = consensus([device.y for device in singles])
    result.figures["pitch_dbu"] = f"{step:g}"

    def column(x):
        return round((x - origin) / step)

    if not pairs:
        result.faults.append("no switch pair is drawn, so the unit positions are unknown")
        return [], [], singles

    # every switch pair marks the unit below it
    columns = [column(pair.x) for pair in pairs]
    first, last = min(columns), max(columns)
    for pair, position in zip(pairs, columns):
        pair.unit = position - first
        pair.role = f"switch pair {pair.unit}"
    for position in range(first, last + 1):
        count = columns.count(position)
        where = f"unit {position - first} at {origin + position * step:g} dbu"
        if count == 0:
            result.faults.append(f"no switch pair stands over {where}")
        elif count > 1:
            result.faults.append(f"{count} switch pairs stand over {where}")

    at = {}
    for device in singles:
        at.setdefault(column(device.x), []).append(device)

    units, dummies = [], []
    for position in range(first - 1, last + 2):
        here = at.pop(position, [])
        x = origin + position * step
        if position < first or position > last:
            end = "left" if position < first else "right"
            if not here:
                result.faults.append(f"dummy position holds no device at {x:g},{row_y:g} dbu, "
                                     f"the {end} end of the unit row")
            for device in here:
                device.role = f"{end} dummy"
            dummies += here
        else:
            if not here:
                result.faults.append(f"unit position holds no device at {x:g},{row_y:g} dbu, "
                                     f"below switch pair {position - first}")
            for device in here:
                device.role = f"unit {position - first}"
            units += here
        if len(here) > 1:
            result.faults.append(f"position {x:g},{row_y:g} dbu of the unit row holds {len(here)} devices")

    for devices in at.values():
        for device in devices:
            result.faults.append(f"{device} stands in the unit row beyond its dummies")

    # positions, each axis on its own
    for device in units + dummies:
        x = origin + column(device.x) * step
        dx, dy = device.x - x, device.y - row_y
        if max(abs(dx), abs(dy)) > MIRROR_TOLERANCE_DBU:
            result.faults.append(pitch_fault(device, dx, dy, x, row_y))
    shift = consensus([pair.x - (origin + position * step) for pair, position in zip(pairs, columns)])
    pair_y = consensus([pair.y for pair in pairs])
    for pair, position in zip(pairs, columns):
        x = origin + position * step + shift
        dx, dy = pair.x - x, pair.y - pair_y
        if max(abs(dx), abs(dy)) > MIRROR_TOLERANCE_DBU:
            result.faults.append(pitch_fault(pair, dx, dy, x, pair_y, "position in the switch row"))
    return units, dummies, units + dummies + [device for devices in at.values() for device in devices]


def mirror_terminal_fault(device, off):
    """One sentence for the terminals of a device that are off their nets, as (terminal, net, expected)."""
    shared = {}
    for terminal, net, expected in off:
        shared.setdefault((net, expected), []).append(terminal)
    parts = [f"{word_list(terminals)} on {net_text(net)} instead of {expected}"
             for (net, expected), terminals in shared.items()]
    return f"{device} has its " + ", ".join(parts)


def check_mirror_terminals(units, dummies, pairs, result):
    for device in dummies:
        off = [(terminal, device.name(terminal), SUPPLY_NET) for terminal in ("gate", "source", "drain")
               if SUPPLY_NET not in names(device.name(terminal))]
        if off:
            result.faults.append(mirror_terminal_fault(device, off))

    for device in units:
        expected = {"gate": BIAS_NET, "source": SUPPLY_NET}
        off = [(terminal, device.name(terminal), net) for terminal, net in expected.items()
               if net not in names(device.name(terminal))]
        if off:
            result.faults.append(mirror_terminal_fault(device, off))

    units_by_role = {device.role: device for device in units}
    for pair in pairs:
        expected = {"left gate":       (pair.left, "gate",   f"SELB{pair.unit}"),
                    "right gate":      (pair.right, "gate",  f"SEL{pair.unit}"),
                    "left diffusion":  (pair.left, "source", "VBE1"),
                    "right diffusion": (pair.right, "drain", "VBE2")}
        off = [(terminal, device.name(side), net) for terminal, (device, side, net) in expected.items()
               if net not in names(device.name(side))]
        if off:
            result.faults.append(mirror_terminal_fault(pair, off))
        unit = units_by_role.get(f"unit {pair.unit}")
        if pair.left.key("drain") != pair.right.key("source"):
            result.faults.append(f"{pair} has no middle diffusion shared by its two switches")
        elif unit is not None and unit.key("drain") != pair.left.key("drain"):
            result.faults.append(f"{pair} is not on the drain of {unit}")


def check_tap_ring(layout, top, nets, found, result):
    ring = ((region(layout, top, "Activ") - region(layout, top, "pSD")) & region(layout, top, "Metal1")).merged()
    if ring.is_empty():
        result.faults.append("tap ring is not closed: no N+ tap ring of Activ and Metal1 outside pSD is drawn")
        return

    # closed when a space inside the frame touches none of its sides
    frame = ring.bbox()
    spaces = list((db.Region(frame) - ring).merged().each())
    if all(touched_sides(space.bbox(), frame) for space in spaces):
        sides = sorted({side for space in spaces for side in touched_sides(space.bbox(), frame)}, key=SIDES.index)
        detail = f"cut on {sides_text(sides)}" if sides else "encloses nothing"
        result.faults.append(f"tap ring is not closed: {detail}")

    for device in found:
        centre = db.Point(round(device.x), round(device.y))
        if not any(space.inside(centre) for space in spaces):
            result.faults.append(f"{device} lies outside the tap ring")

    contacts = region(layout, top, "Cont")
    ring_nets = []
    for polygon in ring.each():
        cuts = contacts & db.Region(polygon)
        if cuts.is_empty():
            if "tap ring has no contacts" not in result.faults:
                result.faults.append("tap ring has no contacts")
            continue
        centre = next(iter(cuts.each())).bbox().center()
        net = nets.name_at("Metal1", centre.x, centre.y)
        if net not in ring_nets:
            ring_nets.append(net)
    result.figures["ring_net"] = ",".join(net or "unnamed" for net in ring_nets)
    for net in ring_nets:
        if SUPPLY_NET not in names(net):
            result.faults.append(f"tap ring is on {net_text(net)}, not {SUPPLY_NET}")


def check_mirror(layout, top):
    # Flattened first, because the extractor otherwise places each device in its PCell's own frame.
    top.flatten(True)
    require(layout, top, MIRROR_LAYERS)
    nets = MirrorNets(layout, top)
    found = nets.transistors()
    if not found:
        raise MatchingError(f"{top.name}: no PMOS device (gate poly over P+ Activ in the NWell) is drawn")
    units_wanted = selection_lines(layout, top)

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result)

    singles, pairs, faults = by_activ(found, nets)
    result.faults += faults
    if len(pairs) != units_wanted:
        result.faults.append(f"the ports SEL0 to SEL{units_wanted - 1} need {units_wanted} switch pairs, "
                             f"and {len(pairs)} are drawn")
    units, dummies, row = place_mirror(singles, pairs, result)
    result.figures["units"] = len(units)
    check_row_likeness(row, result)
    check_tap_ring(layout, top, nets, found, result)
    check_mirror_terminals(units, dummies, pairs, result)
    return result


# ---------------------------------------------------------------------------
# Resistor and capacitor arrays
# ---------------------------------------------------------------------------

@dataclass(eq=False)
class Passive:
    """One rppd segment or cmim unit, placed by the centre of its body or MIM."""
    x:         float
    y:         float
    w:         int
    l:         int
    axis:      str    # "vertical" when the heads lie below and above the body, None for a capacitor
    terminals: dict   # "bottom head", "top plate" and so on to (name, key), in drawn order
    defects:   list = field(default_factory=list)
    role:      str = ""

    def __str__(self):
        return f"{self.role or 'device'} at {self.x:g},{self.y:g} dbu"

    @property
    def size(self):
        return self.w, self.l

    def name(self, terminal):
        return self.terminals[terminal][0]

    def key(self, terminal):
        return self.terminals[terminal][1]

    def on(self, net):
        return any(net in names(name) for name, _ in self.terminals.values())


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids()[0].bbox().center()


def centre_of(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def check_nets(devices, expected, result):
    """expected is one net for every terminal, or a table of terminal to net."""
    for device in devices:
        wanted = expected if isinstance(expected, dict) else dict.fromkeys(device.terminals, expected)
        off = [(terminal, device.name(terminal), net) for terminal, net in wanted.items()
               if net not in names(device.name(terminal))]
        if off:
            result.faults.append(mirror_terminal_fault(device, off))


def fit_lines(values, tolerance=ARRAY_TOLERANCE_DBU):
    """Origin and pitch of the grid lines along one axis, or None when no pitch stands out."""
    return fit_row(lines(values, tolerance), tolerance)


class ResistorNets(Nets):
    """Poly heads, contacts and Metal1 with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu

        def polygons(name):
            return self.l2n.make_polygon_layer(layout.layer(kit.layer_info(name)), name)

        # PolyRes is cut out of the poly, so that the two heads of a segment stay apart.
        heads = polygons("GatPoly") - polygons("PolyRes")
        self.l2n.register(heads, "heads")
        contact, metal = polygons("Cont"), polygons("Metal1")
        labels = self.l2n.make_text_layer(layout.layer(kit.layer_info("Metal1.text")), "Metal1.text")
        self.layers = {"GatPoly": heads, "Metal1": metal}
        for layer in (heads, contact, metal):
            self.l2n.connect(layer)
        for lower, upper in ((heads, contact), (contact, metal), (metal, labels)):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()


class CapacitorNets(Nets):
    """MIM, Vmim, TopMetal1, TopVia1 and Metal5 with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu

        def polygons(name):
            return self.l2n.make_polygon_layer(layout.layer(kit.layer_info(name)), name)

        def labels(name):
            return self.l2n.make_text_layer(layout.layer(kit.layer_info(name)), name)

        # The top plate (MIM) reaches TopMetal1 through Vmim only, and is not joined to the Metal5 under it.
        self.layers = {name: polygons(name) for name in ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")}
        for layer in self.layers.values():
            self.l2n.connect(layer)
        stack = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5"]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for metal in ("TopMetal1", "Metal5"):
            self.l2n.connect(self.layers[metal], labels(f"{metal}.text"))
        self.l2n.extract_netlist()


# ---------------------------------------------------------------------------
# rppd array
# ---------------------------------------------------------------------------

def resistors(layout, top, nets):
    """One segment per PolyRes body, with the net of the poly head at each end."""
    bodies = region(layout, top, "PolyRes").merged()
    poly = (region(layout, top, "GatPoly") - bodies).merged()
    blocked = region(layout, top, "SalBlock")
    found = []
    for body in bodies.each():
        box = body.bbox()
        heads = [(centre_of(head.bbox()), head) for head in poly.interacting(db.Region(body)).each()]
        if len(heads) == 2:
            (x0, y0), (x1, y1) = (centre for centre, _ in heads)
            axis = "vertical" if abs(y1 - y0) >= abs(x1 - x0) else "horizontal"
        else:
            axis = "vertical" if box.height() >= box.width() else "horizontal"
        along = 1 if axis == "vertical" else 0
        heads.sort(key=lambda head: head[0][along])

        terminals, defects = {}, []
        if len(heads) == 2:
            for end, (_, head) in zip(HEAD_ENDS[axis], heads):
                terminals[f"{end} head"] = nets.net_at("GatPoly", inner_point(head))
        else:
            defects.append(f"has {len(heads)} poly head{'' if len(heads) == 1 else 's'}, where an rppd has two")
        if not (db.Region(body) - blocked).is_empty():
            defects.append("is not wholly under SalBlock")

        w, l = (box.width(), box.height()) if axis == "vertical" else (box.height(), box.width())
        found.append(Passive(*centre_of(box), w, l, axis, terminals, defects))
    return found


def anchors(found, column, port, result):
    """Row positions of the devices with a head on port, leaving out a dummy that a short puts there."""
    positions = sorted({column(device.x) for device in found if device.on(port)
                        and not all(DUMMY_NET in names(name) for name, _ in device.terminals.values())})
    if not positions:
        result.faults.append(f"no segment head is on {port}, so the segment positions are unknown")
    return positions


def place_resistors(found, result):
    """Roles along the row. Returns the segments in series order (None where unplaced) and the dummies."""
    fitted = fit_row([device.x for device in found], ARRAY_TOLERANCE_DBU)
    if fitted is None:
        result.faults.append(f"no pitch can be found in the resistor row of {len(found)} device"
                             f"{'' if len(found) == 1 else 's'}")
        return [], []
    origin, step = fitted
    row_y = consensus([device.y for device in found], ARRAY_TOLERANCE_DBU)
    result.figures["pitch_dbu"] = f"{step:g}"

    def column(x):
        return round((x - origin) / step)

    # A label on a joint reaches two positions, so the pair farthest apart is taken as the series.
    starts, stops = (anchors(found, column, port, result) for port in (PLUS_NET, MINUS_NET))
    if not starts or not stops:
        return [], []
    first, last = max(((start, stop) for start in starts for stop in stops),
                      key=lambda pair: (abs(pair[1] - pair[0]), -pair[0]))

    # segment 1 holds PLUS, so the series may run either way along the row
    direction = 1 if last >= first else -1
    low, high = min(first, last), max(first, last)
    at = {}
    for device in found:
        at.setdefault(column(device.x), []).append(device)

    chain, dummies, placed = [None] * (high - low + 1), [], []
    for position in range(low - 1, high + 2):
        here = at.pop(position, [])
        x = origin + position * step
        if low <= position <= high:
            index = (position - first) * direction
            if not here:
                result.faults.append(f"segment position holds no device at {x:g},{row_y:g} dbu, "
                                     f"segment {index + 1} of the series")
            for device in here:
                device.role = f"segment {index + 1}"
            if len(here) == 1:
                chain[index] = here[0]
        else:
            end = "left" if position < low else "right"
            if not here:
                result.faults.append(f"dummy position holds no device at {x:g},{row_y:g} dbu, "
                                     f"the {end} end of the resistor row")
            for device in here:
                device.role = f"{end} dummy"
            dummies += here
        if len(here) > 1:
            result.faults.append(f"position {x:g},{row_y:g} dbu of the resistor row holds {len(here)} devices")
        placed += here

    for devices in at.values():
        for device in devices:
            result.faults.append(f"{device} stands in the resistor row beyond its dummies")

    # positions, each axis on its own
    for device in placed:
        x = origin + column(device.x) * step
        dx, dy = device.x - x, device.y - row_y
        if max(abs(dx), abs(dy)) > ARRAY_TOLERANCE_DBU:
            result.faults.append(pitch_fault(device, dx, dy, x, row_y, tolerance=ARRAY_TOLERANCE_DBU))
    return chain, dummies


def series_start(usable):
    """The end (0 or 1) at which segment 1 is entered.

    Each joint drawn votes, so that one cut joint or misplaced label leaves the others judged as
    drawn. On a tie the head of segment 1 on PLUS decides, and failing that the first end.
    """
    votes = [0, 0]
    for index, (left, right) in enumerate(zip(usable, usable[1:])):
        if left is None or right is None:
            continue
        for end, (leaving, entering) in enumerate(zip(left.terminals, right.terminals)):
            if left.key(leaving) == right.key(entering):
                votes[1 - end if index % 2 == 0 else end] += 1
    if votes[0] != votes[1]:
        return 0 if votes[0] > votes[1] else 1
    first = usable[0]
    if first is not None:
        on_plus = [end for end, terminal in enumerate(first.terminals) if PLUS_NET in names(first.name(terminal))]
        if len(on_plus) == 1:
            return on_plus[0]
    return 0


def check_series(chain, found, result):
    """Faults of the heads off PLUS, MINUS or the joints, neighbours being joined at alternate ends."""
    usable = [device if device is not None and len(device.terminals) == 2 else None for device in chain]
    if not usable:
        return
    start = series_start(usable)

    def ends(index, device):
        """Entry and exit head of the segment at index 0, 1, ... of the series."""
        terminals = list(device.terminals)
        entry = start if index % 2 == 0 else 1 - start
        return terminals[entry], terminals[1 - entry]

    last = len(usable) - 1
    for index, device in enumerate(usable):
        if device is None:
            continue
        entering, leaving = ends(index, device)
        off = []
        if index == 0 and PLUS_NET not in names(device.name(entering)):
            off.append((entering, device.name(entering), PLUS_NET))
        if index == last and MINUS_NET not in names(device.name(leaving)):
            off.append((leaving, device.name(leaving), MINUS_NET))
        if off:
            result.faults.append(mirror_terminal_fault(device, off))

    reached = {}
    for device in found:
        for terminal in device.terminals:
            reached.setdefault(device.key(terminal), []).append((device, terminal))

    for index in range(last):
        left, right = usable[index], usable[index + 1]
        if left is None or right is None:
            continue
        _, leaving = ends(index, left)
        entering, _ = ends(index + 1, right)
        key = left.key(leaving)
        if key != right.key(entering):
            result.faults.append(f"{left} and {right} are not joined at their {leaving.split()[0]} heads")
            continue
        joint = f"the joint of segments {index + 1} and {index + 2}"
        if left.name(leaving):
            result.faults.append(f"{joint} is on net '{left.name(leaving)}'")
        others = [f"the {terminal} of {device}" for device, terminal in reached[key]
                  if (device, terminal) not in ((left, leaving), (right, entering))]
        if others:
            result.faults.append(f"{joint} also reaches " + word_list(others))


def check_resistors(layout, top):
    # Flattened first, as for the mirror, so that every shape is read in the cell's own frame.
    top.flatten(True)
    require(layout, top, RESISTOR_LAYERS)
    nets = ResistorNets(layout, top)
    found = resistors(layout, top, nets)

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result)
    chain, dummies = place_resistors(found, result)
    result.figures["segments"] = len(chain)
    for device in found:
        result.faults += [f"{device} {defect}" for defect in device.defects]
    check_row_likeness(found, result, "the resistor row", "segment")
    check_ring(layout, top, nets, found, 1, result)
    check_series(chain, found, result)
    check_nets(dummies, DUMMY_NET, result)
    return result


# ---------------------------------------------------------------------------
# cmim array
# ---------------------------------------------------------------------------

def capacitors(layout, top, nets):
    """One unit per MIM, with the net of its top plate and of the Metal5 under it."""
    found = []
    for polygon in region(layout, top, "MIM").merged().each():
        box = polygon.bbox()
        point = inner_point(polygon)
        plates = {"top plate": nets.net_at("MIM", point), "bottom plate": nets.net_at("Metal5", point)}
        found.append(Passive(*centre_of(box), box.width(), box.height(), None, plates))
    return found


def ring_place(column, row, frame):
    left, bottom, right, top = frame
    across = "left" if column == left else "right" if column == right else ""
    upright = "bottom" if row == bottom else "top" if row == top else ""
    if across and upright:
        return f"the {upright} {across} corner of the dummy ring"
    return f"the {across or upright} side of the dummy ring"


def place_capacitors(found, result):
    """Roles on the grid. Returns the units and the dummies."""
    fitted_x = fit_lines([device.x for device in found])
    fitted_y = fit_lines([device.y for device in found])
    if fitted_x is None or fitted_y is None:
        result.faults.append(f"no grid can be found in the {len(found)} MIM capacitor"
                             f"{'' if len(found) == 1 else 's'} of the array")
        return [], []
    (x0, step_x), (y0, step_y) = fitted_x, fitted_y
    result.figures["pitch_dbu"] = f"{step_x:g},{step_y:g}"

    def index(device):
        return round((device.x - x0) / step_x), round((device.y - y0) / step_y)

    def position(column, row):
        return x0 + column * step_x, y0 + row * step_y

    # A device with every plate on VSS is a dummy, even when a short puts TOP there as well.
    anchors = [index(device) for device in found if (device.on(TOP_NET) or device.on(BOTTOM_NET))
               and not all(DUMMY_NET in names(name) for name, _ in device.terminals.values())]
    if not anchors:
        result.faults.append(f"no plate is on {TOP_NET} or {BOTTOM_NET}, so the unit positions are unknown")
        return [], []
    columns = [column for column, _ in anchors]
    rows = [row for _, row in anchors]
    frame = (min(columns) - 1, min(rows) - 1, max(columns) + 1, max(rows) + 1)

    at = {}
    for device in found:
        at.setdefault(index(device), []).append(device)

    units, dummies = [], []
    for row in range(frame[1], frame[3] + 1):
        for column in range(frame[0], frame[2] + 1):
            here = at.pop((column, row), [])
            x, y = position(column, row)
            if column in (frame[0], frame[2]) or row in (frame[1], frame[3]):
                if not here:
                    result.faults.append(f"dummy position holds no device at {x:g},{y:g} dbu, "
                                         f"{ring_place(column, row, frame)}")
                for device in here:
                    device.role = "dummy"
                dummies += here
            else:
                if not here:
                    result.faults.append(f"unit position holds no device at {x:g},{y:g} dbu")
                for device in here:
                    device.role = "unit"
                units += here
            if len(here) > 1:
                result.faults.append(f"grid position {x:g},{y:g} dbu holds {len(here)} devices")

    for devices in at.values():
        for device in devices:
            result.faults.append(f"{device} stands outside the dummy ring")

    # positions, each axis on its own
    for device in units + dummies:
        x, y = position(*index(device))
        dx, dy = device.x - x, device.y - y
        if max(abs(dx), abs(dy)) > ARRAY_TOLERANCE_DBU:
            result.faults.append(pitch_fault(device, dx, dy, x, y, "grid position", ARRAY_TOLERANCE_DBU))
    return units, dummies


def check_capacitors(layout, top):
    top.flatten(True)
    require(layout, top, CAPACITOR_LAYERS)
    nets = CapacitorNets(layout, top)
    found = capacitors(layout, top, nets)

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result)
    units, dummies = place_capacitors(found, result)
    result.figures["units"] = len(units)
    check_row_likeness(found, result, "the array", "unit", turned=False)
    check_nets(units, {"top plate": TOP_NET, "bottom plate": BOTTOM_NET}, result)
    check_nets(dummies, DUMMY_NET, result)
    return result


# ---------------------------------------------------------------------------
# Bias generator
# ---------------------------------------------------------------------------

class BiasNets(MirrorNets):
    """NMOS and PMOS devices and their nets, with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu

        def polygons(name):
            return self.l2n.make_polygon_layer(layout.layer(kit.layer_info(name)), name)

        def labels(name):
            return self.l2n.make_text_layer(layout.layer(kit.layer_info(name)), name)

        # PolyRes is cut out of the poly, so that an rppd body does not join its two heads.
        activ, select, well, body = (polygons(name) for name in ("Activ", "pSD", "NWell", "PolyRes"))
        poly = polygons("GatPoly") - body
        contact = polygons("Cont")
        self.layers = {name: polygons(name) for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
        self.layers["GatPoly"] = poly
        self.p_active = activ & select & well
        self.n_active = activ - select - well
        n_tap = (activ - select) & well
        p_tap = (activ & select) - well
        p_gate, n_gate = self.p_active & poly, self.n_active & poly
        p_diffusion, n_diffusion = self.p_active - poly, self.n_active - poly
        registered = {"poly": poly, "p_active": self.p_active, "n_active": self.n_active, "n_tap": n_tap,
                      "p_tap": p_tap, "p_gate": p_gate, "n_gate": n_gate, "p_diffusion": p_diffusion,
                      "n_diffusion": n_diffusion}
        for name, layer in registered.items():
            self.l2n.register(layer, name)

        # An rppd is no MOS, because its poly lies over no Activ.
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                                 {"SD": p_diffusion, "G": p_gate, "P": poly, "W": well})
        self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                 {"SD": n_diffusion, "G": n_gate, "P": poly})

        stack = [contact, self.layers["Metal1"], self.layers["Via1"], self.layers["Metal2"], self.layers["Via2"],
                 self.layers["Metal3"]]
        for layer in (p_diffusion, n_diffusion, poly, n_tap, p_tap, well, *stack):
            self.l2n.connect(layer)
        for layer in (p_diffusion, n_diffusion, poly, n_tap, p_tap):
            self.l2n.connect(layer, contact)
        self.l2n.connect(n_tap, well)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        for metal in ("Metal1", "Metal2"):
            self.l2n.connect(self.layers[metal], labels(f"{metal}.text"))
        self.l2n.extract_netlist()

        bodies = region(layout, top, "PolyRes")
        heads = (region(layout, top, "GatPoly") - bodies).merged().interacting(bodies)
        self.resistor_keys = {self.net_at("GatPoly", inner_point(head))[1] for head in heads.each()}


def on(device, terminal, net):
    return net in names(device.name(terminal))


def one_diffusion_on(device, net):
    """Whether exactly one diffusion is on net, as for a device that is not tied."""
    return on(device, "source", net) != on(device, "drain", net)


def key_on(device, net):
    """Key of the net of the first diffusion on net."""
    return device.key("source") if on(device, "source", net) else device.key("drain")


def source_side(device, key):
    """Side of the diffusion on the net key, or None unless exactly one diffusion is on it."""
    low, high = device.key("source") == key, device.key("drain") == key
    if low == high:
        return None
    ends = ("bottom", "top") if device.axis == "vertical" else ("left", "right")
    return ends[0] if low else ends[1]


def find_copies(pmos, cell):
    copies = [device for device in pmos if on(device, "gate", BIAS_NET) and one_diffusion_on(device, SUPPLY_NET)]
    if not copies:
        raise MatchingError(f"{cell}: no PMOS copy (gate on {BIAS_NET}, one diffusion on {SUPPLY_NET}) is drawn")
    for device in copies:
        device.role = "copy"
    return copies


def find_references(nmos, resistor_keys, cell):
    """The references, and the keys of their gate and source nets.

    The references are the largest set of NMOS that share a gate net and a source net that
    carries no port label and reaches the resistor.
    """
    sets = {}
    for device in nmos:
        for terminal in ("source", "drain"):
            name, key = device.nets[terminal]
            if name or key not in resistor_keys:
                continue
            members = sets.setdefault((device.key("gate"), key), [])
            if device not in members:
                members.append(device)
    if not sets:
        raise MatchingError(f"{cell}: no reference NMOS (a diffusion on an unlabelled net that reaches the "
                            "resistor) is drawn")
    most = max(len(members) for members in sets.values())
    leaders = [keys for keys, members in sets.items() if len(members) == most]
    if len(leaders) > 1:
        raise MatchingError(f"{cell}: {len(leaders)} sets of {most} NMOS each share a gate net and a resistor net, "
                            "so the references can't be told")
    gate, source = leaders[0]
    for device in sets[leaders[0]]:
        device.role = "reference"
    return sets[leaders[0]], gate, source


def find_diode(nmos, references, gate, cell):
    """The NMOS on the references' gate net with a diffusion on VSS that stands in their row."""
    row_y = consensus([device.y for device in references])
    centre = sum(device.x for device in references) / len(references)
    size = commonest(references, "size")
    candidates = [device for device in nmos if device not in references and device.key("gate") == gate
                  and one_diffusion_on(device, DUMMY_NET) and abs(device.y - row_y) <= GRID_TOLERANCE_DBU]
    if not candidates:
        raise MatchingError(f"{cell}: no diode NMOS (gate on the references' gate net, one diffusion on "
                            f"{DUMMY_NET}) stands in the reference row")
    def rank(device):
        return device.size != size, abs(device.x - centre)

    ranked = sorted(candidates, key=rank)
    if len(ranked) > 1 and rank(ranked[0]) == rank(ranked[1]):
        raise MatchingError(f"{cell}: {ranked[0]} and {ranked[1]} could each be the diode")
    diode = ranked[0]
    diode.role = "diode"
    return diode


def fit_matched(values, tolerance=MIRROR_TOLERANCE_DBU):
    """Origin and pitch of a short row, or None when no pitch stands out.

    As in fit_row, most positions must agree with the fit. A row of a few devices ties whenever
    one of them moves, so among fits that agree with as many positions the one that leaves the
    least worst offset, and then the least total offset, is taken.
    """
    values = sorted(values)
    steps = [b - a for a, b in zip(values, values[1:])]

    # The mean step between devices further apart is tried where it lies on the grid, because
    # with three devices no step between neighbours is the pitch once the middle one moves.
    support = {step: sum(abs(other - step) <= tolerance for other in steps) for step in steps if step > tolerance}
    most = max(support.values(), default=0)
    candidates = {step for step, count in support.items() if count == most}
    for first, a in enumerate(values):
        for last in range(first + 2, len(values)):
            step = (values[last] - a) / (last - first)
            if step > tolerance and step % MANUFACTURING_GRID_DBU == 0:
                candidates.add(step)
    best = None
    for step in sorted(candidates):
        for origin in values:
            offsets = [abs(offset(value - origin, step)) for value in values]
            agreeing = sum(distance <= tolerance for distance in offsets)
            score = (-agreeing, max(offsets), sum(offsets))
            if best is None or score < best[0]:
                best = (score, origin, step)
    if best is None:
        return None
    return best[1], best[2]


@dataclass
class MatchedRow:
    name:     str     # "copy" or "reference"
    members:  list    # the matched devices
    sources:  dict    # matched device to the key of its source net
    others:   list    # every other device of the same kind
    supply:   str
    on_pitch: bool    # whether the dummies stand at the row's pitch
    dummies:  list = field(default_factory=list)

    @property
    def where(self):
        return f"{self.name} row"


def line_devices(row, row_y):
    return [device for device in row.others if abs(device.y - row_y) <= GRID_TOLERANCE_DBU]


def pitch_dummies(row, line, column, origin, step, row_y, first, last, result):
    for end, position in (("left", first - 1), ("right", last + 1)):
        here = [device for device in line if column(device.x) == position]
        x = origin + position * step
        if not here:
            result.faults.append(f"dummy position holds no device at {x:g},{row_y:g} dbu, "
                                 f"the {end} end of the {row.where}")
        elif len(here) > 1:
            result.faults.append(f"position {x:g},{row_y:g} dbu of the {row.where} holds {len(here)} devices")
        for device in here:
            device.role = f"{end} dummy of the {row.where}"
            dx, dy = device.x - x, device.y - row_y
            if max(abs(dx), abs(dy)) > MIRROR_TOLERANCE_DBU:
                result.faults.append(pitch_fault(device, dx, dy, x, row_y))
        row.dummies += here


def nearest_dummies(row, line, step, row_y, result):
    """The device beside each end of the row, wherever it stands along the row."""
    ends = sorted(row.members, key=lambda device: device.x)
    reach = DUMMY_REACH * step
    for end, outer in (("left", ends[0]), ("right", ends[-1])):
        outward = -1 if end == "left" else 1
        beyond = [device for device in line if 0 < outward * (device.x - outer.x) <= reach]
        if not beyond:
            result.faults.append(f"the {end} end of the {row.where} holds no dummy within {reach:g} dbu of {outer}")
            continue
        device = min(beyond, key=lambda device: abs(device.x - outer.x))
        device.role = f"{end} dummy of the {row.where}"
        dy = device.y - row_y
        if abs(dy) > MIRROR_TOLERANCE_DBU:
            result.faults.append(f"{device} is {dy:g} dbu off the line y {row_y:g} dbu of the {row.where} "
                                 f"(tolerance {MIRROR_TOLERANCE_DBU} dbu)")
        row.dummies.append(device)


def place_matched(row, result):
    """Positions of the matched devices and the dummies; returns whether a pitch was found."""
    fitted = fit_matched([device.x for device in row.members])
    count = len(row.members)
    if fitted is None:
        result.faults.append(f"no pitch can be found in the {row.where} of {count} device{'' if count == 1 else 's'}")
        return False
    origin, step = fitted
    row_y = consensus([device.y for device in row.members])
    result.figures[f"{row.name}_pitch_dbu"] = f"{step:g}"

    def column(x):
        return round((x - origin) / step)

    columns = [column(device.x) for device in row.members]
    first, last = min(columns), max(columns)
    for position in range(first, last + 1):
        held = columns.count(position)
        x = origin + position * step
        if held == 0:
            result.faults.append(f"matched position holds no device at {x:g},{row_y:g} dbu of the {row.where}")
        elif held > 1:
            result.faults.append(f"position {x:g},{row_y:g} dbu of the {row.where} holds {held} devices")

    line = line_devices(row, row_y)
    between = [device for device in line if first <= column(device.x) <= last]
    for device in between:
        result.faults.append(f"{device} stands among the matched devices of the {row.where}")
    line = [device for device in line if device not in between]
    if row.on_pitch:
        pitch_dummies(row, line, column, origin, step, row_y, first, last, result)
    else:
        nearest_dummies(row, line, step, row_y, result)

    # positions, each axis on its own
    for device in row.members:
        x = origin + column(device.x) * step
        dx, dy = device.x - x, device.y - row_y
        if max(abs(dx), abs(dy)) > MIRROR_TOLERANCE_DBU:
            result.faults.append(pitch_fault(device, dx, dy, x, row_y))
    return True


def check_ties(row, result):
    for device in row.dummies:
        off = [(terminal, device.name(terminal), row.supply) for terminal in ("gate", "source", "drain")
               if not on(device, terminal, row.supply)]
        if off:
            result.faults.append(mirror_terminal_fault(device, off))


def check_sources(row, result):
    """The side of its source for every matched device that lies along the row's axis."""
    axis = commonest(row.members + row.dummies, "axis")
    sides = {}
    for device in row.members:
        if device.axis != axis:
            continue
        side = source_side(device, row.sources[device])
        if side is None:
            result.faults.append(f"{device} has its source and drain on one net")
        else:
            sides[device] = side
    if not sides:
        return
    counts = {side: list(sides.values()).count(side) for side in set(sides.values())}
    most = max(counts.values())
    leaders = sorted(side for side, count in counts.items() if count == most)
    if len(leaders) > 1:
        result.faults.append(f"the {row.where} holds as many devices with the source on the {leaders[0]} "
                             f"as on the {leaders[1]}")
        return
    for device, side in sides.items():
        if side != leaders[0]:
            result.faults.append(f"{device} has its source on the {side} where the {row.where} has it "
                                 f"on the {leaders[0]}")


def check_interleaving(references, diode, result):
    """The diode in the middle of the references, k // 2 of them on its left."""
    count = len(references)
    wanted = (count // 2, count - count // 2)
    left = sum(device.x < diode.x for device in references)
    right = count - left
    if (left, right) == wanted:
        return
    if left == 0 or right == 0:
        end = "left" if left == 0 else "right"
        result.faults.append(f"{diode} stands at the {end} end of the reference row, where the interleaving puts "
                             f"{wanted[0]} references on its left and {wanted[1]} on its right")
    else:
        result.faults.append(f"{diode} has {left} reference{'' if left == 1 else 's'} on its left and {right} on "
                             f"its right, where the interleaving puts {wanted[0]} and {wanted[1]}")


def check_bias(layout, top):
    top.flatten(True)
    require(layout, top, BIAS_LAYERS)
    nets = BiasNets(layout, top)
    found = nets.transistors()
    nmos = [device for device in found if device.kind == "NMOS"]
    pmos = [device for device in found if device.kind == "PMOS"]

    copies = find_copies(pmos, top.name)
    references, gate, source = find_references(nmos, nets.resistor_keys, top.name)
    diode = find_diode(nmos, references, gate, top.name)

    result = Result(top.name)
    result.figures.update({"devices": len(found), "copies": len(copies), "references": len(references)})
    check_shorts(nets, result)

    # The copies keep no pitch to their dummies, whose gates stand apart from the joined ones.
    copies.sort(key=lambda device: device.x)
    matched = sorted(references + [diode], key=lambda device: device.x)
    sources = {device: source for device in references}
    sources[diode] = key_on(diode, DUMMY_NET)
    rows = [MatchedRow("copy", copies, {device: key_on(device, SUPPLY_NET) for device in copies},
                       [device for device in pmos if device not in copies], SUPPLY_NET, False),
            MatchedRow("reference", matched, sources, [device for device in nmos if device not in matched],
                       DUMMY_NET, True)]
    for row in rows:
        if not place_matched(row, result):
            continue
        check_row_likeness(row.members + row.dummies, result, f"the {row.where}", row.name)
        check_sources(row, result)
        check_ties(row, result)
    check_interleaving(references, diode, result)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="centroid, pitch, dummy and ring rule")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            result = check(path)
        except MatchingError as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        except Exception as error:  # a crash is never a pass
            print(f"ERROR {path}: check crashed ({type(error).__name__}: {error})")
            failed += 1
            continue
        verdict = "PASS" if result.passed else "FAIL"
        figures = " ".join(f"{key}={value}" for key, value in result.figures.items())
        print(f"{verdict} {result.cell}: {figures}")
        for fault in result.faults:
            print(f"      {result.cell}: {fault}")
        failed += not result.passed
    print(f"matching: {len(args.gds) - failed} of {len(args.gds)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
