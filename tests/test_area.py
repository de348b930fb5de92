# ---------------------------------------------------------------------------
# test_area.py   tests of the area estimate of a sizing
# ---------------------------------------------------------------------------

import copy
from collections import Counter

import pytest

from wimtherm import design, kit
from wimtherm.cells import devices, npn_array, thermal_frontend
from wimtherm.cells.devices import um
from wimtherm.sizing import area

PCELL_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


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


def drawn_area(layout, kind):
    """Area (um2) of the kit PCell of one device, grown by the halo on each side."""
    model, *fields = kind.split()
    parameters = dict(field.split("=") for field in fields)
    cell = kit.pcell(layout, PCELL_NAMES.get(model, model), **parameters)
    box = cell.dbbox()

    # half of NW.b1 (1.8 um) on each side
    halo = 2 * 0.9
    return (box.width() + halo) * (box.height() + halo)


@pytest.fixture(scope="module")
def sizing():
    return design.sizing()


@pytest.fixture(scope="module")
def committed(sizing):
    return area.estimate(sizing)


def resized(sizing, **changes):
    result = copy.deepcopy(sizing)
    result.update(changes)
    return result


# ---------------------------------------------------------------------------
# Committed sizing
# ---------------------------------------------------------------------------

def test_device_counts_match_the_hand_count(sizing, committed):
    counts = {row.kind: row.count for row in committed.devices}
    assert counts.pop(npn_array.name(sizing["m"])) == 1
    assert counts == hand_count(sizing)


def test_packed_area_against_the_hand_sum(sizing, committed):
    layout = kit.new_layout()
    _, array = npn_array.layout(sizing["m"])
    total = array.dbbox().area()
    total += sum(count * drawn_area(layout, kind) for kind, count in hand_count(sizing).items())

    # The stack can never be smaller than its boxes. For this sizing the swept shelves leave about
    # 20 % empty and fixed shelves as wide as the widest box leave 47 %, so 1.35 also catches a
    # packing that has lost its width sweep.
    assert total <= committed.area_um2 <= 1.35 * total
    assert committed.area_um2 == pytest.approx(committed.width_um * committed.height_um)
    assert area.area_um2(sizing) == committed.area_um2


def test_placed_boxes_lie_apart_inside_the_outline(committed):
    boxes = committed.placements
    assert len(boxes) == sum(row.count for row in committed.devices)
    for box in boxes:
        assert 0 <= box.left < box.right <= committed.width_um + 1e-9
        assert 0 <= box.bottom < box.top <= committed.height_um + 1e-9
    for index, one in enumerate(boxes):
        for other in boxes[index + 1:]:
            apart = (one.right <= other.left + 1e-9 or other.right <= one.left + 1e-9
                     or one.top <= other.bottom + 1e-9 or other.top <= one.bottom + 1e-9)
            assert apart, (one, other)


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
        area.estimate(sizing)


def test_device_below_the_kit_minimum_fails(sizing):
    with pytest.raises(devices.DeviceError):
        area.estimate(resized(sizing, unit={"w": 0.1, "l": 4.0}))
    with pytest.raises(area.AreaError, match="below the kit minimum"):
        area.device_box("sg13_lv_pmos", (("w", "0.1u"), ("l", "4u"), ("ng", "1")))
