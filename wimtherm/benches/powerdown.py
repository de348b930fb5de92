# ---------------------------------------------------------------------------
# powerdown.py   current from VDD with EN low
# ---------------------------------------------------------------------------

import math
import sys

from wimtherm.benches import common
from wimtherm.spice import runner

FIGURE = "leakage_na"

# ngspice's abstol is 1 pA, so a few pA of either sign is solver noise and not a current
# flowing back into VDD.
NOISE_NA = 0.01


def disabled(setup, probes, name="powerdown"):
    """Operating point with EN low; probes maps labels to ngspice expressions.

    The select drivers stay on VDD with rotation 0 on their inputs, so their off current counts.
    """
    control = ["alter Venable dc=0", "op"] + [runner.echo(label, expression) for label, expression in probes.items()]
    return common.simulate(setup, "power-down bench", control, name)


def leakage(idd):
    """Current drawn from VDD in nA, from the current of the Vdd source in A."""
    if not isinstance(idd, (int, float)) or not math.isfinite(idd):
        raise common.BenchError(f"supply current {idd!r} is not a finite number")
    drawn = -idd * 1e9
    if drawn < -NOISE_NA:
        # signoff fails a figure that meets its maximum only by being negative
        raise common.CircuitFailure(drawn, f"{-drawn:.4g} nA flows into VDD with EN low")
    return drawn


def measure(setup):
    values = disabled(setup, {"idd": "i(Vdd)"})
    if "idd" not in values:
        raise common.BenchError("the supply current is missing")
    return leakage(values["idd"])


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
