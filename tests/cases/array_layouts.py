# ---------------------------------------------------------------------------
# array_layouts.py   altered rppd_array and cmim_array layouts for tests
# ---------------------------------------------------------------------------

import copy

import klayout.db as db

from tests.cases import layouts
from wimtherm import design, kit
from wimtherm.cells import cmim_array, rppd_array
from wimtherm.cells import geometry as g
from wimtherm.cells.devices import um

SLIT = 10


def erase(cell, name, area):
    shapes = g.shapes(cell, name)
    kept = db.Region(shapes) - db.Region(area)
    shapes.clear()
    shapes.insert(kept)


def instance_at(cell, x, y):
    for candidate in cell.each_inst():
        if candidate.trans.disp == db.Vector(x, y):
            return candidate
    raise LookupError(f"no device placed at {x},{y}")


def remove_devices(cell):
    for found in list(cell.each_inst()):
        found.delete()


# ---------------------------------------------------------------------------
# rppd_array
# ---------------------------------------------------------------------------
# Row positions are 0 (left dummy), 1 to count (segments) and count + 1 (right dummy).

def sizing(segments=None, length=None):
    table = copy.deepcopy(design.sizing())
    if segments is not None:
        table["resistor"]["segments"] = segments
    if length is not None:
        table["resistor"]["l"] = length
    return table


def resistors(segments=None, length=None):
    """Layout, cell and plan of a drawn rppd_array."""
    table = sizing(segments, length)
    layout, cell = rppd_array.layout(table)
    return layout, cell, rppd_array.plan(table)


def last_position(plan):
    return plan.count + 1


def body_centre(plan, position):
    """Centre of the PolyRes body, which the PCell draws from its origin."""
    return plan.x(position) + plan.width / 2, plan.length / 2


def segment(cell, plan, position):
    return instance_at(cell, plan.x(position), 0)


def move_segment(cell, plan, position, dx, dy):
    segment(cell, plan, position).transform(db.Trans(dx, dy))


def remove_segment(cell, plan, position):
    segment(cell, plan, position).delete()


