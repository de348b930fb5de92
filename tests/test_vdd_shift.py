# ---------------------------------------------------------------------------
# test_vdd_shift.py   supply shift bench and its hand comparison
# ---------------------------------------------------------------------------

import math

import pytest
import scipy.constants

from wimtherm import readout
from wimtherm.benches import common, vdd_shift

EMISSION = 1.018


# ---------------------------------------------------------------------------
# Worst shift and unit change
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_shift_in_both_orders(low, high):
    assert vdd_shift.worst({vdd_shift.VDD_LOW: low, vdd_shift.VDD_HIGH: high}) == -0.3


@pytest.mark.parametrize("shifts", [
    {vdd_shift.VDD_LOW: 0.1},
    {vdd_shift.VDD_LOW: 0.1, vdd_shift.VDD_HIGH: math.nan},
    {},
], ids=["one end missing", "nan", "empty"])
def test_worst_shift_refuses_incomplete_input(shifts):
    with pytest.raises(common.BenchError):
        vdd_shift.worst(shifts)


def test_unit_change_just_past_and_within_budget():
    budget = vdd_shift.UNIT_CHANGE_BUDGET
    assert budget == 0.06
    assert vdd_shift.unit_change([300e-9], [300e-9 * 1.0601]) > budget
    assert vdd_shift.unit_change([300e-9], [300e-9 * 1.0599]) <= budget
    assert abs(vdd_shift.unit_change([300e-9], [300e-9 * 0.9399])) > budget
    assert abs(vdd_shift.unit_change([300e-9], [300e-9 * 0.9401])) <= budget


@pytest.mark.parametrize("high", [[1.02, 0.91], [0.91, 1.02]])
def test_unit_change_picks_largest_in_both_orders(high):
    assert vdd_shift.unit_change([1.0, 1.0], high) == pytest.approx(-0.09)


@pytest.mark.parametrize("low, high", [([1.0, 1.0], [1.0]), ([1.0, math.nan], [1.0, 1.0]),
                                       ([0.0], [1.0]), ([], [])],
                         ids=["unequal count", "nan", "no current", "empty"])
def test_unit_change_refuses_bad_input(low, high):
    with pytest.raises(common.BenchError):
        vdd_shift.unit_change(low, high)


# ---------------------------------------------------------------------------
# Missing and garbled simulation values
# ---------------------------------------------------------------------------

def fake_values(setup):
    p = setup.sizing["p"]
    values = {}
    for prefix in ["trim_"] + [vdd_shift.prefix(0, vdd) for vdd in vdd_shift.SUPPLIES]:
        for k in range(p + 1):
            values[f"{prefix}vbe1_{k}"] = 0.60
            values[f"{prefix}vbe2_{k}"] = 0.65
    for vdd in vdd_shift.SUPPLIES:
        values[vdd_shift.prefix(0, vdd) + "vdd"] = vdd
    return values


@pytest.mark.parametrize("damage", ["missing", "off by 2 mV"])
def test_sweep_point_at_another_supply_fails(tmp_path, monkeypatch, damage):
    setup = common.own_setup("tt", tmp_path, temp=20)
    values = fake_values(setup)
    label = vdd_shift.prefix(0, vdd_shift.VDD_HIGH) + "vdd"
    if damage == "missing":
        del values[label]
    else:
        values[label] = vdd_shift.VDD_HIGH - 0.002
    monkeypatch.setattr(common, "simulate", lambda *args: dict(values))
    with pytest.raises(common.BenchError, match="holds VDD"):
        vdd_shift.shift_table(setup)


@pytest.mark.parametrize("damage", ["missing", "nan", "out of range"])
def test_damaged_simulation_value_fails(tmp_path, monkeypatch, damage):
    setup = common.own_setup("tt", tmp_path, temp=20)
    values = fake_values(setup)
    label = vdd_shift.prefix(0, vdd_shift.VDD_HIGH) + "vbe1_3"
    if damage == "missing":
        del values[label]
    else:
        values[label] = math.nan if damage == "nan" else 1.5
    monkeypatch.setattr(common, "simulate", lambda *args: dict(values))
    with pytest.raises(readout.ReadoutError):
        vdd_shift.shift_table(setup)


