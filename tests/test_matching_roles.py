# ---------------------------------------------------------------------------
# test_matching_roles.py   switch-pair nets, dummy reach and picked roles
# ---------------------------------------------------------------------------

import math

import pytest

from tests.cases import bias_layouts as bias
from tests.cases import layouts
from tests.cases import mirror_layouts as mirror
from tests.cases import role_layouts as role
from wimtherm import design
from wimtherm.checks import matching

GRID       = 5     # drawing grid, dbu
REACH      = 2     # copy pitches from an end copy to the farthest dummy that counts
K          = design.sizing()["reference"]["k"]
REFERENCES = bias.references()
END_COPIES = {"left": "p1", "right": "p3"}


@pytest.fixture(scope="module")
def drawn():
    return bias.draw()


def judge(tmp_path, layout, name):
    return matching.check(layouts.write(layout, tmp_path / f"{name}.gds"))


# ---------------------------------------------------------------------------
# Switch pairs of unit_mirror
# ---------------------------------------------------------------------------

def pair_place(plan, unit):
    x, y = mirror.pair_centre(plan, unit)
    return f"{x:g},{y:g}"


def unit_place(plan, unit):
    x, y = mirror.centre(plan, unit + 1)
    return f"{x:g},{y:g}"


@pytest.mark.parametrize("unit", [0, 3])
@pytest.mark.parametrize("side, bus", [("left", "VBE1"), ("right", "VBE2")])
def test_pair_off_its_bus_is_named(tmp_path, unit, side, bus):
    layout, cell, plan = mirror.mirror(3)
    role.cut_outer_drop(cell, plan, unit, side)
    assert judge(tmp_path, layout, "unit_mirror").faults == [
        f"switch pair {unit} at {pair_place(plan, unit)} dbu has its {side} diffusion on an unnamed net "
        f"instead of {bus}"]


