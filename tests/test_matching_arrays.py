# ---------------------------------------------------------------------------
# test_matching_arrays.py   matching check of rppd_array and cmim_array
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from tests.cases import array_layouts as arrays
from tests.cases import layouts
from wimtherm import design, kit
from wimtherm.cells import pair
from wimtherm.cells.devices import um
from wimtherm.checks import matching

TOLERANCE = matching.ARRAY_TOLERANCE_DBU


def judge(tmp_path, layout, name):
    return matching.check(layouts.write(layout, tmp_path / f"{name}.gds"))


def resistors(tmp_path, layout):
    return judge(tmp_path, layout, "rppd_array")


def capacitors(tmp_path, layout):
    return judge(tmp_path, layout, "cmim_array")


def body(plan, position, dx=0, dy=0):
    x, y = arrays.body_centre(plan, position)
    return f"{x + dx:g},{y + dy:g}"


def mim(plan, column, row, dx=0, dy=0):
    x, y = arrays.mim_centre(plan, column, row)
    return f"{x + dx:g},{y + dy:g}"


# ---------------------------------------------------------------------------
# Drawn rppd_array
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [None, 3, 12])
def test_drawn_rppd_array_passes(tmp_path, segments):
    layout, _, plan = arrays.resistors(segments)
    result = resistors(tmp_path, layout)
    assert result.passed, result.faults
    assert result.figures["segments"] == plan.count
    assert result.figures["devices"] == plan.count + 2
    assert result.figures["pitch_dbu"] == str(plan.pitch)
    assert result.figures["segment_w_um"] == plan.width / 1000
    assert result.figures["segment_l_um"] == plan.length / 1000
    assert result.figures["ring_net"] == "VSS"


def test_committed_segment_count_is_drawn():
    assert arrays.resistors()[2].count == design.sizing()["resistor"]["segments"]


def test_shorter_segments_pass(tmp_path):
    result = resistors(tmp_path, arrays.resistors(4, 10.0)[0])
    assert result.passed, result.faults
    assert result.figures["segment_l_um"] == 10.0


# ---------------------------------------------------------------------------
# Segment pitch
# ---------------------------------------------------------------------------

# The tolerance applies to x and y separately, so a move of 4,4 dbu (5.7 dbu away) passes.
@pytest.mark.parametrize("position, dx, dy", [
    (1, TOLERANCE, 0), (1, -TOLERANCE, 0), (4, 0, TOLERANCE), (8, 0, -TOLERANCE),
    (5, TOLERANCE, TOLERANCE), (0, -TOLERANCE, 0), (9, TOLERANCE, -TOLERANCE)])
def test_segment_within_tolerance_passes(tmp_path, position, dx, dy):
    layout, cell, plan = arrays.resistors()
    arrays.move_segment(cell, plan, position, dx, dy)
    result = resistors(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("position, role, dx, dy", [
    (1, "segment 1", TOLERANCE + 1, 0), (1, "segment 1", -TOLERANCE - 1, 0),
    (4, "segment 4", 0, TOLERANCE + 1), (8, "segment 8", 0, -TOLERANCE - 1),
    (5, "segment 5", TOLERANCE + 1, TOLERANCE), (0, "left dummy", -TOLERANCE - 1, 0),
    (9, "right dummy", TOLERANCE, TOLERANCE + 1)])
def test_segment_just_past_tolerance_is_named(tmp_path, position, role, dx, dy):
    layout, cell, plan = arrays.resistors()
    arrays.move_segment(cell, plan, position, dx, dy)
    assert resistors(tmp_path, layout).faults == [
        f"{role} at {body(plan, position, dx, dy)} dbu is {dx},{dy} dbu off its pitch position "
        f"{body(plan, position)} dbu (tolerance {TOLERANCE} dbu)"]


# ---------------------------------------------------------------------------
# Segment size
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("position, role", [(1, "segment 1"), (8, "segment 8")])
def test_one_wider_segment_is_named(tmp_path, position, role):
    layout, cell, plan = arrays.resistors()
    arrays.resize_segment(cell, plan, position, wider=100)
    assert resistors(tmp_path, layout).faults == [
        f"{role} at {body(plan, position)} dbu is W 0.6 um and L 20.7 um, "
        "where the resistor row's other devices are W 0.5 um and L 20.7 um"]


@pytest.mark.parametrize("position, role", [(1, "segment 1"), (8, "segment 8")])
def test_one_longer_segment_is_named(tmp_path, position, role):
    layout, cell, plan = arrays.resistors()
    arrays.resize_segment(cell, plan, position, longer=100)
    assert resistors(tmp_path, layout).faults == [
        f"{role} at {body(plan, position)} dbu is W 0.5 um and L 20.8 um, "
        "where the resistor row's other devices are W 0.5 um and L 20.7 um"]


@pytest.mark.parametrize("position, upper", [(3, False), (9, True)])
def test_segment_without_a_head_is_named(tmp_path, position, upper):
    layout, cell, plan = arrays.resistors()
    arrays.remove_head(cell, plan, position, upper)
    role = "right dummy" if position == 9 else f"segment {position}"
    assert resistors(tmp_path, layout).faults == [
        f"{role} at {body(plan, position)} dbu has 1 poly head, where an rppd has two"]


def test_turned_segment_reads_as_horizontal():
    layout = kit.new_layout()
    cell = layout.create_cell("rppd_array")
    device = kit.pcell(layout, "rppd", w=um(0.5), l=um(20.7), b="0")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(1, False, 0, 0)))
    cell.flatten(True)
    [found] = matching.resistors(layout, cell, matching.ResistorNets(layout, cell))
    assert (found.axis, found.w, found.l) == ("horizontal", 500, 20700)
    assert list(found.terminals) == ["left head", "right head"]


