# ---------------------------------------------------------------------------
# reading.py   reading the GDS and its layers
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from wimtherm import kit

from .common import MatchingError


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MatchingError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flattened(layout, top):
    """A flat copy of top, which leaves the hierarchy of the read layout for the placed cells."""
    copy = layout.dup()
    cell = copy.cell(top.cell_index())
    cell.flatten(True)
    return copy, cell


def region(layout, top, name):
    index = layout.find_layer(kit.layer_info(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def texts(layout, top, name):
    index = layout.find_layer(kit.layer_info(name))
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def require(layout, top, layer_names):
    for name in layer_names:
        index = layout.find_layer(kit.layer_info(name))
        if index is None or top.bbox(index).empty():
            raise MatchingError(f"{top.name}: nothing on layer {name}, which the rule needs")


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.decompose_trapezoids()[0].bbox().center()


def centre_of(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2
