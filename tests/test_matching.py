# ---------------------------------------------------------------------------
# test_matching.py   tests of the matching check
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from tests.cases import layouts, matching_survivors
from wimtherm import kit
from wimtherm.cells import npn_array
from wimtherm.checks import matching


def judge(tmp_path, layout, name="case.gds"):
    return matching.check(layouts.write(layout, tmp_path / name))


def pair_cut(index, side):
    layout, cell = layouts.ring_pair()
    inner = layouts.pair_inners(cell)[index]
    layouts.cut_ring(cell, layouts.ring_slit(inner, side))
    return layout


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


def test_drawn_guard_ring_pair_passes(tmp_path):
    result = judge(tmp_path, layouts.ring_pair()[0])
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


# A top-row dummy keeps every Metal1 tie when moved sideways.
@pytest.mark.parametrize("dx", [200, -200])
def test_dummy_at_grid_tolerance_passes(tmp_path, dx):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 3, dx, 0)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("dx", [201, -201])
def test_dummy_just_past_grid_tolerance_fails(tmp_path, dx):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 3, dx, 0)
    x, y = npn_array.origin(1, 3)
    assert judge(tmp_path, layout).faults == [
        f"dummy at {x + dx},{y} dbu is {dx},0 dbu off its grid position {x},{y} dbu (tolerance 200 dbu)"]


# The ties are drawn in the array cell, so a dummy moved up leaves them behind.
def test_dummy_moved_up_loses_its_base_and_emitter_ties(tmp_path):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, 1, 3, 0, 200)
    x, y = npn_array.origin(1, 3)
    assert judge(tmp_path, layout).faults == [
        f"dummy at {x},{y + 200} dbu has its base and emitter on an unnamed net instead of VSS"]


# Both Q2 devices of m = 2 move by opposite amounts, so the Q2 centroid stays put.
def move_q2_apart(cell, dx, dy):
    layouts.move_device(cell, 2, 1, dx, dy)
    layouts.move_device(cell, 1, 2, -dx, -dy)


# The diagonal cases lie 250 dbu and more from the grid position, past a distance limit.
@pytest.mark.parametrize("dx, dy", [(200, 0), (-200, 0), (0, 200), (0, -200), (200, 150), (150, 200),
                                    (200, 200), (-200, -200)])
