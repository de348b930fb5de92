# ---------------------------------------------------------------------------
# cmim_array.py   cap_cmim units on a grid inside a ring of dummies
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache

from wimtherm.cells.devices import subckt, um

NAME  = "cmim_array"
PORTS = ["TOP", "BOTTOM", "VSS"]

# the instance drawn for sign-off: the ADC's 1 pF sampling capacitor, four by four units
SIGNOFF_ROWS    = 4
SIGNOFF_COLUMNS = 4
SIGNOFF_UNIT    = 6.4


def cap_cmim(name, top, bottom, w, l):
    """One kit MIM capacitor; the top plate comes first."""
    return f"X{name} {top} {bottom} cap_cmim w={um(w)} l={um(l)}"


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist(rows=SIGNOFF_ROWS, columns=SIGNOFF_COLUMNS, unit=SIGNOFF_UNIT):
    """rows x columns units from TOP to BOTTOM, and the ring of dummies with both plates on VSS."""
    body = [cap_cmim(f"C{index}", "TOP", "BOTTOM", unit, unit) for index in range(rows * columns)]
    body.append("* ring of dummies")
    body += [cap_cmim(f"D{index}", "VSS", "VSS", unit, unit) for index in range(2 * (rows + columns) + 4)]
    return subckt(NAME, PORTS, body)


# ---------------------------------------------------------------------------
# Layout plan (dbu)
# ---------------------------------------------------------------------------
# The units stand on one grid, the dummies on its outer ring positions. One Metal5 plate joins
# the bottom plates of the units and one TopMetal1 plate their top plates, both kept clear of
# the dummies. Each dummy's TopMetal1 runs outward to a TopVia1 on a Metal5 ring that joins
# every dummy's bottom plate, so both plates of a dummy are on VSS.

GRID        = 5
METAL5_GAP  = 400    # Metal5 of the units' plate to a dummy's, over M5.b
TOP_SPACE   = 1640   # TopMetal1 to TopMetal1 of another net (TM1.b)
TOP_MARGIN  = 200    # unit block TopMetal1 beyond the units' MIM
M5_BEYOND   = 600    # the PCell's Metal5 beyond its MIM
TIE         = 1640   # TopMetal1 width of a dummy's tie
TIE_VIA     = 420
RING_WIDTH  = 3000   # Metal5 ring outside the dummies


@lru_cache(maxsize=None)
def top_inset(unit):
    """TopMetal1 of the kit's cmim PCell inside its MIM; it centres the Vmim grid, so it varies."""
    from wimtherm import kit

    layout = kit.new_layout()
    cell = kit.pcell(layout, "cmim", w=um(unit / 1000), l=um(unit / 1000))
    return kit.region(cell, "TopMetal1").bbox().left - kit.region(cell, "MIM").bbox().left


