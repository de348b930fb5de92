# ---------------------------------------------------------------------------
# test_matching_frontend.py   matching check of the placed blocks of thermal_frontend
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from tests.cases import bias_layouts as bias
from tests.cases import frontend_layouts as frontend
from tests.cases import layouts
from tests.cases import mirror_layouts as mirror
from wimtherm import design
from wimtherm.cells import bias_generator, npn_array, rppd_array, select_drivers, unit_mirror
from wimtherm.checks import matching

HBT     = frontend.hbt_name()
MIRROR  = unit_mirror.NAME
BIAS    = bias_generator.NAME
COUNTS  = {f"{HBT}s": 1, "unit_mirrors": 1, "bias_generators": 1}
PLAN    = frontend.mirror_plan()
RING    = layouts.left_ring_slit(npn_array.PITCH_Y + 3000)


@pytest.fixture(scope="module")
def drawn():
    return frontend.frontend()


@pytest.fixture
def damaged(drawn):
    """A copy of the drawn front end, and its top cell."""
    layout = drawn[0].dup()
    return layout, layout.cell(drawn[1].cell_index())


def judge(tmp_path, layout, sizing=None):
    path = layouts.write(layout, tmp_path / "thermal_frontend.gds")
    if sizing is None:
        return matching.check(path)
    return matching.check(path, layouts.write_sizing(sizing, tmp_path / "sizing.toml"))


def placed(cell, name, text):
    return f"{name} at {frontend.place(cell, name)} dbu: {text}"


def mirror_place(column):
    x, y = mirror.centre(PLAN, column)
    return f"{x:g},{y:g}"


# ---------------------------------------------------------------------------
# Drawn front end
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement", ["beside", "under"])
def test_drawn_frontend_passes(tmp_path, arrangement):
    layout, _ = frontend.frontend(arrangement=arrangement)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults
    assert result.figures == COUNTS


# At m = 4 and p = 5 the mirror stands on the resistor, and at p = 15 it is wider than the corner.
@pytest.mark.parametrize("p, m", [(5, 4), (15, 2)])
def test_drawn_frontend_of_other_sizings_passes(tmp_path, p, m):
    table = frontend.sizing(p, m)
    layout, _ = frontend.frontend(table)
    result = judge(tmp_path, layout, table)
    assert result.passed, result.faults


def test_blocks_in_the_bias_generator_box_are_left_out(tmp_path, drawn):
    layout, cell = drawn
    box = frontend.block(cell, BIAS).bbox()
    for name in (MIRROR, select_drivers.NAME):
        assert box.contains(frontend.block(cell, name).bbox().center())
    assert judge(tmp_path, layout).passed


# ---------------------------------------------------------------------------
# Placed HBT array
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column, row", [(0, 0), (3, 2)])
def test_hbt_dummy_removed_is_named(tmp_path, damaged, column, row):
    layout, cell = damaged
    layouts.remove_device(frontend.block(cell, HBT).cell, column, row)
    x, y = npn_array.origin(column, row)
    assert judge(tmp_path, layout).faults == [placed(cell, HBT, f"dummy position holds no device at {x},{y} dbu")]


@pytest.mark.parametrize("where", ["array", "front end"])
def test_hbt_ring_cut_is_named(tmp_path, damaged, where):
    layout, cell = damaged
    if where == "array":
        frontend.cut_in_block(cell, HBT, layouts.RING_LAYERS, RING)
    else:
        frontend.cut_lifted(cell, HBT, layouts.RING_LAYERS, RING)
    assert judge(tmp_path, layout).faults == [placed(cell, HBT, "guard ring is not closed: cut on the left side")]


def test_hbt_ring_drawn_in_the_frontend_passes(tmp_path, damaged):
    layout, cell = damaged
    for layer in layouts.RING_LAYERS:
        frontend.lift(cell, HBT, layer)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


def test_hbt_emitter_erased_in_the_frontend_is_named(tmp_path, damaged):
    layout, cell = damaged
    frontend.flatten_block(cell, HBT)
    x, y = npn_array.origin(0, 1)
    frontend.cut_lifted(cell, HBT, ["EmWind"], db.Box(x - 500, y - 500, x + 500, y + 500))
    assert judge(tmp_path, layout).faults == [placed(cell, HBT, f"dummy position holds no device at {x},{y} dbu")]


@pytest.mark.xfail(strict=True, reason="a flattened HBT array whose ring layers are all moved into the front end "
                   "fails as 'no ring drawn', because parent shapes count only inside the bounding box of what "
                   "the array still holds, and the guard ring is its outermost shape")
def test_flattened_hbt_ring_drawn_in_the_frontend_passes(tmp_path, damaged):
    layout, cell = damaged
    frontend.flatten_block(cell, HBT)
    for layer in layouts.RING_LAYERS:
        frontend.lift(cell, HBT, layer)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