@pytest.mark.parametrize("turned", [0, 4])
def test_one_segment_turned_the_other_way_is_named(turned):
    row = [matching.Passive(index, 0, 500, 20700, "horizontal" if index == turned else "vertical", {},
                            role=f"segment {index}") for index in range(5)]
    result = matching.Result("rppd_array")
    matching.check_row_likeness(row, result, "the resistor row", "segment")
    assert result.faults == [f"segment {turned} at {turned},0 dbu is turned horizontal, "
                             "where the resistor row's other devices are turned vertical"]


def test_segment_without_salblock_is_named(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.uncover_segment(cell, plan, 3)
    assert resistors(tmp_path, layout).faults == [f"segment 3 at {body(plan, 3)} dbu is not wholly under SalBlock"]


# ---------------------------------------------------------------------------
# rppd dummies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("segments", [3, 8])
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_rppd_dummy_fails(tmp_path, segments, end):
    layout, cell, plan = arrays.resistors(segments)
    position = 0 if end == "left" else arrays.last_position(plan)
    arrays.remove_segment(cell, plan, position)
    assert resistors(tmp_path, layout).faults == [
        f"dummy position holds no device at {body(plan, position)} dbu, the {end} end of the resistor row"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("upper, head", [(False, "bottom"), (True, "top")])
def test_dummy_head_off_vss_is_named(tmp_path, end, upper, head):
    layout, cell, plan = arrays.resistors()
    position = 0 if end == "left" else arrays.last_position(plan)
    arrays.cut_dummy_head(cell, plan, end, upper)
    assert resistors(tmp_path, layout).faults == [
        f"{end} dummy at {body(plan, position)} dbu has its {head} head on an unnamed net instead of VSS"]


def test_dummy_with_both_heads_off_vss_names_both(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.cut_dummy_head(cell, plan, "right", False)
    arrays.cut_dummy_head(cell, plan, "right", True)
    assert resistors(tmp_path, layout).faults == [
        f"right dummy at {body(plan, 9)} dbu has its bottom head and top head on an unnamed net instead of VSS"]


# ---------------------------------------------------------------------------
# Series
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("segments, first, end", [(8, 1, "top"), (8, 2, "bottom"), (8, 7, "top"), (3, 2, "bottom")])
def test_cut_joint_is_named(tmp_path, segments, first, end):
    layout, cell, plan = arrays.resistors(segments)
    arrays.cut_joint(cell, plan, first)
    second = first + 1
    assert resistors(tmp_path, layout).faults == [
        f"segment {first} at {body(plan, first)} dbu and segment {second} at {body(plan, second)} dbu "
        f"are not joined at their {end} heads"]


def test_bridged_joints_are_named(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.bridge_joints(cell, plan)
    heads = [f"the top head of segment {index} at {body(plan, index)} dbu" for index in (1, 2, 3, 4)]
    assert resistors(tmp_path, layout).faults == [
        f"the joint of segments 1 and 2 also reaches {heads[2]} and {heads[3]}",
        f"the joint of segments 3 and 4 also reaches {heads[0]} and {heads[1]}"]


# A port label moved onto the neighbouring joint leaves the end head of the series on its own net.
def test_minus_label_on_the_last_joint_is_named(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.move_label(cell, "Metal1", "MINUS", plan.head(8, True))
    assert resistors(tmp_path, layout).faults == [
        f"segment 8 at {body(plan, 8)} dbu has its bottom head on an unnamed net instead of MINUS",
        "the joint of segments 7 and 8 is on net 'MINUS'"]


def test_plus_label_on_the_first_joint_is_named(tmp_path):
    layout, cell, plan = arrays.resistors(3)
    arrays.move_label(cell, "Metal1", "PLUS", plan.head(1, True))
    assert resistors(tmp_path, layout).faults == [
        f"segment 1 at {body(plan, 1)} dbu has its bottom head on an unnamed net instead of PLUS",
        "the joint of segments 1 and 2 is on net 'PLUS'"]


def resistor(bottom, top, bottom_name=""):
    return matching.Passive(0, 0, 500, 20700, "vertical",
                            {"bottom head": (bottom_name, bottom), "top head": ("", top)})


@pytest.mark.parametrize("joint_end, start", [(1, 0), (0, 1)])
def test_series_start_is_opposite_the_first_joint(joint_end, start):
    first = resistor("a", "joint") if joint_end == 1 else resistor("joint", "a")
    second = resistor("b", "joint") if joint_end == 1 else resistor("joint", "b")
    assert matching.series_start([first, second]) == start


# Joints 1-2 and 2-3 both at the top give one vote each way, so PLUS decides.
@pytest.mark.parametrize("plus_name, start", [("PLUS", 0), ("", 1)])
def test_series_start_on_a_tie_follows_plus(plus_name, start):
    first = resistor("a", "first joint", plus_name)
    if not plus_name:
        first.terminals["top head"] = ("PLUS", "first joint")
    chain = [first, resistor("b", "first joint"), resistor("c", "first joint")]
    assert matching.series_start(chain) == start


def test_missing_segment_fails(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.remove_segment(cell, plan, 4)
    assert resistors(tmp_path, layout).faults == [
        f"segment position holds no device at {body(plan, 4)} dbu, segment 4 of the series"]


@pytest.mark.parametrize("port", ["PLUS", "MINUS"])
def test_missing_port_label_leaves_positions_unknown(tmp_path, port):
    layout, cell, _ = arrays.resistors()
    layouts.relabel(cell, "Metal1", port, "R1")
    faults = resistors(tmp_path, layout).faults
    assert f"no segment head is on {port}, so the segment positions are unknown" in faults


# The PLUS head of segment 1 joined to the left dummy's bottom run puts PLUS on the dummy and the ring.
def test_plus_on_a_dummy_is_a_short(tmp_path):
    layout, cell, plan = arrays.resistors()
    dummy, plus = plan.head(0, False), plan.head(1, False)
    layouts.g.shapes(cell, "Metal1").insert(layouts.g.box(dummy[0], dummy[1], plus[2], plus[3]))
    assert resistors(tmp_path, layout).faults == ["short between port nets PLUS and VSS"]


# ---------------------------------------------------------------------------
# rppd guard ring
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "top"])
def test_rppd_ring_cut_names_the_side(tmp_path, side):
    layout, cell, plan = arrays.resistors()
    layouts.cut_ring(cell, layouts.ring_slit(arrays.ring_box(plan), side))
    assert resistors(tmp_path, layout).faults == [f"guard ring is not closed: cut on the {side} side"]


def test_rppd_ring_on_another_net_fails(tmp_path):
    layout, cell, _ = arrays.resistors()
    layouts.relabel(cell, "Metal1", "VSS", "ground")
    faults = resistors(tmp_path, layout).faults
    assert "guard ring is on net 'ground', not VSS" in faults
    assert any(fault.startswith("left dummy at") and "instead of VSS" in fault for fault in faults)


def test_rppd_segment_outside_the_ring_is_named(tmp_path):
    layout, cell, plan = arrays.resistors()
    arrays.move_segment(cell, plan, 9, 3000, 0)
    faults = resistors(tmp_path, layout).faults
    assert f"device at {body(plan, 9, 3000)} dbu lies outside the guard ring" in faults
    assert any(fault.startswith("dummy position holds no device") for fault in faults)


# ---------------------------------------------------------------------------
# Drawn cmim_array
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns", [(4, 4), (1, 1), (2, 3), (3, 2)])
def test_drawn_cmim_array_passes(tmp_path, rows, columns):
    layout, _, plan = arrays.capacitors(rows, columns)
    result = capacitors(tmp_path, layout)
    assert result.passed, result.faults
    assert result.figures["units"] == rows * columns
    assert result.figures["devices"] == (rows + 2) * (columns + 2)
    assert result.figures["pitch_dbu"] == f"{plan.pitch},{plan.pitch}"
    assert result.figures["unit_w_um"] == result.figures["unit_l_um"] == plan.unit / 1000


# ---------------------------------------------------------------------------
# Unit grid
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns, column, row, dx, dy", [
    (4, 4, 1, 1, TOLERANCE, 0), (4, 4, 4, 4, -TOLERANCE, TOLERANCE), (4, 4, 2, 3, TOLERANCE, TOLERANCE),
    (4, 4, 0, 2, 0, -TOLERANCE), (1, 1, 1, 1, TOLERANCE, -TOLERANCE)])
def test_unit_within_tolerance_passes(tmp_path, rows, columns, column, row, dx, dy):
    layout, cell, plan = arrays.capacitors(rows, columns)
    arrays.move_unit(cell, plan, column, row, dx, dy)
    result = capacitors(tmp_path, layout)
    assert result.passed, result.faults


@pytest.mark.parametrize("rows, columns, column, row, role, dx, dy", [
    (4, 4, 1, 1, "unit", TOLERANCE + 1, 0), (4, 4, 4, 4, "unit", 0, -TOLERANCE - 1),
    (4, 4, 2, 3, "unit", TOLERANCE, TOLERANCE + 1), (4, 4, 0, 2, "dummy", -TOLERANCE - 1, 0),
    (1, 1, 1, 1, "unit", TOLERANCE + 1, -TOLERANCE - 1)])
def test_unit_just_past_tolerance_is_named(tmp_path, rows, columns, column, row, role, dx, dy):
    layout, cell, plan = arrays.capacitors(rows, columns)
    arrays.move_unit(cell, plan, column, row, dx, dy)
    assert capacitors(tmp_path, layout).faults == [
        f"{role} at {mim(plan, column, row, dx, dy)} dbu is {dx},{dy} dbu off its grid position "
        f"{mim(plan, column, row)} dbu (tolerance {TOLERANCE} dbu)"]


@pytest.mark.parametrize("values", [[0, 0, 0, 8190, 8195, 8190, 16380, 16380, 16380],
                                    [16380, 16380, 16380, 8190, 8195, 8190, 0, 0, 0]])
def test_grid_lines_ignore_one_moved_unit_in_any_order(values):
    assert matching.fit_lines(values) == (0, 8190)


# ---------------------------------------------------------------------------
# Unit size
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns, column, row", [(4, 4, 1, 1), (4, 4, 4, 4), (2, 3, 1, 1), (2, 3, 3, 2)])
def test_one_larger_unit_is_named(tmp_path, rows, columns, column, row):
    layout, cell, plan = arrays.capacitors(rows, columns)
    arrays.resize_unit(cell, plan, column, row)
    assert capacitors(tmp_path, layout).faults == [
        f"unit at {mim(plan, column, row)} dbu is W 6.5 um and L 6.5 um, "
        "where the array's other devices are W 6.4 um and L 6.4 um"]


@pytest.mark.parametrize("sizes", [[(6400, 6400), (6500, 6500)], [(6500, 6500), (6400, 6400)]])
def test_array_split_evenly_by_size_fails(sizes):
    found = [matching.Passive(index, 0, w, l, None, {}) for index, (w, l) in enumerate(sizes)]
    result = matching.Result("cmim_array")
    matching.check_row_likeness(found, result, "the array", "unit", turned=False)
    assert result.faults == ["the array holds devices of W 6.4 um and L 6.4 um and "
                             "W 6.5 um and L 6.5 um in equal numbers"]


# ---------------------------------------------------------------------------
# cmim dummies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns, column, row, place", [
    (4, 4, 0, 1, "the left side"), (4, 4, 5, 3, "the right side"), (4, 4, 2, 0, "the bottom side"),
    (4, 4, 3, 5, "the top side"), (4, 4, 0, 0, "the bottom left corner"), (4, 4, 5, 5, "the top right corner"),
    (1, 1, 0, 1, "the left side"), (1, 1, 1, 2, "the top side"), (2, 3, 4, 2, "the right side"),
    (2, 3, 2, 0, "the bottom side")])