@dataclass(frozen=True)
class Plan:
    rows:    int
    columns: int
    unit:    int

    @property
    def pitch(self):
        """MIM to MIM: Metal5 of the units' and a dummy's plate METAL5_GAP apart, TopMetal1 TOP_SPACE."""
        gap = max(2 * M5_BEYOND + METAL5_GAP, TOP_SPACE + TOP_MARGIN - top_inset(self.unit))
        return self.unit + GRID * -(-gap // GRID)

    def origin(self, column, row):
        """Lower left MIM corner of grid position (column, row); the units are 1 .. columns, 1 .. rows."""
        return column * self.pitch, row * self.pitch

    def dummy(self, column, row):
        return column in (0, self.columns + 1) or row in (0, self.rows + 1)

    def outward(self, column, row):
        """The direction in which a dummy's tie leaves the grid."""
        if column == 0:
            return -1, 0
        if column == self.columns + 1:
            return 1, 0
        return (0, -1) if row == 0 else (0, 1)

    @property
    def block(self):
        """Outline of the units' MIMs."""
        left, bottom = self.origin(1, 1)
        right, top = self.origin(self.columns, self.rows)
        return left, bottom, right + self.unit, top + self.unit

    @property
    def grid_outline(self):
        right, top = self.origin(self.columns + 1, self.rows + 1)
        return 0, 0, right + self.unit, top + self.unit


def plan(rows=SIGNOFF_ROWS, columns=SIGNOFF_COLUMNS, unit=SIGNOFF_UNIT):
    if rows < 1 or columns < 1:
        raise ValueError(f"a cmim_array needs at least one row and one column, not {rows} x {columns}")
    return Plan(rows, columns, int(round(unit * 1000)))


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def draw(cell, rows=SIGNOFF_ROWS, columns=SIGNOFF_COLUMNS, unit=SIGNOFF_UNIT, with_labels=True):
    """The array in cell; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm import kit
    from wimtherm.cells import geometry as g

    grid = plan(rows, columns, unit)
    layout = cell.layout()
    device = kit.pcell(layout, "cmim", w=um(grid.unit / 1000), l=um(grid.unit / 1000))
    metal5, top_metal = g.shapes(cell, "Metal5"), g.shapes(cell, "TopMetal1")

    for column in range(columns + 2):
        for row in range(rows + 2):
            x, y = grid.origin(column, row)
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    # the units' plates, each joined by one plate of its metal
    left, bottom, right, top = grid.block
    bottom_plate = g.box(left - M5_BEYOND, bottom - M5_BEYOND, right + M5_BEYOND, top + M5_BEYOND)
    top_plate = g.box(left - TOP_MARGIN, bottom - TOP_MARGIN, right + TOP_MARGIN, top + TOP_MARGIN)
    metal5.insert(bottom_plate)
    top_metal.insert(top_plate)

    # dummies: TopMetal1 outward to a TopVia1 on the Metal5 ring
    outline = g.box(*grid.grid_outline)
    ring_inner = outline.enlarged(M5_BEYOND, M5_BEYOND)
    ring_outer = ring_inner.enlarged(RING_WIDTH, RING_WIDTH)
    metal5.insert(db.Region(ring_outer) - db.Region(ring_inner))
    reach = M5_BEYOND + RING_WIDTH // 2
    for column in range(columns + 2):
        for row in range(rows + 2):
            if not grid.dummy(column, row):
                continue
            x, y = grid.origin(column, row)
            centre_x, centre_y = x + grid.unit // 2, y + grid.unit // 2
            step_x, step_y = grid.outward(column, row)
            if step_x:
                end = (x if step_x < 0 else x + grid.unit) + step_x * reach
                tie = g.box(min(centre_x, end), centre_y - TIE // 2, max(centre_x, end), centre_y + TIE // 2)
                via_x, via_y = end, centre_y
            else:
                end = (y if step_y < 0 else y + grid.unit) + step_y * reach
                tie = g.box(centre_x - TIE // 2, min(centre_y, end), centre_x + TIE // 2, max(centre_y, end))
                via_x, via_y = centre_x, end
            top_metal.insert(tie.enlarged(0, 0))
            top_metal.insert(g.centred_box(via_x, via_y, TIE, TIE))
            g.shapes(cell, "TopVia1").insert(g.centred_box(via_x, via_y, TIE_VIA, TIE_VIA))

    extent = ring_outer
    ports = {"TOP": ("TopMetal1", top_plate), "BOTTOM": ("Metal5", bottom_plate),
             "VSS": ("Metal5", g.box(ring_outer.left, ring_outer.bottom, ring_inner.left, ring_outer.top))}
    if with_labels:
        g.label_ports(cell, ports)
    return extent, ports


def shared_side_offset(extent):
    """Shift that lays a second copy's left Metal5 ring side on this copy's right one."""
    return extent.width() - RING_WIDTH


def layout(rows=SIGNOFF_ROWS, columns=SIGNOFF_COLUMNS, unit=SIGNOFF_UNIT):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, rows, columns, unit)
    return layout, cell
