# ---------------------------------------------------------------------------
# space.py   free parameters of the study and their sizing
# ---------------------------------------------------------------------------

import copy
import math
from dataclasses import dataclass

from wimtherm.cells import devices

GRID = 0.005


@dataclass(frozen=True)
class Range:
    low:  float
    high: float
    log:  bool = True


# model ranges (DR-34); the unit current starts at 150 nA (DR-26)
RANGES = {
    "unit_w":       Range(devices.MIN_W, devices.MAX_W),
    "unit_l":       Range(devices.MIN_L, devices.MAX_L),
    "unit_current": Range(150e-9, 1e-6),
    "diode_l":      Range(devices.MIN_L, devices.MAX_L),
    "bias_w":       Range(devices.MIN_W, devices.MAX_W),
    "bias_l":       Range(devices.MIN_L, devices.MAX_L),
}
P_RANGE = (3, 15)
M_CHOICES = (2, 4)


def snap(value):
    """A dimension on the 5 nm manufacturing grid, in um."""
    return round(round(value / GRID) * GRID, 3)


def snap_width(value):
    """A width on the 5 nm grid, or on 10 nm under 0.3 um where the PCell needs it (DR-29).

    A width halfway between two 10 nm steps goes to the wider one, which has the larger gate.
    """
    width = snap(value)
    if width < devices.NARROW_W and not devices.on_grid(width, devices.NARROW_GRID):
        steps = math.floor(value / devices.NARROW_GRID + 0.5 + 1e-6)
        width = round(steps * devices.NARROW_GRID, 3)
    return max(width, devices.MIN_W)


def suggest(trial):
    """Parameters of one trial from an Optuna trial."""
    values = {name: trial.suggest_float(name, bound.low, bound.high, log=bound.log)
              for name, bound in RANGES.items()}
    values["p"] = trial.suggest_int("p", *P_RANGE)
    values["m"] = trial.suggest_categorical("m", list(M_CHOICES))
    return values


def check(parameters):
    """Refuse parameters outside the ranges, so that a hand-written point is held to them too."""
    for name, bound in RANGES.items():
        value = parameters[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not a number")
        if not bound.low * (1 - 1e-9) <= value <= bound.high * (1 + 1e-9):
            raise ValueError(f"{name} = {value:g} lies outside {bound.low:g} to {bound.high:g}")
    if parameters["p"] not in range(P_RANGE[0], P_RANGE[1] + 1):
        raise ValueError(f"p = {parameters['p']!r} lies outside {P_RANGE[0]} to {P_RANGE[1]}")
    if parameters["m"] not in M_CHOICES:
        raise ValueError(f"m = {parameters['m']!r} is not one of {M_CHOICES}")


def sizing(base, parameters):
    """The base sizing with the trial's unit, bias core, p, m and reference length.

    The bias PMOS copies have their own W and L (DR-28). The reference and its diode twin
    share diode_l. The resistor is tuned afterwards to the trial's unit current.
    """
    check(parameters)
    result = copy.deepcopy(base)
    result["p"] = int(parameters["p"])
    result["m"] = int(parameters["m"])
    result["unit"] = {"w": snap_width(parameters["unit_w"]), "l": snap(parameters["unit_l"])}
    result["bias_core"] = {"w": snap_width(parameters["bias_w"]), "l": snap(parameters["bias_l"])}
    result["nmos_diode"] = dict(result["nmos_diode"], l=snap(parameters["diode_l"]))
    return result


def with_resistor(sizing, segment_l):
    result = copy.deepcopy(sizing)
    result["resistor"] = dict(result["resistor"], l=snap(segment_l))
    return result
