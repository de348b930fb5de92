# ---------------------------------------------------------------------------
# settling.py   reading settling after EN rises, rotation 0 held
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import numpy

from wimtherm import readout
from wimtherm.benches import common

FIGURE      = "time_us"
WINDOW      = 60e-6
MAX_STEP    = 50e-9
EDGE        = 10e-9
BAND_C      = 0.1
SUPPLY_BAND = 0.02
WAVEFORM    = "settling.txt"
COLUMNS     = ["time", "v(vbe1)", "v(vbe2)", "i(vdd)"]


@dataclass
class Waveform:
    time: numpy.ndarray
    vbe1: numpy.ndarray
    vbe2: numpy.ndarray
    idd:  numpy.ndarray


@dataclass
class Settling:
    """One transient with its DC target and the time it takes to stay within the band.

    A reference that never reaches its DC reading or supply current gets the whole window as
    its time, with the reason in failure.
    """
    time_us:        float
    target_c:       float
    last_c:         float
    dc_supply_ua:   float
    last_supply_ua: float
    waveform:       Waveform
    readings:       numpy.ndarray
    failure:        str = None


class NotSettled(Exception):
    """The transient ran, but the front end did not reach its DC reading or supply current."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def testbench(setup):
    """The common testbench with EN low at the start of the transient and high at DC."""
    lines = common.testbench(setup, "settling bench")
    enable = f"Venable ENABLE 0 dc 1 pulse(0 1 0 {EDGE} {EDGE} 1 2)"
    lines = [enable if line.startswith("Venable ") else line for line in lines]
    return lines + [
        "* The trapezoidal rule ends the start-up at ss with a NaN on the npn13G2 thermal",
        "* node and a time step too small (DR-17); gear integration runs it as the kit has it.",
        ".option method=gear",
    ]


def control(setup):
    p = setup.sizing["p"]
    lines = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)

    # DC target with EN high
    lines += common.temperature(setup.temp) + common.supply(setup.vdd) + common.rotation(0)
    lines += ["op",
              common.runner.echo("dc_vbe1", "v(VBE1)"),
              common.runner.echo("dc_vbe2", "v(VBE2)"),
              common.runner.echo("dc_idd", "i(Vdd)")]

    # no uic, so the transient starts from the operating point with EN low; only the columns
    # are kept, because the extracted netlist has about a thousand nodes
    lines += ["save VBE1 VBE2 vdd#branch",
              f"tran {EDGE} {WINDOW} 0 {MAX_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVEFORM} " + " ".join(COLUMNS[1:])]
    return lines


def read_waveform(path):
    """The columns written by wrdata; a missing file, a garbled row or a short window fails."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise common.BenchError(f"no waveform: {error}") from None
    if not lines or [name.lower() for name in lines[0].split()] != COLUMNS:
        raise common.BenchError(f"{path.name} has no header {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise common.BenchError(f"{path.name} line {number} is garbled: {line!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise common.BenchError(f"{path.name} line {number} is garbled: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise common.BenchError(f"{path.name} holds {len(rows)} time points")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise common.BenchError(f"{path.name}: time does not increase")
    if data[-1, 0] < WINDOW * (1 - 1e-6):
        raise common.BenchError(f"{path.name} ends at {data[-1, 0]:.6g} s, before the {WINDOW:.0e} s window")
    return Waveform(*data.T)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def readings(waveform, alpha, constants):
    """Reading at every time point; NaN where VBE1 or dVBE gives no reading yet."""
    dvbe = waveform.vbe2 - waveform.vbe1
    valid = (waveform.vbe1 >= readout.VBE_MIN) & (waveform.vbe1 <= readout.VBE_MAX) & (dvbe > 0)
    safe_dvbe = numpy.where(valid, dvbe, 1.0)
    safe_vbe = numpy.where(valid, waveform.vbe1, 1.0)
    mu = alpha * safe_dvbe / (safe_vbe + alpha * safe_dvbe)
    return numpy.where(valid, constants.a * mu + constants.b, numpy.nan)


def settling_time(time, reading, target, band=BAND_C):
    """Time of the first point after the last one outside the band; NaN counts as outside."""
    inside = numpy.abs(reading - target) <= band
    if not inside[-1]:
        raise NotSettled(f"the last reading is {reading[-1] - target:+.4g} C from the DC reading")
    outside = numpy.flatnonzero(~inside)
    if outside.size == 0:
        return float(time[0])
    return float(time[outside[-1] + 1])


def check_supply(dc_ua, last_ua, band=SUPPLY_BAND):
    """The supply current at the end of the window must lie within the band of its DC value."""
    if not (math.isfinite(dc_ua) and math.isfinite(last_ua)):
        raise common.BenchError(f"supply current {dc_ua!r} uA at DC or {last_ua!r} uA at the end is not a number")
    if dc_ua <= 0:
        raise NotSettled(f"the front end draws {dc_ua:.4g} uA at DC")
    if abs(last_ua / dc_ua - 1) > band:
        raise NotSettled(f"supply current ends at {last_ua:.4g} uA against {dc_ua:.4g} uA at DC; "
                         "the reference has not started")


def run(setup, constants=None):
    constants = readout.load_constants() if constants is None else constants
    path = setup.folder / WAVEFORM
    if path.exists():
        path.unlink()
    values = common.simulate_lines(setup, testbench(setup), control(setup), "settling")
    waveform = read_waveform(path)
    last_supply = -waveform.idd[-1] * 1e6
    try:
        dc_supply = -values["dc_idd"] * 1e6
        dc_values = values["dc_vbe1"], values["dc_vbe2"]
    except KeyError as error:
        raise common.BenchError(f"{error.args[0]} is missing") from None

    p = setup.sizing["p"]
    nothing = numpy.full(len(waveform.time), numpy.nan)
    try:
        alpha = readout.trim(readout.dem_average(common.split(values, "trim_"), p), constants)
        target = readout.reading(common.single_die(*dc_values), alpha, constants)
    except readout.OutOfRange as error:
        return Settling(WINDOW * 1e6, math.nan, math.nan, dc_supply, last_supply, waveform, nothing,
                        f"the die gives no DC reading: {error}")

    reading = readings(waveform, alpha, constants)
    try:
        check_supply(dc_supply, last_supply)
        time = settling_time(waveform.time, reading, target)
    except NotSettled as error:
        return Settling(WINDOW * 1e6, target, float(reading[-1]), dc_supply, last_supply, waveform, reading,
                        f"{error}, so the whole {WINDOW * 1e6:g} us window is the figure")
    return Settling(time * 1e6, target, float(reading[-1]), dc_supply, last_supply, waveform, reading)


def measure(setup):
    result = run(setup)
    if result.failure:
        raise common.CircuitFailure(result.time_us, result.failure)
    return result.time_us


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
