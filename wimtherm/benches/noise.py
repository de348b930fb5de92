# ---------------------------------------------------------------------------
# noise.py   rms noise of the linearised reading, 1 Hz to 100 Hz
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

from wimtherm import readout
from wimtherm.benches import common

FIGURE            = "reading_c"
BAND_HZ           = (1.0, 100.0)
POINTS_PER_DECADE = 20
COLUMNS           = ["frequency", "onoise_spectrum"]


@dataclass
class Rotation:
    """Linearised reading of one rotation and its noise."""
    rotation:  int
    vbe1:      float
    vbe2:      float
    k1:        float
    k2:        float
    frequency: list = None
    density:   list = None
    rms_c:     float = None


# ---------------------------------------------------------------------------
# Linearised reading
# ---------------------------------------------------------------------------

def slopes(vbe1, vbe2, alpha, constants):
    """dT/dVBE1 and dT/dVBE2 of T = A mu + B at one operating point, in C/V.

    With D = VBE1 + alpha dVBE, k1 = -A alpha VBE2 / D^2 and k2 = A alpha VBE1 / D^2.
    """
    denominator = (vbe1 + alpha * (vbe2 - vbe1)) ** 2
    return -constants.a * alpha * vbe2 / denominator, constants.a * alpha * vbe1 / denominator


# ---------------------------------------------------------------------------
# Band integral
# ---------------------------------------------------------------------------

def segment(f0, f1, s0, s1):
    """Integral of a power-density segment that follows a power law between two points."""
    if s0 == s1:
        return s0 * (f1 - f0)
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(exponent + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)


def band_rms(frequency, density, band=BAND_HZ):
    """rms over the band of a noise density in units per sqrt(Hz), exact for every power law.

    The sweep must reach both edges of the band; a point past an edge is cut at the edge.
    """
    low, high = band
    if len(frequency) != len(density) or len(frequency) < 2:
        raise common.BenchError(f"{len(frequency)} frequencies against {len(density)} densities")
    for value in list(frequency) + list(density):
        if not math.isfinite(value) or value <= 0:
            raise common.BenchError(f"noise output {value!r} is not a positive number")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise common.BenchError("the noise sweep's frequencies do not increase")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise common.BenchError(f"the sweep covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                                f"not the band {low:g} Hz to {high:g} Hz")

    power = [value ** 2 for value in density]
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency, frequency[1:], power, power[1:]):
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        total += segment(start, stop, s0 * (start / f0) ** exponent, s0 * (stop / f0) ** exponent)
    return math.sqrt(total)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def operating_points(setup):
    """Trim die at 35 C and 1.20 V and every rotation at the run's temperature and supply."""
    p = setup.sizing["p"]
    control = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)
    control += common.temperature(setup.temp) + common.rotation_ops("op_", p, setup.vdd)
    return common.simulate(setup, "reading noise operating points", control, "noise_op")


def noise_file(k):
    return f"noise_{k}.txt"


def noise_lines(setup, rotations):
    """Testbench with one reading source per rotation, and a noise sweep of each rotation's reading."""
    bench = common.testbench(setup, "reading noise bench")

    # The noise sweep needs an AC input; VDD carries it and the output noise does not depend on it.
    bench = [f"Vdd VDD 0 dc {setup.vdd} ac 1" if line.startswith("Vdd ") else line for line in bench]
    bench += ["", "* linearised readings T = k1 VBE1 + k2 VBE2 (C per V)"]
    bench += [f"Eread{item.rotation} READ{item.rotation} 0 poly(2) VBE1 0 VBE2 0 0 {item.k1:.12g} {item.k2:.12g}"
              for item in rotations]

    low, high = BAND_HZ
    control = common.supply(setup.vdd) + ["set wr_singlescale", "set wr_vecnames"]
    for index, item in enumerate(rotations):
        control += common.rotation(item.rotation)
        control += [f"noise v(READ{item.rotation}) Vdd dec {POINTS_PER_DECADE} {low:g} {high:g}",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata {noise_file(item.rotation)} onoise_spectrum"]
    return bench, control


def read_spectrum(path):
    """Frequency and density columns written by wrdata; missing, garbled or short output fails."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise common.BenchError(f"no noise output: {error}") from None
    if not lines or [name.lower() for name in lines[0].split()] != COLUMNS:
        raise common.BenchError(f"{path.name} has no header {' '.join(COLUMNS)}")
    frequency, density = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise common.BenchError(f"{path.name} line {number} is garbled: {line!r}") from None
        if len(values) != len(COLUMNS):
            raise common.BenchError(f"{path.name} line {number} is garbled: {line!r}")
        frequency.append(values[0])
        density.append(values[1])
    return frequency, density


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(setup, constants=None, held=None):
    """Reading noise of the rotations in held (default every one) of one die, with its own trimmed alpha."""
    constants = readout.load_constants() if constants is None else constants
    p = setup.sizing["p"]
    held = range(p + 1) if held is None else held
    values = operating_points(setup)
    alpha = readout.trim(readout.dem_average(common.split(values, "trim_"), p), constants)
    rotations = []
    for k, (vbe1, vbe2) in enumerate(readout.rotations(common.split(values, "op_"), p)):
        common.single_die(vbe1, vbe2)
        if k in held:
            rotations.append(Rotation(k, vbe1, vbe2, *slopes(vbe1, vbe2, alpha, constants)))

    for item in rotations:
        path = setup.folder / noise_file(item.rotation)
        if path.exists():
            path.unlink()
    bench, control = noise_lines(setup, rotations)
    common.simulate_lines(setup, bench, control, "noise")
    for item in rotations:
        item.frequency, item.density = read_spectrum(setup.folder / noise_file(item.rotation))
        item.rms_c = band_rms(item.frequency, item.density)
    return rotations


def worst(rotations):
    """The rotation with the largest reading noise; of equal figures the first."""
    if not rotations:
        raise common.BenchError("no rotation")
    figures = common.finite(item.rms_c for item in rotations)
    return rotations[max(range(len(figures)), key=lambda index: figures[index])]


def measure(setup):
    try:
        rotations = run(setup)
    except readout.OutOfRange as error:
        # With no reading there is nothing to linearise, so the figure is the error of a
        # reading taken as absolute zero.
        raise common.CircuitFailure(setup.temp - common.ABSOLUTE_ZERO_C, str(error)) from None
    noisiest = worst(rotations)
    print(f"{FIGURE}: rotation {noisiest.rotation} is the noisiest of {len(rotations)}, "
          + " ".join(f"{item.rms_c:.4g}" for item in rotations) + " C rms", file=sys.stderr)
    return noisiest.rms_c


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
