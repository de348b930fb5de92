# ---------------------------------------------------------------------------
# placed.py   cells judged where a parent places them
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from wimtherm import kit

from .common import CAPACITORS, MIRROR, RESISTORS, MatchingError, names
from .mirror import check_mirror
from .npn import check_npn
from .passives import check_capacitors, check_resistors
from .reading import inner_point, region


@dataclass(frozen=True)
class Rule:
    pattern:  str      # cell names it judges
    judge:    object   # (layout, cell, sizing, joined) to Result
    labelled: tuple    # metals whose port labels name its nets
    sized:    bool     # whether it reads the sizing


PLACED_RULES = {
    "npn_array": Rule(r"npn_array_m\d+", lambda layout, cell, sizing, joined: check_npn(layout, cell, joined),
                      ("Metal1", "Metal2", "Metal3"), False),
    MIRROR:      Rule(MIRROR, check_mirror, ("Metal1", "Metal2"), True),
    RESISTORS:   Rule(RESISTORS, lambda layout, cell, sizing, joined: check_resistors(layout, cell, joined),
                      ("Metal1",), False),
    CAPACITORS:  Rule(CAPACITORS, lambda layout, cell, sizing, joined: check_capacitors(layout, cell, joined),
                      ("TopMetal1", "Metal5"), False),
}


def base_name(cell_name):
    """The cell name without the $<n> that a reader adds to a repeated name."""
    return re.sub(r"\$\d+$", "", cell_name)


def family(cell_name, rules=PLACED_RULES):
    name = base_name(cell_name)
    return next((key for key, rule in rules.items() if re.fullmatch(rule.pattern, name)), None)


def port_name(label):
    """The placed cell's own port name of a parent label, which a parent of several copies ends in _<n>."""
    return re.sub(r"_\d+$", "", label)


# ---------------------------------------------------------------------------
# Placements
# ---------------------------------------------------------------------------

@dataclass(eq=False)
class Placement:
    name:      str              # cell name, npn_array_m2 for example
    family:    str              # key of its rule
    cell:      db.Cell          # the placed cell in the checked layout
    trans:     db.ICplxTrans    # the cell's own frame to the checked cell
    path:      tuple            # (parent cell, instance, array member) of every level down to it
    footprint: db.Region        # the area of its own shapes, holes filled, in the checked cell

    def __str__(self):
        origin = self.trans.disp
        return f"{self.name} at {origin.x:g},{origin.y:g} dbu"

    def holds(self, x, y):
        point = db.Point(round(x), round(y))
        return any(polygon.inside(point) for polygon in self.footprint.each())


def footprint(layout, cell, trans):
    shapes = db.Region()
    for index in layout.layer_indexes():
        shapes.insert(db.RecursiveShapeIterator(layout, cell, index))
    return shapes.merged().hulls().transformed(trans)


def walk(top, visit, enter):
    """Every instance member below top, depth first, as (cell, trans, path)."""
    def down(cell, trans, path):
        for index, instance in enumerate(cell.each_inst()):
            for member, placed in enumerate(instance.cell_inst.each_cplx_trans()):
                whole = trans * placed
                key = path + ((cell.cell_index(), index, member),)
                child = instance.cell
                if enter(child, whole, key):
                    visit(child, whole, key)
                    down(child, whole, key)

    down(top, db.ICplxTrans(), ())


def placements(layout, top, rules=PLACED_RULES):
    """Every cell with a rule placed anywhere below top, each array member on its own.

    A placed cell with a rule is not searched further, because its own rule judges what it places.
    """
    found = []

    def enter(cell, trans, path):
        key = family(cell.name, rules)
        if key is None:
            return True
        found.append(Placement(base_name(cell.name), key, cell, trans, path, footprint(layout, cell, trans)))
        return False

    walk(top, lambda *_: None, enter)
    return found


def tally(found, result):
    for name in sorted({placement.name for placement in found}):
        result.figures[f"{name}s"] = sum(placement.name == name for placement in found)


def count_placements(found, required, cell, result):
    """Faults for a cell that must place a given number of each kind, and none of any other."""
    held = {}
    for placement in found:
        held[placement.name] = held.get(placement.name, 0) + 1
    for name in list(required) + sorted(set(held) - set(required)):
        wanted, count = required.get(name, 0), held.get(name, 0)
        result.figures[f"{name}s"] = count
        if count != wanted:
            result.faults.append(f"{cell} holds {count} {name}{'' if count == 1 else 's'}, where its schematic "
                                 f"holds {wanted}")


# ---------------------------------------------------------------------------
# Clipping
# ---------------------------------------------------------------------------

