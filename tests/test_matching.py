# ---------------------------------------------------------------------------
# test_matching.py   tests of the matching check
# ---------------------------------------------------------------------------

import pytest

from tests.cases import layouts
from wimtherm.cells import npn_array
from wimtherm.checks import matching


def judge(tmp_path, layout, name="case.gds"):
    return matching.check(layouts.write(layout, tmp_path / name))


# ---------------------------------------------------------------------------
# Drawn arrays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("m", [2, 4])
def test_drawn_array_passes(tmp_path, m):
    result = judge(tmp_path, layouts.array(m)[0])
    assert result.passed, result.faults
    assert result.figures["q1_devices"] == m
    assert result.figures["q2_devices"] == m


@pytest.mark.parametrize("m, columns", [(2, [1, 2]), (4, [1, 4, 2, 3])])
def test_centroid_against_hand_calculation(tmp_path, m, columns):
    # Q1 sits at the listed columns, split evenly over active rows 1 and 2
    expected_x = sum(columns) / len(columns) * npn_array.PITCH_X
    expected_y = 1.5 * npn_array.PITCH_Y
    result = judge(tmp_path, layouts.array(m)[0])
    assert result.figures["q1_centroid_dbu"] == (expected_x, expected_y)
    assert result.figures["q2_centroid_dbu"] == (expected_x, expected_y)


def test_drawn_guard_ring_passes(tmp_path):
    result = judge(tmp_path, layouts.ring()[0])
    assert result.passed, result.faults
    assert result.figures["ring_net"] == "VSS"


# ---------------------------------------------------------------------------
# Centroid limit
# ---------------------------------------------------------------------------

# Moving one of the two Q2 devices by 2 units moves the Q2 centroid by 1 unit.
@pytest.mark.parametrize("dx, dy", [(2, 0), (0, 2), (2, 2), (-2, -2)])
def test_centroid_at_limit_passes(tmp_path, dx, dy):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 2, 1, dx, dy)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults
    assert result.figures["centroid_difference_dbu"] == 1


@pytest.mark.parametrize("dx, dy, axis", [(4, 0, "x"), (0, 4, "y"), (-4, 0, "x"), (0, -4, "y")])
def test_centroid_just_past_limit_fails(tmp_path, dx, dy, axis):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 2, 1, dx, dy)
    result = judge(tmp_path, layout)
    assert not result.passed
    assert any(f"differ by 2 dbu in {axis}" in fault for fault in result.faults)


@pytest.mark.parametrize("dx, dy, worst, axis", [(6, 4, 3, "x"), (4, 6, 3, "y")])
def test_centroid_reports_worse_axis_in_either_order(tmp_path, dx, dy, worst, axis):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 2, 1, dx, dy)
    result = judge(tmp_path, layout)
    assert result.figures["centroid_difference_dbu"] == worst
    assert any(f"differ by {worst} dbu in {axis}" in fault for fault in result.faults)


def test_swapped_devices_fail(tmp_path, monkeypatch):
    monkeypatch.setitem(npn_array.PATTERNS, 2, ["21", "21"])
    result = judge(tmp_path, layouts.array(2)[0])
    assert any("centroids of Q1 and Q2 differ" in fault for fault in result.faults)


# One Q1 device moved off its collector stub leaves Q1 one device short.
def test_moved_q1_reports_collector_count_and_centroid(tmp_path):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 1, 2354, 0)
    faults = judge(tmp_path, layout).faults
    assert "collector of the device at 8154,6210 dbu is on an unnamed net" in faults
    assert "Q1 has 1 and Q2 has 2 devices" in faults
    assert any("centroids of Q1 and Q2 differ" in fault for fault in faults)
    assert not any("dummy position" in fault for fault in faults)


def test_count_is_reported_beside_open_ring(tmp_path):
    layout, cell = layouts.array(2)
    layouts.remove_device(cell, 2, 1)
    layouts.cut(cell, "Metal1", layouts.left_ring_slit(npn_array.PITCH_Y + 3000))
    faults = judge(tmp_path, layout).faults
    assert any("guard ring is not closed" in fault for fault in faults)
    assert "Q1 has 2 and Q2 has 1 devices" in faults
    assert any("centroids of Q1 and Q2 differ" in fault for fault in faults)


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("dx, dy", [(290, 0), (-290, 0), (0, 290)])
def test_moved_q2_is_named_without_extra_dummy_positions(tmp_path, dx, dy):
    layout, cell = layouts.array(4)
    layouts.move_device(cell, 1, 2, dx, dy)
    faults = judge(tmp_path, layout).faults
    x, y = npn_array.origin(1, 2)
    assert any(f"Q2 device at {x + dx},{y + dy} dbu is {dx},{dy} dbu off its grid position {x},{y}" in fault
               for fault in faults)
    assert any("centroids of Q1 and Q2 differ" in fault for fault in faults)
    assert not any("dummy position" in fault for fault in faults)


# A top-row dummy keeps its tie to VSS when moved sideways or up.
@pytest.mark.parametrize("dx, dy", [(200, 0), (-200, 0), (0, 200), (200, 150), (150, 200)])
def test_dummy_at_grid_tolerance_passes(tmp_path, dx, dy):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 3, dx, dy)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("dx, dy", [(201, 0), (-201, 0), (0, 201), (201, 150), (150, 201)])
def test_dummy_just_past_grid_tolerance_fails(tmp_path, dx, dy):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 3, dx, dy)
    x, y = npn_array.origin(1, 3)
    assert judge(tmp_path, layout).faults == [
        f"dummy at {x + dx},{y + dy} dbu is {dx},{dy} dbu off its grid position {x},{y} dbu (tolerance 200 dbu)"]


