# ---------------------------------------------------------------------------
# reading_noise.py   reading noise at every corner, density and contributors
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

# The script lives outside the package, so the repository root is put on the path.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wimtherm.benches import common, noise   # noqa: E402

FOLDER       = ROOT / "build" / "reading_noise"
PLOT         = Path(__file__).resolve().parent / "density_tt.svg"
WIDE         = (0.01, 1e7)
CONTRIBUTION = (9.95, 10.05)
LEADERS      = 5


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "wimtherm", "design"], cwd=ROOT,
                             capture_output=True, text=True)
    paths = [line[3:] for line in changed.stdout.splitlines()]
    return head.stdout.strip() + (", uncommitted: " + " ".join(paths) if paths else "")


# ---------------------------------------------------------------------------
# Wide sweep and contributors of one rotation
# ---------------------------------------------------------------------------

def wide_sweep(setup, held):
    """Density of the held rotation's reading from 10 mHz to 10 MHz, and each device's share at 10 Hz.

    ngspice gives each device's noise integrated over the sweep only, so the contributors are
    taken from a 0.1 Hz sweep around 10 Hz and divided by its width.
    """
    bench, _ = noise.noise_lines(setup, [held])
    low, high = CONTRIBUTION
    control = common.supply(setup.vdd) + common.rotation(held.rotation)
    control += ["set wr_singlescale", "set wr_vecnames",
                f"noise v(READ{held.rotation}) Vdd dec {noise.POINTS_PER_DECADE} {WIDE[0]:g} {WIDE[1]:g}",
                "setplot noise1", "wrdata wide.txt onoise_spectrum",
                f"noise v(READ{held.rotation}) Vdd lin 2 {low:g} {high:g} 1",
                "setplot noise4", "print all"]
    common.simulate_lines(setup, bench, control, "wide")
    frequency, density = noise.read_spectrum(setup.folder / "wide.txt")

    # Each device's total is printed under its own name and each of its sources under that name
    # with a suffix (onoise_total_DEVICE_flicker), so a name that extends another is a source.
    totals = {}
    for line in (setup.folder / "wide.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("onoise_total_"):
            totals[name[len("onoise_total_"):]] = float(value)
    devices = {name: value / math.sqrt(high - low) for name, value in totals.items()
               if not any(name.startswith(other + "_") for other in totals if other != name)}
    return frequency, density, devices


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def svg(frequency, density, title):
    width, height, margin = 640, 400, 60
    x_low, x_high = math.log10(frequency[0]), math.log10(frequency[-1])
    y_values = [math.log10(value) for value in density]
    y_low, y_high = math.floor(min(y_values)), math.ceil(max(y_values))

    def x(value):
        return margin + (math.log10(value) - x_low) / (x_high - x_low) * (width - 2 * margin)

    def y(value):
        return height - margin - (math.log10(value) - y_low) / (y_high - y_low) * (height - 2 * margin)

    points = " ".join(f"{x(f):.1f},{y(d):.1f}" for f, d in zip(frequency, density))
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-size="12">',
             f'<text x="{width / 2}" y="20" text-anchor="middle">{title}</text>']
    for decade in range(round(x_low), round(x_high) + 1):
        lines.append(f'<line x1="{x(10 ** decade):.1f}" y1="{margin}" x2="{x(10 ** decade):.1f}" '
                     f'y2="{height - margin}" stroke="#ddd"/>')
        lines.append(f'<text x="{x(10 ** decade):.1f}" y="{height - margin + 16}" text-anchor="middle">'
                     f'1e{decade}</text>')
    for decade in range(y_low, y_high + 1):
        lines.append(f'<line x1="{margin}" y1="{y(10 ** decade):.1f}" x2="{width - margin}" '
                     f'y2="{y(10 ** decade):.1f}" stroke="#ddd"/>')
        lines.append(f'<text x="{margin - 6}" y="{y(10 ** decade) + 4:.1f}" text-anchor="end">1e{decade}</text>')
    for edge in noise.BAND_HZ:
        lines.append(f'<line x1="{x(edge):.1f}" y1="{margin}" x2="{x(edge):.1f}" y2="{height - margin}" '
                     'stroke="#c00" stroke-dasharray="4"/>')
    lines += [f'<polyline points="{points}" fill="none" stroke="#036" stroke-width="1.5"/>',
              f'<text x="{width / 2}" y="{height - 15}" text-anchor="middle">frequency (Hz)</text>',
              f'<text x="15" y="{height / 2}" transform="rotate(-90 15 {height / 2})" '
              'text-anchor="middle">reading noise density (C/sqrt(Hz))</text>', "</svg>", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main():
    print(f"commit {commit()}")
    print(f"{'corner':<6} {'temp':>4} {'vdd':>5} {'k1 C/mV':>8} {'k2 C/mV':>8} "
          + " ".join(f"{'rot ' + str(k):>7}" for k in range(common.design.sizing()['p'] + 1)) + "  figure")
    noisiest = {}
    for corner in ("tt", "ss", "ff"):
        setup = common.own_setup(corner, FOLDER / corner)
        rotations = noise.run(setup)
        held = noise.worst(rotations)
        noisiest[corner] = (setup, held)
        print(f"{corner:<6} {setup.temp:>4g} {setup.vdd:>5.2f} {held.k1 * 1e-3:>8.3f} {held.k2 * 1e-3:>8.3f} "
              + " ".join(f"{item.rms_c:>7.4f}" for item in rotations) + f"  {held.rms_c:.4f} C rms")

    setup, held = noisiest["tt"]
    frequency, density, devices = wide_sweep(common.own_setup("tt", FOLDER / "wide"), held)
    PLOT.write_text(svg(frequency, density, f"reading noise density, tt, 35 C, rotation {held.rotation}"))
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    print(f"\ntt, rotation {held.rotation}: density at 1 Hz {noise_at(frequency, density, 1.0):.4g}, "
          f"10 Hz {noise_at(frequency, density, 10.0):.4g}, 100 Hz {noise_at(frequency, density, 100.0):.4g}, "
          f"1 MHz {noise_at(frequency, density, 1e6):.4g} C/sqrt(Hz); plot {PLOT.name}")
    print(f"\ncontributors at 10 Hz (sum of all {len(devices)} devices {total:.4g} C/sqrt(Hz))")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:LEADERS]:
        print(f"  {device:<45} {value:.4g} C/sqrt(Hz)  {100 * (value / total) ** 2:5.1f} % of the power")


def noise_at(frequency, density, wanted):
    index = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / wanted)))
    return density[index]


if __name__ == "__main__":
    main()
