# ---------------------------------------------------------------------------
# test_readout.py   tests of the readout and the worst-value pickers
# ---------------------------------------------------------------------------

import math

import pytest

from wimtherm import design, readout
from wimtherm.benches import accuracy, common, supply

HAND = readout.Constants(a=686.0, b=-275.0, sizing_digest="hand")


def printed(p, vbe1=0.600, vbe2=0.654):
    """Rotation values as the bench prints them, equal in every rotation."""
    values = {f"vbe1_{k}": vbe1 for k in range(p + 1)}
    values.update({f"vbe2_{k}": vbe2 for k in range(p + 1)})
    return values


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_mu_and_reading_against_hand_calculation():
    die = readout.dem_average(printed(7), 7)
    assert die.vbe == pytest.approx(0.600, abs=1e-12)
    assert die.dvbe == pytest.approx(0.054, abs=1e-12)

    # mu = 10*0.054 / (0.600 + 10*0.054) = 0.54 / 1.14
    assert readout.mu(die, 10.0) == pytest.approx(0.4736842105, abs=1e-9)

    # T = 686*0.4736842105 - 275
    assert readout.reading(die, 10.0, HAND) == pytest.approx(49.947368, abs=1e-6)


def test_trim_against_hand_calculation():
    die = readout.dem_average(printed(7), 7)

    # mu35 = (35 + 275)/686 = 310/686, so alpha = 310*0.600 / (0.054*376) = 186/20.304
    exact = readout.exact_alpha(die, HAND)
    assert exact == pytest.approx(9.1607565012, rel=1e-9)
    assert readout.reading(die, exact, HAND) == pytest.approx(35.0, abs=1e-9)

    # 9.1607565012 * 1024 = 9380.61, so the stored code is 9381
    assert readout.trim_code(exact) == 9381
    assert readout.trim(die, HAND) == 9381 / 1024

    # same die simulated at 40 C reads its own 35 C reading after its own trim
    own_35 = readout.reading(die, readout.trim(die, HAND), HAND)
    assert readout.error(die, die, 40.0, HAND) == pytest.approx(own_35 - 40.0, abs=1e-12)


# ---------------------------------------------------------------------------
# Trim code (DR-31)
# ---------------------------------------------------------------------------

def reading_slope(die, alpha, constants):
    """dT/dalpha = A * VBE * dVBE / (VBE + alpha dVBE)^2, from the derivative of mu."""
    return constants.a * die.vbe * die.dvbe / (die.vbe + alpha * die.dvbe) ** 2


def test_slope_against_a_finite_difference():
    die = readout.dem_average(printed(7), 7)
    step = 1e-6
    difference = (readout.reading(die, 9.0 + step, HAND) - readout.reading(die, 9.0 - step, HAND)) / (2 * step)
    assert reading_slope(die, 9.0, HAND) == pytest.approx(difference, rel=1e-6)


@pytest.mark.parametrize("vbe2", [0.6500, 0.6523, 0.6540, 0.6561, 0.6588, 0.6612])
def test_rounding_moves_the_trim_reading_by_at_most_half_a_step(vbe2):
    die = readout.dem_average(printed(7, vbe2=vbe2), 7)
    exact = readout.exact_alpha(die, HAND)
    moved = readout.reading(die, readout.trim(die, HAND), HAND) - readout.TRIM_TEMP
    bound = 0.5 / readout.TRIM_STEPS * reading_slope(die, exact, HAND)
    assert abs(moved) <= bound * (1 + 1e-6)
    assert abs(moved) == pytest.approx(abs(readout.trim(die, HAND) - exact) * reading_slope(die, exact, HAND),
                                       rel=1e-3)


def test_rounding_leaves_dies_their_own_errors():
    moved = {round(readout.reading(die, readout.trim(die, HAND), HAND) - 35.0, 12)
             for die in (readout.dem_average(printed(7, vbe2=0.650 + 0.0007 * k), 7) for k in range(6))}
    assert len(moved) == 6


@pytest.mark.parametrize("alpha, code", [
    ((readout.TRIM_CODE_MAX + 0.499) / readout.TRIM_STEPS, readout.TRIM_CODE_MAX),
    (0.501 / readout.TRIM_STEPS, readout.TRIM_CODE_MIN),
    (12.7302, 13036),
], ids=["top of the range", "bottom of the range", "chosen sizing"])
def test_trim_code_within_its_range(alpha, code):
    assert readout.trim_code(alpha) == code


@pytest.mark.parametrize("alpha", [
    (readout.TRIM_CODE_MAX + 0.501) / readout.TRIM_STEPS,
    0.499 / readout.TRIM_STEPS,
    -1.0,
], ids=["just past the top", "just past the bottom", "negative"])
def test_trim_code_just_past_its_range_is_refused(alpha):
    with pytest.raises(readout.OutOfRange):
        readout.trim_code(alpha)


