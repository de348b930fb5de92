# ---------------------------------------------------------------------------
# bias_layouts.py   altered bias_generator layouts for tests
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db

from tests.cases import layouts
from wimtherm import design, kit
from wimtherm.cells import bias_generator, guard_ring, rows, rppd_array
from wimtherm.cells import geometry as g
from wimtherm.cells.devices import um

SLIT = 10
JOIN = 5

COPIES     = ["p1", "p2", "p3"]
COPY_ENDS  = {"left": "core_dummy0", "right": "core_dummy1"}
PAIR_ENDS  = {"left": "pair_dummy0", "right": "pair_dummy1"}
REFERENCE  = bias_generator.REFERENCE


@dataclass
class Drawn:
    layout: db.Layout
    cell:   db.Cell
    places: dict    # device name to (rows.Mos, db.Trans in the top cell)

    def copy(self):
        layout = self.layout.dup()
        return Drawn(layout, layout.cell(bias_generator.NAME), self.places)


def references(sizing=None):
    k = (sizing or design.sizing())["reference"]["k"]
    return [f"{REFERENCE}{index}" for index in range(k)] if k > 1 else [REFERENCE]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(sizing=None, mirrored=(), diode_at=None):
    """The bias generator with the placement of every device by name.

    mirrored names upright devices drawn with their source on the right, and diode_at puts
    the diode after that many references instead of in their middle.
    """
    table = sizing or design.sizing()
    blocks = []
    plain_draw, plain_upright, plain_interleaved = rows.Block.draw, rows.upright, bias_generator.interleaved

    def block_draw(block, cell):
        blocks.append(block)
        return plain_draw(block, cell)

    def upright(device, x, mirror=False):
        return plain_upright(device, x, mirror != (device.name in mirrored))

    def interleaved(references, diode):
        if diode_at is None:
            return plain_interleaved(references, diode)
        return references[:diode_at] + [diode] + references[diode_at:]

    rows.Block.draw, rows.upright, bias_generator.interleaved = block_draw, upright, interleaved
    try:
        layout, cell = bias_generator.layout(table)
    finally:
        rows.Block.draw, rows.upright, bias_generator.interleaved = plain_draw, plain_upright, plain_interleaved

    block = blocks[0]
    places = {}
    for row, trans in ((block.nrow, db.Trans()), (block.prow, block.ptrans)):
        for piece in row.pieces:
            for device, placement in piece.instances:
                places[device.name] = (device, trans * placement)
    return Drawn(layout, cell, places)


# ---------------------------------------------------------------------------
# Where things are
# ---------------------------------------------------------------------------

def footprint_box(drawn, name, part):
    device, trans = drawn.places[name]
    return getattr(device.footprint, part).transformed(trans)


def channel(device, trans):
    fp = device.footprint
    box = (fp.gate & fp.activ).transformed(trans)
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def centre(drawn, name):
    """Channel centre of a device as drawn, in dbu."""
    return channel(*drawn.places[name])


def place(drawn, name, dx=0, dy=0):
    x, y = centre(drawn, name)
    return f"{x + dx:g},{y + dy:g}"


def instance(drawn, name):
    _, trans = drawn.places[name]
    for candidate in drawn.cell.each_inst():
        if candidate.trans == trans and candidate.cell.name.startswith(("nmos", "pmos")):
            return candidate
    raise LookupError(f"no instance of {name}")


# ---------------------------------------------------------------------------
# Damage
# ---------------------------------------------------------------------------

def move(drawn, name, dx, dy):
    """Move one device.

    A turned device moved across the row takes its share of the gate bar along, because the
    bar would otherwise lengthen its channel.
    """
    device, _ = drawn.places[name]
    if device.kind == "p" and dy:
        gate = footprint_box(drawn, name, "gate")
        layouts.cut(drawn.cell, "GatPoly", gate)
        g.shapes(drawn.cell, "GatPoly").insert(g.box(min(gate.left, gate.left + dx), gate.bottom + dy,
                                                     max(gate.right, gate.right + dx), gate.top + dy))
    instance(drawn, name).transform(db.Trans(dx, dy))


def remove(drawn, name):
    instance(drawn, name).delete()


