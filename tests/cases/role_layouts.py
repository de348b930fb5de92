# ---------------------------------------------------------------------------
# role_layouts.py   altered switch pairs and bias rows for role tests
# ---------------------------------------------------------------------------

import klayout.db as db

from tests.cases import bias_layouts as bias
from tests.cases import layouts
from wimtherm.cells import bias_generator, rows, unit_mirror
from wimtherm.cells import geometry as g

SLIT       = 10
TIE_LAYERS = ["GatPoly", "Cont", "Metal1"]

# bare PMOS, in nm
STRAY_W         = 300
STRAY_L         = 130
STRAY_DIFFUSION = 300


# ---------------------------------------------------------------------------
# Switch pairs of unit_mirror
# ---------------------------------------------------------------------------

def pair_box(plan, unit, box):
    """A box of the unturned switch footprint, placed at the pair over unit."""
    left = plan.pair_left(unit)
    return g.box(left + box[0], plan.switch_y + box[1], left + box[2], plan.switch_y + box[3])


def cut_outer_drop(cell, plan, unit, side):
    """Part the left (VBE1) or right (VBE2) diffusion of a switch pair from its bus, just under the Activ."""
    stripe = pair_box(plan, unit, plan.switch.stripes[0 if side == "left" else -1])
    layouts.cut(cell, "Metal1", g.box(stripe.left - SLIT, stripe.bottom - 3 * SLIT, stripe.right + SLIT,
                                      stripe.bottom - SLIT))


def cut_unit_drain(cell, plan, unit):
    """Cut the Metal1 from the drain of a unit to its pair's middle diffusion, below the VBE1 bus."""
    middle = pair_box(plan, unit, plan.switch.stripes[1])
    y = (plan.drain_top + plan.bus_vbe1 - unit_mirror.VIA_PAD // 2) // 2
    layouts.cut(cell, "Metal1", g.box(middle.left - SLIT, y - SLIT, middle.right + SLIT, y + SLIT))


def split_middle(cell, plan, unit):
    """Split a pair's middle diffusion by poly between its contacts and the right gate.

    The poly has a hole, so that it touches three diffusions and the extractor takes it for
    no transistor. The right switch is left with a source of its own that reaches nothing.
    """
    middle = pair_box(plan, unit, plan.switch.stripes[1])
    gate = pair_box(plan, unit, plan.switch.gates[1])
    activ = pair_box(plan, unit, plan.switch.activ)
    x = (middle.right + gate.left) // 2
    y = activ.center().y
    strip = db.Region(g.box(x - 3 * SLIT, activ.bottom - SLIT, x + 3 * SLIT, activ.top + SLIT))
    g.shapes(cell, "GatPoly").insert(strip - db.Region(g.centred_box(x, y, 2 * SLIT, 2 * SLIT)))


# ---------------------------------------------------------------------------
# Reference row of bias_generator
# ---------------------------------------------------------------------------

def inner_stripe(drawn, name):
    """The Metal1 stripe of a reference-row dummy that faces the references."""
    return bias.footprint_box(drawn, name, "right" if name == bias.PAIR_ENDS["left"] else "left")


def part_inner_stripe(drawn, name):
    """Part the inner diffusion of a reference-row dummy from the block and strap that tie it to VSS."""
    stripe = inner_stripe(drawn, name)
    gate = bias.footprint_box(drawn, name, "gate")
    bottom, top = stripe.bottom - 10 * SLIT, stripe.top + SLIT
    if stripe.left > gate.right:
        slit = g.box((gate.right + stripe.left) // 2, bottom, stripe.right + SLIT, top)
    else:
        slit = g.box(stripe.left - SLIT, bottom, (stripe.right + gate.left) // 2, top)
    layouts.cut(drawn.cell, "Metal1", slit)


def bridge(drawn, first, second):
    """Join two Metal1 stripes of the row over Metal2, at the height of the first."""
    y = first.center().y
    ends = [rows.stripe_centre(first), rows.stripe_centre(second)]
    for x in ends:
        g.via(drawn.cell, "Via1", x, y)
    g.shapes(drawn.cell, "Metal2").insert(g.box(min(ends) - rows.VIA // 2, y - rows.TRACK // 2,
                                                max(ends) + rows.VIA // 2, y + rows.TRACK // 2))


def join_to_source(drawn, name, reference):
    """Join the parted inner stripe of a dummy to the source of a reference."""
    bridge(drawn, inner_stripe(drawn, name), bias.footprint_box(drawn, reference, "left"))


def source_to_vss(drawn, reference):
    """Take the source of a reference off RS, just over its stripe, and join it to the diode's source."""
    source = bias.footprint_box(drawn, reference, "left")
    layouts.cut(drawn.cell, "Metal1", g.box(source.left - SLIT, source.top + SLIT, source.right + SLIT,
                                            source.top + 3 * SLIT))
    bridge(drawn, source, bias.footprint_box(drawn, "diode", "left"))


def diode_like(drawn, name):
    """Give a reference-row dummy the diode's connection: gate on the pair gate, one diffusion on VSS."""
    bias.tie_dummy_gate(drawn, name)
    part_inner_stripe(drawn, name)


# ---------------------------------------------------------------------------
# Copy row of bias_generator
# ---------------------------------------------------------------------------

def neighbour(end):
    """The PMOS row item beside one end of the copy row."""
    index = bias_generator.PMOS_ROW.index("core copies")
    return bias_generator.PMOS_ROW[index - 1 if end == "left" else index + 1]


def tie_shapes(drawn, name):
    """Top-cell shapes of a copy-row dummy's gate poly, pad, contact, Metal1 block and strap to the rail."""
    activ = bias.footprint_box(drawn, name, "activ")
    gate = bias.footprint_box(drawn, name, "gate")
    if name == bias.COPY_ENDS["left"]:
        low, high = gate.left - rows.PAD, gate.right
    else:
        low, high = gate.left, gate.right + rows.PAD
    found = []
    for layer in TIE_LAYERS:
        for shape in g.shapes(drawn.cell, layer).each():
            box = shape.bbox()
            if low <= box.left and box.right <= high and box.top > activ.bottom and box.bottom < activ.top:
                found.append(shape)
    return found


def move_with_ties(drawn, name, dx):
    """Move a copy-row dummy along the row together with the top-cell shapes that tie it to VDD."""
    for shape in tie_shapes(drawn, name):
        shape.transform(db.Trans(dx, 0))
    bias.instance(drawn, name).transform(db.Trans(dx, 0))


def clear_end(drawn, end):
    """Remove the cascode beside one end of the copy row, leaving room on the row's line."""
    bias.remove(drawn, neighbour(end))


def stray(drawn, x, y):
    """A bare PMOS of Activ and gate poly, with no contact, its channel centred at x, y."""
    g.shapes(drawn.cell, "Activ").insert(g.centred_box(x, y, STRAY_W, STRAY_L + 2 * STRAY_DIFFUSION))
    g.shapes(drawn.cell, "GatPoly").insert(g.centred_box(x, y, STRAY_W + 2 * SLIT, STRAY_L))
