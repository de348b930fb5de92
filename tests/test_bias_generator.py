# ---------------------------------------------------------------------------
# test_bias_generator.py   bias generator layout, its rows and its channel
# ---------------------------------------------------------------------------

import copy
import re
from functools import lru_cache

import klayout.db as db
import pytest

from wimtherm import design, kit
from wimtherm.cells import bias_generator, rppd_array
from wimtherm.cells import rows as r

# sizings around the chosen one, each drawn clean in the kit's DRC and LVS when it was added
VARIANTS = {
    "chosen":        {},
    "smallest core": {"bias_core": {"w": 0.15, "l": 0.13}, "nmos_diode": {"w": 2.0, "l": 0.13}},
    "long core":     {"bias_core": {"w": 0.3, "l": 10.0}, "nmos_diode": {"w": 2.0, "l": 10.0}},
    "wide core":     {"bias_core": {"w": 10.0, "l": 0.5}},
}


def sized(name):
    sizing = copy.deepcopy(design.sizing())
    for group, values in VARIANTS[name].items():
        sizing[group].update(values)
    return sizing


@lru_cache(maxsize=None)
def drawn(name):
    layout, cell = bias_generator.layout(sized(name))
    cell.flatten(True)
    return layout, cell


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(kit.layer_info(name))))


def mos_count(netlist):
    count = 0
    for line in netlist.splitlines():
        if re.search(r"\bsg13_lv_[np]mos\b", line):
            multiplier = re.search(r"\bm=(\d+)", line)
            count += int(multiplier.group(1)) if multiplier else 1
    return count


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(VARIANTS))
def test_every_mos_of_the_table_is_drawn(name):
    _, cell = drawn(name)
    gates = (region(cell, "Activ") & region(cell, "GatPoly")) - region(cell, "PolyRes")
    assert len(list(gates.merged().each())) == mos_count(bias_generator.netlist(sized(name)))


def test_ports_are_labelled_on_metal_with_the_signals_at_the_left_edge():
    layout, cell = drawn("chosen")
    found = {}
    for metal in ("Metal1", "Metal2"):
        for shape in cell.shapes(layout.layer(kit.layer_info(f"{metal}.text"))).each():
            found[shape.text.string] = (metal, shape.text.x)
    assert sorted(found) == sorted(bias_generator.PORTS)
    assert found["VDD"][0] == found["VSS"][0] == "Metal1"
    left = cell.bbox().left
    for port in ("EN", "VP", "VPC"):
        metal, x = found[port]
        assert metal == "Metal2" and x - left <= r.TRACK


def test_resistor_is_an_instance_of_the_rppd_array():
    layout, cell = bias_generator.layout(design.sizing())
    names = {instance.cell.name for instance in cell.each_inst()}
    assert rppd_array.NAME in names


def substrate_taps(cell):
    """P+ Activ outside the NWell that is no device."""
    return ((region(cell, "Activ") & region(cell, "pSD")) - region(cell, "NWell") - region(cell, "GatPoly")
            - region(cell, "PolyRes")).merged()


@pytest.mark.parametrize("name", ["chosen", "wide core"])
def test_only_vss_taps_the_substrate(name):
    layout, cell = drawn(name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for layer in ("Activ", "pSD", "NWell", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        layers[layer] = l2n.make_polygon_layer(layout.layer(kit.layer_info(layer)), layer)
    tap = (layers["Activ"] & layers["pSD"]) - layers["NWell"] - layers["GatPoly"]
    l2n.register(tap, "tap")
    text = l2n.make_text_layer(layout.layer(kit.layer_info("Metal1.text")), "text")
    for layer in (tap, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]):
        l2n.connect(layer)
    for lower, upper in ((tap, layers["Cont"]), (layers["Cont"], layers["Metal1"]),
                         (layers["Metal1"], layers["Via1"]), (layers["Via1"], layers["Metal2"])):
        l2n.connect(lower, upper)
    l2n.connect(layers["Metal1"], text)
    l2n.extract_netlist()

    taps = list(substrate_taps(cell).each())
    assert len(taps) >= 2
    for polygon in taps:
        # just inside the bottom edge, which a ring and a strip both hold
        box = polygon.bbox()
        point = db.Point(box.center().x, box.bottom + 10)
        assert polygon.inside(point)
        net = l2n.probe_net(tap, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        assert net is not None and net.name == "VSS", f"tap at {point} is on {net.name if net else None}"


# ---------------------------------------------------------------------------
# Rows and channel
# ---------------------------------------------------------------------------

def test_lanes_of_one_row_keep_the_via_space():
    nitems, pitems = bias_generator.rows(design.sizing())
    for row in (r.Row("n", "VSS", nitems), r.Row("p", "VDD", pitems)):
        xs = sorted(x for _, x in row.lanes)
        assert min(b - a for a, b in zip(xs, xs[1:])) >= r.VIA + 220


def test_items_keep_the_activ_space():
    nitems, _ = bias_generator.rows(design.sizing())
    row = r.Row("n", "VSS", nitems)
    spans = sorted(piece.extent("Activ") for piece in row.pieces)
    assert all(right + r.SPACE["Activ"] <= left for (_, right), (left, _) in zip(spans, spans[1:]))


def test_tracks_that_share_a_row_keep_the_metal2_space():
    spans = {"A": [0, 1000], "B": [1000 + r.SPACE["Metal2"], 3000], "C": [1000 + r.SPACE["Metal2"] - 5, 2000]}
    tracks, count = r.assign(spans)
    assert count == 2
    assert tracks["A"].index == tracks["B"].index != tracks["C"].index


def test_interleaving_puts_the_diode_in_the_middle():
    assert bias_generator.interleaved(["r0", "r1", "r2", "r3"], "d") == ["r0", "r1", "d", "r2", "r3"]
    assert bias_generator.interleaved(["r0", "r1", "r2"], "d") == ["r0", "d", "r1", "r2"]


def mos(name, drain="D", gate="G", source="VSS", kind="n", w=1000, l=500):
    return r.Mos(name, kind, w, l, drain, gate, source)


def test_a_dummy_off_the_supply_is_refused():
    dummy = mos("dummy", "VSS", "VSS", "VSS")
    wrong = mos("wrong", "VSS", "G", "VSS")
    with pytest.raises(r.LayoutError, match="wrong"):
        r.Group([dummy, mos("a"), wrong]).piece("VSS")


def test_a_stack_that_ends_off_the_supply_is_refused():
    with pytest.raises(r.LayoutError, match="stack"):
        r.Stack([mos("s0", "D", "G", "S1"), mos("s1", "S1", "G", "OUT")]).piece("VSS")


def test_a_gate_on_the_supply_outside_a_dummy_is_refused():
    with pytest.raises(r.LayoutError, match="dummy"):
        r.Single(mos("tied", "D", "VSS", "VSS")).piece("VSS")