# ---------------------------------------------------------------------------
# Placed unit mirror
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column, end", [(0, "left"), (PLAN.p + 2, "right")])
def test_mirror_dummy_removed_is_named(tmp_path, damaged, column, end):
    layout, cell = damaged
    mirror.remove(frontend.block(cell, MIRROR).cell, PLAN, column)
    assert judge(tmp_path, layout).faults == [placed(
        cell, MIRROR, f"dummy position holds no device at {mirror_place(column)} dbu, the {end} end of the unit row")]


def test_mirror_dummy_erased_in_the_frontend_is_named(tmp_path, damaged):
    layout, cell = damaged
    frontend.flatten_block(cell, MIRROR)
    column = PLAN.p + 2
    frontend.cut_lifted(cell, MIRROR, ["Activ"], frontend.unit_activ(PLAN, column))
    assert judge(tmp_path, layout).faults == [placed(
        cell, MIRROR, f"dummy position holds no device at {mirror_place(column)} dbu, the right end of the unit row")]


@pytest.mark.parametrize("where, side", [("mirror", "left"), ("front end", "top")])
def test_mirror_ring_cut_is_named(tmp_path, damaged, where, side):
    layout, cell = damaged
    frontend.flatten_block(cell, MIRROR)
    if where == "mirror":
        frontend.cut_in_block(cell, MIRROR, layouts.RING_LAYERS, mirror.ring_slit(PLAN, side))
    else:
        frontend.cut_lifted(cell, MIRROR, layouts.RING_LAYERS, mirror.ring_slit(PLAN, side))
    assert judge(tmp_path, layout).faults == [placed(cell, MIRROR, f"tap ring is not closed: cut on the {side} side")]


@pytest.mark.parametrize("layer_names", [["Metal1", "Via1", "Metal2"], ["Activ", "GatPoly", "pSD"]])
def test_mirror_layers_drawn_in_the_frontend_pass(tmp_path, damaged, layer_names):
    layout, cell = damaged
    frontend.flatten_block(cell, MIRROR)
    for layer in layer_names:
        frontend.lift(cell, MIRROR, layer)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


# ---------------------------------------------------------------------------
# Placed bias generator and its resistor
# ---------------------------------------------------------------------------

def test_reference_dummy_removed_is_named(tmp_path, damaged):
    layout, cell = damaged
    generator = frontend.bias_drawn(cell, bias.draw().places)
    name = bias.PAIR_ENDS["left"]
    bias.remove(generator, name)
    assert judge(tmp_path, layout).faults == [placed(
        cell, BIAS, f"dummy position holds no device at {bias.place(generator, name)} dbu, the left end of the "
                    "reference row")]


def test_resistor_dummy_removed_is_named(tmp_path, damaged):
    layout, cell = damaged
    frontend.remove_resistor_segment(cell, 0)
    plan = rppd_array.plan(design.sizing())
    origin = frontend.resistor(cell).trans.disp
    assert judge(tmp_path, layout).faults == [placed(
        cell, BIAS, f"{rppd_array.NAME} at {origin.x},{origin.y} dbu: dummy position holds no device at "
                    f"{plan.x(0) + plan.width / 2:g},{plan.length / 2:g} dbu, the left end of the resistor row")]


# ---------------------------------------------------------------------------
# Nets without a label
# ---------------------------------------------------------------------------

def test_vp_route_cut_names_vp_unknown(tmp_path, damaged):
    layout, cell = damaged
    frontend.cut_vp_route(cell)
    faults = judge(tmp_path, layout).faults
    assert faults[:2] == [
        f"no nets without a label join the PMOS gates of {BIAS} and {MIRROR}, so VP can't be named",
        placed(cell, BIAS, "no PMOS copy (gate on VP, one diffusion on VDD) is drawn")]
    assert faults[2:] == [placed(cell, MIRROR, f"unit {unit} at {mirror_place(unit + 1)} dbu has its gate on an "
                                               "unnamed net instead of VP") for unit in range(PLAN.p + 1)]


@pytest.mark.parametrize("unit", [0, 3])
def test_selb_line_cut_is_named_at_the_mirror(tmp_path, damaged, unit):
    layout, cell = damaged
    frontend.cut_selection_line(cell, f"SELB{unit}")
    x, y = mirror.pair_centre(PLAN, unit)
    assert judge(tmp_path, layout).faults == [placed(
        cell, MIRROR, f"switch pair {unit} at {x:g},{y:g} dbu has its left gate on an unnamed net instead of "
                      f"SELB{unit}")]


def transistor(kind, gate, source, drain, x=0):
    nets = {"gate": gate, "source": source, "drain": drain}
    return matching.Transistor(x, 0, 1000, 500, "vertical", nets, kind=kind)


