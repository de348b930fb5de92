# ---------------------------------------------------------------------------
# rppd_array.py   rppd segments in series with end dummies
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache

from wimtherm.cells.devices import rppd, subckt, um

NAME  = "rppd_array"
PORTS = ["PLUS", "MINUS", "VSS"]


def segments(sizing):
    resistor = sizing["resistor"]
    return resistor["segments"], resistor["w"], resistor["l"]


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist(sizing):
    """Segments R1 to Rn from PLUS to MINUS, and a dummy at each end with both heads on VSS."""
    count, w, l = segments(sizing)
    nodes = ["PLUS"] + [f"N{index}" for index in range(1, count)] + ["MINUS"]
    body = [rppd(f"R{index + 1}", nodes[index], nodes[index + 1], "VSS", w, l) for index in range(count)]
    body.append("* dummies at both ends")
    body += [rppd(f"D{index}", "VSS", "VSS", "VSS", w, l) for index in (1, 2)]
    return subckt(NAME, PORTS, body)


# ---------------------------------------------------------------------------
# Layout plan (dbu)
# ---------------------------------------------------------------------------
# The segments stand upright side by side, dummy first and last, with their blocking layers
# (SalBlock, EXTBlock) and pSD merging into one region across the row. Neighbouring heads
# are joined in Metal1 at alternate ends, and the dummies' heads run out to the substrate
# guard ring on VSS. PLUS is the bottom head of the first segment.

RING_GAP = 1000    # from the row's blocking layers to the guard ring
GRID     = 5


@lru_cache(maxsize=None)
def footprint(width, length):
    """Bounding box and Metal1 heads (bottom, top) of the kit's rppd PCell as drawn."""
    from wimtherm import kit

    layout = kit.new_layout()
    cell = kit.pcell(layout, "rppd", w=um(width / 1000), l=um(length / 1000), b="0")
    heads = sorted(((box.left, box.bottom, box.right, box.top) for box in
                    (polygon.bbox() for polygon in kit.region(cell, "Metal1").merged().each())),
                   key=lambda head: head[1])
    box = cell.bbox()
    return (box.left, box.bottom, box.right, box.top), tuple(heads)


@dataclass(frozen=True)
class Plan:
    count:  int
    width:  int
    length: int

    @property
    def outline(self):
        return footprint(self.width, self.length)[0]

    @property
    def pitch(self):
        """Segments whose SalBlock and EXTBlock, beside the poly, abut and merge into one."""
        return self.outline[2] - self.outline[0]

    def x(self, position):
        """Poly origin of position 0 (dummy), 1 to count, and count + 1 (dummy)."""
        return position * self.pitch

    def head(self, position, top):
        left, bottom, right, upper = footprint(self.width, self.length)[1][1 if top else 0]
        return self.x(position) + left, bottom, self.x(position) + right, upper

    @property
    def ring_inner(self):
        left, bottom, right, top = self.outline
        return (left - RING_GAP, bottom - RING_GAP, self.x(self.count + 1) + right + RING_GAP, top + RING_GAP)


def plan(sizing):
    count, w, l = segments(sizing)
    return Plan(count, int(round(w * 1000)), int(round(l * 1000)))


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def draw(cell, sizing, with_labels=True):
    """The array of the sizing in cell; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm import kit
    from wimtherm.cells import geometry as g
    from wimtherm.cells import guard_ring

    row = plan(sizing)
    layout = cell.layout()
    segment = kit.pcell(layout, "rppd", w=um(row.width / 1000), l=um(row.length / 1000), b="0")
    metal1 = g.shapes(cell, "Metal1")
    for position in range(row.count + 2):
        cell.insert(db.CellInstArray(segment.cell_index(), db.Trans(row.x(position), 0)))

    # one pSD and one EXTBlock over the row, to leave no notch between the segments' own
    for name in ("pSD", "EXTBlock"):
        covered = kit.region(segment, name).bbox()
        g.shapes(cell, name).insert(g.box(covered.left, covered.bottom, row.x(row.count + 1) + covered.right,
                                          covered.top))

    # series: tops of 1-2, 3-4, ..., bottoms of 2-3, 4-5, ...
    for position in range(1, row.count):
        top = position % 2 == 1
        left, right = row.head(position, top), row.head(position + 1, top)
        metal1.insert(g.box(left[0], left[1], right[2], right[3]))

    # dummies: both heads out to the guard ring
    left_edge, bottom, right_edge, top = row.ring_inner
    for position, ring_edge in ((0, left_edge), (row.count + 1, right_edge)):
        for upper in (False, True):
            head = row.head(position, upper)
            metal1.insert(g.box(min(ring_edge, head[0]), head[1], max(ring_edge, head[2]), head[3]))

    inner = g.box(*row.ring_inner)
    extent, ports = guard_ring.draw(cell, inner, with_label=False)
    ports.update(PLUS=("Metal1", port_head(sizing, "PLUS")), MINUS=("Metal1", port_head(sizing, "MINUS")))
    if with_labels:
        g.label_ports(cell, ports)
    return extent, ports


def port_head(sizing, port):
    """Metal1 head of PLUS (bottom of the first segment) or MINUS; the last is free at the top when the count is odd."""
    from wimtherm.cells import geometry as g

    row = plan(sizing)
    if port == "PLUS":
        return g.box(*row.head(1, False))
    return g.box(*row.head(row.count, row.count % 2 == 1))


def minus_tie(sizing):
    """Metal1 from the MINUS head straight out to the guard ring, for a resistor whose MINUS is VSS."""
    from wimtherm.cells import geometry as g

    row = plan(sizing)
    minus = port_head(sizing, "MINUS")
    _, bottom, _, top = row.ring_inner
    if row.count % 2 == 1:
        return g.box(minus.left, minus.top - GRID, minus.right, top + GRID)
    return g.box(minus.left, bottom - GRID, minus.right, minus.bottom + GRID)


def layout(sizing):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, sizing)
    return layout, cell
