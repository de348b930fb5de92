# ---------------------------------------------------------------------------
# bias.py   bias_generator rule
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import counts
from .common import (BIAS_LAYERS, BIAS_NET, DUMMY_NET, DUMMY_REACH, GRID_TOLERANCE_DBU, MINUS_NET,
                     MIRROR_TOLERANCE_DBU, PLUS_NET, RESISTORS, SUPPLY_NET, MatchingError, Result,
                     check_row_likeness, commonest, mirror_terminal_fault, names, pitch_fault, word_list)
from .grid import consensus, fit_matched
from .mirror import MirrorNets
from .nets import StackNets, check_shorts
from .placed import PLACED_RULES, count_placements, judge_placed, placements
from .reading import flattened, inner_point, region, require


# Metal and via layers above Cont, for the generator alone and for a parent of placed cells
BIAS_STACK   = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
PARENT_STACK = tuple(StackNets.STACK[1:])


class BiasNets(MirrorNets):
    """NMOS and PMOS devices and their nets, with the port labels as net names, on a flat layout."""

    def __init__(self, layout, top, stack=BIAS_STACK):
        self.start(layout, top)
        polygons, labels = self.polygons, self.labels

        # PolyRes is cut out of the poly, so that an rppd body does not join its two heads.
        activ, select, well, body = (polygons(name) for name in ("Activ", "pSD", "NWell", "PolyRes"))
        poly = polygons("GatPoly") - body
        contact = polygons("Cont")
        self.layers = {name: polygons(name) for name in stack}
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

        layers = [contact] + [self.layers[name] for name in stack]
        for layer in (p_diffusion, n_diffusion, poly, n_tap, p_tap, well, *layers):
            self.l2n.connect(layer)
        for layer in (p_diffusion, n_diffusion, poly, n_tap, p_tap):
            self.l2n.connect(layer, contact)
        self.l2n.connect(n_tap, well)
        for lower, upper in zip(layers, layers[1:]):
            self.l2n.connect(lower, upper)
        if "TopMetal1" in stack:
            plate, cut = polygons("MIM"), polygons("Vmim")
            self.l2n.connect(plate)
            self.l2n.connect(plate, cut)
            self.l2n.connect(cut, self.layers["TopMetal1"])
        for metal in (name for name in stack if "Metal" in name):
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

    The references are the largest set of NMOS that share a gate net, a drain net and a source
    net that carries no port label and reaches the resistor. The drain keeps a diode moved onto
    the resistor's net out of the set.
    """
    sets = {}
    for device in nmos:
        for terminal, other in (("source", "drain"), ("drain", "source")):
            name, key = device.nets[terminal]
            if name or key not in resistor_keys:
                continue
            members = sets.setdefault((device.key("gate"), key, device.key(other)), [])
            if device not in members:
                members.append(device)
    if not sets:
        raise MatchingError(f"{cell}: no reference NMOS (a diffusion on an unlabelled net that reaches the "
                            "resistor) is drawn")
    most = max(len(members) for members in sets.values())
    leaders = [keys for keys, members in sets.items() if len(members) == most]
    if len(leaders) > 1:
        raise MatchingError(f"{cell}: {len(leaders)} sets of {most} NMOS each share a gate net, a resistor net and "
                            "a drain net, so the references can't be told")
    gate, source, _ = leaders[0]
    for device in sets[leaders[0]]:
        device.role = "reference"
    return sets[leaders[0]], gate, source


def tied(device, net):
    return all(on(device, terminal, net) for terminal in ("gate", "source", "drain"))


def find_diode(nmos, references, gate, cell):
    """The NMOS on the references' gate net with one diffusion on VSS, or None.

    The diode is looked for in the reference row and, of the references' size, off it. Failing
    that, an untied NMOS of their size between the row's dummies is taken by its place alone,
    so that a diode moved off its nets is named as the diode.
    """
    row_y = consensus([device.y for device in references])
    centre = sum(device.x for device in references) / len(references)
    size = commonest(references, "size")
    others = [device for device in nmos if device not in references]
    candidates = [device for device in others if device.key("gate") == gate and one_diffusion_on(device, DUMMY_NET)
                  and (abs(device.y - row_y) <= GRID_TOLERANCE_DBU or device.size == size)]
    if not candidates:
        dummies = [device.x for device in others if device.size == size and tied(device, DUMMY_NET)
                   and abs(device.y - row_y) <= GRID_TOLERANCE_DBU]
        low = max((x for x in dummies if x < centre), default=float("-inf"))
        high = min((x for x in dummies if x > centre), default=float("inf"))
        candidates = [device for device in others if device.size == size and not tied(device, DUMMY_NET)
                      and low < device.x < high]
    if not candidates:
        return None

    def rank(device):
        return device.size != size, abs(device.y - row_y) > GRID_TOLERANCE_DBU, abs(device.x - centre)

    ranked = sorted(candidates, key=rank)
    if len(ranked) > 1 and rank(ranked[0]) == rank(ranked[1]):
        raise MatchingError(f"{cell}: {ranked[0]} and {ranked[1]} could each be the diode")
    diode = ranked[0]
    diode.role = "diode"
    return diode


def check_diode(diode, gate, result):
    off = []
    if diode.key("gate") != gate:
        off.append("its gate off the references' gate net")
    if not one_diffusion_on(diode, DUMMY_NET):
        both = on(diode, "source", DUMMY_NET)
        off.append(f"{'both diffusions' if both else 'no diffusion'} on {DUMMY_NET}")
    if off:
        result.faults.append(f"{diode} has " + " and ".join(off))


@dataclass
class MatchedRow:
    name:     str     # "copy" or "reference"
    members:  list    # the matched devices
    sources:  dict    # matched device to the key of its source net
    others:   list    # every other device of the same kind
    supply:   str
    on_pitch: bool    # whether the dummies stand at the row's pitch
    dummies:  list = field(default_factory=list)
    expected: int  = 0    # matched positions of the sizing, 0 where the row is not widened to them
    strays:   list = field(default_factory=list)    # untied devices at matched positions, off the matched nets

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


def widen(first, last, count, line):
    """First column of count matched positions that cover first to last.

    The span is placed where the most untied devices of the line stand on it and the most tied
    ones at its two ends, so that a matched device off its nets keeps its name instead of being
    taken for a dummy. line holds (column, tied) of every other device in the row's line.
    """
    def agreement(start):
        inside = sum(start <= column < start + count and not tied for column, tied in line)
        ends = sum(column in (start - 1, start + count) and tied for column, tied in line)
        return inside + ends, -start

    return max(range(last - count + 1, first + 1), key=agreement)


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
    line = line_devices(row, row_y)
    if row.expected > last - first + 1:
        first = widen(first, last, row.expected, [(column(device.x), tied(device, row.supply)) for device in line])
        last = first + row.expected - 1

    between = [device for device in line if first <= column(device.x) <= last]
    if row.expected:
        row.strays = [device for device in between if not tied(device, row.supply)]
        for device in row.strays:
            device.role = row.name
    for device in between:
        if device not in row.strays:
            result.faults.append(f"{device} stands among the matched devices of the {row.where}")
    line = [device for device in line if device not in between]

    taken = columns + [column(device.x) for device in between]
    for position in range(first, last + 1):
        held = taken.count(position)
        x = origin + position * step
        if held == 0:
            result.faults.append(f"matched position holds no device at {x:g},{row_y:g} dbu of the {row.where}")
        elif held > 1:
            result.faults.append(f"position {x:g},{row_y:g} dbu of the {row.where} holds {held} devices")

    if row.on_pitch:
        pitch_dummies(row, line, column, origin, step, row_y, first, last, result)
    else:
        nearest_dummies(row, line, step, row_y, result)

    # positions, each axis on its own
    for device in row.members + row.strays:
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


def other_diffusion(device, key):
    return device.key("drain") if device.key("source") == key else device.key("source")


def check_strays(strays, references, gate, source, result):
    drain = other_diffusion(references[0], source)
    for device in strays:
        off = []
        if device.key("gate") != gate:
            off.append("gate")

        # The drain is looked for on the diffusion that the source leaves, so that a source off RS
        # does not flag a drain that is still on the references' drain net.
        diffusions = [device.key("source"), device.key("drain")]
        if source in diffusions:
            diffusions.remove(source)
        else:
            off.append("source")
        if drain not in diffusions:
            off.append("drain")
        if off:
            result.faults.append(f"{device} has its {word_list(off)} off the nets of the other references")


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


def check_bias(layout, top, sizing, joined=()):
    k = counts.references(sizing)

    # Devices are read on a flat copy, and the placed arrays on the hierarchy as drawn.
    arrays = placements(layout, top, PLACED_RULES)
    flat, flat_top = flattened(layout, top)
    require(flat, flat_top, BIAS_LAYERS)
    nets = BiasNets(flat, flat_top)
    found = nets.transistors()
    nmos = [device for device in found if device.kind == "NMOS"]
    pmos = [device for device in found if device.kind == "PMOS"]

    copies = find_copies(pmos, top.name)
    references, gate, source = find_references(nmos, nets.resistor_keys, top.name)
    diode = find_diode(nmos, references, gate, top.name)

    result = Result(top.name)
    result.figures.update({"devices": len(found), "copies": len(copies), "references": len(references)})
    check_shorts(nets, result, joined)
    if diode is None:
        result.faults.append(f"no diode NMOS stands in the reference row (gate on the references' gate net, "
                             f"one diffusion on {DUMMY_NET})")
    else:
        check_diode(diode, gate, result)

    if len(copies) != counts.BIAS_COPIES:
        result.faults.append(f"the copy row holds {len(copies)} cop{'y' if len(copies) == 1 else 'ies'}, "
                             f"where the bias generator has {counts.BIAS_COPIES}")

    # The copies keep no pitch to their dummies, whose gates stand apart from the joined ones.
    copies.sort(key=lambda device: device.x)
    matched = sorted(references + ([diode] if diode else []), key=lambda device: device.x)
    sources = {device: source for device in references}
    if diode:
        sources[diode] = key_on(diode, DUMMY_NET)
    rows = [MatchedRow("copy", copies, {device: key_on(device, SUPPLY_NET) for device in copies},
                       [device for device in pmos if device not in copies], SUPPLY_NET, False),
            MatchedRow("reference", matched, sources, [device for device in nmos if device not in matched],
                       DUMMY_NET, True, expected=k + 1)]
    for row in rows:
        if not place_matched(row, result):
            continue
        check_row_likeness(row.members + row.strays + row.dummies, result, f"the {row.where}", row.name)
        check_sources(row, result)
        check_ties(row, result)

    # A reference off its nets still counts where it stands, and is named for its nets.
    strays = rows[1].strays
    check_strays(strays, references, gate, source, result)
    held = len(references) + len(strays)
    if held != k:
        result.faults.append(f"the reference row holds {held} reference{'' if held == 1 else 's'}, "
                             f"where the sizing has k = {k}")
    if diode:
        check_interleaving(references + strays, diode, result)

    count_placements(arrays, {RESISTORS: 1}, top.name, result)
    judge_placed(layout, top, arrays, nets, result, PLACED_RULES, sizing, resistor_ports(source))
    return result


def resistor_ports(source):
    """Port names of the generator's rppd_array: MINUS is tied to VSS, and PLUS is the references' source net."""
    return {DUMMY_NET: [MINUS_NET, DUMMY_NET], source: [PLUS_NET]}