@pytest.mark.parametrize("vdd", [vdd_shift.VDD_LOW, readout.TRIM_VDD, vdd_shift.VDD_HIGH])
def test_die_without_a_reading_prints_a_failing_shift(tmp_path, monkeypatch, vdd):
    setup = common.own_setup("tt", tmp_path, temp=20)
    values = fake_values(setup)
    values[vdd_shift.prefix(0, vdd) + "vbe1_2"] = 0.12
    monkeypatch.setattr(common, "simulate", lambda *args: dict(values))
    with pytest.raises(common.CircuitFailure) as raised:
        vdd_shift.measure(setup)
    assert raised.value.figure == pytest.approx(common.ABSOLUTE_ZERO_C - 20)


def test_clean_fake_values_give_no_shift(tmp_path, monkeypatch):
    setup = common.own_setup("tt", tmp_path, temp=20)
    monkeypatch.setattr(common, "simulate", lambda *args: fake_values(setup))
    shifts = vdd_shift.shift_table(setup)[20]
    assert shifts == {vdd_shift.VDD_LOW: 0.0, vdd_shift.VDD_HIGH: 0.0}


# ---------------------------------------------------------------------------
# Hand comparison
# ---------------------------------------------------------------------------

def test_shift_against_unit_current_change(tmp_path):
    """Shift at the end of the supply range that sets the figure, typical die, 35 C.

    VBE1 follows unit 0 and VBE2 the other p units, each as n*VT*ln of its current ratio, and
    the reading moves by its slopes against VBE1 and VBE2 at the trim die.
    """
    constants = readout.load_constants()
    bench = vdd_shift.shift_table(common.own_setup("tt", tmp_path / "bench"), constants=constants)[35]
    end = max(bench, key=lambda vdd: abs(bench[vdd]))

    ops = {}
    for vdd in (readout.TRIM_VDD, end):
        setup = common.own_setup("tt", tmp_path / f"op{vdd}", vdd=vdd)
        p = setup.sizing["p"]
        probes = {f"unit{k}": common.device_current(f"xmirror.xunit{k}", "sg13_lv_pmos") for k in range(p + 1)}
        probes.update(vbe1="v(VBE1)", vbe2="v(VBE2)")
        ops[vdd] = common.operating_point(setup, probes)
    before, after = ops[readout.TRIM_VDD], ops[end]

    thermal = EMISSION * scipy.constants.k * (35 + 273.15) / scipy.constants.e
    branch1 = thermal * math.log(after["unit0"] / before["unit0"])
    branch2 = thermal * math.log(sum(after[f"unit{k}"] for k in range(1, p + 1))
                                 / sum(before[f"unit{k}"] for k in range(1, p + 1)))
    assert branch1 == pytest.approx(after["vbe1"] - before["vbe1"], rel=0.03)
    assert branch2 == pytest.approx(after["vbe2"] - before["vbe2"], rel=0.03)

    vbe, dvbe = before["vbe1"], before["vbe2"] - before["vbe1"]
    alpha = readout.trim(readout.Die(vbe, dvbe), constants)
    slope1 = -constants.a * alpha * (vbe + dvbe) / (vbe + alpha * dvbe) ** 2
    slope2 = constants.a * alpha * vbe / (vbe + alpha * dvbe) ** 2
    hand = slope1 * branch1 + slope2 * branch2

    # The two terms nearly cancel, so a 25 % band on their sum still catches a factor of 2
    # and a sign.
    assert (branch1 > 0) == (end > readout.TRIM_VDD)
    assert bench[end] == pytest.approx(hand, rel=0.25)
