# ---------------------------------------------------------------------------
# test_sizes.py   drawn and written device sizes against the sizing table
# ---------------------------------------------------------------------------

import copy
import re

import klayout.db as db
import pytest

from wimtherm import design, kit
from wimtherm.cells import (bias_generator, cmim_array, npn_array, rppd_array, select_drivers, thermal_frontend,
                            unit_mirror)

# LVS passes sizes within 1 %, so an error below that which is the same on every device of a
# matched row passes both LVS and the matching check. Sizes are compared here in whole nm.


def nm(value):
    return int(round(value * 1000))


def sized(**changes):
    sizing = copy.deepcopy(design.sizing())
    sizing.update(changes)
    return sizing


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
# Each entry is a device size and the schematic names of the devices that must have it. The
# sizes come from design/sizing.toml, except the npn13G2 and the cap_cmim, which the sizing
# does not hold; theirs are the constants that the two array cells write into their schematics.

def mos(kind, size, names, w="w", l="l"):
    return (kind, nm(size[w]), nm(size[l])), list(names)


def mirror_table(sizing):
    p, unit, switch = sizing["p"], sizing["unit"], sizing["switch"]
    return [
        mos("pmos", unit, [f"unit{k}" for k in range(p + 1)] + ["dummy0", "dummy1"]),
        mos("pmos", switch, [f"to_vbe{branch}_{k}" for k in range(p + 1) for branch in (1, 2)]),
    ]


def drivers_table(sizing):
    p, driver = sizing["p"], sizing["driver"]
    return [
        mos("nmos", driver, [f"n{k}" for k in range(p + 1)], w="wn"),
        mos("pmos", driver, [f"p{k}" for k in range(p + 1)], w="wp"),
    ]


def resistor_table(sizing):
    resistor = sizing["resistor"]
    names = [f"R{index}" for index in range(1, resistor["segments"] + 1)] + ["D1", "D2"]
    return [(("rppd", nm(resistor["w"]), nm(resistor["l"])), names)]


def capacitor_table():
    rows, columns, unit = cmim_array.SIGNOFF_ROWS, cmim_array.SIGNOFF_COLUMNS, cmim_array.SIGNOFF_UNIT
    dummies = 2 * (rows + columns) + 4
    names = [f"C{index}" for index in range(rows * columns)] + [f"D{index}" for index in range(dummies)]
    return [(("cmim", nm(unit), nm(unit)), names)]


def npn_table(m):
    device = npn_array.DEVICE
    key = ("npn13G2", int(device["Nx"]), nm(float(device["we"].rstrip("u"))), nm(float(device["le"].rstrip("u"))))
    roles, _, _ = npn_array.grid(m)
    counts = {}
    names = []
    for position in sorted(roles, key=lambda position: (position[1], position[0])):
        role = roles[position]
        counts[role] = counts.get(role, 0) + 1
        names.append(f"D{counts[role]}" if role == "D" else f"Q{role}_{counts[role]}")
    return [(key, names)]


def bias_table(sizing):
    logic, core, bias, startup = sizing["logic"], sizing["bias_core"], sizing["cascode_bias"], sizing["startup"]
    k, stack = sizing["reference"]["k"], startup["pullup_stack"]
    references = ["reference"] if k == 1 else [f"reference{index}" for index in range(k)]
    return [
        mos("pmos", logic, ["enable_p", "off_vp", "off_vpc"], w="wp"),
        mos("nmos", logic, ["enable_n", "startup_off", "off_vn", "off_vnc"], w="wn"),
        mos("pmos", core, ["p1", "p2", "p3", "core_dummy0", "core_dummy1"]),
        mos("pmos", sizing["pmos_cascode"], ["p1_cascode", "p2_cascode", "p3_cascode"]),
        mos("nmos", sizing["nmos_cascode"], ["n1_cascode", "n2_cascode"]),
        mos("nmos", sizing["nmos_diode"], ["diode", *references, "n4", "pair_dummy0", "pair_dummy1"]),
        mos("nmos", bias, ["nmos_bias"], w="nw", l="nl"),
        mos("pmos", bias, ["pmos_bias"], w="pw", l="pl"),
        mos("pmos", startup, [f"startup_pullup{index}" for index in range(stack)], w="pullup_w", l="pullup_l"),
        mos("nmos", startup, ["startup_sense"], w="sense_w", l="sense_l"),
        mos("nmos", startup, ["startup", "startup_cascode"], w="kick_w", l="kick_l"),
        mos("nmos", sizing["power_down"], ["off_reference", "off_footer"]),
        *resistor_table(sizing),
    ]