def test_missing_cmim_dummy_fails(tmp_path, rows, columns, column, row, place):
    layout, cell, plan = arrays.capacitors(rows, columns)
    arrays.remove_unit(cell, plan, column, row)
    assert capacitors(tmp_path, layout).faults == [
        f"dummy position holds no device at {mim(plan, column, row)} dbu, {place} of the dummy ring"]


@pytest.mark.parametrize("column, row", [(0, 2), (5, 1), (3, 0), (2, 5), (0, 0)])
def test_dummy_top_plate_off_vss_is_named(tmp_path, column, row):
    layout, cell, plan = arrays.capacitors()
    arrays.cut_tie(cell, plan, column, row)
    assert capacitors(tmp_path, layout).faults == [
        f"dummy at {mim(plan, column, row)} dbu has its top plate on an unnamed net instead of VSS"]


# ---------------------------------------------------------------------------
# Unit plates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns, column, row", [
    (4, 4, 1, 1), (4, 4, 3, 2), (2, 3, 1, 1),
    pytest.param(1, 1, 1, 1, marks=pytest.mark.xfail(strict=True, reason=(
        "in a 1 x 1 array the TOP label sits over the unit's own TopMetal1, so opening the plate "
        "around the unit leaves its top plate on TOP and no fault is drawn")))])
