# ---------------------------------------------------------------------------
# constants.py   readout constants A and B fitted on the typical schematic
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy
from scipy.optimize import minimize_scalar

from wimtherm import design, readout
from wimtherm.benches import accuracy, common

FIT_TEMPS   = [20, 25, 30, 35, 40, 45, 50]
ALPHA_RANGE = (1.0, 60.0)


def line(mus, temps):
    """Least-squares T = A*mu + B and its largest residual in C."""
    a, b = numpy.polyfit(mus, temps, 1)
    residual = max(abs(a * mu + b - temp) for mu, temp in zip(mus, temps))
    return a, b, residual


def fit(dies, temps):
    """alpha that makes mu most linear in temperature, then A and B at that alpha."""
    def worst_residual(alpha):
        return line([readout.mu(die, alpha) for die in dies], temps)[2]

    best = minimize_scalar(worst_residual, bounds=ALPHA_RANGE, method="bounded",
                           options={"xatol": 1e-4, "maxiter": 200})
    alpha = float(best.x)
    a, b, residual = line([readout.mu(die, alpha) for die in dies], temps)
    return {"a": float(a), "b": float(b), "alpha": alpha, "residual_c": float(residual)}


def typical_dies(sizing, folder):
    setup = common.own_setup("tt", folder, sizing=sizing, vdd=readout.TRIM_VDD)
    _, dies = accuracy.dies(setup, FIT_TEMPS)
    return dies


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the readout constants of design/sizing.toml")
    parser.add_argument("--sizing", default=None, help="default: design/sizing.toml")
    parser.add_argument("--folder", default="build/constants", help="run folder")
    args = parser.parse_args(argv)

    sizing = design.sizing(args.sizing)
    fitted = fit(typical_dies(sizing, Path(args.folder)), FIT_TEMPS)
    values = {"sizing_digest": design.digest(sizing), **fitted}
    design.write_constants(values, args.sizing)
    print(" ".join(f"{key}={value}" for key, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
