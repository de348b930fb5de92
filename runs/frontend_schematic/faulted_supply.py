# ---------------------------------------------------------------------------
# faulted_supply.py   supply current with the bias_width_doubled patch
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PATCH = ROOT / "tests" / "faults" / "bias_width_doubled.patch"
TEMPS = [20, 50]

# The patch is applied to a copy of the package, and the copy measures itself.
MEASURE = """
import sys
from wimtherm.benches import common, supply
for corner in ("tt", "ss", "ff"):
    for temp in {temps}:
        setup = common.own_setup(corner, f"runs/{{corner}}_{{temp}}", temp=temp)
        print(f"{{corner}} {{temp}} {{supply.measure(setup):.4f}}")
"""


def measure(root):
    completed = subprocess.run([sys.executable, "-c", MEASURE.format(temps=TEMPS)], cwd=root,
                               capture_output=True, text=True)
    if completed.returncode != 0:
        raise SystemExit(f"faulted_supply: the run in {root} failed\n{completed.stderr}")
    return {tuple(line.split()[:2]): float(line.split()[2]) for line in completed.stdout.splitlines()}


def main():
    with tempfile.TemporaryDirectory(prefix="faulted-supply-") as folder:
        clean, faulted = Path(folder) / "clean", Path(folder) / "faulted"
        for copy in (clean, faulted):
            copy.mkdir()
            for part in ("wimtherm", "design"):
                shutil.copytree(ROOT / part, copy / part)
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=faulted, check=True)
        before, after = measure(clean), measure(faulted)

    print(f"{'corner':<6} {'temp':>4} {'clean uA':>9} {'faulted uA':>11} {'ratio':>6}")
    for key in sorted(before, key=lambda key: (("tt", "ss", "ff").index(key[0]), int(key[1]))):
        print(f"{key[0]:<6} {key[1]:>4} {before[key]:9.3f} {after[key]:11.3f} {after[key] / before[key]:6.3f}")


if __name__ == "__main__":
    main()
