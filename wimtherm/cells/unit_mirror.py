# ---------------------------------------------------------------------------
# unit_mirror.py   p+1 PMOS unit sources with switch pairs and dummies
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from functools import lru_cache

from wimtherm.cells.devices import mos, subckt, um

NAME = "unit_mirror"
DUMMIES = 2


def ports(p):
    return (["VDD", "VP"] + [f"SEL{k}" for k in range(p + 1)] + [f"SELB{k}" for k in range(p + 1)]
            + ["VBE1", "VBE2"])


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist(sizing):
    p = sizing["p"]
    unit = sizing["unit"]
    switch = sizing["switch"]
    body = []
    for k in range(p + 1):
        body += [
            f"* unit {k}: SEL{k} high sends it to VBE1",
            mos(f"unit{k}", f"D{k}", "VP", "VDD", "VDD", "p", unit["w"], unit["l"]),
            mos(f"to_vbe1_{k}", "VBE1", f"SELB{k}", f"D{k}", "VDD", "p", switch["w"], switch["l"]),
            mos(f"to_vbe2_{k}", "VBE2", f"SEL{k}", f"D{k}", "VDD", "p", switch["w"], switch["l"]),
        ]
    body.append("* dummies at both ends")
    body += [mos(f"dummy{index}", "VDD", "VDD", "VDD", "VDD", "p", unit["w"], unit["l"]) for index in range(DUMMIES)]
    return subckt(NAME, ports(sizing["p"]), body)


# ---------------------------------------------------------------------------
# Layout plan (dbu)
# ---------------------------------------------------------------------------
# The unit row holds dummy, p+1 units and dummy, each a kit pmos turned by 90 degrees so that
# its source lies at the bottom and its drain at the top. Every gate has a contact in the gap
# to its right, and a Metal2 line over the whole row, dummies included, joins those of the
# units (VP). Above the row, each unit feeds the shared middle diffusion of a two-finger
# switch pair whose outer diffusions are VBE1 (left) and VBE2 (right). Everything sits in one
# NWell inside a closed N+ tap ring on VDD. The kit's PCells draw narrow devices with wider
# source and drain, so every position is taken from the PCells as drawn.

GRID       = 5
CONT       = 160
POLY_PAD   = 300
METAL_PAD  = 300
VIA        = 190
VIA_PAD    = 290
M2_WIRE    = 300
SEL_WIRE   = 260
M1_SPACE   = 180
POLY_SPACE = 180
ACTIV_GAP  = 240    # Activ to Activ between switch pairs
RING       = 500
RING_GAP   = 500    # dummy gate pad to the tap ring's inner edge at either end
BASE_GAP   = 280    # unit Activ to the ring's inner edge below, pSD.c inside the pSD inset
TOP_GAP    = 180    # switch gate pads to the ring's inner edge above (M1.b)
WELL_RING  = 240    # NWell beyond the tap ring (NW.e)
PSD_INSET  = 100    # pSD edge inside the tap ring


def on_grid(value):
    """A centre on the 5 nm drawing grid, so that boxes of even size around it are too."""
    return GRID * round(value / GRID)


