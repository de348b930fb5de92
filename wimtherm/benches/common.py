# ---------------------------------------------------------------------------
# common.py   testbench decks around a model header and a netlist
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

from wimtherm import design, readout
from wimtherm.cells import thermal_frontend
from wimtherm.spice import deck, runner

LOAD = "1p"

# a die whose outputs give no reading is read as absolute zero
ABSOLUTE_ZERO_C = -273.15


class BenchError(RuntimeError):
    pass


class CircuitFailure(Exception):
    """The simulation ran, but the circuit does not work; figure is what the bench prints instead.

    A non-zero exit is a crash to signoff and never a caught fault, so a circuit that does not
    work must give a figure that fails its row (DR-32).
    """

    def __init__(self, figure, reason):
        self.figure = figure
        self.reason = reason
        super().__init__(reason)


def no_reading(temp, reason):
    """The failure of a die that gives no reading at temp: its error as a reading of absolute zero."""
    return CircuitFailure(ABSOLUTE_ZERO_C - temp, f"{reason}; no reading, taken as {ABSOLUTE_ZERO_C} C")


@dataclass
class Setup:
    """What a bench simulates: models, cells, sizing and the conditions of one run."""
    header:  str
    netlist: str
    sizing:  dict
    temp:    float
    vdd:     float
    folder:  Path


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def testbench(setup, title, loads=True):
    """The front end with its supply, enable, select lines and, unless loads is false, 1 pF on each output."""
    p = setup.sizing["p"]
    select = [f"SEL{k}" for k in range(p + 1)]
    adc = ["* ADC sampling capacitors", f"Cload1 VBE1 0 {LOAD}", f"Cload2 VBE2 0 {LOAD}", ""] if loads else []
    lines = [
        title,
        setup.header.rstrip(),
        setup.netlist.rstrip(),
        "",
        "* supply, enable and select lines; EN and the selected SEL line follow VDD, and the",
        "* rotation is the voltage of ROT, so that one DC sweep steps through the rotations and",
        "* supplies, each point starting from the solution of the last",
        f"Vdd VDD 0 {setup.vdd}",
        "Venable ENABLE 0 1",
        "Ben EN 0 V = v(VDD) * v(ENABLE)",
        "Vrot ROT 0 0",
        *[f"Bsel{k} SEL{k} 0 V = v(VDD) * (abs(v(ROT) - {k}) < 0.5 ? 1 : 0)" for k in range(p + 1)],
        "",
        *adc,
        "Xdut " + " ".join(["VDD", "0", "EN", *select, "VBE1", "VBE2"]) + f" {thermal_frontend.NAME}",
        "",
        "* The self-biased reference never converges from the all-zero guess, so every",
        "* operating point goes straight to gmin stepping.",
        ".option noopiter",
        "* With the default gmin of 1e-12 the npn13G2 model stalled with a NaN on its thermal",
        "* node in one operating point (ff MOS, wcs, 1.08 V, 50 C) and one start-up transient",
        "* (ss MOS, bcs, 1.08 V, 20 C) of an earlier bias generator; 1e-13 ran both.",
        ".option gmin=1e-13",
        "* A DC sweep point that starts from its neighbour's solution stopped 24 uV short of",
        "* it with the default reltol of 1e-3 (a soft mode of the self-biased loop), where a",
        "* fresh operating point does not; 1e-5 brings them within a nanovolt.",
        ".option reltol=1e-5",
    ]
    return lines


def supply(vdd):
    return [f"alter Vdd dc={vdd}"]


def rotation(k):
    """One-hot select: SELk high sends unit k to VBE1."""
    return [f"alter Vrot dc={k}"]


def rotation_ops(prefix, p, vdd):
    """Every rotation's operating point, echoed as {prefix}vbe1_k, {prefix}vbe2_k and {prefix}idd_k.

    One DC sweep of ROT holds them all. Only its first point needs gmin stepping, and the
    others start from their neighbour's solution, which takes about a third less time than
    separate operating points on the extracted netlist.
    """
    return supply(vdd) + [f"dc Vrot 0 {p} 1"] + sweep_echoes(prefix, p)


def sweep_echoes(prefix, p, start=0):
    """Echoes of the p+1 rotations of a sweep from point start on."""
    lines = []
    for k in range(p + 1):
        lines += [runner.echo(f"{prefix}vbe1_{k}", f"v(VBE1)[{start + k}]"),
                  runner.echo(f"{prefix}vbe2_{k}", f"v(VBE2)[{start + k}]"),
                  runner.echo(f"{prefix}idd_{k}", f"i(Vdd)[{start + k}]")]
    return lines


def supply_rotation_ops(prefixes, p, low, step):
    """Every rotation at one supply per prefix, from low in steps of step, in one nested DC sweep.

    Each supply's values are echoed under its prefix, with the supply itself as {prefix}vdd,
    so that a sweep with a point too many or too few is seen.
    """
    high = low + (len(prefixes) - 1) * step
    lines = [f"dc Vrot 0 {p} 1 Vdd {low:.6g} {high:.6g} {step:.6g}"]
    for index, prefix in enumerate(prefixes):
        start = index * (p + 1)
        lines += [runner.echo(f"{prefix}vdd", f"v(VDD)[{start}]")] + sweep_echoes(prefix, p, start)
    return lines


def temperature(temp):
    return [f"option temp={temp}"]


def simulate(setup, title, control, name):
    return simulate_lines(setup, testbench(setup, title), control, name)


