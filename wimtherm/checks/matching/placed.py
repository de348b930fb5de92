# ---------------------------------------------------------------------------
# placed.py   arrays judged where a parent cell places them
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

import klayout.db as db

from wimtherm import kit

from .common import CAPACITOR_LAYERS, CAPACITORS, RESISTOR_LAYERS, RESISTORS, MatchingError, names
from .passives import check_capacitors, check_resistors
from .reading import inner_point, region, texts

# rule, layers it reads, and metals whose port labels name its nets
PLACED_RULES = {
    RESISTORS:  (check_resistors,  RESISTOR_LAYERS,  ["Metal1"]),
    CAPACITORS: (check_capacitors, CAPACITOR_LAYERS, ["TopMetal1", "Metal5"]),
}


@dataclass
class Placement:
    name:   str              # the array's rule, rppd_array or cmim_array
    trans:  db.ICplxTrans    # the array's own frame to the checked cell
    box:    db.Box           # in the checked cell
    parent: str              # the cell that places it

    def __str__(self):
        origin = self.trans.disp
        return f"{self.name} at {origin.x:g},{origin.y:g} dbu"


def family(cell_name):
    match = re.fullmatch(r"(\w+?)(\$\d+)?", cell_name)
    return match.group(1) if match and match.group(1) in PLACED_RULES else None


def port_name(label):
    """The array's own port name of a parent label, which a parent of several copies ends in _<n>."""
    return re.sub(r"_\d+$", "", label)


def placements(layout, top):
    """Every rppd_array and cmim_array placed anywhere below top, each array member on its own."""
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            name = family(child.name)
            for member in instance.cell_inst.each_cplx_trans():
                whole = trans * member
                if name:
                    found.append(Placement(name, whole, child.bbox().transformed(whole), cell.name))
                else:
                    walk(child, whole)

    walk(top, db.ICplxTrans())
    return found


def tally(found, result):
    for name in sorted({placement.name for placement in found}):
        result.figures[f"{name}s"] = sum(placement.name == name for placement in found)


def count_placements(found, required, cell, result):
    """Faults for a cell that must place a given number of arrays of each kind."""
    for name, wanted in required.items():
        held = sum(placement.name == name for placement in found)
        result.figures[f"{name}s"] = held
        if held != wanted:
            result.faults.append(f"{cell} holds {held} {name}{'' if held == 1 else 's'}, where its schematic "
                                 f"holds {wanted}")


# ---------------------------------------------------------------------------
# Clipping
# ---------------------------------------------------------------------------

def clip(layout, top, placement, parent_nets, ports):
    """The checked cell's shapes within the array's box, in the array's own frame.

    Every labelled metal of the clip gets the port names of the parent net under it, so that a
    net reached only through the parent is named as placed. ports maps a parent net key to the
    array's port names on that net.
    """
    _, layer_names, labelled = PLACED_RULES[placement.name]
    clipped = db.Layout()
    clipped.dbu = layout.dbu
    cell = clipped.create_cell(placement.name)
    back = placement.trans.inverted()
    label_layers = [f"{metal}.text" for metal in labelled]

    # shapes and texts within the box
    for name in layer_names:
        if name in label_layers:
            continue
        target = cell.shapes(clipped.layer(kit.layer_info(name)))
        if not name.endswith(".text"):
            target.insert((region(layout, top, name) & db.Region(placement.box)).transformed(back))
            continue
        for text in texts(layout, top, name):
            if placement.box.contains(text.position()):
                target.insert(text.transformed(back))

    # port labels from the parent's nets
    for metal, text_layer in zip(labelled, label_layers):
        target = cell.shapes(clipped.layer(kit.layer_info(text_layer)))
        for polygon in region(clipped, cell, metal).merged().each():
            point = inner_point(polygon)
            name, key = parent_nets.net_at(metal, placement.trans * point)
            for port in ports.get(key) or sorted({port_name(label) for label in names(name)}):
                target.insert(db.Text(port, db.Trans(point)))
    return clipped, cell


def judge_placed(layout, top, found, parent_nets, result, ports=None):
    """The faults of every placed array, each prefixed with where the array is.

    A placed array that can't be judged is a fault of the parent, because its parent has drawn
    it wrong rather than handed the check a wrong file.
    """
    ports = ports or {}
    joined = [set(port_names) for port_names in ports.values() if len(port_names) > 1]
    for placement in found:
        rule = PLACED_RULES[placement.name][0]
        clipped, cell = clip(layout, top, placement, parent_nets, ports)

        try:
            placed = rule(clipped, cell, joined)
        except MatchingError as error:
            message = str(error).removeprefix(f"{placement.name}: ")
            result.faults.append(f"{placement}: {message}")
            continue
        result.faults += [f"{placement}: {fault}" for fault in placed.faults]