# ---------------------------------------------------------------------------
# Dummies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column, row", [(0, 1), (0, 0), (3, 3), (2, 0)])
def test_missing_dummy_fails(tmp_path, column, row):
    layout, cell = layouts.array(2)
    layouts.remove_device(cell, column, row)
    result = judge(tmp_path, layout)
    x, y = npn_array.origin(column, row)
    assert any(f"dummy position holds no device at {x},{y}" in fault for fault in result.faults)


def test_two_missing_dummies_are_both_named(tmp_path):
    layout, cell = layouts.array(4)
    layouts.remove_device(cell, 0, 2)
    layouts.remove_device(cell, 5, 1)
    result = judge(tmp_path, layout)
    fault = next(fault for fault in result.faults if "dummy position" in fault)
    for column, row in [(0, 2), (5, 1)]:
        x, y = npn_array.origin(column, row)
        assert f"{x},{y}" in fault


def test_missing_dummy_column_fails(tmp_path):
    layout, cell = layouts.array(2)
    for row in range(4):
        layouts.remove_device(cell, 0, row)
    result = judge(tmp_path, layout)
    assert any("dummy position holds no device" in fault for fault in result.faults)


@pytest.mark.parametrize("column, row", [(0, 1), (3, 2), (1, 0), (2, 3)])
def test_dummy_with_cut_tie_is_on_wrong_net(tmp_path, column, row):
    layout, cell = layouts.array(2)
    layouts.cut_dummy_tie(cell, 2, column, row)
    x, y = npn_array.origin(column, row)
    assert judge(tmp_path, layout).faults == [f"dummy on an unnamed net instead of VSS at {x},{y} dbu"]


def test_dummies_on_named_net_say_which(tmp_path):
    layout, cell = layouts.array(2)
    layouts.relabel(cell, "Metal1", "VSS", "ground")
    faults = judge(tmp_path, layout).faults
    assert any(fault.startswith("dummy on net 'ground' instead of VSS at 0,0 ") for fault in faults)
    assert not any("holds no device" in fault for fault in faults)


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_ring_with_one_unit_gap_in_metal1_fails(tmp_path):
    layout, cell = layouts.array(2)
    layouts.cut(cell, "Metal1", layouts.left_ring_slit(npn_array.PITCH_Y + 3000))
    result = judge(tmp_path, layout)
    assert any("guard ring is not closed" in fault for fault in result.faults)


def test_ring_with_one_unit_gap_in_activ_fails(tmp_path):
    layout, cell = layouts.ring()
    box = cell.bbox()
    slit = layouts.g.box(box.left - 10, box.center().y, box.center().x - 10, box.center().y + 1)
    layouts.cut(cell, "Activ", slit)
    result = judge(tmp_path, layout)
    assert any("guard ring is not closed" in fault for fault in result.faults)


def test_ring_without_contacts_fails(tmp_path):
    layout, cell = layouts.ring()
    layouts.g.shapes(cell, "Cont").clear()
    result = judge(tmp_path, layout)
    assert any("guard ring has no contacts" in fault for fault in result.faults)


def test_ring_on_wrong_net_fails(tmp_path):
    layout, cell = layouts.ring()
    layouts.relabel(cell, "Metal1", "VSS", "VDD")
    result = judge(tmp_path, layout)
    assert any("guard ring is on net 'VDD'" in fault for fault in result.faults)


def test_removed_ring_fails(tmp_path):
    layout, cell = layouts.array(2)
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        layouts.cut(cell, name, cell.bbox())
    result = judge(tmp_path, layout)
    assert any("guard ring is not closed" in fault for fault in result.faults)


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    assert matching.main([str(path)]) == 1
    assert "ERROR" in capsys.readouterr().out


def test_truncated_gds_fails(tmp_path, capsys):
    path = layouts.write(layouts.array(2)[0], tmp_path / "whole.gds")
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(path.read_bytes()[:4000])
    assert matching.main([str(cut)]) == 1
    assert "ERROR" in capsys.readouterr().out


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert matching.main([str(path)]) == 1


def test_unknown_collector_net_fails(tmp_path):
    layout, cell = layouts.array(2)
    layouts.relabel(cell, "Metal3", "C1", "X1")
    result = judge(tmp_path, layout)
    assert any("is on net 'X1'" in fault for fault in result.faults)


def test_one_failing_layout_fails_the_run(tmp_path, capsys):
    good = layouts.write(layouts.array(2)[0], tmp_path / "good.gds")
    assert matching.main([str(good)]) == 0
    assert matching.main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert matching.main([str(tmp_path / "absent.gds"), str(good)]) == 1


# ---------------------------------------------------------------------------
# Grid helpers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0, 5800, 17400], [0, 11600, 17400], [17400, 5800, 0]])
def test_pitch_is_least_step_in_any_order(values):
    assert matching.pitch(values) == 5800


def test_pitch_of_one_column_is_undecided():
    assert matching.pitch([100, 104, 98]) is None


def test_dummy_positions_follow_active_devices_only(tmp_path):
    layout, cell = layouts.array(2)
    layouts.relabel(cell, "Metal1", "VSS", "ground")
    result = judge(tmp_path, layout)
    assert result.figures["dummy_positions"] == 12
    assert any("is on net 'ground'" in fault for fault in result.faults)


@pytest.mark.parametrize("values", [[0, 290, 5800, 11600, 17400], [17400, 11600, 5800, 290, 0]])
def test_pitch_is_commonest_step_in_any_order(values):
    assert matching.pitch(values) == 5800


def test_lone_moved_device_makes_no_grid_line():
    values = [0] * 4 + [5800] * 3 + [6090] + [11600] * 4
    assert matching.lines(values) == [0, 5800, 11600]
    assert matching.pitch(values) == 5800
