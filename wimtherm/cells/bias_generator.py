# ---------------------------------------------------------------------------
# bias_generator.py   cascoded self-biased reference with start-up and enable
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from wimtherm.cells import rppd_array
from wimtherm.cells.devices import mos, subckt

NAME  = "bias_generator"
PORTS = ["VDD", "VSS", "EN", "VP", "VPC"]

# the degenerated NMOS whose width ratio to its diode twin sets the current
REFERENCE = "reference"

BULK = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Part:
    name:   str
    drain:  str
    gate:   str
    source: str
    kind:   str
    w:      float
    l:      float
    m:      int = 1

    def line(self):
        return mos(self.name, self.drain, self.gate, self.source, BULK[self.kind], self.kind, self.w, self.l, self.m)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The schematic and the layout are both drawn from this one table.

def parts(sizing):
    """Every MOS of the generator in schematic order, with a comment line between groups."""
    # The PMOS copies p1, p2 and p3 have their own size, apart from the mirror unit, because
    # their offset moves the reference current of the whole front end (DR-28).
    core = sizing["bias_core"]
    pcascode = sizing["pmos_cascode"]
    ncascode = sizing["nmos_cascode"]
    diode = sizing["nmos_diode"]
    bias = sizing["cascode_bias"]
    startup = sizing["startup"]
    logic = sizing["logic"]
    gate = sizing["power_down"]
    k = sizing["reference"]["k"]

    count = startup["pullup_stack"]
    nodes = ["ST"] + [f"STARTUP_PULLUP_S{index}" for index in range(1, count)] + ["VDD"]
    pullups = [Part(f"startup_pullup{index}", nodes[index], "ENB", nodes[index + 1], "p", startup["pullup_w"],
                    startup["pullup_l"]) for index in range(count)]

    return [
        "enable",
        Part("enable_p", "ENB", "EN", "VDD", "p", logic["wp"], logic["l"]),
        Part("enable_n", "ENB", "EN", "VSS", "n", logic["wn"], logic["l"]),

        "branch 1: PMOS copy into the NMOS diode",
        Part("p1", "P1", "VP", "VDD", "p", core["w"], core["l"]),
        Part("p1_cascode", "VN", "VPC", "P1", "p", pcascode["w"], pcascode["l"]),
        Part("n1_cascode", "VN", "VNC", "N1", "n", ncascode["w"], ncascode["l"]),
        Part("diode", "N1", "VN", "VSS", "n", diode["w"], diode["l"]),

        "branch 2: PMOS diode over the degenerated NMOS",
        Part("p2", "P2", "VP", "VDD", "p", core["w"], core["l"]),
        Part("p2_cascode", "VP", "VPC", "P2", "p", pcascode["w"], pcascode["l"]),
        Part("n2_cascode", "VPS", "VNC", "N2", "n", ncascode["w"], ncascode["l"]),
        Part(REFERENCE, "N2", "VN", "RS", "n", diode["w"], diode["l"], m=k),

        "NMOS cascode bias",
        Part("p3", "P3", "VP", "VDD", "p", core["w"], core["l"]),
        Part("p3_cascode", "VNC", "VPC", "P3", "p", pcascode["w"], pcascode["l"]),
        Part("nmos_bias", "VNC", "VNC", "VSS", "n", bias["nw"], bias["nl"]),

        "PMOS cascode bias",
        Part("pmos_bias", "VPC", "VPC", "VDD", "p", bias["pw"], bias["pl"]),
        Part("n4", "VPC", "VN", "FOOT", "n", diode["w"], diode["l"]),

        "start-up: ST is high until VN rises, and pulls VP and VPC down",
        *pullups,
        Part("startup_sense", "ST", "VN", "VSS", "n", startup["sense_w"], startup["sense_l"]),
        Part("startup", "VP", "ST", "FOOT", "n", startup["kick_w"], startup["kick_l"]),
        Part("startup_cascode", "VPC", "ST", "FOOT", "n", startup["kick_w"], startup["kick_l"]),
        Part("startup_off", "ST", "ENB", "VSS", "n", logic["wn"], logic["l"]),

        "power-down: VP and VPC sit at VDD with EN low, so the NMOS paths from them are",
        "opened by EN to keep their leakage off the supply",
        Part("off_reference", "VP", "EN", "VPS", "n", gate["w"], gate["l"]),
        Part("off_footer", "FOOT", "EN", "VSS", "n", gate["w"], gate["l"]),
        Part("off_vp", "VP", "EN", "VDD", "p", logic["wp"], logic["l"]),
        Part("off_vpc", "VPC", "EN", "VDD", "p", logic["wp"], logic["l"]),
        Part("off_vn", "VN", "ENB", "VSS", "n", logic["wn"], logic["l"]),
        Part("off_vnc", "VNC", "ENB", "VSS", "n", logic["wn"], logic["l"]),

        "dummies at the ends of the matched rows",
        *[Part(f"core_dummy{index}", "VDD", "VDD", "VDD", "p", core["w"], core["l"]) for index in range(2)],
        *[Part(f"pair_dummy{index}", "VSS", "VSS", "VSS", "n", diode["w"], diode["l"]) for index in range(2)],
    ]


def netlist(sizing):
    body = [f"* {entry}" if isinstance(entry, str) else entry.line() for entry in parts(sizing)]
    body.append(f"Xresistor RS VSS VSS {rppd_array.NAME}")
    return rppd_array.netlist(sizing) + subckt(NAME, PORTS, body)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# NMOS row under the channel and PMOS row over it, each left to right. The bias core pairs
