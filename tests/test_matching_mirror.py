# ---------------------------------------------------------------------------
# test_matching_mirror.py   matching check of unit_mirror
# ---------------------------------------------------------------------------

import pytest

from tests.cases import layouts
from tests.cases import mirror_layouts as mirror
from wimtherm import design
from wimtherm.checks import matching

TOLERANCE = matching.MIRROR_TOLERANCE_DBU


def judge(tmp_path, layout, p=None):
    sizing = layouts.write_sizing(mirror.sizing(p), tmp_path / "sizing.toml")
    return matching.check(layouts.write(layout, tmp_path / "unit_mirror.gds"), sizing)


def place(plan, column, dx=0, dy=0):
    x, y = mirror.centre(plan, column)
    return f"{x + dx:g},{y + dy:g}"


# ---------------------------------------------------------------------------
# Drawn mirror
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("p", [1, 3, 15, None])
def test_drawn_mirror_passes(tmp_path, p):
    layout, _, plan = mirror.mirror(p)
    result = judge(tmp_path, layout, p)
    assert result.passed, result.faults
    assert result.figures["units"] == plan.p + 1
    assert result.figures["devices"] == 2 * (plan.p + 1) + plan.p + 3
    assert result.figures["pitch_dbu"] == str(plan.pitch)
    assert result.figures["ring_net"] == "VDD"


def test_committed_p_is_drawn():
    assert mirror.mirror()[2].p == design.sizing()["p"]


# ---------------------------------------------------------------------------
# Pitch
# ---------------------------------------------------------------------------

# The tolerance applies to x and y separately, so a move of 4,4 dbu (5.7 dbu away) passes.
@pytest.mark.parametrize("column, dx, dy", [
    (1, TOLERANCE, 0), (1, -TOLERANCE, 0), (1, 0, TOLERANCE), (4, 0, -TOLERANCE),
    (4, TOLERANCE, TOLERANCE), (0, -TOLERANCE, 0), (5, TOLERANCE, TOLERANCE)])
def test_row_device_within_tolerance_passes(tmp_path, column, dx, dy):
    layout, cell, plan = mirror.mirror(3)
    mirror.move(cell, plan, column, dx, dy)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("column, role, dx, dy", [
    (1, "unit 0", TOLERANCE + 1, 0), (1, "unit 0", -TOLERANCE - 1, 0), (1, "unit 0", 0, TOLERANCE + 1),
    (4, "unit 3", 0, -TOLERANCE - 1), (4, "unit 3", TOLERANCE + 1, TOLERANCE),
    (0, "left dummy", -TOLERANCE - 1, 0), (5, "right dummy", TOLERANCE, TOLERANCE + 1)])
def test_row_device_just_past_tolerance_is_named(tmp_path, column, role, dx, dy):
    layout, cell, plan = mirror.mirror(3)
    mirror.move(cell, plan, column, dx, dy)
    assert judge(tmp_path, layout).faults == [
        f"{role} at {place(plan, column, dx, dy)} dbu is {dx},{dy} dbu off its pitch position "
        f"{place(plan, column)} dbu (tolerance {TOLERANCE} dbu)"]


# The gate poly of a unit overlaps its bridge by 5 dbu only, so a unit moved left by 150 dbu loses VP too.
@pytest.mark.parametrize("p, column", [(3, 2), (15, 9)])
def test_unit_moved_by_150_is_named(tmp_path, p, column):
    layout, cell, plan = mirror.mirror(p)
    mirror.move(cell, plan, column, -150, 0)
    assert judge(tmp_path, layout, p).faults == [
        f"unit {column - 1} at {place(plan, column, -150)} dbu is -150,0 dbu off its pitch position "
        f"{place(plan, column)} dbu (tolerance {TOLERANCE} dbu)",
        f"unit {column - 1} at {place(plan, column, -150)} dbu has its gate on an unnamed net instead of VP"]


@pytest.mark.parametrize("values", [[0, 1565, 3130, 4700, 6260], [6260, 4700, 3130, 1565, 0]])
def test_row_fit_ignores_one_moved_device_in_any_order(values):
    assert matching.fit_row(values) == (0, 1565)


@pytest.mark.parametrize("values, value", [([0, 0, 5], 0), ([5, 0, 0], 0), ([5, 0], 0), ([0, 5], 0)])
def test_consensus_takes_the_majority_then_the_least(values, value):
    assert matching.consensus(values) == value


def test_row_of_one_device_has_no_pitch():
    assert matching.fit_row([100]) is None


# ---------------------------------------------------------------------------
# Size and orientation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column, role", [(1, "unit 0"), (4, "unit 3")])
def test_one_wider_unit_is_named(tmp_path, column, role):
    layout, cell, plan = mirror.mirror(3)
    mirror.widen(cell, plan, column)
    assert judge(tmp_path, layout).faults == [
        f"{role} at {place(plan, column)} dbu is W 0.68 um and L 3.965 um, "
        "where the unit row's other devices are W 0.58 um and L 3.965 um"]