def prefixed(block, table):
    return [(key, [f"{block} {name}" for name in names]) for key, names in table]


def frontend_table(sizing):
    return (prefixed("bias", bias_table(sizing)) + prefixed("mirror", mirror_table(sizing))
            + prefixed("drivers", drivers_table(sizing)) + prefixed("hbt", npn_table(sizing["m"])))


# ---------------------------------------------------------------------------
# Drawn devices
# ---------------------------------------------------------------------------

def flattened(layout, cell):
    flat = layout.create_cell(f"{cell.name}_flat")
    flat.copy_tree(cell)
    flat.flatten(True)
    return flat


def region(cell, name):
    return kit.region(cell, name).merged()


def drawn_mos(layout, cell):
    """(kind, W, L) and place of every MOS, from the gate poly over Activ, split by pSD."""
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ, poly, implant = (extraction.make_layer(layout.layer(kit.layer_info(name)), name)
                            for name in ("Activ", "GatPoly", "pSD"))
    gate, diffusion = activ & poly, activ - poly
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"),
                               {"SD": diffusion & implant, "G": gate & implant, "P": poly})
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"),
                               {"SD": diffusion - implant, "G": gate - implant, "P": poly})
    extraction.extract_netlist()
    found = []
    for circuit in extraction.netlist().each_circuit():
        for device in circuit.each_device():
            place = device.trans.disp
            found.append(((device.device_class().name, nm(device.parameter("W")), nm(device.parameter("L"))),
                          f"{place.x:.3f},{place.y:.3f} um"))
    return found


def place(box):
    return f"{box.center().x / 1000:.3f},{box.center().y / 1000:.3f} um"


def drawn_resistors(cell):
    """(rppd, w, l) of every PolyRes body; l runs from head to head."""
    heads = region(cell, "GatPoly")
    found = []
    for body in region(cell, "PolyRes").each():
        box = body.bbox()
        ends = [head.bbox().center() for head in heads.interacting(db.Region(body)).each()]
        if not body.is_box() or len(ends) != 2:
            found.append((("rppd", "not a straight body between two heads"), place(box)))
            continue
        upright = abs(ends[0].y - ends[1].y) > abs(ends[0].x - ends[1].x)
        w, l = (box.width(), box.height()) if upright else (box.height(), box.width())
        found.append((("rppd", w, l), place(box)))
    return found


def drawn_capacitors(cell):
    found = []
    for plate in region(cell, "MIM").each():
        box = plate.bbox()
        key = ("cmim", box.width(), box.height()) if plate.is_box() else ("cmim", "not a rectangle")
        found.append((key, place(box)))
    return found


def drawn_npn(cell):
    """(npn13G2, Nx, we, le) of every device outline (TRANS) from the emitter windows inside it."""
    emitters = region(cell, "EmWind")
    found = []
    for outline in region(cell, "TRANS").each():
        windows = [polygon.bbox() for polygon in emitters.inside(db.Region(outline)).each()]
        sizes = {(min(box.width(), box.height()), max(box.width(), box.height())) for box in windows}
        if len(sizes) == 1:
            (we, le), = sizes
            key = ("npn13G2", len(windows), we, le)
        else:
            key = ("npn13G2", len(windows), "emitters of unequal size" if sizes else "no emitter")
        found.append((key, place(outline.bbox())))
    return found


def drawn(layout, cell):
    flat = flattened(layout, cell)
    return drawn_mos(layout, flat) + drawn_resistors(flat) + drawn_capacitors(flat) + drawn_npn(flat)