def surroundings(layout, top, placement, window):
    """Shapes that touch window, leaving out the placed cell's own, by layer index.

    Returns the shapes of the cells above the placed one, those of every other instance, and
    the texts of both.
    """
    indexes = layout.layer_indexes()
    parent = {index: db.Region() for index in indexes}
    others = {index: db.Region() for index in indexes}
    labels = {index: db.Texts() for index in indexes}

    def take(cell, trans, path):
        above = placement.path[:len(path)] == path
        for index in indexes:
            own = cell.shapes(index)
            if own.is_empty():
                continue
            (parent if above else others)[index].insert(db.Region(own).transformed(trans))
            labels[index].insert(db.Texts(own).transformed(trans))

    def enter(cell, trans, path):
        return path != placement.path and cell.bbox().transformed(trans).touches(window)

    take(top, db.ICplxTrans(), ())
    walk(top, take, enter)
    return parent, others, labels


def clip(layout, top, placement, rule, parent_nets, naming):
    """The placed cell in its own frame, its hierarchy kept, with the parent's shapes over it.

    The cell's area is its own footprint and the rest of its bounding box that no other
    instance covers, so that a neighbour standing in the box is left out while the parent's
    shapes over the cell count. The cell's own port labels are replaced by the names of the
    parent nets under every labelled metal, so that a net reached only through the parent is
    named as placed.
    """
    clipped = db.Layout()
    clipped.dbu = layout.dbu
    cell = clipped.create_cell(placement.name)
    cell.copy_tree(placement.cell)
    label_layers = [kit.layer_info(f"{metal}.text") for metal in rule.labelled]

    def labelled(info):
        return any(info.is_equivalent(label) for label in label_layers)

    for index in clipped.layer_indexes():
        if labelled(clipped.get_info(index)):
            clipped.clear_layer(index)

    # area of the cell
    box = placement.cell.bbox().transformed(placement.trans)
    parent, others, labels = surroundings(layout, top, placement, box)
    neighbours = db.Region()
    for shapes in others.values():
        neighbours += shapes
    area = placement.footprint + (db.Region(box) - neighbours.merged().hulls())

    # parent shapes over it
    back = placement.trans.inverted()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if labelled(info):
            continue
        kept = (parent[index] + others[index]) & area
        texts = labels[index].interacting(area)
        if kept.is_empty() and texts.is_empty():
            continue
        target = cell.shapes(clipped.layer(info))
        target.insert(kept.transformed(back))
        target.insert(texts.transformed(back))

    # port labels from the parent's nets
    for metal in rule.labelled:
        target = cell.shapes(clipped.layer(kit.layer_info(f"{metal}.text")))
        for polygon in region(clipped, cell, metal).merged().each():
            point = inner_point(polygon)
            for port in naming(*parent_nets.net_at(metal, placement.trans * point)):
                target.insert(db.Text(port, db.Trans(point)))
    return clipped, cell


def port_names(placement, ports, bindings):
    """How a placed cell names a parent net: (name, key) to its port names.

    ports maps a parent net key to port names, for a net that carries no label or is named
    apart from its labels. bindings maps a family to the ports of each parent label where
    the names differ. Any other label names its port itself, without a copy suffix.
    """
    bound = bindings.get(placement.family, {})

    def naming(name, key):
        if key in ports:
            return ports[key]
        found = set()
        for label in names(name):
            found.update(bound.get(label, [port_name(label)]))
        return sorted(found)

    return naming


def joined_ports(ports, bindings, kind):
    """Port name sets that the parent puts on one net on purpose, for a placed cell of family kind."""
    sets = list(ports.values()) + list(bindings.get(kind, {}).values())
    return [set(port_list) for port_list in sets if len(port_list) > 1]


def judge_placed(layout, top, found, parent_nets, result, rules, sizing, ports=None, bindings=None):
    """The faults of every placed cell, each prefixed with where the cell stands.

    A placed cell that can't be judged is a fault of the parent, because its parent has drawn
    it wrong rather than handed the check a wrong file.
    """
    ports, bindings = ports or {}, bindings or {}
    for placement in found:
        rule = rules[placement.family]
        naming = port_names(placement, ports, bindings)
        clipped, cell = clip(layout, top, placement, rule, parent_nets, naming)
        try:
            placed = rule.judge(clipped, cell, sizing, joined_ports(ports, bindings, placement.family))
        except MatchingError as error:
            message = str(error).removeprefix(f"{placement.name}: ")
            result.faults.append(f"{placement}: {message}")
            continue
        result.faults += [f"{placement}: {fault}" for fault in placed.faults]
