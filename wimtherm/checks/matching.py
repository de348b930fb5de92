# ---------------------------------------------------------------------------
# matching.py   common-centroid, dummy and guard-ring layout rule
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from wimtherm import kit

CENTROID_LIMIT_DBU = 1
COLLECTOR_SEARCH   = 2000
GROUP_NETS         = {"C1": "Q1", "C2": "Q2"}
DUMMY_NET          = "VSS"
METALS             = ["Metal1", "Metal2", "Metal3"]
VIAS               = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


class MatchingError(RuntimeError):
    """The layout can't be judged (unreadable, or missing what the rule needs)."""


@dataclass
class Device:
    x: int
    y: int
    group: str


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
    """One device per emitter window, grouped by the net of its collector bar (Q1, Q2 or dummy)."""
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
        if net == DUMMY_NET:
            group = "dummy"
        else:
            group = GROUP_NETS.get(net, f"net '{net}'")
        found.append(Device(centre.x, centre.y, group))
    return found


def clusters(values, tolerance):
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


def pitch(values):
    centres = clusters(values, 200)
    steps = [b - a for a, b in zip(centres, centres[1:])]
    if not steps:
        return None
    return min(steps)


# ---------------------------------------------------------------------------
# The rule
# ---------------------------------------------------------------------------

def check_groups(found, result):
    for device in found:
        if device.group not in ("dummy", "Q1", "Q2"):
            result.faults.append(f"collector of the device at {device.x},{device.y} dbu is on {device.group}")


def check_centroids(found, result):
    groups = {name: [d for d in found if d.group == name] for name in ("Q1", "Q2")}
    for name, members in groups.items():
        result.figures[f"{name.lower()}_devices"] = len(members)
        if not members:
            result.faults.append(f"no {name} device found")
    if result.faults:
        return
    if len(groups["Q1"]) != len(groups["Q2"]):
        result.faults.append(f"Q1 has {len(groups['Q1'])} devices and Q2 has {len(groups['Q2'])}")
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


def check_dummies(found, result):
    active = [d for d in found if d.group in ("Q1", "Q2")]
    if not active:
        return
    step_x = pitch([d.x for d in found])
    step_y = pitch([d.y for d in found])
    if step_x is None or step_y is None:
        result.faults.append("dummy position holds no device: the array has a single row or column")
        return
    tolerance = min(step_x, step_y) / 4
    left, right = min(d.x for d in active), max(d.x for d in active)
    bottom, top = min(d.y for d in active), max(d.y for d in active)
    columns = round((right - left) / step_x) + 3
    rows = round((top - bottom) / step_y) + 3
    missing = []
    for row in range(rows):
        for column in range(columns):
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                continue
            x = left + (column - 1) * step_x
            y = bottom + (row - 1) * step_y
            here = [d for d in found if abs(d.x - x) <= tolerance and abs(d.y - y) <= tolerance]
            if not any(d.group == "dummy" for d in here):
                missing.append(f"{x:.0f},{y:.0f}")
    result.figures["dummy_positions"] = 2 * (columns + rows) - 4
    if missing:
        result.faults.append("dummy position holds no device at " + " ".join(missing) + " dbu")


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
        check_groups(found, result)
        check_centroids(found, result)
        check_dummies(found, result)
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
