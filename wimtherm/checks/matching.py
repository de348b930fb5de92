# ---------------------------------------------------------------------------
# matching.py   common-centroid, dummy and guard-ring layout rule
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from statistics import median

import klayout.db as db

from wimtherm import kit

CENTROID_LIMIT_DBU = 1
COLLECTOR_SEARCH   = 2000
GRID_TOLERANCE_DBU = 200
GROUP_NETS         = {"C1": "Q1", "C2": "Q2"}
DUMMY_NET          = "VSS"
METALS             = ["Metal1", "Metal2", "Metal3"]
VIAS               = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


class MatchingError(RuntimeError):
    """The layout can't be judged (unreadable, or missing what the rule needs)."""


@dataclass(eq=False)
class Device:
    x: int
    y: int
    net: str

    @property
    def group(self):
        """Q1, Q2, dummy, or None for a collector on any other net."""
        if self.net == DUMMY_NET:
            return "dummy"
        return GROUP_NETS.get(self.net)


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


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def devices(layout, top, nets):
    """One device per emitter window, with the net of its collector bar."""
    emitters = region(layout, top, "EmWind").merged()
    collectors = [text for text in texts(layout, top, "TEXT") if text.string == "C"]
    found = []
    for polygon in emitters.each():
        centre = polygon.bbox().center()
        near = [text for text in collectors
                if abs(text.position().x - centre.x) + abs(text.position().y - centre.y) <= COLLECTOR_SEARCH]
        if len(near) != 1:
            raise MatchingError(f"emitter at {centre.x},{centre.y} dbu has {len(near)} collector labels nearby")
        position = near[0].position()
        net = nets.name_at("Metal1", position.x, position.y)
        if net is None:
            raise MatchingError(f"collector of the device at {centre.x},{centre.y} dbu is not on Metal1")
        found.append(Device(centre.x, centre.y, net))
    return found


def net_text(net):
    return f"net '{net}'" if net else "an unnamed net"


def describe(device):
    if device.group == "dummy":
        return f"dummy at {device.x},{device.y} dbu"
    if device.group:
        return f"{device.group} device at {device.x},{device.y} dbu"
    return f"device at {device.x},{device.y} dbu"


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


def lines(values):
    """Median of every cluster holding at least half as many devices as the fullest one.

    A lone moved device therefore makes no grid line of its own.
    """
    groups = clusters(values)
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
# The rule
# ---------------------------------------------------------------------------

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
    """Returns the devices reported here, so that check_groups leaves them out."""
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

    missing, wrong, reported = [], {}, []
    for column, row in positions:
        here = [device for device in found if grid.index(device) == (column, row)]
        x, y = grid.position(column, row)
        spot = f"{x:.0f},{y:.0f}"
        if not here:
            missing.append(spot)
        elif not any(device.group == "dummy" for device in here):
            for device in here:
                wrong.setdefault(device.net, []).append(spot)
            reported += here

    if missing:
        result.faults.append("dummy position holds no device at " + " ".join(missing) + " dbu")
    for net, spots in wrong.items():
        result.faults.append(f"dummy on {net_text(net)} instead of {DUMMY_NET} at " + " ".join(spots) + " dbu")
    return reported


def check_groups(found, result, reported=()):
    for device in found:
        if device.group is None and device not in reported:
            result.faults.append(f"collector of the device at {device.x},{device.y} dbu is on {net_text(device.net)}")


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


def check_ring(layout, top, nets, found, result):
    ring = (region(layout, top, "Activ") & region(layout, top, "pSD") & region(layout, top, "Metal1")).merged()
    contacts = region(layout, top, "Cont")
    points = [db.Point(d.x, d.y) for d in found]
    closed = []
    for polygon in ring.each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if all(hole.inside(point) for point in points):
                closed.append(polygon)
                break
    if not closed:
        result.faults.append("guard ring is not closed around the array")
        return
    cuts = contacts.interacting(db.Region(closed[0])) & db.Region(closed[0])
    if cuts.is_empty():
        result.faults.append("guard ring has no contacts")
        return
    centre = next(iter(cuts.each())).bbox().center()
    net = nets.name_at("Metal1", centre.x, centre.y)
    result.figures["ring_net"] = net
    if net != DUMMY_NET:
        result.faults.append(f"guard ring is on net '{net}', not {DUMMY_NET}")


def check(path):
    layout, top = read(path)
    result = Result(top.name)
    nets = Nets(layout, top)
    found = devices(layout, top, nets)
    result.figures["devices"] = len(found)
    check_ring(layout, top, nets, found, result)
    if found:
        grid = fit(found)
        if grid is not None:
            check_grid(found, grid, result)
        reported = check_dummies(found, grid, result)
        check_groups(found, result, reported)
        check_centroids(found, result)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid, dummy and guard-ring rule")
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
