# ---------------------------------------------------------------------------
# test_matching_bias.py   matching check of bias_generator
# ---------------------------------------------------------------------------

import copy
import re

import pytest

from tests.cases import bias_layouts as bias
from tests.cases import layouts
from wimtherm import design
from wimtherm.checks import matching

TOLERANCE  = matching.MIRROR_TOLERANCE_DBU
K          = design.sizing()["reference"]["k"]
REFERENCES = bias.references()
ROLES = {"p1": "copy", "p2": "copy", "p3": "copy", "diode": "diode",
         "pair_dummy0": "left dummy of the reference row", "pair_dummy1": "right dummy of the reference row",
         "core_dummy0": "left dummy of the copy row", "core_dummy1": "right dummy of the copy row"}


@pytest.fixture(scope="module")
def drawn():
    return bias.draw()


def judge(tmp_path, drawn, sizing=None):
    path = layouts.write(drawn.layout, tmp_path / "bias_generator.gds")
    if sizing is None:
        return matching.check(path)
    return matching.check(path, layouts.write_sizing(sizing, tmp_path / "sizing.toml"))


def role(name):
    return ROLES.get(name, "reference")


def pitch(drawn, first, second):
    return bias.centre(drawn, second)[0] - bias.centre(drawn, first)[0]


def off_pitch(drawn, name, dx, dy):
    return (f"{role(name)} at {bias.place(drawn, name, dx, dy)} dbu is {dx},{dy} dbu off its pitch position "
            f"{bias.place(drawn, name)} dbu (tolerance {TOLERANCE} dbu)")


def sized(sizing, k):
    table = copy.deepcopy(sizing)
    table["reference"]["k"] = k
    return table


# ---------------------------------------------------------------------------
# Drawn generator
# ---------------------------------------------------------------------------

def test_drawn_bias_generator_passes(tmp_path, drawn):
    sizing = design.sizing()
    result = judge(tmp_path, drawn.copy())
    assert result.passed, result.faults
    assert result.figures["copies"] == 3
    assert result.figures["references"] == sizing["reference"]["k"]
    assert result.figures["copy_pitch_dbu"] == f"{pitch(drawn, 'p1', 'p2'):g}"
    assert result.figures["reference_pitch_dbu"] == f"{pitch(drawn, 'pair_dummy0', 'pair_dummy1') / (K + 2):g}"
    assert result.figures["copy_w_um"] == sizing["bias_core"]["w"]
    assert result.figures["reference_w_um"] == sizing["nmos_diode"]["w"]
    assert result.figures["rppd_arrays"] == 1


@pytest.mark.parametrize("k", [1, 2, 3, 5])
def test_other_reference_counts_pass(tmp_path, k):
    table = sized(design.sizing(), k)
    result = judge(tmp_path, bias.draw(table), table)
    assert result.passed, result.faults
    assert result.figures["references"] == k


@pytest.mark.parametrize("k", [K - 1, K + 1])
def test_reference_count_off_the_sizing_fails(tmp_path, drawn, k):
    faults = judge(tmp_path, drawn.copy(), sized(design.sizing(), k)).faults
    assert f"the reference row holds {K} references, where the sizing has k = {k}" in faults


def test_middle_copy_removed_fails(tmp_path, drawn):
    damaged = drawn.copy()
    bias.remove(damaged, "p2")
    assert judge(tmp_path, damaged).faults == ["the copy row holds 2 copies, where the bias generator has 3"]


# ---------------------------------------------------------------------------
# Pitch and row
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, dx, dy", [
    ("p1", -TOLERANCE, 0), ("p2", TOLERANCE, 0), ("p3", TOLERANCE, 0), ("p1", 0, -TOLERANCE), ("p2", 0, TOLERANCE),
    (REFERENCES[0], TOLERANCE, 0), (REFERENCES[-1], -TOLERANCE, 0), ("diode", TOLERANCE, 0),
    (REFERENCES[0], 0, TOLERANCE), ("pair_dummy0", -TOLERANCE, 0), ("pair_dummy1", TOLERANCE, TOLERANCE)])
