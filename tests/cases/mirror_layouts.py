# ---------------------------------------------------------------------------
# mirror_layouts.py   altered unit_mirror layouts for tests
# ---------------------------------------------------------------------------

import copy

import klayout.db as db

from tests.cases import layouts
from wimtherm import design, kit
from wimtherm.cells import unit_mirror
from wimtherm.cells import geometry as g
from wimtherm.cells.devices import um

SLIT = 10


def sizing(p=None):
    table = copy.deepcopy(design.sizing())
    if p is not None:
        table["p"] = p
    return table


def mirror(p=None):
    """Layout, cell and plan of a drawn unit_mirror."""
    table = sizing(p)
    layout, cell = unit_mirror.layout(table)
    return layout, cell, unit_mirror.plan(table)


# The row's columns are 0 (left dummy), 1 to p+1 (units) and p+2 (right dummy).
def last_column(plan):
    return plan.p + 2


def centre(plan, column):
    """Channel centre of the device in column, in dbu."""
    gate = plan.unit_box(column, plan.unit.gates[0])
    return plan.unit_x(column) + plan.unit_width / 2, (gate[1] + gate[3]) / 2


def instance(cell, plan, column):
    wanted = db.Trans(1, False, plan.unit_dx(column), 0)
    for candidate in cell.each_inst():
        if candidate.trans == wanted:
            return candidate
    raise LookupError(f"no unit-row device in column {column}")


def move(cell, plan, column, dx, dy):
    instance(cell, plan, column).transform(db.Trans(dx, dy))


def remove(cell, plan, column):
    instance(cell, plan, column).delete()


def widen(cell, plan, column, extra=100):
    """Redraw one row device wider by extra dbu, its channel centre kept in place."""
    wider = kit.pcell(cell.layout(), "pmos", w=um((plan.unit_w + extra) / 1000), l=um(plan.unit_l / 1000), ng="1")
    found = instance(cell, plan, column)
    found.cell_index = wider.cell_index()
    found.transform(db.Trans(extra // 2, 0))


def cut_gate(cell, plan, column):
    """Cut the poly bridge between a row device's gate and its contact pad."""
    gate = plan.unit_box(column, plan.unit.gates[0])
    edge = gate[0] if column == 0 else gate[2]
    layouts.cut(cell, "GatPoly", g.box(edge - SLIT, gate[1] - SLIT, edge + SLIT, gate[3] + SLIT))


def dummy_edge(plan, column):
    """The dummy's Activ edge that faces the ring, where its Metal1 block begins."""
    return plan.unit_x(column) if column == 0 else plan.unit_x(column) + plan.unit_width


def block_slit(plan, column, bottom, top):
    edge = dummy_edge(plan, column)
    if column == 0:
        return g.box(edge - 2 * SLIT, bottom, edge, top)
    return g.box(edge, bottom, edge + 2 * SLIT, top)


def cut_dummy_drain(cell, plan, column):
    """Part the dummy's drain stripe from the Metal1 block that ties it to the ring."""
    drain = plan.drain(column)
    layouts.cut(cell, "Metal1", block_slit(plan, column, drain[1] - SLIT, plan.unit_height + SLIT))


def cut_source(cell, plan, column):
    """Cut the source strap of a row device down to the ring, and a dummy's block beside it."""
    source = plan.source(column)
    _, bottom, _, _ = plan.ring_inner
    if column in (0, last_column(plan)):
        layouts.cut(cell, "Metal1", block_slit(plan, column, bottom - SLIT, source[3] + SLIT))
    middle = (bottom + source[1]) // 2
    layouts.cut(cell, "Metal1", g.box(source[0] - 3 * SLIT, middle - SLIT, source[2] + 3 * SLIT, middle + SLIT))


def ring_slit(plan, side):
    """A slit one unit wide across one side of the tap ring, short of the pSD inside it."""
    inner = g.box(*plan.ring_inner)
    outer = inner.enlarged(unit_mirror.RING, unit_mirror.RING)
    reach = unit_mirror.PSD_INSET // 2

    # off the middle of the bottom side, where the VDD label sits
    x = inner.left + inner.width() // 3
    y = inner.center().y
    if side == "left":
        return g.box(outer.left - reach, y, inner.left + reach, y + 1)
    if side == "right":
        return g.box(inner.right - reach, y, outer.right + reach, y + 1)
    if side == "bottom":
        return g.box(x, outer.bottom - reach, x + 1, inner.bottom + reach)
    return g.box(x, inner.top - reach, x + 1, outer.top + reach)


def cut_ring(cell, plan, side):
    layouts.cut_ring(cell, ring_slit(plan, side))


def ring_frame(plan):
    inner = g.box(*plan.ring_inner)
    return db.Region(inner.enlarged(unit_mirror.RING, unit_mirror.RING)) - db.Region(inner)


def erase(cell, name, area):
    shapes = g.shapes(cell, name)
    kept = db.Region(shapes) - area
    shapes.clear()
    shapes.insert(kept)


def remove_ring(cell, plan):
    """Erase the tap ring's Activ, Metal1 and contacts."""
    for name in ("Activ", "Metal1", "Cont"):
        erase(cell, name, ring_frame(plan))


def remove_ring_contacts(cell, plan):
    erase(cell, "Cont", ring_frame(plan))


def pair_instance(cell, plan, unit):
    wanted = db.Trans(plan.pair_left(unit), plan.switch_y)
    for candidate in cell.each_inst():
        if candidate.trans == wanted:
            return candidate
    raise LookupError(f"no switch pair over unit {unit}")


def move_pair(cell, plan, unit, dx, dy):
    pair_instance(cell, plan, unit).transform(db.Trans(dx, dy))


def remove_pair(cell, plan, unit):
    pair_instance(cell, plan, unit).delete()


def pair_centre(plan, unit):
    """Centre of the middle diffusion of the switch pair over unit, in dbu."""
    middle = sum(gate[0] + gate[2] for gate in plan.switch.gates) / 4
    activ = plan.switch.activ
    return plan.pair_left(unit) + middle, plan.switch_y + (activ[1] + activ[3]) / 2


def swap_labels(cell, metal, first, second):
    layouts.relabel(cell, metal, first, "swapped")
    layouts.relabel(cell, metal, second, first)
    layouts.relabel(cell, metal, "swapped", second)


def remove_devices(cell):
    for found in list(cell.each_inst()):
        found.delete()