def up_to_grid(value):
    return GRID * -(-value // GRID)


@dataclass(frozen=True)
class Footprint:
    """A kit PCell as drawn, unturned: Activ box, gate poly boxes and Metal1 stripes, left to right."""
    activ:   tuple
    gates:   tuple
    stripes: tuple


@lru_cache(maxsize=None)
def footprint(w, l, ng):
    import klayout.db as db

    from wimtherm import kit

    layout = kit.new_layout()
    cell = kit.pcell(layout, "pmos", w=um(w / 1000), l=um(l / 1000), ng=str(ng))

    def boxes(name):
        found = [polygon.bbox() for polygon in kit.region(cell, name).merged().each()]
        return tuple(sorted((box.left, box.bottom, box.right, box.top) for box in found))

    activ = kit.region(cell, "Activ").bbox()
    return Footprint((activ.left, activ.bottom, activ.right, activ.top), boxes("GatPoly"), boxes("Metal1"))


def turned(box, dx):
    """A box of an unturned PCell after a turn by 90 degrees and a shift by dx along x."""
    left, bottom, right, top = box
    return dx - top, left, dx - bottom, right


@dataclass(frozen=True)
class Plan:
    """Sizes and positions of one unit_mirror; units turned, switch pairs upright."""
    p:        int
    unit_w:   int
    unit_l:   int
    switch_w: int
    switch_l: int

    @property
    def unit(self):
        return footprint(self.unit_w, self.unit_l, 1)

    @property
    def switch(self):
        """The two switches of one unit, drawn as one two-finger PCell with separate gates."""
        return footprint(2 * self.switch_w, self.switch_l, 2)

    # unit row

    @property
    def unit_width(self):
        return self.unit.activ[3] - self.unit.activ[1]

    @property
    def unit_height(self):
        return self.unit.activ[2] - self.unit.activ[0]

    @property
    def endcap(self):
        """Gate poly beyond the unit's Activ, on each side of the turned unit."""
        return self.unit.activ[1] - self.unit.gates[0][1]

    @property
    def gate_pad_offset(self):
        """From a unit's right Activ edge to the left edge of its gate contact pads."""
        return max(self.endcap, M1_SPACE)

    @property
    def pitch(self):
        units = self.unit_width + self.gate_pad_offset + POLY_PAD + POLY_SPACE + self.endcap
        pairs = self.pair_length + ACTIV_GAP
        return up_to_grid(max(units, pairs))

    def unit_x(self, column):
        """Left Activ edge of column 0 (dummy), 1 to p+1 (units) and p+2 (dummy)."""
        return column * self.pitch

    def unit_dx(self, column):
        return self.unit_x(column) + self.unit.activ[3]

    def unit_box(self, column, box):
        return turned(box, self.unit_dx(column))

    @property
    def gate_y(self):
        gate = self.unit.gates[0]
        return on_grid((gate[0] + gate[2]) // 2)

    def gate_pad_x(self, column, outward=1):
        """Centre of the gate contact of a unit, right of it (outward 1) or left (-1)."""
        if outward > 0:
            edge = self.unit_x(column) + self.unit_width
        else:
            edge = self.unit_x(column)
        return on_grid(edge + outward * (self.gate_pad_offset + POLY_PAD // 2))

    @property
    def vp_span(self):
        """Ends of the VP line at the outer edges of the dummies' gate pads."""
        return (self.gate_pad_x(0, -1) - METAL_PAD // 2,
                self.gate_pad_x(self.p + 2) + METAL_PAD // 2)

    def source(self, column):
        return self.unit_box(column, self.unit.stripes[0])

    def drain(self, column):
        return self.unit_box(column, self.unit.stripes[-1])

    # switch row

    @property
    def pair_length(self):
        return self.switch.activ[2] - self.switch.activ[0]

    @property
    def drain_top(self):
        return max(self.drain(1)[3], self.unit_height)

    @property
    def bus_vbe1(self):
        return on_grid(self.drain_top + M1_SPACE + 50 + VIA // 2)

    @property
    def bus_vbe2(self):
        return self.bus_vbe1 + M2_WIRE + 240

    @property
    def switch_y(self):
        """Bottom of the switch Activ, with its poly end caps clear of the unit Activ."""
        endcap = self.switch.activ[1] - self.switch.gates[0][1]
        return up_to_grid(max(self.bus_vbe2 + M2_WIRE // 2 + 100, self.unit_height + endcap + 70))

    def pair_left(self, k):
        """Left Activ edge of the switch pair of unit k, its middle stripe over the unit."""
        middle = self.switch.stripes[1]
        centre = (self.source(k + 1)[0] + self.source(k + 1)[2]) // 2
        return on_grid(centre - (middle[0] + middle[2]) // 2)

    def select_x(self, k):
        """Centres of the SELBk and SELk gate contacts and lines, left to right."""
        left = self.pair_left(k)
        return tuple(on_grid(left + (gate[0] + gate[2]) // 2) for gate in self.switch.gates)

    @property
    def select_spacing(self):
        """SELBk line to SELk line."""
        selb, sel = self.select_x(0)
        return sel - selb

    @property
    def gate_pad_y(self):
        """Bottom of the switch gate contacts, clear of the switch's diffusion stripes."""
        stripe_top = max(stripe[3] for stripe in self.switch.stripes)
        poly_top = max(gate[3] for gate in self.switch.gates)
        return self.switch_y + max(stripe_top + M1_SPACE, poly_top)

    @property
    def ring_inner(self):
        """Left, bottom, right and top of the space inside the tap ring."""
        outer_pad = self.gate_pad_offset + POLY_PAD
        right = self.unit_x(self.p + 2) + self.unit_width + outer_pad
        return -outer_pad - RING_GAP, -BASE_GAP, right + RING_GAP, self.gate_pad_y + METAL_PAD + TOP_GAP


def plan(sizing):
    nm = lambda value: int(round(value * 1000))
    unit, switch = sizing["unit"], sizing["switch"]
    return Plan(sizing["p"], nm(unit["w"]), nm(unit["l"]), nm(switch["w"]), nm(switch["l"]))


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# klayout is imported here and not at the top, because the benches load this module for its
# netlist alone.

def gate_contact(cell, g, x, y, bridge):
    """Contact at x, y on a poly pad, the poly bridge from its gate, and a Metal1 pad."""
    g.shapes(cell, "GatPoly").insert(g.centred_box(x, y, POLY_PAD, POLY_PAD))
    g.shapes(cell, "GatPoly").insert(g.box(*bridge))
    g.shapes(cell, "Cont").insert(g.centred_box(x, y, CONT, CONT))
    g.shapes(cell, "Metal1").insert(g.centred_box(x, y, METAL_PAD, METAL_PAD))


def draw_units(cell, plan, g, db, kit):
    """The unit row: dummies and units, their gate contacts, VP, sources to the ring, dummies tied."""
    layout = cell.layout()
    device = kit.pcell(layout, "pmos", w=um(plan.unit_w / 1000), l=um(plan.unit_l / 1000), ng="1")
    metal1 = g.shapes(cell, "Metal1")
    left, bottom, right, _ = plan.ring_inner

    for column in range(plan.p + 3):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(1, False, plan.unit_dx(column), 0)))
        source = plan.source(column)
        metal1.insert(g.box(source[0], bottom, source[2], source[3]))

    # VP contacts right of every unit gate
    for column in range(1, plan.p + 2):
        x = plan.gate_pad_x(column)
        gate = plan.unit_box(column, plan.unit.gates[0])
        gate_contact(cell, g, x, plan.gate_y, (gate[2] - GRID, gate[1], x, gate[3]))
        g.via(cell, "Via1", x, plan.gate_y)

    # The VP line runs on over both dummies to their outer gate pads, so that it crosses every
    # device of the row in the same way and its coupling is equal for every unit.
    vp_left, vp_right = plan.vp_span
    vp = g.box(vp_left, plan.gate_y - M2_WIRE // 2, vp_right, plan.gate_y + M2_WIRE // 2)
    g.shapes(cell, "Metal2").insert(vp)

    # dummies: gate contact outside the row, and one Metal1 block to the ring over all three terminals
    for column, outward in ((0, -1), (plan.p + 2, 1)):
        x = plan.gate_pad_x(column, outward)
        gate = plan.unit_box(column, plan.unit.gates[0])
        bridge = (x, gate[1], gate[0] + GRID, gate[3]) if outward < 0 else (gate[2] - GRID, gate[1], x, gate[3])
        gate_contact(cell, g, x, plan.gate_y, bridge)
        edge = plan.unit_x(column) if outward < 0 else plan.unit_x(column) + plan.unit_width
        ring_edge = left if outward < 0 else right
        metal1.insert(g.box(min(ring_edge, edge), bottom, max(ring_edge, edge), plan.unit_height))
        source, drain = plan.source(column), plan.drain(column)
        metal1.insert(g.box(min(source[0], edge), bottom, max(source[2], edge), source[3]))
        metal1.insert(g.box(min(drain[0], edge), drain[1], max(drain[2], edge), drain[3]))
    return vp


def draw_switches(cell, plan, g, db, kit):
    """Switch pairs over the units; returns the pin boxes of SEL, SELB, VBE1 and VBE2."""
    layout = cell.layout()
    pair = kit.pcell(layout, "pmos", w=um(2 * plan.switch_w / 1000), l=um(plan.switch_l / 1000), ng="2")
    metal1, metal2 = g.shapes(cell, "Metal1"), g.shapes(cell, "Metal2")
    _, _, _, ring_top = plan.ring_inner
    cell_top = ring_top + RING + WELL_RING
    contact_y = plan.gate_pad_y + METAL_PAD // 2
    pins = {}
    ends = []

    for k in range(plan.p + 1):
        left = plan.pair_left(k)
        cell.insert(db.CellInstArray(pair.cell_index(), db.Trans(left, plan.switch_y)))
        stripes = [(left + stripe[0], plan.switch_y + stripe[1], left + stripe[2], plan.switch_y + stripe[3])
                   for stripe in plan.switch.stripes]

        # unit drain up to the shared middle diffusion
        middle, drain = stripes[1], plan.drain(k + 1)
        metal1.insert(g.box(middle[0], drain[1], middle[2], middle[3]))

        # outer diffusions down to their buses: VBE1 from the left, VBE2 from the right
        for stripe, bus in ((stripes[0], plan.bus_vbe1), (stripes[2], plan.bus_vbe2)):
            x = on_grid((stripe[0] + stripe[2]) // 2)
            metal1.insert(g.box(stripe[0], bus, stripe[2], stripe[3]))
            metal1.insert(g.centred_box(x, bus, VIA_PAD, VIA_PAD))
            g.via(cell, "Via1", x, bus)
            ends.append(x)

        # gate contacts above the pair, each on its own Metal2 line to the top edge
        for gate, port, x in zip(plan.switch.gates, (f"SELB{k}", f"SEL{k}"), plan.select_x(k)):
            bridge = (left + gate[0], plan.switch_y + gate[3] - GRID, left + gate[2], contact_y)
            gate_contact(cell, g, x, contact_y, bridge)
            g.via(cell, "Via1", x, contact_y)
            metal2.insert(g.box(x - SEL_WIRE // 2, contact_y - METAL_PAD // 2, x + SEL_WIRE // 2, cell_top))
            pins[port] = ("Metal2", g.box(x - SEL_WIRE // 2, cell_top - SEL_WIRE, x + SEL_WIRE // 2, cell_top))

    for port, bus in (("VBE1", plan.bus_vbe1), ("VBE2", plan.bus_vbe2)):
        box = g.box(min(ends) - VIA_PAD // 2, bus - M2_WIRE // 2, max(ends) + VIA_PAD // 2, bus + M2_WIRE // 2)
        metal2.insert(box)
        pins[port] = ("Metal2", box)
    return pins


def draw_ring(cell, plan, g, db, guard_ring):
    """N+ tap ring on VDD, one NWell over all, and pSD over everything inside the ring."""
    inner = g.box(*plan.ring_inner)
    ring = db.Region(inner.enlarged(RING, RING)) - db.Region(inner)
    g.shapes(cell, "Activ").insert(ring)
    g.shapes(cell, "Metal1").insert(ring)
    outer = inner.enlarged(RING, RING)

    # the guard ring's cut pattern, so that two mirrors that share a side share its cuts
    for x, y in guard_ring.contacts(inner, RING):
        g.shapes(cell, "Cont").insert(g.centred_box(x, y, CONT, CONT))
    g.shapes(cell, "NWell").insert(outer.enlarged(WELL_RING, WELL_RING))
    g.shapes(cell, "pSD").insert(inner.enlarged(-PSD_INSET, -PSD_INSET))
    x = on_grid((outer.left + outer.right) // 2)
    return outer.enlarged(WELL_RING, WELL_RING), ("Metal1", g.box(x - 200, outer.bottom, x + 200, inner.bottom))


def draw(cell, sizing, with_labels=True):
    """The mirror of the sizing in cell; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm import kit
    from wimtherm.cells import geometry as g
    from wimtherm.cells import guard_ring

    mirror = plan(sizing)
    vp = draw_units(cell, mirror, g, db, kit)
    pins = draw_switches(cell, mirror, g, db, kit)
    extent, vdd = draw_ring(cell, mirror, g, db, guard_ring)
    pins.update(VDD=vdd, VP=("Metal2", vp))
    if with_labels:
        g.label_ports(cell, pins)
    return extent, pins


def shared_side_offset(extent):
    """Shift that lays a second copy's left tap-ring side on this copy's right one."""
    return extent.width() - (RING + 2 * WELL_RING)


def layout(sizing):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, sizing)
    return layout, cell