def test_unit_top_plate_off_top_is_named(tmp_path, rows, columns, column, row):
    layout, cell, plan = arrays.capacitors(rows, columns)
    arrays.isolate_top_plate(cell, plan, column, row)
    assert capacitors(tmp_path, layout).faults == [
        f"unit at {mim(plan, column, row)} dbu has its top plate on an unnamed net instead of TOP"]


def test_unit_bottom_plate_off_bottom_is_named(tmp_path):
    layout, cell, plan = arrays.capacitors()
    arrays.isolate_bottom_plate(cell, plan, 4, 1)
    assert capacitors(tmp_path, layout).faults == [
        f"unit at {mim(plan, 4, 1)} dbu has its bottom plate on an unnamed net instead of BOTTOM"]


def test_swapped_plate_labels_are_named(tmp_path):
    layout, cell, plan = arrays.capacitors(1, 1)
    layouts.relabel(cell, "TopMetal1", "TOP", "BOTTOM")
    faults = capacitors(tmp_path, layout).faults
    assert f"unit at {mim(plan, 1, 1)} dbu has its top plate on net 'BOTTOM' instead of TOP" in faults


def test_missing_unit_fails(tmp_path):
    layout, cell, plan = arrays.capacitors()
    arrays.remove_unit(cell, plan, 2, 3)
    assert capacitors(tmp_path, layout).faults == [f"unit position holds no device at {mim(plan, 2, 3)} dbu"]