def test_grid_tolerance_per_axis_passes(tmp_path, dx, dy):
    layout, cell = layouts.array(2)
    move_q2_apart(cell, dx, dy)
    result = judge(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("dx, dy", [(201, 0), (-201, 0), (0, 201), (0, -201), (201, 150), (150, 201)])
def test_grid_tolerance_just_past_on_either_axis_fails(tmp_path, dx, dy):
    layout, cell = layouts.array(2)
    move_q2_apart(cell, dx, dy)
    faults = []
    for (column, row), sign in [((2, 1), 1), ((1, 2), -1)]:
        x, y = npn_array.origin(column, row)
        faults.append(f"Q2 device at {x + sign * dx},{y + sign * dy} dbu is {sign * dx},{sign * dy} dbu "
                      f"off its grid position {x},{y} dbu (tolerance 200 dbu)")
    assert judge(tmp_path, layout).faults == faults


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


@pytest.mark.parametrize("m", [2, 4])
@pytest.mark.parametrize("kind", list(matching_survivors.KINDS))
def test_dummy_with_one_tie_removed_names_dummy_and_terminal(tmp_path, m, kind):
    layout, _, (x, y), terminals = matching_survivors.build(m, kind)
    assert judge(tmp_path, layout).faults == [
        f"dummy at {x},{y} dbu has its {' and '.join(terminals)} on an unnamed net instead of VSS"]


# ---------------------------------------------------------------------------
# Terminals and shorts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("m", [2, 4])
def test_drawn_terminals_are_on_their_nets(tmp_path, m):
    layout, top = matching.read(layouts.write(layouts.array(m)[0], tmp_path / "case.gds"))
    found = matching.devices(layout, top, matching.Nets(layout, top))
    roles, _, _ = npn_array.grid(m)
    expected = {npn_array.origin(*position): {1: "Q1", 2: "Q2", "D": "dummy"}[role]
                for position, role in roles.items()}
    assert len(found) == len(expected)
    for device in found:
        group = expected[(device.x, device.y)]
        assert device.nets == matching.GROUP_NETS[group]
        assert device.group == group


def test_base_on_wrong_net_names_the_base(tmp_path):
    layout, cell = layouts.array(2)
    layouts.relabel(cell, "Metal3", "B1", "B9")
    faults = judge(tmp_path, layout).faults
    for column, row in [(1, 1), (2, 2)]:
        x, y = npn_array.origin(column, row)
        assert f"Q1 device at {x},{y} dbu has its base on net 'B9' instead of B1" in faults
    assert len(faults) == 2


# Moved up by 800 dbu, the emitter Metal2 of a Q1 device lands on the C1 track.
@pytest.mark.parametrize("m", [2, 4])
def test_emitter_on_collector_track_is_a_short(tmp_path, m):
    layout, cell = layouts.array(m)
    layouts.move_device(cell, 1, 1, 0, 800)
    result = judge(tmp_path, layout)
    x, y = npn_array.origin(1, 1)
    assert result.faults[0] == "short between port nets C1 and E"
    assert f"Q1 device at {x},{y + 800} dbu has its base on an unnamed net instead of B1" in result.faults
    assert not any("'C1,E'" in fault for fault in result.faults)
    assert result.figures["q1_devices"] == m


@pytest.mark.parametrize("nets, group", [
    ({"C": "C1,VSS", "B": "B1", "E": "E"}, "Q1"),
    ({"C": "C1,VSS", "B": "C1,VSS", "E": "C1,VSS"}, "dummy"),
    ({"C": "C1,C2", "B": "", "E": "E"}, None),
    ({"C": "", "B": "B1", "E": "E"}, None),
])
def test_group_follows_most_terminals_on_a_shorted_collector(nets, group):
    assert matching.Device(0, 0, nets).group == group


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_ring_with_one_unit_gap_in_metal1_fails(tmp_path):
    layout, cell = layouts.array(2)
    layouts.cut(cell, "Metal1", layouts.left_ring_slit(npn_array.PITCH_Y + 3000))
    result = judge(tmp_path, layout)
    assert "guard ring is not closed: cut on the left side" in result.faults


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_cut_names_the_side(tmp_path, side):
    layout, cell = layouts.ring()
    layouts.cut_ring(cell, layouts.ring_slit(layouts.g.box(0, 0, 10000, 10000), side))
    assert judge(tmp_path, layout).faults == [f"guard ring is not closed: cut on the {side} side"]


@pytest.mark.parametrize("index, side", [(0, "left"), (0, "top"), (1, "right"), (1, "bottom")])
def test_pair_with_one_ring_cut_names_ring_and_side(tmp_path, index, side):
    ring = ["ring 0 (left)", "ring 1 (right)"][index]
    faults = judge(tmp_path, pair_cut(index, side), "guard_ring_pair.gds").faults
    assert faults == [f"guard ring is not closed: {ring} is cut on the {side} side"]


def test_pair_with_shared_side_cut_fails(tmp_path):
    faults = judge(tmp_path, pair_cut(0, "right"), "guard_ring_pair.gds").faults
    assert faults == ["guard ring is not closed: the side shared by rings 0 (left) and 1 (right) is cut or missing"]


def test_pair_with_one_ring_fails(tmp_path):
    layout, cell = layouts.ring_pair()
    next(cell.each_inst()).delete()
    faults = judge(tmp_path, layout).faults
    assert "guard ring is not closed: the side shared by rings 0 (left) and 1 (right) is cut or missing" in faults


@pytest.mark.parametrize("column, row, dx, dy", [(0, 1, -2700, 0), (3, 2, 2700, 0), (1, 0, 0, -2700)])
def test_dummy_moved_out_of_the_ring_is_named(tmp_path, column, row, dx, dy):
    layout, cell = layouts.array(2)
    layouts.move_device(cell, column, row, dx, dy)
    x, y = npn_array.origin(column, row)
    faults = judge(tmp_path, layout).faults
    assert [fault for fault in faults if "guard ring" in fault] == [
        f"dummy at {x + dx},{y + dy} dbu lies outside the guard ring"]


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


@pytest.mark.parametrize("make", [layouts.ring, layouts.ring_pair])
def test_ring_cell_without_ring_fails(tmp_path, make):
    layout, cell = make()
    cell.flatten(True)
    for name in layouts.RING_LAYERS:
        layouts.cut(cell, name, cell.bbox())
    assert judge(tmp_path, layout).faults == ["guard ring is not closed: no ring of Activ, pSD and Metal1 is drawn"]


def test_ring_cell_with_a_device_fails(tmp_path):
    layout, cell = layouts.ring()
    device = kit.pcell(layout, "npn13G2", **npn_array.DEVICE)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(5000, 5000)))
    faults = judge(tmp_path, layout).faults
    assert faults == ["guard_ring holds 1 npn13G2 emitter window, where its schematic holds no device"]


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