class Block:
    def __init__(self, name, low, high):
        self.name, self.low, self.high = name, low, high

    def holds(self, x, y):
        return self.low <= x < self.high


BLOCKS = [Block(BIAS, 0, 100), Block(MIRROR, 100, 200)]
VDD, VSS = ("VDD", "VDD"), ("VSS", "VSS")
LABELS = {"VDD", "VSS", "SEL0", "SEL1"}


def bias_line(key):
    return [transistor("PMOS", ("", key), VDD, ("", "$9"), x) for x in (50, 150)]


def driver(k, output):
    return transistor("NMOS", (f"SEL{k}", f"SEL{k}"), ("", output), VSS, 300)


def inner_ports(devices, labels=LABELS):
    result = matching.Result("thermal_frontend")
    ports = matching.frontend.inner_ports(devices, labels, BLOCKS, {"p": 1}, result)
    return ports, result.faults


def test_one_line_each_names_vp_and_selb():
    assert inner_ports(bias_line("$1") + [driver(0, "$3"), driver(1, "$4")]) == (
        {"$1": ["VP"], "$3": ["SELB0"], "$4": ["SELB1"]}, [])


def test_labelled_selb_is_left_to_its_label():
    assert inner_ports(bias_line("$1") + [driver(0, "$3")], LABELS | {"SELB1"}) == (
        {"$1": ["VP"], "$3": ["SELB0"]}, [])


@pytest.mark.parametrize("lines", [["$1", "$2"], ["$2", "$1"]])
def test_two_bias_lines_leave_vp_unnamed(lines):
    devices = bias_line(lines[0]) + bias_line(lines[1]) + [driver(0, "$3"), driver(1, "$4")]
    assert inner_ports(devices) == ({"$3": ["SELB0"], "$4": ["SELB1"]}, [
        f"2 nets without a label join the PMOS gates of {BIAS} and {MIRROR}, so VP can't be named"])


def test_bias_line_held_by_one_block_leaves_vp_unnamed():
    devices = [transistor("PMOS", ("", "$1"), VDD, ("", "$9"), 50), driver(0, "$3"), driver(1, "$4")]
    assert inner_ports(devices)[1] == [
        f"no nets without a label join the PMOS gates of {BIAS} and {MIRROR}, so VP can't be named"]


@pytest.mark.parametrize("outputs", [["$3", "$5"], ["$5", "$3"]])
def test_two_driver_outputs_leave_selb_unnamed(outputs):
    devices = bias_line("$1") + [driver(0, output) for output in outputs]
    assert inner_ports(devices) == ({"$1": ["VP"]}, [
        "2 nets without a label are driven by an NMOS with its gate on SEL0 and its source on VSS, so SELB0 "
        "can't be named",
        "no nets without a label are driven by an NMOS with its gate on SEL1 and its source on VSS, so SELB1 "
        "can't be named"])


# ---------------------------------------------------------------------------
# Counts from the sizing
# ---------------------------------------------------------------------------

# Without the mirror VP can't be traced, so the bias generator is left without copies.
def test_mirror_removed_fails(tmp_path, damaged):
    layout, cell = damaged
    frontend.remove_block(cell, MIRROR)
    assert judge(tmp_path, layout).faults == [
        "thermal_frontend holds 0 unit_mirrors, where its schematic holds 1",
        placed(cell, BIAS, "no PMOS copy (gate on VP, one diffusion on VDD) is drawn")]


def test_hbt_array_of_another_m_fails(tmp_path, drawn):
    assert judge(tmp_path, drawn[0], frontend.sizing(m=4)).faults == [
        "thermal_frontend holds 0 npn_array_m4s, where its schematic holds 1",
        f"thermal_frontend holds 1 {HBT}, where its schematic holds 0"]


def test_mirror_of_another_p_fails(tmp_path, drawn):
    faults = judge(tmp_path, drawn[0], frontend.sizing(p=PLAN.p + 1)).faults
    p = PLAN.p + 1
    assert faults[0] == (f"no nets without a label are driven by an NMOS with its gate on SEL{p} and its source on "
                         f"VSS, so SELB{p} can't be named")
    assert placed(drawn[1], MIRROR, f"the sizing (p = {p}) needs {p + 1} switch pairs, and {p} are drawn") in faults


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (None, "no sizing file"), ("[sizing]\np = 3\n", "m = None"), ("[sizing]\nm = 2\n", "p must be a positive integer")])
def test_bad_sizing_fails(tmp_path, drawn, capsys, text, message):
    path = layouts.write(drawn[0], tmp_path / "thermal_frontend.gds")
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    assert matching.main([str(path), "--sizing", str(sizing)]) == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and message in out