def test_device_within_tolerance_passes(tmp_path, drawn, name, dx, dy):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, dy)
    result = judge(tmp_path, damaged)
    assert result.passed, result.faults


@pytest.mark.parametrize("name, dx, dy", [
    ("p1", -TOLERANCE - 1, 0), ("p3", TOLERANCE + 1, 0), ("p2", TOLERANCE + 1, 0), ("p2", -TOLERANCE - 1, 0),
    ("p1", 0, TOLERANCE + 1), ("p2", 0, -TOLERANCE - 1), ("p3", 0, TOLERANCE + 1),
    (REFERENCES[0], TOLERANCE + 1, 0), (REFERENCES[0], -TOLERANCE - 1, 0), (REFERENCES[-1], TOLERANCE + 1, 0),
    ("diode", -TOLERANCE - 1, 0), (REFERENCES[-1], 0, TOLERANCE + 1), ("diode", 0, TOLERANCE + 1),
    ("pair_dummy0", -TOLERANCE - 1, 0), ("pair_dummy1", 0, TOLERANCE + 1)])
def test_device_just_past_tolerance_is_named(tmp_path, drawn, name, dx, dy):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, dy)
    assert judge(tmp_path, damaged).faults == [off_pitch(drawn, name, dx, dy)]


# Three copies with an end one moved inward fit two pitches equally well, so either end copy is named.
@pytest.mark.parametrize("name, dx", [("p1", TOLERANCE + 1), ("p3", -TOLERANCE - 1)])
def test_end_copy_moved_inward_fails(tmp_path, drawn, name, dx):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, 0)
    faults = judge(tmp_path, damaged).faults
    assert len(faults) == 1
    assert re.fullmatch(rf"copy at \S+ dbu is -?{TOLERANCE + 1},0 dbu off its pitch position \S+ dbu "
                        rf"\(tolerance {TOLERANCE} dbu\)", faults[0])


@pytest.mark.xfail(strict=True, reason="three positions with an end one moved inward by 5 dbu fit a pitch 5 dbu "
                                       "shorter as well as the drawn one, and the tie names the other end copy")
@pytest.mark.parametrize("name, dx", [("p1", TOLERANCE + 1), ("p3", -TOLERANCE - 1)])
def test_end_copy_moved_inward_is_named(tmp_path, drawn, name, dx):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, 0)
    assert judge(tmp_path, damaged).faults == [off_pitch(drawn, name, dx, 0)]


@pytest.mark.parametrize("name, dx", [("core_dummy0", -300), ("core_dummy1", 300)])
def test_copy_dummy_off_the_pitch_passes(tmp_path, drawn, name, dx):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, 0)
    result = judge(tmp_path, damaged)
    assert result.passed, result.faults


@pytest.mark.parametrize("name, dy", [("core_dummy0", TOLERANCE), ("core_dummy1", -TOLERANCE)])
def test_copy_dummy_within_tolerance_of_the_line_passes(tmp_path, drawn, name, dy):
    damaged = drawn.copy()
    bias.move(damaged, name, 0, dy)
    result = judge(tmp_path, damaged)
    assert result.passed, result.faults


@pytest.mark.parametrize("name, dy", [("core_dummy0", TOLERANCE + 1), ("core_dummy1", -TOLERANCE - 1)])
def test_copy_dummy_off_the_line_is_named(tmp_path, drawn, name, dy):
    damaged = drawn.copy()
    bias.move(damaged, name, 0, dy)
    y = bias.centre(drawn, "p1")[1]
    assert judge(tmp_path, damaged).faults == [
        f"{role(name)} at {bias.place(drawn, name, 0, dy)} dbu is {dy} dbu off the line y {y:g} dbu "
        f"of the copy row (tolerance {TOLERANCE} dbu)"]


