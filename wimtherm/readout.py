# ---------------------------------------------------------------------------
# readout.py   mu, alpha trim, DEM average and temperature reading
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from wimtherm import design

VBE_MIN   = 0.3
VBE_MAX   = 0.9
TRIM_TEMP = 35.0
TRIM_VDD  = 1.20

# alpha is stored as an unsigned 16-bit code in steps of 1/1024 (DR-31)
TRIM_STEPS    = 1024
TRIM_CODE_MIN = 1
TRIM_CODE_MAX = 2 ** 16 - 1


# ngspice prints 1e32 or more for a value it could not compute
FAILED_VALUE = 1e30


class ReadoutError(ValueError):
    pass


class OutOfRange(ReadoutError):
    """The simulation gave every value, but the die's outputs give no reading.

    A bench turns this into a failing figure, because the circuit and not the simulation failed.
    """


@dataclass(frozen=True)
class Constants:
    a: float
    b: float
    sizing_digest: str


@dataclass(frozen=True)
class Die:
    """DEM averages of one die at one temperature and supply."""
    vbe:  float
    dvbe: float


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

def constants_for(sizing, table):
    """A and B of a [readout] table, refused unless they were fitted for this sizing."""
    wanted = design.digest(sizing)
    if table.get("sizing_digest") != wanted:
        raise ReadoutError(f"readout constants belong to sizing {table.get('sizing_digest')!r}, "
                           f"not to this one ({wanted}); run `make constants`")
    try:
        a, b = float(table["a"]), float(table["b"])
    except (KeyError, TypeError, ValueError):
        raise ReadoutError("readout constants a and b are missing or not numbers") from None
    if not (math.isfinite(a) and math.isfinite(b)) or a == 0:
        raise ReadoutError(f"readout constants a={a} b={b} are unusable")
    return Constants(a, b, wanted)


def load_constants(path=None):
    return constants_for(design.sizing(path), design.constants(path))


# ---------------------------------------------------------------------------
# Rotations
# ---------------------------------------------------------------------------

def labels(p):
    return [f"vbe{branch}_{k}" for branch in (1, 2) for k in range(p + 1)]


def rotations(values, p):
    """Exactly 2(p+1) finite values, vbe1_k and vbe2_k for every rotation k, each within 0.3 V to 0.9 V."""
    expected = labels(p)
    if len(values) != len(expected):
        raise ReadoutError(f"{len(values)} values for p = {p}; exactly {len(expected)} are needed")
    missing = [label for label in expected if label not in values]
    if missing:
        raise ReadoutError("missing rotation values: " + " ".join(missing))
    for label in expected:
        value = values[label]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadoutError(f"{label} = {value!r} is not a finite number")
        if abs(value) >= FAILED_VALUE:
            raise ReadoutError(f"{label} = {value:.6g} is ngspice's value for a failed computation")

    # Every value is a number before any is judged against the range, so that a failed
    # computation is never taken for a circuit that does not work.
    for label in expected:
        value = values[label]
        if not VBE_MIN <= value <= VBE_MAX:
            raise OutOfRange(f"{label} = {value:.6g} V lies outside {VBE_MIN} V to {VBE_MAX} V")
    return [(values[f"vbe1_{k}"], values[f"vbe2_{k}"]) for k in range(p + 1)]


def dem_average(values, p):
    pairs = rotations(values, p)
    vbe = sum(vbe1 for vbe1, _ in pairs) / len(pairs)
    dvbe = sum(vbe2 - vbe1 for vbe1, vbe2 in pairs) / len(pairs)
    if dvbe <= 0:
        raise OutOfRange(f"dVBE averages {dvbe:.6g} V; VBE2 must lie above VBE1")
    return Die(vbe, dvbe)


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def mu(die, alpha):
    return alpha * die.dvbe / (die.vbe + alpha * die.dvbe)


def exact_alpha(die, constants, temp=TRIM_TEMP):
    """alpha for which the die reads exactly temp."""
    target = (temp - constants.b) / constants.a
    if not 0 < target < 1:
        raise ReadoutError(f"trim target mu = {target:.6g} lies outside 0 to 1")
    return target * die.vbe / (die.dvbe * (1 - target))


def trim_code(alpha):
    """The stored code nearest to alpha; a value whose code lies outside the code's range is refused."""
    if isinstance(alpha, bool) or not isinstance(alpha, (int, float)) or not math.isfinite(alpha):
        raise ReadoutError(f"alpha = {alpha!r} is not a finite number")
    code = math.floor(alpha * TRIM_STEPS + 0.5)
    if not TRIM_CODE_MIN <= code <= TRIM_CODE_MAX:
        raise OutOfRange(f"alpha = {alpha:.6g} needs trim code {code}, outside {TRIM_CODE_MIN} to {TRIM_CODE_MAX}")
    return code


def code_alpha(code):
    return code / TRIM_STEPS


def trim(die, constants, temp=TRIM_TEMP):
    """The stored alpha of a die: the closed-form trim to temp, rounded to the trim code.

    The rounding leaves each die an error of its own at the trim point, as a trimmed part has.
    """
    return code_alpha(trim_code(exact_alpha(die, constants, temp)))


def reading(die, alpha, constants):
    return constants.a * mu(die, alpha) + constants.b


def error(trim_die, die, temp, constants):
    """Reading error in C of a die trimmed on trim_die, at the simulated temperature temp."""
    return reading(die, trim(trim_die, constants), constants) - temp
