# ---------------------------------------------------------------------------
# test_area.py   drawn area of a sizing and its device checks
# ---------------------------------------------------------------------------

import copy
from collections import Counter

import pytest

from wimtherm import design, kit
from wimtherm.cells import bias_generator, devices, npn_array, select_drivers, thermal_frontend, unit_mirror
from wimtherm.cells.devices import um
from wimtherm.sizing import area


def mos(model, w, l):
    return f"{model} w={um(w)} l={um(l)} ng=1"


def hand_count(sizing):
    """Devices of the front end counted from the sizing, block by block."""
    p, k = sizing["p"], sizing["reference"]["k"]
    unit, switch, driver = sizing["unit"], sizing["switch"], sizing["driver"]
    logic, gate, bias, startup = sizing["logic"], sizing["power_down"], sizing["cascode_bias"], sizing["startup"]
    resistor = sizing["resistor"]
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    count = Counter()

    # unit mirror: p+1 units, two dummies, two switches per unit
    count[mos(pmos, unit["w"], unit["l"])] += p + 1 + 2
    count[mos(pmos, switch["w"], switch["l"])] += 2 * (p + 1)

    # select drivers
    count[mos(pmos, driver["wp"], driver["l"])] += p + 1
    count[mos(nmos, driver["wn"], driver["l"])] += p + 1

    # bias generator, its three PMOS copies sized apart, each matched row with two dummies
    count[mos(pmos, sizing["bias_core"]["w"], sizing["bias_core"]["l"])] += 3 + 2
    count[mos(pmos, sizing["pmos_cascode"]["w"], sizing["pmos_cascode"]["l"])] += 3
    count[mos(nmos, sizing["nmos_cascode"]["w"], sizing["nmos_cascode"]["l"])] += 2
    count[mos(nmos, sizing["nmos_diode"]["w"], sizing["nmos_diode"]["l"])] += 2 + k + 2
    count[mos(nmos, bias["nw"], bias["nl"])] += 1
    count[mos(pmos, bias["pw"], bias["pl"])] += 1
    count[mos(pmos, startup["pullup_w"], startup["pullup_l"])] += startup["pullup_stack"]
    count[mos(nmos, startup["sense_w"], startup["sense_l"])] += 1
    count[mos(nmos, startup["kick_w"], startup["kick_l"])] += 2
    count[mos(pmos, logic["wp"], logic["l"])] += 3
    count[mos(nmos, logic["wn"], logic["l"])] += 4
    count[mos(nmos, gate["w"], gate["l"])] += 2
    # the rppd_array's segments and its two dummies
    count[f"rppd w={um(resistor['w'])} l={um(resistor['l'])} b=0"] += resistor["segments"] + 2
    return count


@pytest.fixture(scope="module")
def sizing():
    return design.sizing()


@pytest.fixture(scope="module")
def committed(sizing):
    return area.drawn(sizing)


def resized(sizing, **changes):
    result = copy.deepcopy(sizing)
    result.update(changes)
    return result


def block_area(layout, drawing):
    cell = layout.create_cell(f"block{layout.cells()}")
    extent, _ = drawing(cell)
    return extent.area() / area.SCALE ** 2


# ---------------------------------------------------------------------------
# Committed sizing
# ---------------------------------------------------------------------------

def test_device_counts_match_the_hand_count(sizing, committed):
    counts = {area.kind_name(*kind): count for kind, count in committed.devices.items()}
    assert counts == hand_count(sizing)


def test_area_is_the_bounding_box_of_the_front_end(sizing, committed):
    _, cell = thermal_frontend.layout(sizing)
    box = cell.dbbox()
    assert committed.area_um2 == pytest.approx(box.width() * box.height(), rel=1e-12)
    assert committed.area_um2 == pytest.approx(committed.width_um * committed.height_um, rel=1e-12)
    assert area.area_um2(sizing) == committed.area_um2


def test_area_against_the_blocks_that_it_holds(sizing, committed):
    """The blocks' own boxes bound the front end from below. The routing and the gaps around
    the blocks take about 5 % of the committed sizing's box (1990.3 um2 of blocks in
    2086.6 um2), so 1.35 also catches the bias generator placed twice or a routing column
    that has run away."""
    layout = kit.new_layout()
    pitch = unit_mirror.plan(sizing).pitch
    blocks = sum(block_area(layout, drawing) for drawing in (
        lambda cell: bias_generator.draw(cell, sizing, False),
        lambda cell: npn_array.draw(cell, sizing["m"], False),
        lambda cell: unit_mirror.draw(cell, sizing, False),
        lambda cell: select_drivers.draw(cell, sizing, pitch, False),
    ))
    assert blocks < committed.area_um2 <= 1.35 * blocks


# ---------------------------------------------------------------------------
# Trends
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"unit": {"w": 4.0, "l": 8.0}},
    {"p": 11},
    {"m": 4},
])
def test_larger_sizing_takes_more_area(sizing, committed, changes):
    assert area.area_um2(resized(sizing, **changes)) > committed.area_um2


def test_area_is_the_least_of_the_arrangements(sizing, committed):
    areas = {arrangement: cell.bbox().area() / area.SCALE ** 2
             for arrangement, _, cell in thermal_frontend.drawings(sizing)}
    assert set(areas) == set(thermal_frontend.ARRANGEMENTS)
    assert committed.area_um2 == min(areas.values())
    assert areas[committed.arrangement] == committed.area_um2


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ends bias_generator", "XC0 VP VSS cap_cmim w=5u l=5u m=1\n.ends bias_generator"),
     "unknown"),
    (lambda text: text.replace(".ends bias_generator", "R0 VP VSS 1k\n.ends bias_generator"), "unknown"),
    (lambda text: text.replace(".ends thermal_frontend",
                               "XQ3 VBE1 VBE1 VSS VSS npn13G2 le=0.9u we=0.07u Nx=1\n.ends thermal_frontend"),
     "unknown"),
    (lambda text: text.replace("ng=1 m=4", "ng=1 m=4 as=1p"), "must carry"),
    (lambda text: text.replace("XD12 VSS VSS VSS VSS npn13G2 le=0.9u we=0.07u Nx=1\n", ""), "differs"),
    (lambda text: text.replace("Xhbt", "Xhbt2 VBE1 VBE1 VBE2 VBE2 VSS VSS npn_array_m2\nXhbt"), "exactly one"),
])
def test_unknown_netlist_content_fails(sizing, monkeypatch, edit, message):
    netlist = thermal_frontend.netlist
    monkeypatch.setattr(thermal_frontend, "netlist", lambda table: edit(netlist(table)))
    with pytest.raises(area.AreaError, match=message):
        area.drawn(sizing)


def test_device_below_the_kit_minimum_fails(sizing):
    with pytest.raises(devices.DeviceError):
        area.drawn(resized(sizing, unit={"w": 0.1, "l": 4.0}))
    with pytest.raises(area.AreaError, match="below the kit minimum"):
        area.device_box("sg13_lv_pmos", (("w", "0.1u"), ("l", "4u"), ("ng", "1")))


def test_sizing_that_no_arrangement_can_draw_fails(sizing, monkeypatch):
    def refuse(cell, table, arrangement, with_labels=True):
        raise thermal_frontend.FloorplanError(f"{arrangement} refused")

    monkeypatch.setattr(thermal_frontend, "draw", refuse)
    with pytest.raises(area.AreaError, match="no arrangement could be drawn"):
        area.drawn(sizing)
