# ---------------------------------------------------------------------------
# select_drivers.py   complement of each SEL line for the switch pairs
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache

from wimtherm.cells.devices import mos, subckt, um

NAME = "select_drivers"


def ports(p):
    return ["VDD", "VSS"] + [f"SEL{k}" for k in range(p + 1)] + [f"SELB{k}" for k in range(p + 1)]


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist(sizing):
    driver = sizing["driver"]
    body = []
    for k in range(sizing["p"] + 1):
        body += [
            mos(f"p{k}", f"SELB{k}", f"SEL{k}", "VDD", "VDD", "p", driver["wp"], driver["l"]),
            mos(f"n{k}", f"SELB{k}", f"SEL{k}", "VSS", "VSS", "n", driver["wn"], driver["l"]),
        ]
    return subckt(NAME, ports(sizing["p"]), body)


# ---------------------------------------------------------------------------
# Layout plan (dbu)
# ---------------------------------------------------------------------------
# Each inverter is one column: an upright kit nmos over the VSS rail and an upright kit pmos
# under the VDD rail, with one gate between them. The drains are joined by a Metal1 wire on
# the left stripe and the gate contact sits right of it, over the source stripes. SELBk leaves
# the drain wire on Metal2 for the bottom edge, and SELk runs on Metal2 from the top edge
# through its gate contact to the bottom edge, so the bottom edge holds SELBk and SELk in the
# mirror's order, at its pitch and at its spacing of the two lines. Substrate tap, N+ tap,
# NWell and the PMOS pSD are strips along the whole row.

GRID        = 5
CONT        = 160
VIA         = 190
POLY_PAD    = 300
GATE_PAD_X  = 350    # Metal1 under the gate contact and its Via1, at least 0.09 um2 (M1.d)
GATE_PAD_Y  = 260
DRAIN_WIRE  = 210
M2_WIRE     = 200
VIA_ENDCAP  = 50
PIN_LENGTH  = 300
ACTIV_SPACE = 210
POLY_SPACE  = 180
POLY_ACTIV  = 70
M1_SPACE    = 180
M2_SPACE    = 210
VIA_SPACE   = 220
TAP         = 300    # tap Activ across the row
RAIL_OVER   = 30     # rail Metal1 and tap pSD beyond the tap Activ
PSD_GATE    = 300    # pSD to an NMOS gate (pSD.j)
PSD_NTAP    = 30     # pSD to N+ Activ inside the NWell (pSD.d1)
WELL_ACTIV  = 310    # NWell edge to P+ Activ inside and N+ Activ outside
WELL_TAP    = 240    # NWell beyond the N+ tap


class PitchError(ValueError):
    pass


def on_grid(value):
    return GRID * round(value / GRID)