def test_array_without_devices_fails(tmp_path, capsys):
    layout, cell = layouts.array(2)
    for instance in list(cell.each_inst()):
        instance.delete()
    path = layouts.write(layout, tmp_path / "case.gds")
    assert matching.main([str(path)]) == 1
    assert "npn_array_m2: nothing on layer EmWind" in capsys.readouterr().out


def test_array_without_terminal_labels_fails(tmp_path, capsys):
    path = layouts.write(layouts.array(2)[0], tmp_path / "case.gds")
    layouts.drop_layer(path, "TEXT")
    assert matching.main([str(path)]) == 1
    assert "npn_array_m2: nothing on layer TEXT" in capsys.readouterr().out


def test_device_without_base_label_fails():
    labels = [db.Text("C", db.Trans(0, 1130)), db.Text("E", db.Trans(0, -7))]
    with pytest.raises(matching.MatchingError, match="0 base labels"):
        matching.terminal_labels(db.Point(0, 0), labels)


def labels_with_collector_at(*positions):
    collectors = [db.Text("C", db.Trans(x, y)) for x, y in positions]
    return collectors + [db.Text("B", db.Trans(0, -1140)), db.Text("E", db.Trans(0, -7))]


@pytest.mark.parametrize("x, y", [(1000, 1000), (-1000, -1000)])
def test_terminal_label_at_search_limit_is_found(x, y):
    found = matching.terminal_labels(db.Point(0, 0), labels_with_collector_at((x, y)))
    assert found["C"] == db.Point(x, y)


@pytest.mark.parametrize("x, y", [(1000, 1001), (-1001, 1000)])
def test_terminal_label_just_past_search_limit_fails(x, y):
    with pytest.raises(matching.MatchingError, match="0 collector labels"):
        matching.terminal_labels(db.Point(0, 0), labels_with_collector_at((x, y)))


def test_two_collector_labels_fail():
    with pytest.raises(matching.MatchingError, match="2 collector labels"):
        matching.terminal_labels(db.Point(0, 0), labels_with_collector_at((0, 1130), (0, 1500)))


def test_cell_without_a_rule_fails(tmp_path, capsys):
    layout, cell = layouts.ring()
    cell.name = "nokit_cell"
    path = layouts.write(layout, tmp_path / "case.gds")
    assert matching.main([str(path)]) == 1
    assert "nokit_cell: no matching rule" in capsys.readouterr().out


@pytest.mark.parametrize("tops", [0, 2])
def test_gds_without_exactly_one_top_cell_fails(tmp_path, capsys, tops):
    layout, cell = layouts.ring()
    if tops == 0:
        layout.delete_cell(cell.cell_index())
    else:
        layout.create_cell("guard_ring_copy").copy_tree(cell)
    path = layouts.write(layout, tmp_path / "case.gds")
    assert matching.main([str(path)]) == 1
    assert f"{tops} top cells, expected one" in capsys.readouterr().out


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
