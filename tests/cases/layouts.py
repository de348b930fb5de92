# ---------------------------------------------------------------------------
# layouts.py   altered npn_array and guard_ring layouts for tests
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import design, kit
from wimtherm.cells import guard_ring, npn_array, pair
from wimtherm.cells import geometry as g

RING_LAYERS = ["Activ", "pSD", "Metal1", "Cont"]


def array(m=2):
    return npn_array.layout(m)


def ring():
    return guard_ring.layout()


def ring_pair():
    return pair.guard_ring_pair_layout()


def write(layout, path):
    layout.write(str(path))
    return path


def write_sizing(table, path):
    """A sizing file that holds the [sizing] table alone."""
    path.write_text("\n".join(design.toml_table("sizing", table)) + "\n")
    return path


def drop_layer(path, name):
    """Rewrite a GDS without one layer.

    The PCell context is left out, because with it the reader rebuilds the devices from the kit.
    """
    layout = db.Layout()
    layout.read(str(path))
    layout.delete_layer(layout.find_layer(kit.layer_info(name)))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def device_instance(cell, column, row):
    x, y = npn_array.origin(column, row)
    for instance in cell.each_inst():
        if instance.cell.name.startswith("npn13G2") and instance.trans.disp == db.Vector(x, y):
            return instance
    raise LookupError(f"no device at column {column}, row {row}")


def move_device(cell, column, row, dx, dy):
    instance = device_instance(cell, column, row)
    instance.transform(db.Trans(dx, dy))


def remove_device(cell, column, row):
    device_instance(cell, column, row).delete()


def cut(cell, layer_name, slit):
    """Cut the slit box out of the top cell's own shapes on one layer."""
    shapes = g.shapes(cell, layer_name)
    kept = db.Region(shapes) - db.Region(slit)
    shapes.clear()
    shapes.insert(kept)


def left_ring_slit(bottom, height=1):
    """A slit across the left side of an npn_array guard ring, in the gap above active row 1."""
    left = npn_array.RING_INNER.left - guard_ring.WIDTH - 100
    right = npn_array.RING_INNER.left + 100
    return g.box(left, bottom, right, bottom + height)


def relabel(cell, metal, old, new):
    shapes = g.shapes(cell, f"{metal}.text")
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == old:
            shape.text_string = new


def cut_dummy_tie(cell, m, column, row):
    """Cut the Metal1 tie from a dummy to the guard ring, halfway between device and ring."""
    _, _, rows = npn_array.grid(m)
    x, y = npn_array.origin(column, row)
    collector, ring_inner, base = npn_array.COLLECTOR_BAR, npn_array.RING_INNER, npn_array.BASE_BAR
    if row == rows - 1:
        middle = y + (collector.top + ring_inner.top) // 2
        slit = g.box(x - 400, middle - 50, x + 400, middle + 50)
    elif row == 0:
        middle = y + (ring_inner.bottom + base.bottom) // 2
        slit = g.box(x - 400, middle - 50, x + 400, middle + 50)
    elif column == 0:
        middle = x + (ring_inner.left + collector.left) // 2
        slit = g.box(middle - 50, y - 200, middle + 50, y + 200)
    else:
        middle = x + (ring_inner.right + collector.right) // 2
        slit = g.box(middle - 50, y - 200, middle + 50, y + 200)
    cut(cell, "Metal1", slit)


def pair_inners(cell):
    """Inner boxes of the two rings of guard_ring_pair, left one first."""
    inner = g.box(0, 0, *guard_ring.DEFAULT_INNER)
    shifts = sorted((instance.trans.disp for instance in cell.each_inst()), key=lambda shift: shift.x)
    return [inner.moved(shift) for shift in shifts]


def ring_slit(inner, side):
    """A slit one unit wide across the middle of one side of the ring around inner, past its pSD."""
    reach = guard_ring.PSD_ENCLOSURE + 100
    outer = inner.enlarged(guard_ring.WIDTH, guard_ring.WIDTH)
    centre = inner.center()
    if side == "left":
        return g.box(outer.left - reach, centre.y, inner.left + reach, centre.y + 1)
    if side == "right":
        return g.box(inner.right - reach, centre.y, outer.right + reach, centre.y + 1)
    if side == "bottom":
        return g.box(centre.x, outer.bottom - reach, centre.x + 1, inner.bottom + reach)
    return g.box(centre.x, inner.top - reach, centre.x + 1, outer.top + reach)


def cut_ring(cell, slit):
    """Flatten the cell and cut the slit out of every ring layer."""
    cell.flatten(True)
    for name in RING_LAYERS:
        cut(cell, name, slit)
