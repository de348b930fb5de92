# ---------------------------------------------------------------------------
# frontend_layouts.py   altered thermal_frontend layouts for tests
# ---------------------------------------------------------------------------

import copy

import klayout.db as db

from tests.cases import bias_layouts as bias
from tests.cases import layouts
from wimtherm import design, kit
from wimtherm.cells import bias_generator, npn_array, rppd_array, select_drivers, thermal_frontend, unit_mirror
from wimtherm.cells import geometry as g

SLIT = 10


def sizing(p=None, m=None):
    table = copy.deepcopy(design.sizing())
    if p is not None:
        table["p"] = p
    if m is not None:
        table["m"] = m
    return table


def frontend(table=None, arrangement=None):
    """Layout and top cell of a freshly drawn front end, the smallest arrangement unless one is named."""
    table = table or design.sizing()
    if arrangement is None:
        return thermal_frontend.layout(table)
    layout = kit.new_layout()
    cell = layout.create_cell(thermal_frontend.NAME)
    thermal_frontend.draw(cell, table, arrangement)
    return layout, cell


def hbt_name(table=None):
    return npn_array.name((table or design.sizing())["m"])


# ---------------------------------------------------------------------------
# Where things are
# ---------------------------------------------------------------------------

def block(cell, name):
    """The top-level instance of one block."""
    found = [instance for instance in cell.each_inst() if instance.cell.name == name]
    if len(found) != 1:
        raise LookupError(f"{len(found)} instances of {name} in {cell.name}")
    return found[0]


def place(cell, name):
    """Origin of a placed block, as the check names it."""
    origin = block(cell, name).trans.disp
    return f"{origin.x},{origin.y}"


def resistor(cell):
    """The rppd_array instance inside the placed bias generator."""
    found = [instance for instance in block(cell, bias_generator.NAME).cell.each_inst()
             if instance.cell.name == rppd_array.NAME]
    if len(found) != 1:
        raise LookupError(f"{len(found)} {rppd_array.NAME} instances in {bias_generator.NAME}")
    return found[0]


def mirror_plan(table=None):
    return unit_mirror.plan(table or design.sizing())


def unit_activ(plan, column):
    """Activ box of a unit-row device in the mirror's own frame."""
    return g.box(*plan.unit_box(column, plan.unit.activ))


def mirror_pins(cell, table=None):
    """Pin boxes of the placed unit_mirror in the front end, from a mirror drawn alone for the same sizing."""
    layout = kit.new_layout()
    _, pins = unit_mirror.draw(layout.create_cell(unit_mirror.NAME), table or design.sizing(), False)
    trans = block(cell, unit_mirror.NAME).trans
    return {port: box.transformed(trans) for port, (_, box) in pins.items()}


# ---------------------------------------------------------------------------
# Damage inside a block
# ---------------------------------------------------------------------------

def cut_in_block(cell, name, layer_names, slit):
    """Cut a slit given in the block's own frame out of its own shapes."""
    for layer in layer_names:
        layouts.cut(block(cell, name).cell, layer, slit)


def remove_block(cell, name):
    found = block(cell, name)
    index = found.cell_index
    found.delete()
    cell.layout().prune_cell(index, -1)


def remove_resistor_segment(cell, position, table=None):
    found = resistor(cell).cell
    x = rppd_array.plan(table or design.sizing()).x(position)
    segments = [instance for instance in found.each_inst() if instance.trans.disp == db.Vector(x, 0)]
    if len(segments) != 1:
        raise LookupError(f"{len(segments)} segments placed at position {position}")
    segments[0].delete()


def bias_drawn(cell, places):
    """The placed bias generator with the device places of a generator drawn alone for the same sizing."""
    return bias.Drawn(cell.layout(), block(cell, bias_generator.NAME).cell, places)


# ---------------------------------------------------------------------------
# Damage in the front end's own shapes
# ---------------------------------------------------------------------------
# A block's own shapes on a layer are moved up into the front end, placed as before, and
# changed there. A block is flattened first where its devices must be reached.

def flatten_block(cell, name):
    block(cell, name).cell.flatten(True)


def lift(cell, name, layer):
    found = block(cell, name)
    shapes = g.shapes(found.cell, layer)
    g.shapes(cell, layer).insert(db.Region(shapes).transformed(found.trans))
    shapes.clear()


def cut_lifted(cell, name, layer_names, slit):
    """Lift the block's layers into the front end and cut a slit given in the block's own frame there."""
    trans = block(cell, name).trans
    for layer in layer_names:
        lift(cell, name, layer)
        layouts.cut(cell, layer, slit.transformed(trans))


def cut_vp_route(cell, table=None):
    """Part the front end's VP route from the mirror's VP line, just short of the line."""
    line = mirror_pins(cell, table)["VP"]
    layouts.cut(cell, "Metal2", g.box(line.left - 6 * SLIT, line.bottom - SLIT, line.left - 4 * SLIT, line.top + SLIT))


def cut_selection_line(cell, port, table=None):
    """Cut the Metal2 join from a mirror pin to the driver pin over it, in the gap between the two cells."""
    pin = mirror_pins(cell, table)[port]
    gap = (block(cell, unit_mirror.NAME).bbox().top + block(cell, select_drivers.NAME).bbox().bottom) // 2
    x = pin.center().x
    layouts.cut(cell, "Metal2", g.box(x - 20 * SLIT, gap - SLIT, x + 20 * SLIT, gap + SLIT))
