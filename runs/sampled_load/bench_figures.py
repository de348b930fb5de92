# ---------------------------------------------------------------------------
# bench_figures.py   sampled_load bench at the corners and ss samples
# ---------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

# The script lives outside the package, so the repository root is put on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wimtherm.benches import common, sampled_load   # noqa: E402
from highest_clock import commit                     # noqa: E402
from held_unit import own_rotation_current           # noqa: E402

FOLDER  = ROOT / "build" / "sampled_load_figures"
TEMPS   = (20, 50)
SAMPLES = 6


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="sampled_load bench at tt, ss, ff and on ss samples.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo seeds 1..N at ss")
    arguments = parser.parse_args()

    dies = [(corner, temp, None) for corner in ("tt", "ss", "ff") for temp in TEMPS]
    dies += [("ss", temp, seed) for seed in range(1, arguments.samples + 1) for temp in TEMPS]

    print(f"commit {commit()}, {sampled_load.PHASE * 1e6:g} us phase every {sampled_load.PERIOD * 1e6:g} us, "
          f"{sampled_load.PHASES} phases")
    print(f"{'corner':<6} {'temp':>4} {'seed':>4} {'rot':>3} {'unit nA':>8} {'VBE1 mV':>8} "
          f"{'shortfall1 uV':>13} {'error_c':>11} {'phases':>6} {'CPU s':>6}")
    for corner, temp, seed in dies:
        name = f"{corner}_{temp}" + (f"_s{seed}" if seed else "")
        setup = common.own_setup(corner, FOLDER / name, temp=temp, seed=seed)
        before = cpu()
        result = sampled_load.run(setup)
        spent = cpu() - before
        unit = own_rotation_current(setup, result.rotation)
        shortfall = max(result.dc.vbe - sampled.vbe for sampled in result.sampled)
        print(f"{corner:<6} {temp:>4} {seed or '-':>4} {result.rotation:>3} {unit * 1e9:>8.2f} "
              f"{result.dc.vbe * 1e3:>8.2f} {shortfall * 1e6:>13.4f} {result.error_c:>+11.2e} "
              f"{len(result.errors):>6} {spent:>6.2f}")


if __name__ == "__main__":
    main()
