# ---------------------------------------------------------------------------
# geometry.py   shared drawing helpers in database units
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import kit

CONT_SIZE    = 160
CONT_SPACE   = 180
VIA_SIZE     = 190
VIA_SPACE    = 220
LABEL_HEIGHT = 200
GRID         = 5


def box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


def centred_box(x, y, width, height):
    return box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def shapes(cell, name):
    layout = cell.layout()
    return cell.shapes(layout.layer(kit.layer_info(name)))


def row_positions(start, stop, size, space, margin):
    """Centres of as many cuts as fit between start and stop, centred as a group."""
    usable = stop - start - 2 * margin
    count = (usable + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space

    # the group's start on the 5 nm drawing grid, a few nm off centre at most
    first = GRID * ((start + (stop - start - span) // 2) // GRID) + size // 2
    return [first + index * (size + space) for index in range(count)]


def via(cell, name, x, y, size=VIA_SIZE):
    shapes(cell, name).insert(centred_box(x, y, size, size))


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on the metal's text layer, with a pin shape where a box is given."""
    shapes(cell, f"{metal}.text").insert(db.Text(text, db.Trans(int(x), int(y))))
    if pin_box is not None:
        shapes(cell, f"{metal}.pin").insert(pin_box)


def label_ports(cell, ports, suffix=""):
    """Label each port (name to metal and box) at its box centre."""
    for port, (metal, pin_box) in ports.items():
        centre = pin_box.center()
        label(cell, metal, port + suffix, centre.x, centre.y, pin_box)