# are matched rows with a dummy at each end: the PMOS copies turned side by side, and the
# k reference devices upright with the diode in their middle. The rppd_array lies under the
# NMOS row, its guard ring against the VSS rail.

NMOS_ROW = ["enable_n", "off_footer", "off_reference", "startup", "startup_cascode", "startup_off",
            "startup_sense", "off_vnc", "nmos_bias", "n2_cascode", "reference pair", "n1_cascode", "off_vn", "n4"]
PMOS_ROW = ["enable_p", "off_vp", "off_vpc", "pmos_bias", "startup_pullup", "p2_cascode", "p3_cascode",
            "core copies", "p1_cascode"]

RESISTOR_ROUTE = 400   # RS runs down beyond the rows' right end
PORT_STUB      = 400   # port tracks run out to the left edge


def interleaved(references, diode):
    """k reference devices with the diode in their middle."""
    half = len(references) // 2
    return references[:half] + [diode] + references[half:]


def rows(sizing):
    """The two rows of the layout, each a list of row items."""
    from wimtherm.cells import rows as r

    nm = lambda value: int(round(value * 1000))
    table = {}
    for entry in parts(sizing):
        if isinstance(entry, str):
            continue
        copies = [entry.name] if entry.m == 1 else [f"{entry.name}{index}" for index in range(entry.m)]
        for name in copies:
            table[name] = r.Mos(name, entry.kind, nm(entry.w), nm(entry.l), entry.drain, entry.gate, entry.source)

    k = sizing["reference"]["k"]
    references = [table[f"{REFERENCE}{index}"] if k > 1 else table[REFERENCE] for index in range(k)]
    pullups = sorted((device for name, device in table.items() if name.startswith("startup_pullup")),
                     key=lambda device: int(device.name[len("startup_pullup"):]))
    groups = {
        "reference pair": r.Group([table["pair_dummy0"], *interleaved(references, table["diode"]),
                                   table["pair_dummy1"]]),
        "core copies":    r.Group([table["core_dummy0"], table["p1"], table["p2"], table["p3"], table["core_dummy1"]],
                                  turn=True),
        "startup_pullup": r.Stack(pullups),
    }

    def item(name):
        return groups[name] if name in groups else r.Single(table[name])

    return [item(name) for name in NMOS_ROW], [item(name) for name in PMOS_ROW]


def draw(cell, sizing, with_labels=True):
    """The generator of the sizing in cell; returns its extent and the pin box of every port."""
    import klayout.db as db

    from wimtherm.cells import geometry as g
    from wimtherm.cells import guard_ring
    from wimtherm.cells import rows as r

    nitems, pitems = rows(sizing)
    nrow, prow = r.Row("n", "VSS", nitems), r.Row("p", "VDD", pitems)
    left = min(nrow.outline[0], prow.outline[0]) - PORT_STUB
    route_x = max(nrow.outline[1], prow.outline[1]) + RESISTOR_ROUTE
    reach = {port: (left, left + r.TRACK_END) for port in ("EN", "VP", "VPC")}
    reach["RS"] = (route_x - r.TRACK_END, route_x + r.TRACK_END)
    block = r.Block(nrow, prow, reach)
    vss, vdd = block.draw(cell)

    # resistor: lying under the VSS rail, its ring joined to the rail in Metal1, PLUS at the top right
    lying = db.Trans(db.Trans.M135)
    resistor = cell.layout().create_cell(rppd_array.NAME)
    rppd_array.draw(resistor, sizing, with_labels=False)
    inner = g.box(*rppd_array.plan(sizing).ring_inner)
    ring = inner.enlarged(guard_ring.WIDTH, guard_ring.WIDTH).transformed(lying)
    tap_bottom = vss.top - (r.RAIL + r.TAP) // 2
    place = db.Trans(nrow.outline[1] - ring.right, tap_bottom - r.SPACE["Activ"] - ring.top)
    turn = place * lying
    cell.insert(db.CellInstArray(resistor.cell_index(), turn))
    ring = ring.transformed(place)
    metal1, metal2 = g.shapes(cell, "Metal1"), g.shapes(cell, "Metal2")
    metal1.insert(g.box(ring.left, ring.top - r.GRID, ring.right, vss.bottom + r.GRID))
    metal1.insert(rppd_array.minus_tie(sizing).transformed(turn))

    plus = rppd_array.port_head(sizing, "PLUS").transformed(turn).center()
    track = block.track_box("RS")
    g.shapes(cell, "Via1").insert(g.centred_box(plus.x, plus.y, r.VIA, r.VIA))
    metal1.insert(g.centred_box(plus.x, plus.y, *r.M1_VIA_PAD))
    metal2.insert(g.box(route_x - r.TRACK // 2, plus.y - r.TRACK // 2, route_x + r.TRACK // 2, track.top))
    metal2.insert(g.box(plus.x - r.TRACK_END, plus.y - r.TRACK // 2, route_x + r.TRACK // 2, plus.y + r.TRACK // 2))

    pins = {"VSS": ("Metal1", vss), "VDD": ("Metal1", vdd)}
    for port in ("EN", "VP", "VPC"):
        track = block.track_box(port)
        pins[port] = ("Metal2", g.box(track.left, track.bottom, track.left + r.TRACK, track.top))
    if with_labels:
        g.label_ports(cell, pins)
    return cell.bbox(), pins


def layout(sizing):
    from wimtherm import kit

    layout = kit.new_layout()
    cell = layout.create_cell(NAME)
    draw(cell, sizing)
    return layout, cell
