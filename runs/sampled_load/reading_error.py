# ---------------------------------------------------------------------------
# reading_error.py   sampled VBE1 deficits turned into reading errors
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

# The probe lives outside the package, so the repository root is put on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wimtherm import design, readout                # noqa: E402
from wimtherm.spice import runner                   # noqa: E402

LOG        = Path(__file__).with_name("sampled_load.log")
LIMIT_C    = 0.1
QUANTITIES = ("vbe1_dc", "vbe2_dc", "deficit_first", "deficit_last")
SCALE      = {"n": 1e-9, "u": 1e-6}

LABEL = re.compile(r"^(" + "|".join(QUANTITIES) + r")_(\d+(?:\.\d+)?)([nu])$")


class ProbeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def sweep(values, p):
    """Values per unit current; every current needs all four, and p must match the sizing."""
    if values.pop("p", None) != p:
        raise ProbeError(f"the deck's Q2 current ratio is not p = {p} of design/sizing.toml")
    count = values.pop("currents", None)

    currents = {}
    for label, value in values.items():
        match = LABEL.match(label)
        if not match:
            raise ProbeError(f"unexpected value {label}")
        quantity, number, unit = match.groups()
        currents.setdefault(float(number) * SCALE[unit], {})[quantity] = value

    if count is None:
        raise ProbeError("the log does not give the length of the sweep")
    if len(currents) != count:
        raise ProbeError(f"{len(currents)} currents in the log, the sweep lists {count:.0f}")
    for current, found in currents.items():
        missing = [quantity for quantity in QUANTITIES if quantity not in found]
        if missing:
            raise ProbeError(f"{current * 1e9:.0f} nA lacks " + ", ".join(missing))
        for quantity in ("vbe1_dc", "vbe2_dc"):
            if not readout.VBE_MIN <= found[quantity] <= readout.VBE_MAX:
                raise ProbeError(f"{current * 1e9:.0f} nA: {quantity} = {found[quantity]} V is out of range")
        for quantity in ("deficit_first", "deficit_last"):
            if not 0 <= found["vbe1_dc"] - found[quantity] <= readout.VBE_MAX:
                raise ProbeError(f"{current * 1e9:.0f} nA: {quantity} = {found[quantity]} V is out of range")
    return dict(sorted(currents.items()))


# ---------------------------------------------------------------------------
# Reading error
# ---------------------------------------------------------------------------

def error(found, deficit, constants):
    """Reading of the sampled die minus reading of the DC die, with alpha trimmed on the DC die."""
    vbe1, vbe2 = found["vbe1_dc"], found["vbe2_dc"]
    dc = readout.Die(vbe=vbe1, dvbe=vbe2 - vbe1)
    alpha = readout.trim(dc, constants)

    # The readout refuses a VBE1 under 0.3 V, so such a phase has no reading at all.
    sampled_vbe1 = vbe1 - deficit
    if sampled_vbe1 < readout.VBE_MIN:
        return None
    sampled = readout.Die(vbe=sampled_vbe1, dvbe=vbe2 - sampled_vbe1)
    return readout.reading(sampled, alpha, constants) - readout.reading(dc, alpha, constants)


def worst(first, last):
    if first is None or last is None:
        return None
    return max(first, last, key=abs)


def floor(rows):
    """Bracket and log-linear estimate of the current above which every phase is within the limit."""
    passing = [row for row in rows if row["error"] is not None and abs(row["error"]) <= LIMIT_C]
    failing = [row for row in rows if row not in passing]
    if not passing or not failing:
        return None
    low = max(failing, key=lambda row: row["current"])
    high = min((row for row in passing if row["current"] > low["current"]),
               key=lambda row: row["current"], default=None)
    if high is None or low["error"] is None or high["error"] == 0:
        return low, high, None
    slope = (math.log(abs(high["error"])) - math.log(abs(low["error"]))) / (high["current"] - low["current"])
    estimate = low["current"] + (math.log(LIMIT_C) - math.log(abs(low["error"]))) / slope
    return low, high, estimate


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def text(value):
    return "lost" if value is None else f"{value:.4f}"


def main(log=LOG):
    log = Path(log)
    if not log.is_file():
        raise ProbeError(f"{log}: no log")
    values = runner.parse(log.read_text(errors="replace").splitlines(), log.name)
    constants = readout.load_constants()
    currents = sweep(values, design.sizing()["p"])

    rows = []
    for current, found in currents.items():
        first = error(found, found["deficit_first"], constants)
        last = error(found, found["deficit_last"], constants)
        rows.append({"current": current, "found": found, "first": first, "last": last,
                     "deficit": max(found["deficit_first"], found["deficit_last"]),
                     "error": worst(first, last)})

    print(f"{'current':>9} {'VBE1 DC':>10} {'VBE2 DC':>10} {'deficit 1':>11} {'deficit 12':>11}"
          f" {'error 1':>9} {'error 12':>9} {'C/mV':>6}")
    print(f"{'nA':>9} {'mV':>10} {'mV':>10} {'uV':>11} {'uV':>11} {'C':>9} {'C':>9} {'':>6}")
    for row in rows:
        found = row["found"]
        rate = "" if row["error"] is None or row["deficit"] < 1e-6 else f"{row['error'] / (row['deficit'] * 1e3):6.2f}"
        print(f"{row['current'] * 1e9:9.0f} {found['vbe1_dc'] * 1e3:10.3f} {found['vbe2_dc'] * 1e3:10.3f}"
              f" {found['deficit_first'] * 1e6:11.3f} {found['deficit_last'] * 1e6:11.3f}"
              f" {text(row['first']):>9} {text(row['last']):>9} {rate:>6}")

    bracket = floor(rows)
    if bracket is None:
        print("floor: not bracketed by the sweep")
        return
    low, high, estimate = bracket
    print(f"floor: fails at {low['current'] * 1e9:.0f} nA, within {LIMIT_C} C from "
          + (f"{high['current'] * 1e9:.0f} nA" if high else "no current of the sweep"))
    if estimate is not None:
        print(f"floor: {estimate * 1e9:.1f} nA by log-linear interpolation of the error")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (ProbeError, runner.SimulationError, readout.ReadoutError, design.DesignError) as failure:
        sys.exit(f"reading_error: {failure}")