# ---------------------------------------------------------------------------
# Written devices
# ---------------------------------------------------------------------------

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim", "npn13G2": "npn13G2"}


def written(text):
    """Size key and name of every kit device in a netlist, m expanded into numbered copies."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        model = next((field for field in fields if field in MODELS), None)
        if model is None:
            continue
        values = dict(re.findall(r"(\w+)=([^\s]+)", line))
        number = lambda name: nm(float(values[name].rstrip("u")))
        kind = MODELS[model]
        if kind == "npn13G2":
            key = (kind, int(values["Nx"]), number("we"), number("le"))
        else:
            key = (kind, number("w"), number("l"))
        copies = int(values.get("m", "1"))
        name = fields[0][1:]
        found += [(key, name)] if copies == 1 else [(key, f"{name}{index}") for index in range(copies)]
    return found


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def describe(key):
    kind, *sizes = key
    if not all(isinstance(size, int) for size in sizes):
        return f"{kind} {' '.join(str(size) for size in sizes)}"
    if kind == "npn13G2":
        nx, we, le = sizes
        return f"npn13G2 Nx={nx} we={we / 1000:g} le={le / 1000:g} um"
    w, l = sizes
    return f"{kind} w={w / 1000:g} l={l / 1000:g} um"


def mismatches(cell, table, found):
    """Every size that is found more or less often than the table asks, with the devices named."""
    wanted, seen = {}, {}
    for key, names in table:
        wanted.setdefault(key, []).extend(names)
    for key, where in found:
        seen.setdefault(key, []).append(where)
    messages = []
    for key in sorted(set(wanted) | set(seen), key=repr):
        names, places = wanted.get(key, []), seen.get(key, [])
        if len(places) < len(names):
            messages.append(f"{cell}: {', '.join(names)} ({describe(key)}): {len(names)} in the table, "
                            f"{len(places)} found")
        elif len(places) > len(names):
            messages.append(f"{cell}: {describe(key)} found {len(places)} times where the table has it "
                            f"{len(names)} times, at {'; '.join(places)}")
    return messages


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def frontend_layout(sizing, arrangement=None):
    if arrangement is None:
        return thermal_frontend.layout(sizing)
    layout = kit.new_layout()
    cell = layout.create_cell(thermal_frontend.NAME)
    thermal_frontend.draw(cell, sizing, arrangement)
    return layout, cell


CELLS = {
    "npn_array_m2":     (lambda sizing: npn_array.layout(2), lambda sizing: npn_table(2),
                         lambda sizing: npn_array.netlist(2)),
    "npn_array_m4":     (lambda sizing: npn_array.layout(4), lambda sizing: npn_table(4),
                         lambda sizing: npn_array.netlist(4)),
    "unit_mirror":      (unit_mirror.layout, mirror_table, unit_mirror.netlist),
    "rppd_array":       (rppd_array.layout, resistor_table, rppd_array.netlist),
    "cmim_array":       (lambda sizing: cmim_array.layout(), lambda sizing: capacitor_table(),
                         lambda sizing: cmim_array.netlist()),
    "bias_generator":   (bias_generator.layout, bias_table, bias_generator.netlist),
    "select_drivers":   (select_drivers.layout, drivers_table, select_drivers.netlist),
    "thermal_frontend": (frontend_layout, frontend_table, None),
}


@pytest.mark.parametrize("name", list(CELLS))
def test_every_drawn_device_has_the_size_of_the_table(name):
    sizing = design.sizing()
    draw, table, _ = CELLS[name]
    layout, cell = draw(sizing)
    assert mismatches(name, table(sizing), drawn(layout, cell)) == []


@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", [(7, 4), (15, 2)])
def test_frontend_devices_have_the_size_of_the_table_at_other_p_and_m(arrangement, p, m):
    sizing = sized(p=p, m=m)
    layout, cell = frontend_layout(sizing, arrangement)
    assert mismatches(thermal_frontend.NAME, frontend_table(sizing), drawn(layout, cell)) == []


@pytest.mark.parametrize("name", [name for name, (_, _, netlist) in CELLS.items() if netlist is not None])
def test_every_written_device_has_the_size_of_the_table(name):
    sizing = design.sizing()
    _, table, netlist = CELLS[name]
    devices = written(netlist(sizing))
    assert mismatches(name, table(sizing), devices) == []
    assert sorted(where for _, where in devices) == sorted(name for _, names in table(sizing) for name in names)


# ---------------------------------------------------------------------------
# The comparison itself
# ---------------------------------------------------------------------------

def one_pmos(w, l):
    layout = kit.new_layout()
    cell = layout.create_cell("one")
    device = kit.pcell(layout, "pmos", w=f"{w:g}u", l=f"{l:g}u", ng="1")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    return layout, cell


def bare_pmos(w, l):
    """A gate of w by l nm drawn from plain boxes, because the kit's PCell rounds l to its own grid."""
    layout = kit.new_layout()
    cell = layout.create_cell("bare")
    for name, box in (("Activ", db.Box(0, 0, l + 600, w)), ("GatPoly", db.Box(300, -180, 300 + l, w + 180)),
                      ("pSD", db.Box(-180, -300, l + 780, w + 300))):
        cell.shapes(layout.layer(kit.layer_info(name))).insert(box)
    return layout, cell


