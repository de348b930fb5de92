# ---------------------------------------------------------------------------
# supply.py   current from VDD with EN high, worst rotation
# ---------------------------------------------------------------------------

import sys

from wimtherm.benches import common

FIGURE = "current_ua"


def currents(setup):
    """Current drawn from VDD in uA for every rotation."""
    p = setup.sizing["p"]
    values = common.simulate(setup, "supply bench", common.rotation_ops("", p, setup.vdd), "supply")
    drawn = []
    for k in range(p + 1):
        label = f"idd_{k}"
        if label not in values:
            raise common.BenchError(f"rotation {k} has no supply current")
        drawn.append(-values[label] * 1e6)
    return drawn


def worst(drawn):
    return common.largest(drawn)


def measure(setup):
    return worst(currents(setup))


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