def test_array_without_plate_labels_leaves_units_unknown(tmp_path):
    layout, cell, _ = arrays.capacitors(2, 3)
    layouts.relabel(cell, "TopMetal1", "TOP", "T")
    layouts.relabel(cell, "Metal5", "BOTTOM", "B")
    faults = capacitors(tmp_path, layout).faults
    assert faults == ["no plate is on TOP or BOTTOM, so the unit positions are unknown"]


def test_unit_moved_past_the_ring_is_named(tmp_path):
    layout, cell, plan = arrays.capacitors()
    arrays.move_unit(cell, plan, 1, 1, 0, -3 * plan.pitch)
    faults = capacitors(tmp_path, layout).faults
    assert f"unit position holds no device at {mim(plan, 1, 1)} dbu" in faults
    assert f"device at {mim(plan, 1, 1, 0, -3 * plan.pitch)} dbu stands outside the dummy ring" in faults


# ---------------------------------------------------------------------------
# Arrays placed in a parent
# ---------------------------------------------------------------------------

PLACE = f"{arrays.HOLDER_PLACE.disp.x},{arrays.HOLDER_PLACE.disp.y}"


def test_placed_cmim_array_passes(tmp_path):
    layout, _, _, _ = arrays.placed_capacitors()
    result = judge(tmp_path, layout, arrays.HOLDER)
    assert result.passed, result.faults
    assert result.figures == {"cmim_arrays": 1}


