# ---------------------------------------------------------------------------
# matching_survivors.py   dummies with one Metal1 tie removed
# ---------------------------------------------------------------------------

from wimtherm.cells import npn_array
from wimtherm.cells import geometry as g

# The base tie joins base bar and emitter, the collector tie emitter and collector bar.
# The collector stays on VSS in every kind, through the tie to the guard ring.
KINDS = {
    "top_base":            ("top",    "base",      ["base"]),
    "top_base_emitter":    ("top",    "collector", ["base", "emitter"]),
    "corner_base_emitter": ("corner", "collector", ["base", "emitter"]),
    "left_base":           ("left",   "base",      ["base"]),
    "right_base":          ("right",  "base",      ["base"]),
}


def position(m, place):
    _, columns, rows = npn_array.grid(m)
    return {
        "top":    (1, rows - 1),
        "corner": (0, rows - 1),
        "left":   (0, 1),
        "right":  (columns - 1, rows - 2),
    }[place]


def tie(column, row, which):
    x, y = npn_array.origin(column, row)
    if which == "base":
        return g.box(x - 350, y + npn_array.BASE_BAR.top, x + 350, y + npn_array.EMITTER_METAL1.bottom)
    return g.box(x - 350, y + npn_array.EMITTER_METAL1.top, x + 350, y + npn_array.COLLECTOR_BAR.bottom)


def remove_tie(cell, column, row, which):
    metal1 = g.shapes(cell, "Metal1")
    drawn = [shape for shape in metal1.each() if shape.is_box() and shape.box == tie(column, row, which)]
    if len(drawn) != 1:
        raise LookupError(f"{len(drawn)} {which} ties drawn at column {column}, row {row}")
    metal1.erase(drawn[0])


def build(m, kind):
    """The drawn npn_array_m<m> with one dummy tie removed, with the dummy position and the terminals off VSS."""
    place, which, terminals = KINDS[kind]
    layout, cell = npn_array.layout(m)
    column, row = position(m, place)
    remove_tie(cell, column, row, which)
    return layout, cell, npn_array.origin(column, row), terminals
