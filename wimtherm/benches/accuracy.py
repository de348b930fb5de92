# ---------------------------------------------------------------------------
# accuracy.py   reading error of one die after the 35 C trim
# ---------------------------------------------------------------------------

import sys

from wimtherm import readout
from wimtherm.benches import common

FIGURE = "error_c"


def dies(setup, temps):
    """DEM-averaged dies at the trim point and at each temperature, from one ngspice process."""
    p = setup.sizing["p"]
    control = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)
    for index, temp in enumerate(temps):
        control += common.temperature(temp) + common.rotation_ops(f"t{index}_", p, setup.vdd)
    values = common.simulate(setup, "accuracy bench", control, "accuracy")
    trim_die = readout.dem_average(common.split(values, "trim_"), p)
    return trim_die, [readout.dem_average(common.split(values, f"t{index}_"), p)
                      for index in range(len(temps))]


def errors(setup, temps=None, constants=None):
    """Reading error at each temperature, trimmed at 35 C and 1.20 V on the same die."""
    temps = [setup.temp] if temps is None else list(temps)
    constants = readout.load_constants() if constants is None else constants
    trim_die, measured = dies(setup, temps)
    return {temp: readout.error(trim_die, die, temp, constants) for temp, die in zip(temps, measured)}


def worst(errors_by_temp):
    """The temperature whose error is largest in magnitude, and that error."""
    if not errors_by_temp:
        raise common.BenchError("no temperatures")
    value = common.largest_magnitude(errors_by_temp.values())
    temp = next(temp for temp, error in errors_by_temp.items() if error == value)
    return temp, value


def measure(setup):
    try:
        return errors(setup)[setup.temp]
    except readout.OutOfRange as error:
        raise common.no_reading(setup.temp, str(error)) from None


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
