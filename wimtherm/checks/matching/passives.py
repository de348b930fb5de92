# ---------------------------------------------------------------------------
# passives.py   rppd_array and cmim_array rule
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .common import (ARRAY_TOLERANCE_DBU, BOTTOM_NET, CAPACITOR_LAYERS, DUMMY_NET, HEAD_ENDS, MINUS_NET,
                     PLUS_NET, RESISTOR_LAYERS, TOP_NET, Result, check_nets, check_row_likeness,
                     mirror_terminal_fault, names, pitch_fault, word_list)
from .grid import consensus, fit_lines, fit_row
from .nets import Nets, check_shorts
from .npn import check_ring
from .reading import centre_of, inner_point, region, require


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


class ResistorNets(Nets):
    """Poly heads, contacts and Metal1 with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.start(layout, top)
        polygons = self.polygons

        # PolyRes is cut out of the poly, so that the two heads of a segment stay apart.
        heads = polygons("GatPoly") - polygons("PolyRes")
        self.l2n.register(heads, "heads")
        contact, metal = polygons("Cont"), polygons("Metal1")
        labels = self.labels("Metal1.text")
        self.layers = {"GatPoly": heads, "Metal1": metal}
        for layer in (heads, contact, metal):
            self.l2n.connect(layer)
        for lower, upper in ((heads, contact), (contact, metal), (metal, labels)):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()


class CapacitorNets(Nets):
    """MIM, Vmim, TopMetal1, TopVia1 and Metal5 with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top):
        self.start(layout, top)
        polygons, labels = self.polygons, self.labels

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


def dummy_like(device, reached):
    """Whether every head is on VSS or on a net of its own, as for a dummy with a head untied."""
    heads = device.terminals.values()
    on_vss = [DUMMY_NET in names(name) for name, _ in heads]
    alone = [not name and reached[key] == 1 for name, key in heads]
    return any(on_vss) and all(vss or free for vss, free in zip(on_vss, alone))


def anchors(found, column, port, result):
    """Row positions of the devices with a head on port, leaving out a dummy that a short puts there.

    Where a parent ties MINUS to VSS, a dummy with one head untied is on MINUS as well, so such a
    dummy is left out too.
    """
    reached = {}
    for device in found:
        for _, key in device.terminals.values():
            reached[key] = reached.get(key, 0) + 1
    positions = sorted({column(device.x) for device in found if device.on(port) and not dummy_like(device, reached)})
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


def check_resistors(layout, top, joined=()):
    # Flattened first, as for the mirror, so that every shape is read in the cell's own frame.
    top.flatten(True)
    require(layout, top, RESISTOR_LAYERS)
    nets = ResistorNets(layout, top)
    found = resistors(layout, top, nets)

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result, joined)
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


def check_capacitors(layout, top, joined=()):
    top.flatten(True)
    require(layout, top, CAPACITOR_LAYERS)
    nets = CapacitorNets(layout, top)
    found = capacitors(layout, top, nets)

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result, joined)
    units, dummies = place_capacitors(found, result)
    result.figures["units"] = len(units)
    check_row_likeness(found, result, "the array", "unit", turned=False)
    check_nets(units, {"top plate": TOP_NET, "bottom plate": BOTTOM_NET}, result)
    check_nets(dummies, DUMMY_NET, result)
    return result
