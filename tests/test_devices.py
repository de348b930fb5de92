# ---------------------------------------------------------------------------
# test_devices.py   model range, PCell contacts and the legal sizing
# ---------------------------------------------------------------------------

import copy
import json
import math

import pytest

from tests.cases import frontend
from wimtherm import design, kit
from wimtherm.cells import bias_generator, devices, thermal_frontend
from wimtherm.sizing import area, legal, space


# ---------------------------------------------------------------------------
# Model range (DR-34) and narrow widths (DR-29)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [
    (0.15, 0.13), (10.0, 10.0), (0.18, 1.19), (0.29, 1.0), (0.305, 1.0), (0.3, 0.5),
], ids=["least", "greatest", "narrow on 10 nm", "narrowest step below 0.3", "5 nm above 0.3", "0.3"])
def test_device_within_the_range_is_written(w, l):
    line = devices.mos("unit", "D", "G", "S", "B", "p", w, l)
    assert f"w={w:g}u l={l:g}u" in line


@pytest.mark.parametrize("w, l", [
    (0.1499, 1.0), (10.001, 1.0), (1.0, 0.1299), (1.0, 10.001), (0.175, 1.19), (0.295, 1.0), (0.185, 1.0),
], ids=["w just under", "w just over", "l just under", "l just over", "0.175 um", "0.295 um", "0.185 um"])
def test_device_past_the_range_is_refused(w, l):
    with pytest.raises(devices.DeviceError):
        devices.mos("unit", "D", "G", "S", "B", "p", w, l)


@pytest.mark.parametrize("value", [math.nan, math.inf, True, "1.0", None])
def test_device_of_no_number_is_refused(value):
    with pytest.raises(devices.DeviceError):
        devices.mos("unit", "D", "G", "S", "B", "n", value, 1.0)
    with pytest.raises(devices.DeviceError):
        devices.mos("unit", "D", "G", "S", "B", "n", 1.0, value)


def test_fingers_are_judged_one_by_one():
    devices.check_mos("wide", 20.0, 1.0, fingers=2)
    with pytest.raises(devices.DeviceError):
        devices.check_mos("wide", 20.0, 1.0, fingers=1)
    with pytest.raises(devices.DeviceError):
        devices.check_mos("split", 0.35, 1.0, fingers=2)


def test_stack_runs_from_drain_to_source():
    lines = devices.stack("pull", "ST", "ENB", "VDD", "VDD", "p", 0.15, 10.0, 4)
    nodes = [line.split()[1:4] for line in lines]
    assert nodes[0][0] == "ST" and nodes[-1][2] == "VDD"
    assert all(gate == "ENB" for _, gate, _ in nodes)
    assert all(earlier[2] == later[0] for earlier, later in zip(nodes, nodes[1:]))
    assert len({line.split()[0] for line in lines}) == 4


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_stack_of_no_whole_count_is_refused(count):
    with pytest.raises(devices.DeviceError):
        devices.stack("pull", "ST", "ENB", "VDD", "VDD", "p", 0.15, 10.0, count)


def test_committed_sizings_are_inside_the_range():
    for sizing in (design.sizing(), frontend.starting_sizing()):
        thermal_frontend.netlist(sizing)


def test_forty_micron_pull_up_is_refused():
    sizing = copy.deepcopy(design.sizing())
    sizing["startup"].update(pullup_l=40.0, pullup_stack=1)
    with pytest.raises(devices.DeviceError, match="series stack"):
        bias_generator.netlist(sizing)


# ---------------------------------------------------------------------------
# Contacts of the drawn PCell (DR-29)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nmos", "pmos"])
@pytest.mark.parametrize("width", ["0.15u", "0.18u", "0.3u", "2u"])
def test_pcell_with_contacts_passes(name, width):
    layout = kit.new_layout()
    kit.check_contacts(kit.pcell(layout, name, w=width, l="1.19u", ng="1"), f"{name} {width}")


@pytest.mark.parametrize("name", ["nmos", "pmos"])
@pytest.mark.parametrize("width", ["0.175u", "0.185u", "0.295u"])
def test_pcell_without_contacts_is_refused(name, width):
    layout = kit.new_layout()
    with pytest.raises(kit.NoContact):
        kit.check_contacts(kit.pcell(layout, name, w=width, l="1.19u", ng="1"), f"{name} {width}")


def test_pcell_with_one_bare_side_is_refused():
    layout = kit.new_layout()
    cell = kit.pcell(layout, "nmos", w="2u", l="1u", ng="1")
    flat = layout.create_cell("flat")
    flat.copy_tree(cell)
    terminals = (kit.region(flat, "Activ") - kit.region(flat, "GatPoly")).merged()
    left = min(terminals.each(), key=lambda terminal: terminal.bbox().left).bbox()
    contacts = flat.shapes(layout.layer(kit.layer_info("Cont")))
    for shape in list(contacts.each()):
        if left.contains(shape.bbox().center()):
            contacts.erase(shape)
    with pytest.raises(kit.NoContact, match="1 of 2"):
        kit.check_contacts(flat, "nmos with its left contacts removed")


def test_area_check_refuses_a_pcell_without_contacts():
    with pytest.raises(kit.NoContact):
        area.device_box("sg13_lv_pmos", (("w", "0.175u"), ("l", "1.19u"), ("ng", "1")))


# ---------------------------------------------------------------------------
# Study widths and the legal sizing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, width", [
    (0.175, 0.18), (0.1749, 0.17), (0.185, 0.19), (0.2951, 0.3), (0.14, 0.15), (0.305, 0.305), (1.2372, 1.235),
])
def test_study_width_is_legal(value, width):
    assert space.snap_width(value) == width
    devices.check_mos("trial", space.snap_width(value), 1.0)


FIRST_CHOSEN = design.ROOT / "tests" / "cases" / "first_chosen_sizing.toml"


def json_point():
    """The first round's chosen point as its study wrote it, kept in the record of its legal copy."""
    return json.loads(design.read(FIRST_CHOSEN)["study"]["point"])


def test_study_point_is_brought_inside():
    point = json_point()
    assert point["unit"]["w"] == 0.175 and "bias_core" not in point
    sizing, changes = legal.legalise(point)
    assert sizing["unit"]["w"] == 0.18
    assert sizing["bias_core"] == {"w": 0.18, "l": 1.19}
    assert (sizing["startup"]["pullup_l"], sizing["startup"]["pullup_stack"]) == (10.0, 4)
    assert len(changes) == 4
    thermal_frontend.netlist(sizing)
    assert legal.legalise(sizing) == (sizing, [])


def test_legal_copy_records_its_changes():
    text = FIRST_CHOSEN.read_text()
    assert f"Changed from the study's point by {legal.COMMAND}" in text
    sizing, changes = legal.legalise(json_point())
    assert sizing == design.sizing(FIRST_CHOSEN)
    for change in changes:
        assert change in text


def test_chosen_sizing_of_the_study_needs_no_change():
    assert legal.legalise(design.sizing()) == (design.sizing(), [])