def resize(drawn, name, extra):
    """Redraw one device extra nm wider, its channel centre kept in place.

    The old gate and stripes are drawn into the top cell, so that the lanes and the gate poly
    still reach a narrower device. They add nothing over its Activ outside its own channel.
    """
    device, trans = drawn.places[name]
    g.shapes(drawn.cell, "GatPoly").insert(footprint_box(drawn, name, "gate"))
    for stripe in ("left", "right"):
        g.shapes(drawn.cell, "Metal1").insert(footprint_box(drawn, name, stripe))
    other = rows.Mos(device.name, device.kind, device.w + extra, device.l, device.drain, device.gate, device.source)
    cell = kit.pcell(drawn.layout, rows.PCELL[device.kind], w=um(other.w / 1000), l=um(other.l / 1000), ng="1")
    found = instance(drawn, name)
    found.cell_index = cell.cell_index()
    (x, y), (new_x, new_y) = channel(device, trans), channel(other, trans)
    found.transform(db.Trans(round(x - new_x), round(y - new_y)))


def turn(drawn, name):
    """Turn one upright reference by 90 degrees about its channel and wire it to its own nets.

    The turned device is wider than its pitch allows for gate ends, so its poly is cut back to
    its Activ. The drain joins its old drain lane in Metal1. The source and the gate reach their
    lanes over Metal2, because the turned drain stripe lies between them and the lanes.
    Returns the channel centre of the turned device.
    """
    device, trans = drawn.places[name]
    fp = device.footprint
    old_left, old_right = fp.left.transformed(trans), fp.right.transformed(trans)
    x, y = channel(device, trans)
    pivot = db.Vector(math.floor(x), math.floor(y))
    turned = db.Trans(pivot) * db.Trans.R90 * db.Trans(-pivot) * trans

    found = instance(drawn, name)
    found.trans = turned
    found.flatten()
    activ = fp.activ.transformed(turned)
    gate = fp.gate.transformed(turned)
    layouts.cut(drawn.cell, "GatPoly", g.box(gate.left, gate.bottom, activ.left, gate.top))
    layouts.cut(drawn.cell, "GatPoly", g.box(activ.right, gate.bottom, gate.right, gate.top))

    source, drain = fp.left.transformed(turned), fp.right.transformed(turned)
    metal1, metal2 = g.shapes(drawn.cell, "Metal1"), g.shapes(drawn.cell, "Metal2")
    vias, contacts = g.shapes(drawn.cell, "Via1"), g.shapes(drawn.cell, "Cont")

    # drain up to its lane
    drain_x = rows.stripe_centre(old_right)
    metal1.insert(g.box(drain_x - rows.M1_WIRE // 2, drain.bottom, drain_x + rows.M1_WIRE // 2, old_right.top))

    # source over the drain to its lane
    source_x = rows.stripe_centre(old_left)
    source_y = rows.on_grid((source.bottom + source.top) // 2)
    lane_y = old_left.top + rows.VIA
    for via_y in (source_y, lane_y):
        vias.insert(g.centred_box(source_x, via_y, rows.VIA, rows.VIA))
    metal2.insert(g.box(source_x - rows.TRACK // 2, source_y - rows.VIA, source_x + rows.TRACK // 2,
                        lane_y + rows.VIA))

    # gate to the poly bar over the row
    gate_x = rows.on_grid((activ.left + activ.right) // 2)
    gate_y = rows.on_grid((activ.bottom + activ.top) // 2)
    for via_y in (gate_y, rows.PAD_Y):
        contacts.insert(g.centred_box(gate_x, via_y, rows.CONT, rows.CONT))
        metal1.insert(g.centred_box(gate_x, via_y, *rows.M1_VIA_PAD))
        vias.insert(g.centred_box(gate_x, via_y, rows.VIA, rows.VIA))
    metal2.insert(g.box(gate_x - rows.TRACK // 2, gate_y - rows.VIA, gate_x + rows.TRACK // 2, rows.PAD_Y + rows.VIA))
    return channel(device, turned)


def tie_dummy_gate(drawn, name):
    """Part a dummy's gate from its own contact and join it to the gate of the matched device beside it."""
    device, _ = drawn.places[name]
    gate = footprint_box(drawn, name, "gate")
    left = name in (COPY_ENDS["left"], PAIR_ENDS["left"])

    if device.kind == "n":
        # upright: the contact stands in the pad zone over the outer stripe, the gate bar beside it
        x = rows.stripe_centre(footprint_box(drawn, name, "left" if left else "right"))
        middle = (x + rows.CONT // 2 + gate.left) // 2 if left else (gate.right + x - rows.CONT // 2) // 2
        low, high = rows.PAD_LOW, rows.PAD_HIGH
        inward = [box for other in drawn.places if other != name
                  for box in [footprint_box(drawn, other, "gate")]
                  if box.bottom == gate.bottom and (box.left > gate.right if left else box.right < gate.left)]
        if left:
            bridge = g.box(gate.right - JOIN, low, min(box.left for box in inward) + JOIN, high)
        else:
            bridge = g.box(max(box.right for box in inward) - JOIN, low, gate.left + JOIN, high)
    else:
        # turned: the contact pad abuts the outer end of the gate, and the gate bar ends one space inside
        inset = rows.PAD // 2 - rows.CONT // 2
        middle = gate.left - inset // 2 if left else gate.right + inset // 2
        low, high = gate.bottom, gate.top
        if left:
            bridge = g.box(gate.right - JOIN, low, gate.right + rows.SPACE["GatPoly"] + JOIN, high)
        else:
            bridge = g.box(gate.left - rows.SPACE["GatPoly"] - JOIN, low, gate.left + JOIN, high)
    layouts.cut(drawn.cell, "GatPoly", g.box(middle - SLIT // 2, low - SLIT, middle + SLIT // 2, high + SLIT))
    g.shapes(drawn.cell, "GatPoly").insert(bridge)


# ---------------------------------------------------------------------------
# Resistor
# ---------------------------------------------------------------------------
# The rppd_array is placed turned, so its own frame is mapped into the generator by the
# instance's transformation. Positions are those of array_layouts: 0 and count + 1 are the dummies.

def resistor(drawn):
    """The placed rppd_array instance."""
    found = [instance for instance in drawn.cell.each_inst() if instance.cell.name == rppd_array.NAME]
    if len(found) != 1:
        raise LookupError(f"{len(found)} {rppd_array.NAME} instances in {bias_generator.NAME}")
    return found[0]


def resistor_plan(sizing=None):
    return rppd_array.plan(sizing or design.sizing())


def resistor_place(drawn):
    """Origin of the placed rppd_array in the generator, as the check names it."""
    origin = resistor(drawn).trans.disp
    return f"{origin.x},{origin.y}"


def remove_segment(drawn, position, sizing=None):
    cell = resistor(drawn).cell
    x = resistor_plan(sizing).x(position)
    found = [instance for instance in cell.each_inst() if instance.trans.disp == db.Vector(x, 0)]
    if len(found) != 1:
        raise LookupError(f"{len(found)} segments placed at position {position}")
    found[0].delete()


def dummy_head_slit(end, upper, sizing=None):
    """A slit across the Metal1 run from one dummy head to the guard ring, in the array's own frame."""
    plan = resistor_plan(sizing)
    position = 0 if end == "left" else plan.count + 1
    head = plan.head(position, upper)
    ring_left, _, ring_right, _ = plan.ring_inner
    middle = (ring_left + head[0]) // 2 if end == "left" else (head[2] + ring_right) // 2
    return g.box(middle - SLIT, head[1] - SLIT, middle + SLIT, head[3] + SLIT)


def ring_side_slit(layer, side="right", sizing=None):
    """A slit across the middle of the ring's left or right side in the array's own frame, through layer.

    The right side lies at the bottom of the generator. The left side faces the VSS rail, and
    the generator's Metal1 tie to the rail runs along all of it.
    """
    inner = g.box(*resistor_plan(sizing).ring_inner)
    reach = guard_ring.PSD_ENCLOSURE + 100 if layer == "pSD" else 100
    y = inner.center().y
    if side == "left":
        return g.box(inner.left - guard_ring.WIDTH - reach, y, inner.left + reach, y + SLIT)
    return g.box(inner.right - reach, y, inner.right + guard_ring.WIDTH + reach, y + SLIT)


def cut_resistor(drawn, layer, slit):
    """Cut a slit out of the rppd_array's own shapes on one layer."""
    cell = resistor(drawn).cell
    cell.flatten(True)
    layouts.cut(cell, layer, slit)


def lift(drawn, layer):
    """Move the rppd_array's shapes on one layer up into the generator, placed as before."""
    found = resistor(drawn)
    cell = found.cell
    cell.flatten(True)
    shapes = g.shapes(cell, layer)
    g.shapes(drawn.cell, layer).insert(db.Region(shapes).transformed(found.trans))
    shapes.clear()


def cut_lifted(drawn, layer, slit):
    """Cut a slit given in the array's own frame out of the generator's shapes, after lifting the layer."""
    lift(drawn, layer)
    layouts.cut(drawn.cell, layer, slit.transformed(resistor(drawn).trans))


def flatten_resistor(drawn):
    """Draw the rppd_array's shapes into the generator itself, leaving no instance of it."""
    found = resistor(drawn)
    index = found.cell_index
    found.flatten()
    drawn.layout.prune_cell(index, -1)