def test_buses_swapped_name_every_pair(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.swap_labels(cell, "Metal2", "VBE1", "VBE2")
    assert judge(tmp_path, layout, "unit_mirror").faults == [
        f"switch pair {unit} at {pair_place(plan, unit)} dbu has its left diffusion on net 'VBE2' instead of VBE1, "
        "right diffusion on net 'VBE1' instead of VBE2" for unit in range(plan.p + 1)]


# The left switch keeps the unit's drain, so only the shared-diffusion rule can see this pair.
@pytest.mark.parametrize("unit", [0, 2])
def test_pair_without_a_shared_middle_is_named(tmp_path, unit):
    layout, cell, plan = mirror.mirror(3)
    role.split_middle(cell, plan, unit)
    assert judge(tmp_path, layout, "unit_mirror").faults == [
        f"switch pair {unit} at {pair_place(plan, unit)} dbu has no middle diffusion shared by its two switches"]


@pytest.mark.parametrize("unit", [1, 3])
def test_pair_off_its_unit_drain_is_named(tmp_path, unit):
    layout, cell, plan = mirror.mirror(3)
    role.cut_unit_drain(cell, plan, unit)
    assert judge(tmp_path, layout, "unit_mirror").faults == [
        f"switch pair {unit} at {pair_place(plan, unit)} dbu is not on the drain of unit {unit} at "
        f"{unit_place(plan, unit)} dbu"]


# ---------------------------------------------------------------------------
# Reach of the copy-row dummies
# ---------------------------------------------------------------------------

def copy_pitch(drawn):
    return bias.centre(drawn, "p2")[0] - bias.centre(drawn, "p1")[0]


def outward(drawn, end, distance):
    """Shift along the row that puts an end's dummy at distance from its end copy."""
    x = bias.centre(drawn, bias.COPY_ENDS[end])[0]
    copy_x = bias.centre(drawn, END_COPIES[end])[0]
    sign = -1 if end == "left" else 1
    return round(sign * (distance - abs(x - copy_x)))


def moved_out(drawn, end, distance):
    """A copy with the cascode beside an end removed and that end's dummy moved out to distance."""
    damaged = drawn.copy()
    role.clear_end(damaged, end)
    role.move_with_ties(damaged, bias.COPY_ENDS[end], outward(drawn, end, distance))
    return damaged


@pytest.mark.parametrize("end", ["left", "right"])
def test_ends_cleared_for_the_moves_pass(tmp_path, drawn, end):
    damaged = drawn.copy()
    role.clear_end(damaged, end)
    result = judge(tmp_path, damaged.layout, "bias_generator")
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_copy_dummy_at_two_pitches_passes(tmp_path, drawn, end):
    damaged = moved_out(drawn, end, REACH * copy_pitch(drawn))
    result = judge(tmp_path, damaged.layout, "bias_generator")
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_copy_dummy_just_past_two_pitches_fails(tmp_path, drawn, end):
    reach = REACH * copy_pitch(drawn)
    damaged = moved_out(drawn, end, reach + GRID)
    assert judge(tmp_path, damaged.layout, "bias_generator").faults == [
        f"the {end} end of the copy row holds no dummy within {reach:g} dbu of copy at "
        f"{bias.place(drawn, END_COPIES[end])} dbu"]


# ---------------------------------------------------------------------------
# Nearest dummy beside the copy row
# ---------------------------------------------------------------------------

def stray_fault(end, x, y):
    core = design.sizing()["bias_core"]
    where = f"{end} dummy of the copy row at {x:g},{y:g} dbu"
    return [f"{where} is W {role.STRAY_W / 1000:g} um and L {role.STRAY_L / 1000:g} um, where the copy row's "
            f"other devices are W {core['w']:g} um and L {core['l']:g} um",
            f"{where} has its gate, source and drain on an unnamed net instead of VDD"]


def test_tied_dummy_is_taken_before_a_stray_farther_out(tmp_path, drawn):
    damaged = drawn.copy()
    role.clear_end(damaged, "left")
    x = GRID * math.ceil((bias.centre(drawn, "p1")[0] - REACH * copy_pitch(drawn)) / GRID)
    role.stray(damaged, x, bias.centre(drawn, "p1")[1])
    result = judge(tmp_path, damaged.layout, "bias_generator")
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_stray_is_taken_before_a_tied_dummy_farther_out(tmp_path, drawn, end):
    damaged = moved_out(drawn, end, REACH * copy_pitch(drawn))
    x, y = bias.centre(drawn, bias.COPY_ENDS[end])
    x = GRID * round(x / GRID)
    role.stray(damaged, x, y)
    assert judge(tmp_path, damaged.layout, "bias_generator").faults == stray_fault(end, x, y)


# ---------------------------------------------------------------------------
# Reference set and diode
# ---------------------------------------------------------------------------

# The dummy's inner diffusion joins RS, so the dummy alone makes a second, smaller set on the
# resistor net.
@pytest.mark.parametrize("end, reference, terminal", [("left", REFERENCES[0], "drain"),
                                                      ("right", REFERENCES[-1], "source")])
def test_larger_set_on_the_resistor_net_is_taken(tmp_path, drawn, end, reference, terminal):
    damaged = drawn.copy()
    name = bias.PAIR_ENDS[end]
    role.part_inner_stripe(damaged, name)
    role.join_to_source(damaged, name, reference)
    result = judge(tmp_path, damaged.layout, "bias_generator")
    assert result.faults == [f"{end} dummy of the reference row at {bias.place(drawn, name)} dbu has its "
                             f"{terminal} on an unnamed net instead of VSS"]
    assert result.figures["references"] == K


@pytest.mark.parametrize("end, terminal", [("left", "drain"), ("right", "source")])
def test_diode_is_the_candidate_nearest_the_references(tmp_path, drawn, end, terminal):
    damaged = drawn.copy()
    name = bias.PAIR_ENDS[end]
    role.diode_like(damaged, name)
    assert judge(tmp_path, damaged.layout, "bias_generator").faults == [
        f"{end} dummy of the reference row at {bias.place(drawn, name)} dbu has its gate and {terminal} "
        "on an unnamed net instead of VSS"]


# A reference with its source on VSS is a second diode candidate, farther from the middle.
# Its drain stays on the references' drain net, so the source alone is named.
@pytest.mark.parametrize("reference", [REFERENCES[0], REFERENCES[1]])
def test_diode_is_taken_before_a_reference_on_vss(tmp_path, drawn, reference):
    damaged = drawn.copy()
    role.source_to_vss(damaged, reference)
    assert judge(tmp_path, damaged.layout, "bias_generator").faults == [
        f"reference at {bias.place(drawn, reference)} dbu has its source off the nets of the other references"]


# ---------------------------------------------------------------------------
# Terminals of a reference off its nets
# ---------------------------------------------------------------------------

RS, N2, VN, VSS = ("", "$5"), ("", "$9"), ("", "$1"), ("VSS", "VSS")


def reference(source, drain, gate=VN):
    nets = {"gate": gate, "source": source, "drain": drain}
    return matching.Transistor(0, 0, 2000, 925, "vertical", nets, role="reference", kind="NMOS")


@pytest.mark.parametrize("source, drain, gate, off", [
    (RS, N2, VN, None), (N2, RS, VN, None), (VSS, N2, VN, "source"), (N2, VSS, VN, "source"),
    (RS, VSS, VN, "drain"), (VSS, RS, VN, "drain"), (RS, RS, VN, "drain"), (N2, N2, VN, "source"),
    (VSS, VSS, VN, "source and drain"), (RS, N2, VSS, "gate"), (VSS, VSS, VSS, "gate, source and drain")])
def test_stray_names_only_the_terminals_off_their_nets(source, drain, gate, off):
    result = matching.Result("bias_generator")
    matching.check_strays([reference(source, drain, gate)], [reference(RS, N2)], VN[1], RS[1], result)
    assert result.faults == ([] if off is None else
                             [f"reference at 0,0 dbu has its {off} off the nets of the other references"])