@pytest.mark.parametrize("w, l, wrong", [(580, 3965, False), (580, 3966, True), (580, 3964, True),
                                         (581, 3965, True), (579, 3965, True)],
                         ids=["equal", "1 nm long", "1 nm short", "1 nm wide", "1 nm narrow"])
def test_one_nm_off_is_found_and_named(w, l, wrong):
    layout, cell = bare_pmos(w, l)
    found = mismatches("one", [(("pmos", 580, 3965), ["unit0"])], drawn(layout, cell))
    if not wrong:
        assert found == []
        return
    assert len(found) == 2
    assert "one: unit0 (pmos w=0.58 l=3.965 um): 1 in the table, 0 found" in found
    assert any(message.startswith(f"one: pmos w={w / 1000:g} l={l / 1000:g} um found 1 times where the table "
                                  "has it 0 times") for message in found)


def test_drawn_sizes_are_read_in_nm():
    layout, cell = one_pmos(1.245, 5.67)
    assert [key for key, _ in drawn(layout, cell)] == [("pmos", 1245, 5670)]


def test_device_missing_from_the_table_fails():
    layout, cell = bare_pmos(580, 3965)
    found = mismatches("one", [], drawn(layout, cell))
    assert len(found) == 1 and "found 1 times where the table has it 0 times" in found[0]


def test_empty_cell_fails_against_its_table():
    layout = kit.new_layout()
    cell = layout.create_cell("empty")
    assert mismatches("empty", mirror_table(design.sizing()), drawn(layout, cell)) != []


def test_bent_resistor_body_is_not_read_as_a_size():
    layout = kit.new_layout()
    cell = layout.create_cell("bent")
    body = db.Region(db.Box(0, 0, 500, 10000)) + db.Region(db.Box(0, 9500, 5000, 10000))
    cell.shapes(layout.layer(kit.layer_info("PolyRes"))).insert(body)
    heads = cell.shapes(layout.layer(kit.layer_info("GatPoly")))
    heads.insert(db.Box(0, -430, 500, 0))
    heads.insert(db.Box(5000, 9500, 5430, 10000))
    assert [key for key, _ in drawn(layout, cell)] == [("rppd", "not a straight body between two heads")]


def test_written_sizes_and_copies_are_read():
    text = "\n".join([
        "Xa D G S B sg13_lv_nmos w=2u l=0.925u ng=1 m=3",
        "Xr PLUS MINUS VSS rppd w=0.5u l=20.7u b=0 m=1",
        "Xq C B E VSS npn13G2 le=0.9u we=0.07u Nx=1",
        "Xsub A B other_cell",
    ])
    assert written(text) == [(("nmos", 2000, 925), "a0"), (("nmos", 2000, 925), "a1"), (("nmos", 2000, 925), "a2"),
                             (("rppd", 500, 20700), "r"), (("npn13G2", 1, 70, 900), "q")]
