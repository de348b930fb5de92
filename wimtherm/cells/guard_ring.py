# ---------------------------------------------------------------------------
# guard_ring.py   substrate guard ring tied to VSS
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import kit
from wimtherm.cells import geometry as g

NAME = "guard_ring"

WIDTH         = 500
PSD_ENCLOSURE = 200
CONT_MARGIN   = 170
DEFAULT_INNER = (10000, 10000)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def ring_region(inner, width):
    return db.Region(inner.enlarged(width, width)) - db.Region(inner)


def contacts(inner, width):
    """Cont centres: one in each corner square and rows along the sides, so rings that share a side share their cuts."""
    outer = inner.enlarged(width, width)
    half = width // 2
    lines_x = (outer.left + half, outer.right - half)
    lines_y = (outer.bottom + half, outer.top - half)
    centres = [(x, y) for x in lines_x for y in lines_y]
    for y in lines_y:
        for x in g.row_positions(inner.left, inner.right, g.CONT_SIZE, g.CONT_SPACE, g.CONT_SPACE):
            centres.append((x, y))
    for x in lines_x:
        for y in g.row_positions(inner.bottom, inner.top, g.CONT_SIZE, g.CONT_SPACE, g.CONT_SPACE):
            centres.append((x, y))
    return centres


def draw(cell, inner, width=WIDTH, with_label=True):
    """Draw the ring around the box inner (database units) into cell."""
    ring = ring_region(inner, width)
    g.shapes(cell, "Activ").insert(ring)
    g.shapes(cell, "Metal1").insert(ring)
    implant = ring_region(inner.enlarged(-PSD_ENCLOSURE, -PSD_ENCLOSURE), width + 2 * PSD_ENCLOSURE)
    g.shapes(cell, "pSD").insert(implant)
    for x, y in contacts(inner, width):
        g.shapes(cell, "Cont").insert(g.centred_box(x, y, g.CONT_SIZE, g.CONT_SIZE))

    outer = inner.enlarged(width, width)
    x = (outer.left + outer.right) // 2
    ports = {"VSS": ("Metal1", g.box(x - 200, outer.bottom, x + 200, inner.bottom))}
    if with_label:
        g.label_ports(cell, ports)
    return inner.enlarged(width + PSD_ENCLOSURE, width + PSD_ENCLOSURE), ports


def shared_side_offset(extent):
    """Shift that lays a second copy's left ring side on this copy's right one."""
    return extent.width() - (WIDTH + 2 * PSD_ENCLOSURE)


def layout(inner_size=DEFAULT_INNER):
    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, g.box(0, 0, *inner_size))
    return layout, cell


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist():
    return "\n".join([
        f"* {NAME}: substrate ring, no devices",
        f".subckt {NAME} VSS",
        f".ends {NAME}",
        "",
    ])
