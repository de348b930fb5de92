# ---------------------------------------------------------------------------
# thermal_frontend.py   bias, unit mirror, drivers and HBT array joined
# ---------------------------------------------------------------------------

from wimtherm.cells import bias_generator, select_drivers, unit_mirror
from wimtherm.cells.devices import subckt

NAME = "thermal_frontend"


def ports(p):
    return ["VDD", "VSS", "EN"] + [f"SEL{k}" for k in range(p + 1)] + ["VBE1", "VBE2"]


def netlist(sizing):
    # npn_array is imported here, because its layout part loads klayout, which no bench needs
    from wimtherm.cells import npn_array

    p, m = sizing["p"], sizing["m"]
    select = [f"SEL{k}" for k in range(p + 1)]
    inverted = [f"SELB{k}" for k in range(p + 1)]
    body = [
        f"Xbias VDD VSS EN VP VPC {bias_generator.NAME}",
        "Xmirror " + " ".join(["VDD", "VP", *select, *inverted, "VBE1", "VBE2", unit_mirror.NAME]),
        "Xdrivers " + " ".join(["VDD", "VSS", *select, *inverted, select_drivers.NAME]),
        "* Q1 and Q2 diode connected, emitters on VSS",
        f"Xhbt VBE1 VBE1 VBE2 VBE2 VSS VSS {npn_array.name(m)}",
    ]
    return "\n".join([
        npn_array.netlist(m).rstrip(),
        "",
        bias_generator.netlist(sizing),
        unit_mirror.netlist(sizing),
        select_drivers.netlist(sizing),
        subckt(NAME, ports(p), body),
    ])


# ---------------------------------------------------------------------------
# Floorplan (dbu)
# ---------------------------------------------------------------------------
# The bias generator is placed flipped, its VDD rail at the bottom and its rppd_array at the
# top right. The unit mirror stands in its free top left corner with the switch row up, or
# on the resistor where the corner is too narrow, and the select drivers stand over it with
# each pin over the mirror's pin of the same name, so SELBk and SELk drop straight down on
# Metal2. SELk also rises from the drivers on Metal3. A column left of the bias generator
# carries the Metal3 straps of VSS, VDD and EN and the Metal2 lines of VBE1, VBE2 and VP. The
# HBT array stands left of the column (beside) or under the bias generator (under), and
# Metal2 bars join its collector, base and emitter joiners to the column. Every port is a
# Metal3 pin on the top edge. Both arrangements are drawn and the smaller is kept.

ARRANGEMENTS = ("beside", "under")

LINE         = 200     # Metal2 and Metal3 lines
COLUMN_PITCH = 460     # EN's Metal2 end past its Via2 to the next line (M2.b)
COLUMN_GAP   = 310     # block box to the centre of the nearest column line
CORNER_GAP   = 150     # VSS rail or resistor box to the mirror's NWell (NW.f to the rail's tap)
DRIVER_GAP   = 210     # mirror's NWell to the drivers' box (NW.f to their tap, 30 nm inside)
BAR_GAP      = 400     # HBT array or bias generator to the nearest bar
BAR_PITCH    = 600
STACK_CLEAR  = 700     # a Metal2 bar to a via stack on a strap
VIA          = 190
VIA_END      = 145     # line beyond a via's centre
M1_PAD       = (210, 290)
M2_PAD       = (200, 720)
TOP_MARGIN   = 600     # Via2 to the top edge, so that the Metal3 above it meets M3.d
STRAPS       = ("VSS", "VDD", "EN")

# No bar may cross the column line of another net. Beside the bias generator the lines of
# VBE1 and VBE2 rise from the mirror to bars above the HBT array; under it they come down to
# bars below the bias generator, so VBE2 stands left of VBE1 and the bars turn over.
COLUMNS = {
    "beside": ["VSS", "VDD", "VBE1", "VBE2", "VP", "EN"],
    "under":  ["VSS", "VDD", "VBE2", "VBE1", "VP", "EN"],
}
BARS = {
    "beside": ["VBE1", "VBE2", "VSS"],
    "under":  ["VSS", "VBE2", "VBE1"],
}