@pytest.mark.parametrize("column, row, where", [(0, 0, "the bottom left corner"), (2, 0, "the bottom side")])
def test_placed_cmim_dummy_removed_is_named(tmp_path, column, row, where):
    layout, _, array, plan = arrays.placed_capacitors()
    arrays.remove_unit(array, plan, column, row)
    assert judge(tmp_path, layout, arrays.HOLDER).faults == [
        f"cmim_array at {PLACE} dbu: dummy position holds no device at {mim(plan, column, row)} dbu, "
        f"{where} of the dummy ring"]


def test_placed_cmim_array_without_port_labels_fails(tmp_path):
    layout, _, array, _ = arrays.placed_capacitors()
    array.shapes(layout.layer(kit.layer_info("TopMetal1.text"))).clear()
    array.shapes(layout.layer(kit.layer_info("Metal5.text"))).clear()
    assert judge(tmp_path, layout, arrays.HOLDER).faults == [
        f"cmim_array at {PLACE} dbu: nothing on layer TopMetal1.text, which the rule needs"]


# The pair cells label the ports of each copy with the suffix _0 or _1.
@pytest.mark.parametrize("kind, draw", [
    ("rppd_array", lambda: pair.rppd_array_pair_layout(design.sizing())), ("cmim_array", pair.cmim_array_pair_layout)])
def test_array_pairs_pass(tmp_path, kind, draw):
    layout, cell = draw()
    result = judge(tmp_path, layout, cell.name)
    assert result.passed, result.faults
    assert result.figures == {f"{kind}s": 2}


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rppd_array", "cmim_array"])
def test_missing_array_gds_fails(tmp_path, capsys, name):
    assert matching.main([str(tmp_path / f"{name}.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().out


@pytest.mark.parametrize("name, make", [("rppd_array", arrays.resistors), ("cmim_array", arrays.capacitors)])
def test_garbled_array_gds_fails(tmp_path, capsys, name, make):
    path = layouts.write(make()[0], tmp_path / "whole.gds")
    garbled = tmp_path / f"{name}.gds"
    garbled.write_bytes(path.read_bytes()[:3000] + b"not a stream" * 40)
    assert matching.main([str(garbled)]) == 1
    assert "unreadable" in capsys.readouterr().out


def test_rppd_array_of_one_device_has_no_pitch(tmp_path):
    layout, cell, _ = arrays.resistors()
    arrays.keep_one(cell)
    assert resistors(tmp_path, layout).faults == ["no pitch can be found in the resistor row of 1 device"]


def test_cmim_array_of_one_device_has_no_grid(tmp_path):
    layout, cell, _ = arrays.capacitors()
    arrays.keep_one(cell)
    assert capacitors(tmp_path, layout).faults == ["no grid can be found in the 1 MIM capacitor of the array"]


@pytest.mark.parametrize("name, make, layer", [("rppd_array", arrays.resistors, "PolyRes"),
                                               ("cmim_array", arrays.capacitors, "MIM")])
def test_array_without_devices_fails(tmp_path, capsys, name, make, layer):
    layout, cell, _ = make()
    arrays.remove_devices(cell)
    path = layouts.write(layout, tmp_path / f"{name}.gds")
    assert matching.main([str(path)]) == 1
    assert f"ERROR {name}: nothing on layer {layer}, which the rule needs" in capsys.readouterr().out


@pytest.mark.parametrize("name, make, layer", [
    ("rppd_array", arrays.resistors, "PolyRes"), ("rppd_array", arrays.resistors, "SalBlock"),
    ("rppd_array", arrays.resistors, "Metal1.text"), ("cmim_array", arrays.capacitors, "MIM"),
    ("cmim_array", arrays.capacitors, "Vmim"), ("cmim_array", arrays.capacitors, "TopMetal1.text")])
def test_array_without_a_needed_layer_fails(tmp_path, capsys, name, make, layer):
    path = layouts.write(make()[0], tmp_path / f"{name}.gds")
    layouts.drop_layer(path, layer)
    assert matching.main([str(path)]) == 1
    assert f"ERROR {name}: nothing on layer {layer}" in capsys.readouterr().out
