# ---------------------------------------------------------------------------
# operating_point.py   unit current and bias nodes at the corners
# ---------------------------------------------------------------------------

import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wimtherm.benches import common      # noqa: E402

NODES = {"vp": "v(xdut.VP)", "vpc": "v(xdut.VPC)", "vn": "v(xdut.xbias.VN)", "vnc": "v(xdut.xbias.VNC)",
         "vbe1": "v(VBE1)", "vbe2": "v(VBE2)", "idd": "i(Vdd)",
         "startup": common.device_current("xbias.xstartup_pullup", "sg13_lv_pmos")}
SEEDS = range(1, 9)


def units(sizing):
    return {f"unit{k}": common.device_current(f"xmirror.xunit{k}", "sg13_lv_pmos") for k in range(sizing["p"] + 1)}


def operating_point(setup):
    return common.operating_point(setup, {**NODES, **units(setup.sizing)})


def unit_mean(values):
    return statistics.mean(value for label, value in values.items() if label.startswith("unit"))


def main():
    with tempfile.TemporaryDirectory(prefix="operating-point-") as folder:
        print("| corner | VDD (V) | unit (nA) | VP (V) | VPC (V) | VN (V) | VNC (V) | VBE1 (V) | VBE2 (V) | start-up (nA) | IDD (uA) |")
        print("|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|")
        change = {}
        for corner in ("tt", "ss", "ff"):
            for vdd in (1.08, 1.20, 1.32):
                values = operating_point(common.own_setup(corner, Path(folder) / f"{corner}_{vdd}", vdd=vdd))
                change.setdefault(corner, []).append(unit_mean(values))
                print(f"| {corner} | {vdd:.2f} | {unit_mean(values) * 1e9:.1f} | {values['vp']:.3f} | {values['vpc']:.3f} | "
                      f"{values['vn']:.3f} | {values['vnc']:.3f} | {values['vbe1']:.4f} | {values['vbe2']:.4f} | "
                      f"{values['startup'] * 1e9:.1f} | {-values['idd'] * 1e6:.3f} |")
        print()
        for corner, currents in change.items():
            print(f"unit current change from 1.08 V to 1.32 V at {corner}: {100 * (currents[2] / currents[0] - 1):+.2f} %")

        deviations, weakest = [], []
        nominal = unit_mean(operating_point(common.own_setup("ss", Path(folder) / "ss_nominal")))
        for seed in SEEDS:
            values = operating_point(common.own_setup("ss", Path(folder) / f"ss_{seed}", seed=seed))
            mean = unit_mean(values)
            currents = [value for label, value in values.items() if label.startswith("unit")]
            deviations += [current / mean - 1 for current in currents]
            weakest.append(min(currents))
        sigma = statistics.stdev(deviations)
        print(f"ss, 1.08 V, 20 C: unit {nominal * 1e9:.1f} nA, one-unit sigma {100 * sigma:.2f} % "
              f"over {len(SEEDS)} samples, unit times (1 - 3 sigma) {nominal * (1 - 3 * sigma) * 1e9:.1f} nA, "
              f"weakest unit drawn {min(weakest) * 1e9:.1f} nA")


if __name__ == "__main__":
    main()
