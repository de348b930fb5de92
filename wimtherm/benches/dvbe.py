# ---------------------------------------------------------------------------
# dvbe.py   DEM-averaged dVBE against (kT/q)ln(p)
# ---------------------------------------------------------------------------

import math
import sys


from wimtherm import readout
from wimtherm.benches import common

FIGURE = "error_pct"

# exact in the SI since 2019; scipy.constants would add most of a second to every run
BOLTZMANN         = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS      = 273.15


def die(setup):
    """DEM average over the p+1 rotations at the setup's temperature and supply."""
    p = setup.sizing["p"]
    control = common.temperature(setup.temp) + common.rotation_ops("", p, setup.vdd)
    values = common.simulate(setup, "dvbe bench", control, "dvbe")
    return readout.dem_average(common.split(values, ""), p)


def ideal(temp, p):
    """(kT/q)ln(p) in V, temp in C."""
    if p < 2:
        raise common.BenchError(f"p = {p} gives no dVBE")
    kelvin = temp + ZERO_CELSIUS
    if not kelvin > 0:
        raise common.BenchError(f"temperature {temp} C is below absolute zero")
    return BOLTZMANN * kelvin / ELEMENTARY_CHARGE * math.log(p)


def error_pct(dvbe, temp, p):
    """dVBE above (kT/q)ln(p) in percent."""
    if not isinstance(dvbe, (int, float)) or not math.isfinite(dvbe):
        raise common.BenchError(f"dVBE {dvbe!r} is not a number")
    return 100 * (dvbe / ideal(temp, p) - 1)


def measure(setup):
    try:
        return error_pct(die(setup).dvbe, setup.temp, setup.sizing["p"])
    except readout.OutOfRange as error:
        # no dVBE at all reads as -100 %
        raise common.CircuitFailure(-100.0, str(error)) from None


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