@pytest.mark.parametrize("alpha", [math.nan, math.inf, True, "12.7", None])
def test_trim_code_of_no_number_is_refused(alpha):
    with pytest.raises(readout.ReadoutError):
        readout.trim_code(alpha)


def test_dem_average_against_hand_calculation():
    vbe1 = [0.600, 0.602, 0.598, 0.604]
    vbe2 = [0.655, 0.653, 0.656, 0.652]
    values = {f"vbe1_{k}": value for k, value in enumerate(vbe1)}
    values.update({f"vbe2_{k}": value for k, value in enumerate(vbe2)})

    # VBE  = (0.600 + 0.602 + 0.598 + 0.604)/4 = 2.404/4
    # dVBE = (0.055 + 0.051 + 0.058 + 0.048)/4 = 0.212/4
    die = readout.dem_average(values, 3)
    assert die.vbe == pytest.approx(0.601, abs=1e-12)
    assert die.dvbe == pytest.approx(0.053, abs=1e-12)


def test_dvbe_below_zero_is_refused():
    with pytest.raises(readout.OutOfRange):
        readout.dem_average(printed(3, vbe1=0.654, vbe2=0.600), 3)


def test_dvbe_sign_edge():
    assert readout.dem_average(printed(3, vbe1=0.600, vbe2=0.600001), 3).dvbe == pytest.approx(1e-6)
    with pytest.raises(readout.OutOfRange):
        readout.dem_average(printed(3, vbe1=0.600, vbe2=0.600), 3)


@pytest.mark.parametrize("target, refused", [(0.99, False), (1.01, True), (0.01, False), (-0.01, True)])
def test_trim_target_edge(target, refused):
    # T = 100 mu + B reads 35 C at mu = target
    constants = readout.Constants(a=100.0, b=35.0 - 100.0 * target, sizing_digest="hand")
    die = readout.Die(0.6, 0.05)
    if refused:
        with pytest.raises(readout.ReadoutError, match="trim target"):
            readout.exact_alpha(die, constants)
    else:
        assert readout.exact_alpha(die, constants) == pytest.approx(target * 0.6 / (0.05 * (1 - target)))


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

PASSING = {
    "all values":     lambda values, p: None,
    "0.300 V":        lambda values, p: values.update(vbe1_0=0.300),
    "0.900 V":        lambda values, p: values.update({f"vbe2_{p}": 0.900}),
}

FAILING = {
    "one value short": lambda values, p: values.pop(f"vbe2_{p}"),
    "one value extra": lambda values, p: values.update({f"vbe1_{p + 1}": 0.600}),
    "0.299 V":         lambda values, p: values.update(vbe1_0=0.299),
    "0.901 V":         lambda values, p: values.update({f"vbe2_{p}": 0.901}),
    "1e32":            lambda values, p: values.update(vbe2_0=1e32),
    "nan":             lambda values, p: values.update(vbe1_0=math.nan),
    "inf":             lambda values, p: values.update(vbe2_0=math.inf),
    "wrong rotation":  lambda values, p: values.update({f"vbe2_{p + 1}": values.pop(f"vbe2_{p}")}),
    "wrong branch":    lambda values, p: values.update({f"vbe3_{p}": values.pop(f"vbe2_{p}")}),
}

COUNT = {"one value short": -1, "one value extra": +1}


@pytest.mark.parametrize("p", [3, 7])
@pytest.mark.parametrize("case", PASSING)
def test_readout_limits_pass(p, case):
    values = printed(p)
    PASSING[case](values, p)
    assert len(values) == 2 * (p + 1)
    die = readout.dem_average(values, p)

    # one rotation changed from 0.600 V / 0.654 V, the other p as they were
    vbe1, vbe2 = {"all values": (0.600, 0.654), "0.300 V": (0.300, 0.654), "0.900 V": (0.600, 0.900)}[case]
    assert die.vbe == pytest.approx((vbe1 + p * 0.600) / (p + 1), abs=1e-12)
    assert die.dvbe == pytest.approx((vbe2 - vbe1 + p * 0.054) / (p + 1), abs=1e-12)


# finite values that the simulation gave, which the circuit put outside the readout's range
CIRCUIT = {"0.299 V", "0.901 V"}


@pytest.mark.parametrize("p", [3, 7])
@pytest.mark.parametrize("case", FAILING)
def test_readout_limits(p, case):
    values = printed(p)
    FAILING[case](values, p)
    assert len(values) == 2 * (p + 1) + COUNT.get(case, 0)
    with pytest.raises(readout.ReadoutError) as raised:
        readout.dem_average(values, p)
    assert isinstance(raised.value, readout.OutOfRange) == (case in CIRCUIT)