@pytest.mark.parametrize("values", [[0, 1610, 3210], [3210, 1610, 0]])
def test_middle_of_three_moved_keeps_the_pitch(values):
    assert matching.fit_matched(values) == (0, 1605)


@pytest.mark.parametrize("values", [[24091.5, 25902.5, 27717.5, 29532.5, 31347.5],
                                    [31343.5, 29532.5, 27717.5, 25902.5, 24087.5]])
def test_end_moved_within_tolerance_keeps_the_pitch(values):
    origin, step = matching.fit_matched(values)
    assert step == 1815
    assert all(abs(matching.offset(value - origin, step)) <= TOLERANCE for value in values)


def test_row_of_one_device_has_no_pitch():
    assert matching.fit_matched([100]) is None


# A reference moved by a third of its pitch leaves the shared source and drain lanes, and so
# the set of references. It must still be named as a reference, not as the dummy beyond it.
@pytest.mark.parametrize("name, dx", [(REFERENCES[-1], 600), (REFERENCES[0], -600)])
def test_reference_moved_off_its_nets_is_named(tmp_path, drawn, name, dx):
    damaged = drawn.copy()
    bias.move(damaged, name, dx, 0)
    assert judge(tmp_path, damaged).faults == [
        off_pitch(drawn, name, dx, 0),
        f"reference at {bias.place(drawn, name, dx)} dbu has its source and drain off the nets of the other "
        "references"]


def test_diode_moved_off_its_nets_is_named(tmp_path, drawn):
    damaged = drawn.copy()
    bias.move(damaged, "diode", 400, 0)
    faults = judge(tmp_path, damaged).faults
    assert off_pitch(drawn, "diode", 400, 0) in faults
    assert f"diode at {bias.place(drawn, 'diode', 400)} dbu has no diffusion on VSS" in faults
    assert all(fault.startswith(f"diode at {bias.place(drawn, 'diode', 400)} dbu") for fault in faults)


# The kit's nmos moved up by 500 dbu is no longer extracted as a device.
@pytest.mark.parametrize("change", ["moved", "removed"])
def test_diode_gone_from_the_row_is_a_fault(tmp_path, drawn, change):
    damaged = drawn.copy()
    if change == "moved":
        bias.move(damaged, "diode", 0, 500)
    else:
        bias.remove(damaged, "diode")
    assert judge(tmp_path, damaged).faults == [
        "no diode NMOS stands in the reference row (gate on the references' gate net, one diffusion on VSS)",
        f"matched position holds no device at {bias.place(drawn, 'diode')} dbu of the reference row"]


# ---------------------------------------------------------------------------
# Orientation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [REFERENCES[0], REFERENCES[-1], "diode"])
def test_mirrored_device_is_named(tmp_path, drawn, name):
    assert judge(tmp_path, bias.draw(mirrored=[name])).faults == [
        f"{role(name)} at {bias.place(drawn, name)} dbu has its source on the right "
        "where the reference row has it on the left"]