class FloorplanError(ValueError):
    pass


def draw(cell, sizing, arrangement, with_labels=True):
    """The front end of the sizing in one arrangement; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm.cells import geometry as g
    from wimtherm.cells import guard_ring, npn_array, rppd_array

    if arrangement not in ARRANGEMENTS:
        raise FloorplanError(f"{NAME}: no arrangement {arrangement!r}")
    layout = cell.layout()
    p, m = sizing["p"], sizing["m"]

    def child(name, drawing):
        sub = layout.create_cell(name)
        extent, pins = drawing(sub)
        return sub, extent, pins

    def place(block, trans):
        sub, extent, pins = block
        cell.insert(db.CellInstArray(sub.cell_index(), trans))
        return extent.transformed(trans), {port: (metal, box.transformed(trans)) for port, (metal, box) in pins.items()}

    def put(layer, box):
        g.shapes(cell, layer).insert(box)

    def via(name, x, y):
        put(name, g.centred_box(x, y, VIA, VIA))

    def vline(layer, x, low, high):
        put(layer, g.box(x - LINE // 2, min(low, high), x + LINE // 2, max(low, high)))

    def hline(layer, y, left, right):
        put(layer, g.box(min(left, right), y - LINE // 2, max(left, right), y + LINE // 2))

    def stack(x, y):
        """Metal3 strap down to a Metal1 jumper at x, y."""
        put("Metal1", g.centred_box(x, y, *M1_PAD))
        via("Via1", x, y)
        put("Metal2", g.centred_box(x, y, *M2_PAD))
        via("Via2", x, y)

    def beyond(x, start, reach=LINE // 2):
        """A line end that runs from start past x by reach."""
        return x + reach if x > start else x - reach

    # blocks
    bias = child(bias_generator.NAME, lambda sub: bias_generator.draw(sub, sizing, False))
    hbt = child(npn_array.name(m), lambda sub: npn_array.draw(sub, m, False))
    mirror = child(unit_mirror.NAME, lambda sub: unit_mirror.draw(sub, sizing, False))
    drivers = child(select_drivers.NAME, lambda sub: select_drivers.draw(sub, sizing, with_labels=False))

    # bias generator flipped, routing column on its left
    flip = db.Trans(db.Trans.M0)
    bias_box, bias_pins = place(bias, flip)
    resistor = next(instance for instance in bias[0].each_inst() if instance.cell.name == rppd_array.NAME)
    resistor_box = resistor.bbox().transformed(flip)
    order = COLUMNS[arrangement]
    column = {net: bias_box.left - COLUMN_GAP - (len(order) - 1 - index) * COLUMN_PITCH
              for index, net in enumerate(order)}

    # mirror in the corner over the VSS rail, or on the resistor
    mirror_extent = mirror[1]
    floor = bias_pins["VSS"][1].top + CORNER_GAP
    if bias_box.left + mirror_extent.width() > resistor_box.left - CORNER_GAP:
        floor = max(floor, resistor_box.top + CORNER_GAP)
    mirror_box, mirror_pins = place(mirror, db.Trans(bias_box.left - mirror_extent.left,
                                                     floor - mirror_extent.bottom))

    # drivers over the mirror, pin over pin
    plan = select_drivers.plan(sizing)
    selb_x = mirror_pins["SELB0"][1].center().x
    drivers_box, drivers_pins = place(drivers, db.Trans(selb_x - plan.selb_x(0), mirror_box.top + DRIVER_GAP))
    if drivers_box.right > resistor_box.left - CORNER_GAP and drivers_box.bottom < resistor_box.top + CORNER_GAP:
        raise FloorplanError(f"{NAME}: the select drivers run into the bias generator's resistor")

    # HBT array beside the column, or under the bias generator with the bars between them
    vss_rail, vdd_rail = bias_pins["VSS"][1], bias_pins["VDD"][1]
    buses = {net: mirror_pins[net][1] for net in ("VBE1", "VBE2")}
    hbt_extent = hbt[1]
    bar_count = len(BARS[arrangement])
    if arrangement == "beside":
        hbt_box, hbt_pins = place(hbt, db.Trans(column["VSS"] - COLUMN_GAP - hbt_extent.right,
                                                bias_box.bottom - hbt_extent.bottom))
        first_bar = max(hbt_box.top + BAR_GAP, buses["VBE2"].top + BAR_PITCH)
    else:
        last_bar = min(bias_box.bottom - BAR_GAP, vdd_rail.center().y - STACK_CLEAR)
        first_bar = last_bar - (bar_count - 1) * BAR_PITCH
        hbt_box, hbt_pins = place(hbt, db.Trans(column[order[-1]] + COLUMN_GAP - hbt_extent.left,
                                                first_bar - BAR_GAP - hbt_extent.top))
    bars = {net: first_bar + index * BAR_PITCH for index, net in enumerate(BARS[arrangement])}

    # supply jumpers, each a via stack on its strap and Metal1 to the block
    ring = hbt_box.enlarged(-guard_ring.PSD_ENCLOSURE, -guard_ring.PSD_ENCLOSURE)
    ring_side = ring.right - guard_ring.WIDTH // 2 if arrangement == "beside" else ring.left + guard_ring.WIDTH // 2
    mirror_ring = mirror_box.enlarged(-unit_mirror.WELL_RING, -unit_mirror.WELL_RING)
    jumpers = [
        ("VSS", vss_rail.center().y, vss_rail.left + LINE),
        ("VDD", vdd_rail.center().y, vdd_rail.left + LINE),
        ("VSS", ring.bottom + guard_ring.WIDTH + M2_PAD[1], ring_side),
        ("VDD", mirror_ring.bottom + unit_mirror.RING // 2, mirror_ring.left + unit_mirror.RING // 2),
        ("VSS", drivers_pins["VSS"][1].center().y, drivers_pins["VSS"][1].left + LINE),
    ]
    stacks = []
    for net, y, reach in jumpers:
        x = column[net]
        stack(x, y)
        stacks.append((net, x, y))
        put("Metal1", g.box(min(x, reach), y - M1_PAD[1] // 2, max(x, reach), y + M1_PAD[1] // 2))

    # bars clear every stack that they pass; beside the bias generator they move up until they do
    def crossed(net, bar):
        near, far = column[net], hbt_box.center().x
        return [y for _, x, y in stacks if min(near, far) <= x <= max(near, far) and abs(bar - y) < STACK_CLEAR]

    while any(crossed(net, bar) for net, bar in bars.items()):
        if arrangement != "beside":
            raise FloorplanError(f"{NAME}: a bar under the bias generator passes a via stack")
        bars = {net: bar + BAR_PITCH // 2 for net, bar in bars.items()}

    # VBE1 and VBE2: mirror bus to column line to bar to the HBT joiners
    for net in ("VBE1", "VBE2"):
        bus, x = buses[net], column[net]
        put("Metal2", g.box(x - LINE // 2, bus.bottom, bus.left + LINE, bus.top))
        vline("Metal2", x, bus.center().y, beyond(bars[net], bus.center().y))
    for net, collector, base in (("VBE1", "C1", "B1"), ("VBE2", "C2", "B2")):
        joiners = [hbt_pins[collector][1], hbt_pins[base][1]]
        xs = [joiner.center().x for joiner in joiners]
        far = min(xs) - VIA_END if column[net] > max(xs) else max(xs) + VIA_END
        hline("Metal2", bars[net], far, beyond(column[net], far))
        for joiner, x in zip(joiners, xs):
            put("Metal3", g.box(joiner.left, joiner.top - LINE, joiner.right, bars[net] + VIA_END))
            via("Via2", x, bars[net])

    # emitter to VSS over the top of the array
    emitter = hbt_pins["E"][1]
    emitter_x = emitter.center().x
    vline("Metal3", emitter_x, emitter.top - LINE, bars["VSS"] + VIA_END)
    via("Via2", emitter_x, bars["VSS"])
    vss_x = column["VSS"]
    hline("Metal2", bars["VSS"], beyond(emitter_x, vss_x, VIA_END), beyond(vss_x, emitter_x, VIA_END))
    via("Via2", vss_x, bars["VSS"])

    # VP from its pin to the mirror's line, EN from its pin to the column
    vp, line = bias_pins["VP"][1], mirror_pins["VP"][1]
    hline("Metal2", vp.center().y, column["VP"] - LINE // 2, vp.right)
    vline("Metal2", column["VP"], vp.center().y, line.center().y)
    put("Metal2", g.box(column["VP"] - LINE // 2, line.bottom, line.left + LINE, line.top))
    enable = bias_pins["EN"][1]
    hline("Metal2", enable.center().y, column["EN"] - VIA_END, enable.right)
    via("Via2", column["EN"], enable.center().y)

    # drivers' VDD rail down to the mirror's tap ring
    rail = drivers_pins["VDD"][1]
    x = rail.left - 2 * LINE
    put("Metal1", g.box(x - M1_PAD[0] // 2, rail.bottom, rail.left + LINE, rail.top))
    via("Via1", x, rail.center().y)
    ring_top = mirror_ring.top - unit_mirror.RING // 2
    vline("Metal2", x, rail.center().y + VIA_END, ring_top - VIA_END)
    put("Metal1", g.centred_box(x, ring_top, *M1_PAD))
    via("Via1", x, ring_top)

    # selection lines: SELBk and SELk straight down to the mirror, SELk up on Metal3 to the top edge
    top = max(drivers_box.top, bias_box.top, max(bars.values()) + TOP_MARGIN)
    pins = {}
    for k in range(p + 1):
        for port in (f"SELB{k}", f"SEL{k}"):
            mirror_pin, driver_pin = mirror_pins[port][1], drivers_pins[port][1]
            vline("Metal2", mirror_pin.center().x, mirror_pin.bottom, driver_pin.top)
        x, y = drivers_pins[f"SEL{k}"][1].center().x, drivers_box.top - TOP_MARGIN
        via("Via2", x, y)
        vline("Metal3", x, y - VIA_END, top)
        pins[f"SEL{k}"] = ("Metal3", g.box(x - LINE // 2, top - LINE, x + LINE // 2, top))

    # straps, each from its lowest stack, and pins on the top edge
    for net in STRAPS:
        x = column[net]
        start = enable.center().y if net == "EN" else min(y for name, _, y in stacks if name == net)
        vline("Metal3", x, start - VIA_END, top)
        pins[net] = ("Metal3", g.box(x - LINE // 2, top - LINE, x + LINE // 2, top))

    # VBE1 and VBE2 pins: up from the collector joiners beside, up from the mirror buses under
    for net, collector in (("VBE1", "C1"), ("VBE2", "C2")):
        if arrangement == "beside":
            joiner = hbt_pins[collector][1]
            put("Metal3", g.box(joiner.left, bars[net], joiner.right, top))
            pins[net] = ("Metal3", g.box(joiner.left, top - LINE, joiner.right, top))
        else:
            x, y = column[net], buses[net].center().y
            via("Via2", x, y)
            vline("Metal3", x, y - VIA_END, top)
            pins[net] = ("Metal3", g.box(x - LINE // 2, top - LINE, x + LINE // 2, top))

    if with_labels:
        g.label_ports(cell, pins)
    return cell.bbox(), pins


# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

def least(areas):
    """Index of the least area; of equal areas the first."""
    if not areas:
        raise FloorplanError(f"{NAME}: no arrangement could be drawn")
    return min(range(len(areas)), key=lambda index: areas[index])


def drawings(sizing):
    """Every arrangement that can be drawn, each in its own layout: (arrangement, layout, cell)."""
    from wimtherm import kit

    found = []
    for arrangement in ARRANGEMENTS:
        layout = kit.new_layout()
        cell = layout.create_cell(NAME)
        try:
            draw(cell, sizing, arrangement)
        except FloorplanError:
            continue
        found.append((arrangement, layout, cell))
    return found


def smallest(sizing):
    """The arrangement with the least bounding box: (arrangement, layout, cell)."""
    found = drawings(sizing)
    return found[least([cell.bbox().area() for _, _, cell in found])]


def layout(sizing):
    _, layout, cell = smallest(sizing)
    return layout, cell