def up_to_grid(value, grid=GRID):
    return grid * -(-value // grid)


@dataclass(frozen=True)
class Footprint:
    """A kit MOS PCell as drawn: Activ, gate poly and pSD boxes and Metal1 stripes, left to right."""
    activ:   tuple
    gate:    tuple
    stripes: tuple
    implant: tuple

    @property
    def width(self):
        return self.activ[2] - self.activ[0]

    @property
    def height(self):
        return self.activ[3] - self.activ[1]

    @property
    def endcap(self):
        return self.activ[1] - self.gate[1]


@lru_cache(maxsize=None)
def footprint(kind, w, l):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = kit.pcell(layout, kind, w=um(w / 1000), l=um(l / 1000), ng="1")

    def bbox(name):
        box = kit.region(cell, name).bbox()
        return None if box.empty() else (box.left, box.bottom, box.right, box.top)

    stripes = sorted((box.left, box.bottom, box.right, box.top) for box in
                     (polygon.bbox() for polygon in kit.region(cell, "Metal1").merged().each()))
    return Footprint(bbox("Activ"), bbox("GatPoly"), tuple(stripes), bbox("pSD"))


@dataclass(frozen=True)
class Plan:
    """Sizes and positions of one select_drivers row; x from the cell's left edge, y from its bottom."""
    p:       int
    wn:      int
    wp:      int
    l:       int
    pitch:   int
    spacing: int

    @property
    def nmos(self):
        return footprint("nmos", self.wn, self.l)

    @property
    def pmos(self):
        return footprint("pmos", self.wp, self.l)

    # columns

    @property
    def drain_offset(self):
        """Centre of the drain wire from a column's left Activ edge, on the left stripe."""
        stripe = self.nmos.stripes[0]
        return on_grid((stripe[0] + stripe[2]) // 2 - self.nmos.activ[0])

    @property
    def gate_pad_offset(self):
        """Centre of the gate contact from a column's left Activ edge, one spacing right of the drain wire."""
        return self.drain_offset + self.spacing

    @property
    def smallest_spacing(self):
        needs = (
            DRAIN_WIRE // 2 + M1_SPACE + GATE_PAD_X // 2,
            M2_WIRE + M2_SPACE,
            VIA + VIA_SPACE,
        )
        return up_to_grid(max(needs))

    @property
    def minimum_pitch(self):
        gate_left = self.nmos.gate[0] - self.nmos.activ[0]
        selb, sel = self.drain_offset, self.gate_pad_offset
        needs = (
            max(self.nmos.width, self.pmos.width) + ACTIV_SPACE,
            sel + GATE_PAD_X // 2 + M1_SPACE - (selb - DRAIN_WIRE // 2),
            sel + M2_WIRE // 2 + M2_SPACE - (selb - M2_WIRE // 2),
            sel + VIA // 2 + VIA_SPACE - (selb - VIA // 2),
            sel + POLY_PAD // 2 + POLY_SPACE - gate_left,
        )
        return up_to_grid(max(needs))

    @property
    def margin(self):
        """From the cell's left edge to column 0, the NWell's enclosure of the PMOS Activ."""
        return WELL_ACTIV

    def column_x(self, k):
        """Left Activ edge of inverter k."""
        return self.margin + k * self.pitch

    def sel_x(self, k):
        return self.column_x(k) + self.gate_pad_offset

    def selb_x(self, k):
        return self.column_x(k) + self.drain_offset

    @property
    def width(self):
        reach = max(max(self.nmos.width, self.pmos.width) + WELL_ACTIV, self.gate_pad_offset + GATE_PAD_X // 2)
        return up_to_grid(self.column_x(self.p) + reach, 2 * GRID)

    # rows, bottom to top

    @property
    def vss_rail(self):
        return 0, TAP + 2 * RAIL_OVER

    @property
    def nmos_y(self):
        """Bottom of the NMOS Activ, clear of the substrate tap and its pSD."""
        rail_top = self.vss_rail[1]
        return up_to_grid(max(rail_top + PSD_GATE, rail_top - RAIL_OVER + POLY_ACTIV + self.nmos.endcap))

    @property
    def gap(self):
        """NMOS Activ top to PMOS Activ bottom, an even number of grid steps."""
        implant_below = self.pmos.activ[1] - self.pmos.implant[1]
        return up_to_grid(max(2 * WELL_ACTIV, 2 * M1_SPACE + GATE_PAD_Y, implant_below + PSD_GATE), 2 * GRID)

    @property
    def gate_y(self):
        return self.nmos_y + self.nmos.height + self.gap // 2

    @property
    def pmos_y(self):
        return self.nmos_y + self.nmos.height + self.gap

    @property
    def well_bottom(self):
        return self.pmos_y - WELL_ACTIV

    @property
    def ntap_y(self):
        """Bottom of the N+ tap, clear of the PMOS pSD and gate end."""
        top = self.pmos_y + self.pmos.height
        implant_above = self.pmos.implant[3] - self.pmos.activ[3]
        return up_to_grid(max(top + implant_above + PSD_NTAP, top + self.pmos.endcap + POLY_ACTIV,
                              top + ACTIV_SPACE))

    @property
    def vdd_rail(self):
        return self.ntap_y - RAIL_OVER, self.ntap_y + TAP + RAIL_OVER

    @property
    def height(self):
        return self.ntap_y + TAP + WELL_TAP

    # pins, both on the bottom edge

    def sel_pin(self, k):
        x = self.sel_x(k)
        return x - M2_WIRE // 2, 0, x + M2_WIRE // 2, PIN_LENGTH

    def selb_pin(self, k):
        x = self.selb_x(k)
        return x - M2_WIRE // 2, 0, x + M2_WIRE // 2, PIN_LENGTH


def plan(sizing, pitch=None):
    """The row of the sizing under its unit_mirror: at the mirror's pitch, or at pitch (dbu) where
    that is given, and always at the mirror's spacing of the SELBk and SELk lines."""
    from wimtherm.cells import unit_mirror

    nm = lambda value: int(round(value * 1000))
    driver = sizing["driver"]
    mirror = unit_mirror.plan(sizing)
    row = Plan(sizing["p"], nm(driver["wn"]), nm(driver["wp"]), nm(driver["l"]), 0, mirror.select_spacing)
    if row.spacing < row.smallest_spacing:
        raise PitchError(f"{NAME}: the mirror's SELB-to-SEL spacing of {row.spacing} nm lies below the "
                         f"smallest of {row.smallest_spacing} nm")
    smallest = row.minimum_pitch
    if pitch is None:
        pitch = mirror.pitch
    elif isinstance(pitch, bool) or not isinstance(pitch, int) or pitch % GRID:
        raise PitchError(f"{NAME}: pitch {pitch!r} is not a whole number of {GRID} nm grid steps")
    if pitch < smallest:
        raise PitchError(f"{NAME}: pitch {pitch} nm lies below the smallest legal pitch of {smallest} nm")
    return Plan(row.p, row.wn, row.wp, row.l, pitch, row.spacing)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# klayout is imported here and not at the top, because the benches load this module for its
# netlist alone.

def placed(footprint, box, x, y):
    """A box of a footprint whose Activ has its lower left corner at x, y."""
    dx, dy = x - footprint.activ[0], y - footprint.activ[1]
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def draw_rails(cell, row, g):
    """Substrate tap under VSS, N+ tap under VDD, one NWell and one PMOS pSD over the row."""
    pins = {}
    for port, (bottom, top), substrate in (("VSS", row.vss_rail, True), ("VDD", row.vdd_rail, False)):
        rail = g.box(0, bottom, row.width, top)
        g.shapes(cell, "Metal1").insert(rail)
        inset = RAIL_OVER if substrate else WELL_TAP
        tap = g.box(inset, bottom + RAIL_OVER, row.width - inset, top - RAIL_OVER)
        g.shapes(cell, "Activ").insert(tap)
        if substrate:
            g.shapes(cell, "pSD").insert(rail)
        y = (tap.bottom + tap.top) // 2
        for x in g.row_positions(tap.left, tap.right, CONT, g.CONT_SPACE, g.CONT_SPACE):
            g.shapes(cell, "Cont").insert(g.centred_box(x, y, CONT, CONT))
        pins[port] = ("Metal1", rail)

    # One pSD covers the PMOS row, because at some pitches the PCells' own would leave gaps under pSD.b.
    first = placed(row.pmos, row.pmos.implant, row.column_x(0), row.pmos_y)
    last = placed(row.pmos, row.pmos.implant, row.column_x(row.p), row.pmos_y)
    g.shapes(cell, "pSD").insert(g.box(first[0], first[1], last[2], last[3]))
    g.shapes(cell, "NWell").insert(g.box(0, row.well_bottom, row.width, row.height))
    return pins


def draw_inverter(cell, row, k, nmos, pmos, g, db):
    """Inverter k: both devices, sources to their rails, one gate with its contact, drains joined."""
    metal1, metal2 = g.shapes(cell, "Metal1"), g.shapes(cell, "Metal2")
    x = row.column_x(k)
    for device, footprint, y in ((nmos, row.nmos, row.nmos_y), (pmos, row.pmos, row.pmos_y)):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x - footprint.activ[0], y - footprint.activ[1])))

    # sources to the rails
    source = placed(row.nmos, row.nmos.stripes[-1], x, row.nmos_y)
    metal1.insert(g.box(source[0], row.vss_rail[1] - RAIL_OVER, source[2], source[3]))
    source = placed(row.pmos, row.pmos.stripes[-1], x, row.pmos_y)
    metal1.insert(g.box(source[0], source[1], source[2], row.vdd_rail[0] + RAIL_OVER))

    # gate and its contact
    lower = placed(row.nmos, row.nmos.gate, x, row.nmos_y)
    upper = placed(row.pmos, row.pmos.gate, x, row.pmos_y)
    g.shapes(cell, "GatPoly").insert(g.box(lower[0], lower[3] - GRID, lower[2], upper[1] + GRID))
    sel, y = row.sel_x(k), row.gate_y
    pad_left = min(sel - POLY_PAD // 2, lower[2] - GRID)
    g.shapes(cell, "GatPoly").insert(g.box(pad_left, y - POLY_PAD // 2, sel + POLY_PAD // 2, y + POLY_PAD // 2))
    g.shapes(cell, "Cont").insert(g.centred_box(sel, y, CONT, CONT))
    metal1.insert(g.centred_box(sel, y, GATE_PAD_X, GATE_PAD_Y))

    # drains
    selb = row.selb_x(k)
    bottom = placed(row.nmos, row.nmos.stripes[0], x, row.nmos_y)[1]
    top = placed(row.pmos, row.pmos.stripes[0], x, row.pmos_y)[3]
    metal1.insert(g.box(selb - DRAIN_WIRE // 2, bottom, selb + DRAIN_WIRE // 2, top))

    # SELB down, SEL through from the top edge to the bottom edge
    g.via(cell, "Via1", sel, y, VIA)
    g.via(cell, "Via1", selb, y, VIA)
    reach = VIA // 2 + VIA_ENDCAP
    metal2.insert(g.box(sel - M2_WIRE // 2, 0, sel + M2_WIRE // 2, row.height))
    metal2.insert(g.box(selb - M2_WIRE // 2, 0, selb + M2_WIRE // 2, y + reach))
    return {f"SEL{k}": ("Metal2", g.box(*row.sel_pin(k))), f"SELB{k}": ("Metal2", g.box(*row.selb_pin(k)))}


def draw(cell, sizing, pitch=None, with_labels=True):
    """The row of the sizing in cell; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm import kit
    from wimtherm.cells import geometry as g

    row = plan(sizing, pitch)
    layout = cell.layout()
    nmos = kit.pcell(layout, "nmos", w=um(row.wn / 1000), l=um(row.l / 1000), ng="1")
    pmos = kit.pcell(layout, "pmos", w=um(row.wp / 1000), l=um(row.l / 1000), ng="1")

    found = draw_rails(cell, row, g)
    for k in range(row.p + 1):
        found.update(draw_inverter(cell, row, k, nmos, pmos, g, db))
    pins = {port: found[port] for port in ports(row.p)}
    if with_labels:
        g.label_ports(cell, pins)
    return g.box(0, 0, row.width, row.height), pins


def layout(sizing, pitch=None):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, sizing, pitch)
    return layout, cell
