# ---------------------------------------------------------------------------
# hand_comparison.py   bench against the shortfall formula and step size
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

# The script lives outside the package, so the repository root is put on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tests.cases import frontend                   # noqa: E402
from wimtherm.benches import common, sampled_load   # noqa: E402
from held_unit import own_rotation_current          # noqa: E402

FOLDER    = ROOT / "build" / "sampled_load_hand"
PHASE     = 2.4e-6
PERIOD    = 5e-6
PHASES    = 2
STEPS     = (20e-9, 10e-9, 5e-9, 1e-9)
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
EMISSION  = 1.018
LOAD_F    = 1e-12


def main():
    # the starting sizing, whose unit current leaves a shortfall large enough to measure
    constants = frontend.starting_constants()
    print(f"starting sizing, tt, 35 C, {PHASE * 1e6:g} us phase every {PERIOD * 1e6:g} us, A {constants.a:.2f}")
    print(f"{'step ns':>7} {'unit nA':>8} {'VBE1 mV':>8} {'bench uV':>9} {'VBE2 uV':>8} {'formula uV':>10} "
          f"{'C/mV':>6} {'bench C':>8} {'hand C':>7} {'ratio':>6}")

    for step in STEPS:
        sampled_load.MAX_STEP = step
        setup = common.own_setup("tt", FOLDER / f"step{step * 1e9:g}", sizing=frontend.starting_sizing())
        result = sampled_load.run(setup, phase=PHASE, period=PERIOD, phases=PHASES, constants=constants)
        alpha = result.alpha
        unit = own_rotation_current(setup, result.rotation)

        thermal = EMISSION * BOLTZMANN * (setup.temp + 273.15) / CHARGE
        vbe1, dvbe = result.dc.vbe, result.dc.dvbe
        formula = thermal * math.exp(-(unit * PHASE - LOAD_F * vbe1) / (LOAD_F * thermal))
        slope = constants.a * alpha * (vbe1 + dvbe) / (vbe1 + alpha * dvbe) ** 2
        bench1 = max(vbe1 - sampled.vbe for sampled in result.sampled)
        bench2 = max(vbe1 + dvbe - sampled.vbe - sampled.dvbe for sampled in result.sampled)
        hand = formula * slope
        print(f"{step * 1e9:>7g} {unit * 1e9:>8.2f} {vbe1 * 1e3:>8.3f} {bench1 * 1e6:>9.2f} "
              f"{bench2 * 1e6:>8.2f} {formula * 1e6:>10.2f} {slope * 1e-3:>6.3f} {result.error_c:>8.4f} "
              f"{hand:>7.4f} {result.error_c / hand:>6.3f}")


if __name__ == "__main__":
    main()