# ---------------------------------------------------------------------------
# Constants of a sizing
# ---------------------------------------------------------------------------

SIZING = """\
[sizing]
p = 7
m = 2

[sizing.unit]
w = 2.0
l = 4.0

[sizing.resistor]
w        = 0.5
l        = 40.0
segments = 8
"""

# Same values in another key and table order, each number spelled another way
REORDERED = """\
[sizing.resistor]
segments = +8
l        = 4e1
w        = 0.50

[sizing]
m = 0x2
p = 7

[sizing.unit]
l = 4.00
w = 2e0
"""

WHOLE_WIDTH = SIZING.replace("w = 2.0", "w = 2")


def read_sizing(tmp_path, text, name="sizing.toml"):
    path = tmp_path / name
    path.write_text(text)
    return design.sizing(path)


def table_for(sizing, **changes):
    table = {"sizing_digest": design.digest(sizing), "a": 686.0, "b": -275.0}
    table.update(changes)
    return {key: value for key, value in table.items() if value is not None}


def test_constants_of_the_same_sizing_are_taken(tmp_path):
    sizing = read_sizing(tmp_path, SIZING)
    constants = readout.constants_for(sizing, table_for(sizing))
    assert (constants.a, constants.b) == (686.0, -275.0)
    assert constants.sizing_digest == design.digest(sizing)


def test_constants_of_another_sizing_are_refused(tmp_path):
    sizing = read_sizing(tmp_path, SIZING)
    other = read_sizing(tmp_path, SIZING.replace("w = 2.0", "w = 2.5"), "other.toml")
    assert other != sizing
    with pytest.raises(readout.ReadoutError):
        readout.constants_for(other, table_for(sizing))


def test_reordered_sizing_keeps_its_constants(tmp_path):
    sizing = read_sizing(tmp_path, SIZING)
    reordered = read_sizing(tmp_path, REORDERED, "reordered.toml")
    assert reordered == sizing
    assert list(reordered) != list(sizing)
    constants = readout.constants_for(reordered, table_for(sizing))
    assert (constants.a, constants.b) == (686.0, -275.0)


# tomllib reads "w = 2" as int 2 and "w = 2.0" as float 2.0, and the digest's JSON
# keeps "2" and "2.0" apart.
def test_whole_width_without_decimal_point_keeps_its_constants(tmp_path):
    sizing = read_sizing(tmp_path, SIZING)
    whole = read_sizing(tmp_path, WHOLE_WIDTH, "whole.toml")
    assert whole == sizing
    readout.constants_for(whole, table_for(sizing))


@pytest.mark.parametrize("changes", [
    {"a": None},
    {"b": None},
    {"sizing_digest": None},
    {"a": 0.0},
    {"a": 0},
    {"a": math.nan},
    {"b": math.nan},
    {"a": math.inf},
    {"b": "abc"},
], ids=["no a", "no b", "no digest", "a 0.0", "a 0", "a nan", "b nan", "a inf", "b text"])
def test_unusable_constants_are_refused(tmp_path, changes):
    sizing = read_sizing(tmp_path, SIZING)
    with pytest.raises(readout.ReadoutError):
        readout.constants_for(sizing, table_for(sizing, **changes))


# ---------------------------------------------------------------------------
# Worst temperature
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [
    ({20: 0.3, 50: -0.4}, (50, -0.4)),
    ({20: -0.4, 50: 0.3}, (20, -0.4)),
    ({20: -0.3, 50: 0.4}, (50, 0.4)),
    ({20: 0.4, 50: -0.3}, (20, 0.4)),
    ({20: 0.1, 35: 0.0, 50: -0.2}, (50, -0.2)),
])
def test_worst_temperature(errors, expected):
    assert accuracy.worst(errors) == expected


@pytest.mark.parametrize("errors", [{}, {20: math.nan, 50: 0.1}, {20: 0.1, 50: math.nan}],
                         ids=["empty", "nan first", "nan last"])
def test_worst_temperature_refuses(errors):
    with pytest.raises(common.BenchError):
        accuracy.worst(errors)


# ---------------------------------------------------------------------------
# Worst rotation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("drawn", [[10.0, 12.5], [12.5, 10.0], [10.0, 12.5, 11.0]])
def test_worst_rotation(drawn):
    assert supply.worst(drawn) == 12.5


@pytest.mark.parametrize("drawn", [[], [math.nan, 10.0], [10.0, math.nan]],
                         ids=["empty", "nan first", "nan last"])
def test_worst_rotation_refuses(drawn):
    with pytest.raises(common.BenchError):
        supply.worst(drawn)