def transistor(axis="vertical", w=580, x=0):
    return matching.Transistor(x, 0, w, 3965, axis, {}, f"device {x}")


@pytest.mark.parametrize("odd", [0, 3])
def test_one_device_turned_the_other_way_is_named(odd):
    row = [transistor("horizontal" if index == odd else "vertical", x=index) for index in range(4)]
    result = matching.Result("unit_mirror")
    matching.check_row_likeness(row, result)
    assert result.faults == [f"device {odd} at {odd},0 dbu is turned horizontal, "
                             "where the unit row's other devices are turned vertical"]


@pytest.mark.parametrize("widths", [[580, 580, 680, 680], [680, 680, 580, 580]])
def test_row_split_evenly_by_size_fails(widths):
    row = [transistor(w=w, x=index) for index, w in enumerate(widths)]
    result = matching.Result("unit_mirror")
    matching.check_row_likeness(row, result)
    assert result.faults == ["the unit row holds devices of W 0.58 um and L 3.965 um and "
                             "W 0.68 um and L 3.965 um in equal numbers"]


# ---------------------------------------------------------------------------
# Dummies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, end):
    layout, cell, plan = mirror.mirror(3)
    column = 0 if end == "left" else mirror.last_column(plan)
    mirror.remove(cell, plan, column)
    assert judge(tmp_path, layout).faults == [
        f"dummy position holds no device at {place(plan, column)} dbu, the {end} end of the unit row"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("terminal, cut", [("gate", mirror.cut_gate), ("source", mirror.cut_source),
                                           ("drain", mirror.cut_dummy_drain)])
def test_dummy_terminal_off_vdd_is_named(tmp_path, end, terminal, cut):
    layout, cell, plan = mirror.mirror(3)
    column = 0 if end == "left" else mirror.last_column(plan)
    cut(cell, plan, column)
    assert judge(tmp_path, layout).faults == [
        f"{end} dummy at {place(plan, column)} dbu has its {terminal} on an unnamed net instead of VDD"]


def test_dummy_with_gate_and_drain_off_vdd_names_both(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.cut_gate(cell, plan, 0)
    mirror.cut_dummy_drain(cell, plan, 0)
    assert judge(tmp_path, layout).faults == [
        f"left dummy at {place(plan, 0)} dbu has its gate and drain on an unnamed net instead of VDD"]


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column", [1, 2, 4])
def test_unit_gate_off_vp_is_named(tmp_path, column):
    layout, cell, plan = mirror.mirror(3)
    mirror.cut_gate(cell, plan, column)
    assert judge(tmp_path, layout).faults == [
        f"unit {column - 1} at {place(plan, column)} dbu has its gate on an unnamed net instead of VP"]


def test_unit_source_off_vdd_is_named(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.cut_source(cell, plan, 3)
    assert judge(tmp_path, layout).faults == [
        f"unit 2 at {place(plan, 3)} dbu has its source on an unnamed net instead of VDD"]


def test_missing_unit_fails(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.remove(cell, plan, 2)
    faults = judge(tmp_path, layout).faults
    assert f"unit position holds no device at {place(plan, 2)} dbu, below switch pair 1" in faults


# ---------------------------------------------------------------------------
# Switch pairs
# ---------------------------------------------------------------------------

def pair_place(plan, unit, dx=0, dy=0):
    x, y = mirror.pair_centre(plan, unit)
    return f"{x + dx:g},{y + dy:g}"


@pytest.mark.parametrize("unit, dx, dy", [(0, TOLERANCE, 0), (3, -TOLERANCE, TOLERANCE)])
def test_switch_pair_within_tolerance_passes(tmp_path, unit, dx, dy):
    layout, cell, plan = mirror.mirror(3)
    mirror.move_pair(cell, plan, unit, dx, dy)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("unit, dx, dy", [(0, TOLERANCE + 1, 0), (3, -TOLERANCE - 1, 0), (1, 0, TOLERANCE + 1)])
def test_switch_pair_just_past_tolerance_is_named(tmp_path, unit, dx, dy):
    layout, cell, plan = mirror.mirror(3)
    mirror.move_pair(cell, plan, unit, dx, dy)
    assert judge(tmp_path, layout).faults == [
        f"switch pair {unit} at {pair_place(plan, unit, dx, dy)} dbu is {dx},{dy} dbu off its position "
        f"in the switch row {pair_place(plan, unit)} dbu (tolerance {TOLERANCE} dbu)"]


def test_missing_switch_pair_fails(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.remove_pair(cell, plan, 1)
    faults = judge(tmp_path, layout).faults
    assert "the sizing (p = 3) needs 4 switch pairs, and 3 are drawn" in faults
    assert f"no switch pair stands over unit 1 at {place(plan, 2).split(',')[0]} dbu" in faults


def test_switch_pairs_out_of_order_are_named(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.swap_labels(cell, "Metal2", "SEL1", "SEL2")
    assert judge(tmp_path, layout).faults == [
        f"switch pair 1 at {pair_place(plan, 1)} dbu has its right gate on net 'SEL2' instead of SEL1",
        f"switch pair 2 at {pair_place(plan, 2)} dbu has its right gate on net 'SEL1' instead of SEL2"]


# A pair moved along the row by half a pitch or more stands over a dummy or between units. The
# units keep their names, because the row devices and the sizing place them.
@pytest.mark.parametrize("unit, dx", [(3, 800), (3, 1560), (0, -800), (0, -1560)])
def test_switch_pair_moved_along_the_row_leaves_the_units_named(tmp_path, unit, dx):
    layout, cell, plan = mirror.mirror(3)
    mirror.move_pair(cell, plan, unit, dx, 0)
    assert judge(tmp_path, layout).faults == [
        f"switch pair at {pair_place(plan, unit, dx)} dbu stands over no unit of the row",
        f"no switch pair stands over unit {unit} at {place(plan, unit + 1).split(',')[0]} dbu"]


@pytest.mark.parametrize("p", [2, 4])
def test_unit_count_off_the_sizing_fails(tmp_path, p):
    layout, _, _ = mirror.mirror(3)
    faults = judge(tmp_path, layout, p).faults
    assert f"SEL0, SEL1, SEL2 and SEL3 are drawn, where the sizing (p = {p}) gives SEL0 to SEL{p}" in faults
    assert f"the sizing (p = {p}) needs {p + 1} switch pairs, and 4 are drawn" in faults


def test_mirror_without_sel_labels_fails(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    for index in range(plan.p + 1):
        layouts.relabel(cell, "Metal2", f"SEL{index}", f"S{index}")
    faults = judge(tmp_path, layout).faults
    assert "no SEL<k> port label is drawn, where the sizing (p = 3) gives SEL0 to SEL3" in faults


# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_cut_names_the_side(tmp_path, side):
    layout, cell, plan = mirror.mirror(3)
    mirror.cut_ring(cell, plan, side)
    assert judge(tmp_path, layout).faults == [f"tap ring is not closed: cut on the {side} side"]


def test_removed_ring_fails(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.remove_ring(cell, plan)
    faults = judge(tmp_path, layout).faults
    assert "tap ring is not closed: no N+ tap ring of Activ and Metal1 outside pSD is drawn" in faults


def test_ring_without_contacts_fails(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.remove_ring_contacts(cell, plan)
    faults = judge(tmp_path, layout).faults
    assert "tap ring has no contacts" in faults


def test_ring_on_another_net_fails(tmp_path):
    layout, cell, _ = mirror.mirror(3)
    layouts.relabel(cell, "Metal1", "VDD", "VDDA")
    faults = judge(tmp_path, layout).faults
    assert "tap ring is on net 'VDDA', not VDD" in faults


def test_device_outside_the_ring_is_named(tmp_path):
    layout, cell, plan = mirror.mirror(3)
    mirror.move(cell, plan, mirror.last_column(plan), 3000, 0)
    faults = judge(tmp_path, layout).faults
    assert f"PMOS device at {place(plan, mirror.last_column(plan), 3000)} dbu lies outside the tap ring" in faults
    assert any(fault.startswith("dummy position holds no device") for fault in faults)


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "unit_mirror.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = layouts.write(mirror.mirror(3)[0], tmp_path / "whole.gds")
    garbled = tmp_path / "unit_mirror.gds"
    garbled.write_bytes(path.read_bytes()[:3000] + b"not a stream" * 40)
    assert matching.main([str(garbled)]) == 1
    assert "unreadable" in capsys.readouterr().out


def test_mirror_without_devices_fails(tmp_path, capsys):
    layout, cell, _ = mirror.mirror(3)
    mirror.remove_devices(cell)
    path = layouts.write(layout, tmp_path / "unit_mirror.gds")
    assert matching.main([str(path)]) == 1
    assert "ERROR unit_mirror: no PMOS device" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["pSD", "NWell", "Metal2.text"])
def test_mirror_without_a_needed_layer_fails(tmp_path, capsys, name):
    path = layouts.write(mirror.mirror(3)[0], tmp_path / "unit_mirror.gds")
    layouts.drop_layer(path, name)
    assert matching.main([str(path)]) == 1
    assert f"ERROR unit_mirror: nothing on layer {name}" in capsys.readouterr().out