def test_devices_left_unmirrored_are_named_when_most_are_mirrored(tmp_path, drawn):
    mirrored = REFERENCES[:K // 2 + 1]
    kept = sorted(set(REFERENCES + ["diode"]) - set(mirrored), key=lambda name: bias.centre(drawn, name))
    faults = judge(tmp_path, bias.draw(mirrored=mirrored)).faults
    assert faults == [f"{role(name)} at {bias.place(drawn, name)} dbu has its source on the left "
                      "where the reference row has it on the right" for name in kept]


def transistor(x, source_left):
    low, high = ("RS", "$1"), ("N2", "$2")
    nets = {"gate": ("", "$3"), "source": low if source_left else high, "drain": high if source_left else low}
    return matching.Transistor(x, 0, 2000, 925, "horizontal", nets, "reference", "NMOS")


@pytest.mark.parametrize("lefts", [[True, True, False, False], [False, False, True, True]])
def test_row_split_evenly_by_source_side_fails(lefts):
    members = [transistor(1815 * index, left) for index, left in enumerate(lefts)]
    row = matching.MatchedRow("reference", members, dict.fromkeys(members, "$1"), [], "VSS", True)
    result = matching.Result("bias_generator")
    matching.check_sources(row, result)
    assert result.faults == ["the reference row holds as many devices with the source on the left as on the right"]


@pytest.mark.parametrize("name", [REFERENCES[0], REFERENCES[K // 2 - 1], REFERENCES[-1]])
def test_turned_reference_is_named(tmp_path, drawn, name):
    damaged = drawn.copy()
    x, y = bias.turn(damaged, name)
    assert judge(tmp_path, damaged).faults == [
        f"reference at {x:g},{y:g} dbu is turned vertical, where the reference row's other devices are "
        "turned horizontal"]


# ---------------------------------------------------------------------------
# Interleaving
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("at, end", [(0, "left"), (K, "right")])
def test_diode_at_a_row_end_is_named(tmp_path, at, end):
    swapped = bias.draw(diode_at=at)
    assert judge(tmp_path, swapped).faults == [
        f"diode at {bias.place(swapped, 'diode')} dbu stands at the {end} end of the reference row, "
        f"where the interleaving puts {K // 2} references on its left and {K - K // 2} on its right"]


@pytest.mark.parametrize("at", [K // 2 - 1, K // 2 + 1])
def test_diode_off_the_middle_is_named(tmp_path, at):
    swapped = bias.draw(diode_at=at)
    assert judge(tmp_path, swapped).faults == [
        f"diode at {bias.place(swapped, 'diode')} dbu has {at} reference{'' if at == 1 else 's'} on its left "
        f"and {K - at} on its right, where the interleaving puts {K // 2} and {K - K // 2}"]


@pytest.mark.parametrize("left, faults", [
    (1, []), (2, ["diode at 3630,0 dbu has 2 references on its left and 1 on its right, "
                  "where the interleaving puts 1 and 2"])])
def test_odd_count_puts_the_smaller_half_left(left, faults):
    references = [transistor(1815 * (index + (index >= left)), True) for index in range(3)]
    diode = matching.Transistor(1815 * left, 0, 2000, 925, "horizontal", {}, "diode", "NMOS")
    result = matching.Result("bias_generator")
    matching.check_interleaving(references, diode, result)
    assert result.faults == faults


# ---------------------------------------------------------------------------
# Dummies
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_reference_dummy_fails(tmp_path, drawn, end):
    damaged = drawn.copy()
    name = bias.PAIR_ENDS[end]
    bias.remove(damaged, name)
    assert judge(tmp_path, damaged).faults == [
        f"dummy position holds no device at {bias.place(drawn, name)} dbu, the {end} end of the reference row"]


@pytest.mark.parametrize("end, copy_name", [("left", "p1"), ("right", "p3")])
def test_missing_copy_dummy_fails(tmp_path, drawn, end, copy_name):
    damaged = drawn.copy()
    bias.remove(damaged, bias.COPY_ENDS[end])
    reach = matching.DUMMY_REACH * pitch(drawn, "p1", "p2")
    assert judge(tmp_path, damaged).faults == [
        f"the {end} end of the copy row holds no dummy within {reach:g} dbu of copy at "
        f"{bias.place(drawn, copy_name)} dbu"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_reference_dummy_gate_on_the_pair_gate_is_named(tmp_path, drawn, end):
    damaged = drawn.copy()
    name = bias.PAIR_ENDS[end]
    bias.tie_dummy_gate(damaged, name)
    assert judge(tmp_path, damaged).faults == [
        f"{role(name)} at {bias.place(drawn, name)} dbu has its gate on an unnamed net instead of VSS"]


@pytest.mark.parametrize("end", ["left", "right"])
def test_copy_dummy_gate_on_vp_is_named(tmp_path, drawn, end):
    damaged = drawn.copy()
    name = bias.COPY_ENDS[end]
    bias.tie_dummy_gate(damaged, name)
    assert judge(tmp_path, damaged).faults == [
        f"{role(name)} at {bias.place(drawn, name)} dbu has its gate on net 'VP' instead of VDD"]


# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------

def size_fault(drawn, name, extra):
    device, _ = drawn.places[name]
    row = "copy row" if device.kind == "p" else "reference row"
    return (f"{role(name)} at {bias.place(drawn, name)} dbu is W {(device.w + extra) / 1000:g} um and "
            f"L {device.l / 1000:g} um, where the {row}'s other devices are W {device.w / 1000:g} um and "
            f"L {device.l / 1000:g} um")


@pytest.mark.parametrize("name, extra", [
    (REFERENCES[0], 100), (REFERENCES[0], -100), (REFERENCES[-1], 100), (REFERENCES[-1], -100), ("diode", 100),
    ("p1", 100), ("p1", -100), ("p3", 100), ("p3", -100),
    ("pair_dummy0", 100), ("core_dummy1", -100)])
def test_device_of_another_width_is_named(tmp_path, drawn, name, extra):
    damaged = drawn.copy()
    bias.resize(damaged, name, extra)
    assert judge(tmp_path, damaged).faults == [size_fault(drawn, name, extra)]


# ---------------------------------------------------------------------------
# Resistor as placed
# ---------------------------------------------------------------------------
# Each fault is drawn in the rppd_array cell, or in the generator's own shapes after the
# layer has been moved up out of the array. Positions are in the array's own frame.

PLAN = bias.resistor_plan()
ENDS = {"left": 0, "right": PLAN.count + 1}


def resistor_fault(drawn, text):
    return f"rppd_array at {bias.resistor_place(drawn)} dbu: {text}"


def dummy_place(end):
    x = PLAN.x(ENDS[end]) + PLAN.width / 2
    return f"{x:g},{PLAN.length / 2:g}"


@pytest.mark.parametrize("layer", ["Metal1", "pSD", "Activ", "GatPoly"])
def test_resistor_layer_drawn_in_the_generator_passes(tmp_path, drawn, layer):
    damaged = drawn.copy()
    bias.lift(damaged, layer)
    result = judge(tmp_path, damaged)
    assert result.passed, result.faults


@pytest.mark.parametrize("end", ["left", "right"])
def test_resistor_dummy_removed_is_named(tmp_path, drawn, end):
    damaged = drawn.copy()
    bias.remove_segment(damaged, ENDS[end])
    assert judge(tmp_path, damaged).faults == [resistor_fault(
        drawn, f"dummy position holds no device at {dummy_place(end)} dbu, the {end} end of the resistor row")]


@pytest.mark.parametrize("where", ["array", "generator"])
@pytest.mark.parametrize("end, upper", [("left", False), ("right", True)])
def test_resistor_dummy_head_untied_is_named(tmp_path, drawn, where, end, upper):
    damaged = drawn.copy()
    slit = bias.dummy_head_slit(end, upper)
    if where == "array":
        bias.cut_resistor(damaged, "Metal1", slit)
    else:
        bias.cut_lifted(damaged, "Metal1", slit)
    head = "top" if upper else "bottom"
    assert judge(tmp_path, damaged).faults == [resistor_fault(
        drawn, f"{end} dummy at {dummy_place(end)} dbu has its {head} head on an unnamed net instead of VSS")]


@pytest.mark.parametrize("where", ["array", "generator"])
@pytest.mark.parametrize("layer", ["pSD", "Activ", "Metal1"])
def test_resistor_ring_cut_in_one_layer_is_named(tmp_path, drawn, where, layer):
    damaged = drawn.copy()
    slit = bias.ring_side_slit(layer)
    if where == "array":
        bias.cut_resistor(damaged, layer, slit)
    else:
        bias.cut_lifted(damaged, layer, slit)
    assert judge(tmp_path, damaged).faults == [resistor_fault(drawn, "guard ring is not closed: cut on the right side")]


# The rail tie bridges a Metal1 cut on the side that faces the rail, so only Activ and pSD show there.
@pytest.mark.parametrize("layer, faults", [
    ("Metal1", []), ("Activ", ["guard ring is not closed: cut on the left side"]),
    ("pSD", ["guard ring is not closed: cut on the left side"])])
def test_resistor_ring_cut_under_the_rail_tie(tmp_path, drawn, layer, faults):
    damaged = drawn.copy()
    bias.cut_resistor(damaged, layer, bias.ring_side_slit(layer, "left"))
    assert judge(tmp_path, damaged).faults == [resistor_fault(drawn, fault) for fault in faults]


def test_resistor_flattened_into_the_generator_fails(tmp_path, drawn):
    damaged = drawn.copy()
    bias.flatten_resistor(damaged)
    assert judge(tmp_path, damaged).faults == ["bias_generator holds 0 rppd_arrays, where its schematic holds 1"]


# ---------------------------------------------------------------------------
# Inputs that can't be judged
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("group, message", [(bias.COPIES, "no PMOS copy"), (REFERENCES, "no reference NMOS")])
def test_missing_pair_fails(tmp_path, drawn, capsys, group, message):
    damaged = drawn.copy()
    for name in group:
        bias.remove(damaged, name)
    path = layouts.write(damaged.layout, tmp_path / "bias_generator.gds")
    assert matching.main([str(path)]) == 1
    assert f"ERROR bias_generator: {message}" in capsys.readouterr().out


def test_two_equal_reference_sets_fail():
    def device(gate, source):
        nets = {"gate": ("", gate), "source": ("", source), "drain": ("", "$9")}
        return matching.Transistor(0, 0, 2000, 925, "horizontal", nets, kind="NMOS")

    found = [device("$1", "$5"), device("$1", "$5"), device("$2", "$6"), device("$2", "$6")]
    with pytest.raises(matching.MatchingError, match="references can't be told"):
        matching.find_references(found, {"$5", "$6"}, "bias_generator")


def test_two_equal_diode_candidates_fail():
    def device(x, vss):
        nets = {"gate": ("", "$1"), "source": ("VSS", "VSS") if vss else ("", "$5"), "drain": ("", "$9")}
        return matching.Transistor(x, 0, 2000, 925, "horizontal", nets, kind="NMOS")

    references = [device(0, False), device(1815, False)]
    found = references + [device(-1815, True), device(3630, True)]
    with pytest.raises(matching.MatchingError, match="could each be the diode"):
        matching.find_diode(found, references, "$1", "bias_generator")


def test_missing_gds_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "bias_generator.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (None, "no sizing file"), ("[sizing\np = 3\n", "unreadable"), ("[study]\nseed = 2\n", "no [sizing] table"),
    ("[sizing]\np = 3\n", "reference.k = None"), ("[sizing]\np = 3\n[sizing.reference]\nk = 0\n", "reference.k = 0")])
def test_bad_sizing_fails(tmp_path, drawn, capsys, text, message):
    path = layouts.write(drawn.layout, tmp_path / "bias_generator.gds")
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    assert matching.main([str(path), "--sizing", str(sizing)]) == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and message in out


def test_garbled_gds_fails(tmp_path, drawn, capsys):
    path = layouts.write(drawn.layout, tmp_path / "whole.gds")
    garbled = tmp_path / "bias_generator.gds"
    garbled.write_bytes(path.read_bytes()[:3000] + b"not a stream" * 40)
    assert matching.main([str(garbled)]) == 1
    assert "unreadable" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["PolyRes", "NWell", "pSD", "Metal3", "Metal2.text"])
def test_generator_without_a_needed_layer_fails(tmp_path, drawn, capsys, name):
    path = layouts.write(drawn.layout, tmp_path / "bias_generator.gds")
    layouts.drop_layer(path, name)
    assert matching.main([str(path)]) == 1
    assert f"ERROR bias_generator: nothing on layer {name}" in capsys.readouterr().out
