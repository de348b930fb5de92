# ---------------------------------------------------------------------------
# vdd_shift.py   reading shift over the supply range
# ---------------------------------------------------------------------------

import sys

from wimtherm import readout
from wimtherm.benches import common

FIGURE             = "shift_c"
VDD_LOW            = 1.08
VDD_HIGH           = 1.32
SUPPLY_STEP        = 0.12
SUPPLIES           = (VDD_LOW, readout.TRIM_VDD, VDD_HIGH)
UNIT_CHANGE_BUDGET = 0.06


def dies(setup, temps):
    """Trim die and, at each temperature, DEM-averaged dies at 1.08 V, 1.20 V and 1.32 V.

    One ngspice process, so every die shares one mismatch draw, and one nested sweep of
    rotation and supply at each temperature. The 1.20 V die at the trim temperature is the
    trim die itself.
    """
    p = setup.sizing["p"]
    control = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)
    for index, temp in enumerate(temps):
        control += common.temperature(temp)
        control += common.supply_rotation_ops([prefix(index, vdd) for vdd in SUPPLIES], p, VDD_LOW, SUPPLY_STEP)
    values = common.simulate(setup, "supply shift bench", control, "vdd_shift")

    trim_die = readout.dem_average(common.split(values, "trim_"), p)
    measured = {}
    for index, temp in enumerate(temps):
        for vdd in SUPPLIES:
            swept = values.get(f"{prefix(index, vdd)}vdd")
            if swept is None or abs(swept - vdd) > 1e-6:
                raise common.BenchError(f"the sweep's point for {vdd} V holds VDD = {swept}")
            if vdd == readout.TRIM_VDD and temp == readout.TRIM_TEMP:
                measured[temp, vdd] = trim_die
            else:
                measured[temp, vdd] = readout.dem_average(common.split(values, prefix(index, vdd)), p)
    return trim_die, measured


def prefix(index, vdd):
    return f"t{index}_v{round(vdd * 100)}_"


def shifts(trim_die, measured, temp, constants):
    """Reading at 1.08 V and at 1.32 V minus the reading at 1.20 V, one trim for all three."""
    alpha = readout.trim(trim_die, constants)
    reference = readout.reading(measured[temp, readout.TRIM_VDD], alpha, constants)
    return {vdd: readout.reading(measured[temp, vdd], alpha, constants) - reference
            for vdd in (VDD_LOW, VDD_HIGH)}


def worst(shift_by_vdd):
    """The shift largest in magnitude, with its sign."""
    if set(shift_by_vdd) != {VDD_LOW, VDD_HIGH}:
        raise common.BenchError(f"shifts at {sorted(shift_by_vdd)} V; both ends of the supply range are needed")
    return common.largest_magnitude(shift_by_vdd[vdd] for vdd in (VDD_LOW, VDD_HIGH))


def unit_change(reference, other):
    """Relative change of the unit currents from the reference supply to another, largest in magnitude.

    The budget (DR-33) holds from 1.20 V to either end of the supply range.
    """
    reference, other = common.finite(reference), common.finite(other)
    if len(reference) != len(other):
        raise common.BenchError(f"{len(reference)} units at the reference supply against {len(other)}")
    if any(value <= 0 for value in reference):
        raise common.BenchError("a unit carries no current at the reference supply")
    return common.largest_magnitude(after / before - 1 for before, after in zip(reference, other))


def shift_table(setup, temps=None, constants=None):
    """Shift at each temperature and each end of the supply range."""
    temps = [setup.temp] if temps is None else list(temps)
    constants = readout.load_constants() if constants is None else constants
    trim_die, measured = dies(setup, temps)
    return {temp: shifts(trim_die, measured, temp, constants) for temp in temps}


def measure(setup):
    try:
        return worst(shift_table(setup)[setup.temp])
    except readout.OutOfRange as error:
        raise common.no_reading(setup.temp, str(error)) from None


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