def resize_segment(cell, plan, position, wider=0, longer=0):
    """Redraw one segment wider or longer by an even number of dbu, its body centre kept in place."""
    other = kit.pcell(cell.layout(), "rppd", w=um((plan.width + wider) / 1000),
                      l=um((plan.length + longer) / 1000), b="0")
    found = segment(cell, plan, position)
    found.cell_index = other.cell_index()
    found.transform(db.Trans(-wider // 2, -longer // 2))


def cut_joint(cell, plan, first):
    """Cut the Metal1 joint between segment first and first + 1 in the gap between their heads."""
    top = first % 2 == 1
    left, right = plan.head(first, top), plan.head(first + 1, top)
    middle = (left[2] + right[0]) // 2
    layouts.cut(cell, "Metal1", g.box(middle - SLIT, left[1] - SLIT, middle + SLIT, left[3] + SLIT))


def cut_dummy_head(cell, plan, end, upper):
    """Part one head of a dummy from the Metal1 run that ties it to the guard ring."""
    position = 0 if end == "left" else last_position(plan)
    head = plan.head(position, upper)
    ring_left, _, ring_right, _ = plan.ring_inner
    middle = (ring_left + head[0]) // 2 if end == "left" else (head[2] + ring_right) // 2
    layouts.cut(cell, "Metal1", g.box(middle - SLIT, head[1] - SLIT, middle + SLIT, head[3] + SLIT))


def bridge_joints(cell, plan):
    """Metal1 across the top heads of segments 2 and 3, which joins the joints 1-2 and 3-4."""
    left, right = plan.head(2, True), plan.head(3, True)
    g.shapes(cell, "Metal1").insert(g.box(left[0], left[1], right[2], right[3]))


def uncover_segment(cell, plan, position):
    """Flatten the cell and cut SalBlock off a band across the middle of one body."""
    cell.flatten(True)
    x, y = body_centre(plan, position)
    layouts.cut(cell, "SalBlock", g.box(plan.x(position), y - 500, plan.x(position) + plan.width, y + 500))


def move_label(cell, metal, name, head):
    """Move the port label name to the centre of a head box."""
    shapes = g.shapes(cell, f"{metal}.text")
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == name:
            shape.text = db.Text(name, db.Trans((head[0] + head[2]) // 2, (head[1] + head[3]) // 2))


def remove_head(cell, plan, position, upper):
    """Flatten the cell and cut away the GatPoly of one head, up to the body."""
    cell.flatten(True)
    x = plan.x(position)
    if upper:
        area = g.box(x - SLIT, plan.length, x + plan.width + SLIT, plan.length + 1000)
    else:
        area = g.box(x - SLIT, -1000, x + plan.width + SLIT, 0)
    layouts.cut(cell, "GatPoly", area)


def keep_one(cell):
    """Delete every device instance but the first."""
    for found in list(cell.each_inst())[1:]:
        found.delete()


def ring_box(plan):
    return g.box(*plan.ring_inner)


# ---------------------------------------------------------------------------
# cmim_array
# ---------------------------------------------------------------------------
# Grid positions are columns 0 to columns + 1 and rows 0 to rows + 1, the outer ones dummies.

def capacitors(rows=cmim_array.SIGNOFF_ROWS, columns=cmim_array.SIGNOFF_COLUMNS):
    """Layout, cell and plan of a drawn cmim_array."""
    layout, cell = cmim_array.layout(rows, columns)
    return layout, cell, cmim_array.plan(rows, columns)


def mim_centre(plan, column, row):
    x, y = plan.origin(column, row)
    return x + plan.unit / 2, y + plan.unit / 2


def mim_box(plan, column, row):
    x, y = plan.origin(column, row)
    return g.box(x, y, x + plan.unit, y + plan.unit)


def unit(cell, plan, column, row):
    return instance_at(cell, *plan.origin(column, row))


def move_unit(cell, plan, column, row, dx, dy):
    unit(cell, plan, column, row).transform(db.Trans(dx, dy))


def remove_unit(cell, plan, column, row):
    unit(cell, plan, column, row).delete()


def resize_unit(cell, plan, column, row, larger=100):
    """Redraw one device larger by an even number of dbu, its MIM centre kept in place."""
    size = um((plan.unit + larger) / 1000)
    other = kit.pcell(cell.layout(), "cmim", w=size, l=size)
    found = unit(cell, plan, column, row)
    found.cell_index = other.cell_index()
    found.transform(db.Trans(-larger // 2, -larger // 2))


def cut_tie(cell, plan, column, row):
    """Cut a dummy's TopMetal1 tie just outside its MIM, short of the TopVia1 pad."""
    box = mim_box(plan, column, row)
    centre = box.center()
    step_x, step_y = plan.outward(column, row)
    reach = cmim_array.TIE
    if step_x:
        edge = box.left - 500 if step_x < 0 else box.right + 500
        slit = g.box(edge - SLIT, centre.y - reach, edge + SLIT, centre.y + reach)
    else:
        edge = box.bottom - 500 if step_y < 0 else box.top + 500
        slit = g.box(centre.x - reach, edge - SLIT, centre.x + reach, edge + SLIT)
    layouts.cut(cell, "TopMetal1", slit)


def isolate_top_plate(cell, plan, column, row):
    """Open the units' TopMetal1 plate around one unit, so that its own TopMetal1 stands alone."""
    erase(cell, "TopMetal1", mim_box(plan, column, row).enlarged(500, 500))


def isolate_bottom_plate(cell, plan, column, row):
    """Open the units' Metal5 plate around one unit, clear of the PCell's own Metal5."""
    erase(cell, "Metal5", mim_box(plan, column, row).enlarged(800, 800))


# ---------------------------------------------------------------------------
# cmim_array placed in a parent
# ---------------------------------------------------------------------------

HOLDER       = "decoupling"
HOLDER_PLACE = db.Trans(db.Trans.R90, 40000, 5000)


def placed_capacitors():
    """Layout, parent cell, array cell and plan of a cmim_array placed turned in a small parent."""
    layout = kit.new_layout()
    array = layout.create_cell(cmim_array.NAME)
    cmim_array.draw(array)
    parent = layout.create_cell(HOLDER)
    parent.insert(db.CellInstArray(array.cell_index(), HOLDER_PLACE))
    return layout, parent, array, cmim_array.plan()