# The npn13G2 model with self-heating sometimes stalls at one point of a start-up or an
# operating point (a NaN on its thermal node, or gmin stepping lost on the internal collector
# of a dummy whose terminals all sit on VSS), and a slightly different iteration passes it.
# Such a run is repeated with the next option set; a run that fails every set fails. gmin
# comes first, because it passed every stalled run of the extracted netlist in the runs of
# runs/frontend_layout/report.md. The looser reltol comes last, because its sweep points may
# stop some microvolts short (see testbench).
CONVERGENCE_RETRIES = [
    [],
    [".option gmin=1e-12"],
    [".option abstol=1e-14", ".option trtol=1"],
    [".option reltol=1e-4"],
]
RETRYABLE = re.compile(r"timestep too small|gmin stepping failed|source stepping failed"
                       r"|too many iterations without convergence", re.IGNORECASE)

# Where gmin and source stepping both fail, ngspice 45 falls back to a transient whose end
# state need not be a DC solution, and in a DC sweep that fallback ran for minutes. It is
# switched off, so that such a run fails at once and is repeated with the next option set.
# The first three fields keep noopiter, gmin stepping and source stepping as they are.
NO_TRANSIENT_OP = "optran 0 1 1 0 10u 0"


def simulate_lines(setup, bench, control, name):
    """Run a testbench with its control block; the values come back by label."""
    for attempt, options in enumerate(CONVERGENCE_RETRIES):
        lines = bench + options + ["", ".control", NO_TRANSIENT_OP, *control, runner.end_line(), ".endc", ".end", ""]
        try:
            values = runner.run("\n".join(lines), setup.folder, name)
        except runner.SimulationError as error:
            if attempt + 1 == len(CONVERGENCE_RETRIES) or not any(RETRYABLE.search(line) for line in error.lines):
                raise
            continue
        if attempt:
            print(f"{name}: converged with {' '.join(options)} after {attempt} stalled attempts", file=sys.stderr)
        return values


def device_current(path, model):
    """Drain current of a MOS inside the front end, path as in xbias.xreference."""
    return f"@n.xdut.{path}.n{model}[ids]"


def operating_point(setup, probes, selected=0, name="op"):
    """One operating point with unit selected on VBE1; probes maps labels to ngspice expressions."""
    control = supply(setup.vdd) + rotation(selected) + ["op"]
    control += [runner.echo(label, expression) for label, expression in probes.items()]
    return simulate_lines(setup, testbench(setup, "operating point") + [".option savecurrents"], control, name)


def unit_currents(setup, name="units"):
    """Current of every unit source at rotation 0."""
    p = setup.sizing["p"]
    probes = {f"unit{k}": device_current(f"xmirror.xunit{k}", "sg13_lv_pmos") for k in range(p + 1)}
    values = operating_point(setup, probes, name=name)
    return [values[f"unit{k}"] for k in range(p + 1)]


def single_die(vbe1, vbe2):
    """A die from the VBE1 and VBE2 of one rotation, held to the readout's range and sign checks."""
    return readout.dem_average({"vbe1_0": vbe1, "vbe2_0": vbe2}, 0)


def split(values, prefix):
    """The 2(p+1) rotation values printed under one prefix, with the prefix taken off."""
    return {label[len(prefix):]: value for label, value in values.items()
            if label.startswith(prefix) and label[len(prefix):].startswith("vbe")}


# ---------------------------------------------------------------------------
# Worst values
# ---------------------------------------------------------------------------

def finite(values):
    values = list(values)
    if not values:
        raise BenchError("no values to pick from")
    for value in values:
        if not math.isfinite(value):
            raise BenchError(f"value {value} is not finite")
    return values


def largest_magnitude(values):
    """The value farthest from zero, with its sign; a tie keeps the first."""
    return max(finite(values), key=abs)


def largest(values):
    return max(finite(values))


# ---------------------------------------------------------------------------
# Command line under signoff
# ---------------------------------------------------------------------------

def from_signoff(environment=os.environ):
    """Setup of one signoff run, from the SIGNOFF_* variables."""
    try:
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        temp = float(environment["SIGNOFF_TEMP"])
        vdd = float(environment["SIGNOFF_VDD"])
        folder = Path(environment["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    except (OSError, ValueError) as error:
        raise BenchError(f"signoff's setting is unusable: {error}") from None
    return Setup(header, netlist, design.sizing(), temp, vdd, folder / "bench")


def own_setup(corner, folder, sizing=None, temp=None, vdd=None, seed=None):
    """Setup on the schematic with the project's own model header (study, constants, tests)."""
    sizing = design.sizing() if sizing is None else sizing
    corner = deck.CORNERS[corner] if isinstance(corner, str) else corner
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    return Setup(deck.model_header(corner, temp, vdd, seed), thermal_frontend.netlist(sizing),
                 sizing, temp, vdd, Path(folder))


def main(measure, figure):
    """Run one bench under signoff and print its figure.

    A circuit that does not work prints its failing figure and says why on stderr. A simulation
    that fails, or any other error, exits non-zero without a figure.
    """
    try:
        value = measure(from_signoff())
    except CircuitFailure as failure:
        print(f"{figure}: the circuit does not work: {failure.reason}", file=sys.stderr)
        value = failure.figure
    except (BenchError, runner.SimulationError, readout.ReadoutError, design.DesignError) as error:
        print(f"{figure}: {error}", file=sys.stderr)
        return 1
    except Exception:  # a crash is never a figure
        traceback.print_exc()
        return 1
    # twelve digits, so that a figure just past its limit is never printed as the limit
    print(f"{figure} = {value:.12g}")
    return 0
