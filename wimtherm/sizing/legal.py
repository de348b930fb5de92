# ---------------------------------------------------------------------------
# legal.py   a sizing brought inside the model range and PCell grid
# ---------------------------------------------------------------------------

import argparse
import copy
import json
import math
import sys

from wimtherm import design
from wimtherm.cells import devices
from wimtherm.sizing import space

COMMAND = "python -m wimtherm.sizing.legal"

# every MOS width and length of a sizing, by table and key
WIDTHS = [("unit", "w"), ("bias_core", "w"), ("switch", "w"), ("driver", "wn"), ("driver", "wp"), ("logic", "wn"),
          ("logic", "wp"), ("power_down", "w"), ("pmos_cascode", "w"), ("nmos_cascode", "w"),
          ("nmos_diode", "w"), ("cascode_bias", "nw"), ("cascode_bias", "pw"), ("startup", "pullup_w"),
          ("startup", "sense_w"), ("startup", "kick_w")]
LENGTHS = [("unit", "l"), ("bias_core", "l"), ("switch", "l"), ("driver", "l"), ("logic", "l"), ("power_down", "l"),
           ("pmos_cascode", "l"), ("nmos_cascode", "l"), ("nmos_diode", "l"), ("cascode_bias", "nl"),
           ("cascode_bias", "pl"), ("startup", "sense_l"), ("startup", "kick_l")]


def legalise(sizing):
    """The sizing with narrow widths on 10 nm and the pull-up as a stack, and what was changed."""
    result = copy.deepcopy(sizing)
    changes = []

    # A point from before the bias core had its own size drew the PMOS copies at the unit's.
    if "bias_core" not in result:
        result["bias_core"] = dict(result["unit"])
        changes.append(f"bias_core w = {result['unit']['w']:g} um, l = {result['unit']['l']:g} um added: the "
                       "study's point drew the bias PMOS copies at the unit's size, which now has its own "
                       "entry (DR-28)")

    for table, key in WIDTHS:
        value = result[table][key]
        legal = space.snap_width(value) if value < devices.NARROW_W else value
        if legal != value:
            result[table][key] = legal
            changes.append(f"{table}.{key} {value:g} -> {legal:g} um: the kit's PCell draws no contacts "
                           f"on a width under {devices.NARROW_W:g} um off the 10 nm grid (DR-29)")

    # one gate length of at most MAX_L per device of the pull-up stack (DR-34)
    startup = result["startup"]
    count = startup.get("pullup_stack", 1)
    total = startup["pullup_l"] * count
    if total > devices.MAX_L * count + 1e-9:
        stack = math.ceil(total / devices.MAX_L - 1e-9)
        startup["pullup_l"] = space.snap(total / stack)
        startup["pullup_stack"] = stack
        changes.append(f"startup.pullup_l {total:g} um -> {stack} devices of {startup['pullup_l']:g} um in series "
                       f"(startup.pullup_stack): the model is valid up to L = {devices.MAX_L:g} um (DR-34)")
    startup.setdefault("pullup_stack", count)

    for table, key in LENGTHS:
        if result[table][key] > devices.MAX_L + 1e-9:
            raise design.DesignError(f"{table}.{key} = {result[table][key]:g} um is longer than the model "
                                     "allows and has no stack")
    return result, changes


def main(argv=None):
    parser = argparse.ArgumentParser(description="bring a chosen sizing inside the model range")
    parser.add_argument("--sizing", default=None, help="default: design/sizing.toml")
    args = parser.parse_args(argv)

    content = design.read(args.sizing)
    record = dict(content.get("study") or {})
    if "command" not in record:
        raise design.DesignError("the sizing file has no [study] record to keep")

    # The study's own point is kept in the record, so that the changes are always taken from it.
    point = json.loads(record["point"]) if "point" in record else design.sizing(args.sizing)
    record["point"] = json.dumps(point, sort_keys=True)
    legal, changes = legalise(point)
    design.write_sizing(legal, record, args.sizing, changes, COMMAND)
    for change in changes:
        print(change)
    print("run `make constants` next, because the sizing digest has changed" if changes else "no change")
    return 0


if __name__ == "__main__":
    sys.exit(main())
