# ---------------------------------------------------------------------------
# mirror.py   unit_mirror rule
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from . import counts
from .common import (BIAS_NET, MIRROR_LAYERS, MIRROR_TOLERANCE_DBU, SIDES, SUPPLY_NET, MatchingError, Result,
                     check_row_likeness, mirror_terminal_fault, names, net_text, pitch_fault, sides_text,
                     touched_sides, word_list)
from .grid import consensus, fit_row
from .nets import Nets, check_shorts, ring_nets
from .reading import region, require, texts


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
        self.start(layout, top)
        polygons, labels = self.polygons, self.labels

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


def selection_lines(layout, top):
    """Indices k of the SEL<k> port labels, in order."""
    return sorted({int(match.group(1)) for text in texts(layout, top, "Metal2.text")
                   if (match := re.fullmatch(r"SEL(\d+)", text.string))})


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


def row_start(single_columns, pair_columns, units):
    """Column of unit 0, where the most row devices and switch pairs agree with the count of units.

    The row devices count as much as the pairs, so that a moved switch pair does not rename the
    units below it.
    """
    taken = single_columns + pair_columns
    starts = range(min(taken) - units, max(taken) + 2)

    def agreement(start):
        row = sum(start - 1 <= column <= start + units for column in single_columns)
        over = sum(start <= column < start + units for column in pair_columns)
        return row + over, over, -start

    return max(starts, key=agreement)


def place_mirror(singles, pairs, units_wanted, result):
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

    columns = [column(pair.x) for pair in pairs]
    first = row_start([column(device.x) for device in singles], columns, units_wanted)
    last = first + units_wanted - 1

    # every switch pair names the unit below it
    for pair, position in zip(pairs, columns):
        if first <= position <= last:
            pair.unit = position - first
            pair.role = f"switch pair {pair.unit}"
        else:
            result.faults.append(f"{pair} stands over no unit of the row")
    for position in range(first, last + 1):
        count = columns.count(position)
        where = f"unit {position - first} at {origin + position * step:g} dbu"
        if count == 0 and pairs:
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
    placed = [(pair, position) for pair, position in zip(pairs, columns) if pair.unit >= 0]
    if placed:
        shift = consensus([pair.x - (origin + position * step) for pair, position in placed])
        pair_y = consensus([pair.y for pair, _ in placed])
        for pair, position in placed:
            x = origin + position * step + shift
            dx, dy = pair.x - x, pair.y - pair_y
            if max(abs(dx), abs(dy)) > MIRROR_TOLERANCE_DBU:
                result.faults.append(pitch_fault(pair, dx, dy, x, pair_y, "position in the switch row"))
    return units, dummies, units + dummies + [device for devices in at.values() for device in devices]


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
        if pair.unit < 0:
            continue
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
    found_nets = ring_nets(nets, ring, contacts, "tap ring", result)
    result.figures["ring_net"] = ",".join(net or "unnamed" for net in found_nets)
    for net in found_nets:
        if SUPPLY_NET not in names(net):
            result.faults.append(f"tap ring is on {net_text(net)}, not {SUPPLY_NET}")


def check_mirror(layout, top, sizing, joined=()):
    units_wanted = counts.mirror_units(sizing)

    # Flattened first, because the extractor otherwise places each device in its PCell's own frame.
    top.flatten(True)
    require(layout, top, MIRROR_LAYERS)
    nets = MirrorNets(layout, top)
    found = nets.transistors()
    if not found:
        raise MatchingError(f"{top.name}: no PMOS device (gate poly over P+ Activ in the NWell) is drawn")

    result = Result(top.name)
    result.figures["devices"] = len(found)
    check_shorts(nets, result, joined)

    # counts from the sizing
    sizing_text = f"the sizing (p = {units_wanted - 1})"
    selection = selection_lines(layout, top)
    if selection != list(range(units_wanted)):
        drawn = word_list([f"SEL{line}" for line in selection]) or "no SEL<k> port label"
        verb = "are" if len(selection) > 1 else "is"
        result.faults.append(f"{drawn} {verb} drawn, where {sizing_text} gives SEL0 to SEL{units_wanted - 1}")
    singles, pairs, faults = by_activ(found, nets)
    result.faults += faults
    if len(pairs) != units_wanted:
        result.faults.append(f"{sizing_text} needs {units_wanted} switch pairs, and {len(pairs)} are drawn")
    units, dummies, row = place_mirror(singles, pairs, units_wanted, result)
    result.figures["units"] = len(units)
    check_row_likeness(row, result)
    check_tap_ring(layout, top, nets, found, result)
    check_mirror_terminals(units, dummies, pairs, result)
    return result
