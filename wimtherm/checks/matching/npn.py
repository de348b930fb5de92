# ---------------------------------------------------------------------------
# npn.py   npn_array and guard ring rule
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from wimtherm import kit

from .common import (ARRAY_LAYERS, BIAS, CAPACITORS, CENTROID_LIMIT_DBU, DUMMY_NET, GRID_TOLERANCE_DBU,
                     GROUP_NETS, MIRROR, PAIR_RINGS, RESISTORS, SIDES, TERMINAL_SEARCH, TERMINALS,
                     MatchingError, Result, names, net_text, sides_text, touched_sides, word_list)
from .grid import fit
from .nets import Nets, check_shorts, ring_nets
from .reading import region, require, texts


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


def rule(cell_name):
    """Whether the cell must hold devices, and how many guard rings, read from its name."""
    if re.fullmatch(r"npn_array_m\d+", cell_name):
        return True, 1
    if cell_name == "guard_ring":
        return False, 1
    if cell_name == "guard_ring_pair":
        return False, 2
    raise MatchingError(f"{cell_name}: no matching rule for this cell (npn_array_m<m>, {MIRROR}, "
                        f"{RESISTORS}, {CAPACITORS}, {BIAS}, guard_ring, guard_ring_pair and a cell that places "
                        "one of the first five have one)")


def has_rule(cell_name):
    try:
        rule(cell_name)
    except MatchingError:
        return False
    return True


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
    found_nets = ring_nets(nets, ring, contacts, "guard ring", result)
    result.figures["ring_net"] = ",".join(net or "unnamed" for net in found_nets)
    for net in found_nets:
        if DUMMY_NET not in names(net):
            result.faults.append(f"guard ring is on {net_text(net)}, not {DUMMY_NET}")


# ---------------------------------------------------------------------------
# The rule
# ---------------------------------------------------------------------------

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


def check_npn(layout, top, joined=()):
    holds_devices, rings = rule(top.name)
    if holds_devices:
        require(layout, top, ARRAY_LAYERS)
    result = Result(top.name)
    nets = Nets(layout, top)
    check_shorts(nets, result, joined)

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
