# ---------------------------------------------------------------------------
# sampled_load.py   reading error under the ADC's switched 1 pF load
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass

from wimtherm import readout
from wimtherm.benches import common
from wimtherm.spice import runner

FIGURE   = "error_c"
LIMIT_C  = 0.1
PHASE    = 5e-6
PERIOD   = 10e-6
PHASES   = 5
GAP      = 100e-9
EDGE     = 1e-9
MAX_STEP = 10e-9
CONTROL  = 1.0

# The transient starts from the operating point that the DC op of the chosen rotation has
# just solved. A start further away means that the transient ran on another circuit.
START_TOLERANCE = 1e-6


@dataclass
class Result:
    """One die on its weakest rotation: its trim, DC die, sampled dies and the error of every phase."""
    rotation: int
    unit_a:   float
    ranked_a: list
    alpha:    float
    dc:       readout.Die
    sampled:  list
    errors:   list
    error_c:  float


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def check_timing(phase, period, phases):
    if not isinstance(phases, int) or isinstance(phases, bool) or phases < 1:
        raise common.BenchError(f"the number of phases must be a positive integer, not {phases!r}")
    if not phase > 2 * EDGE:
        raise common.BenchError(f"a {phase:.3g} s phase is shorter than its switch edges")
    if period - phase < 3 * GAP:
        raise common.BenchError(f"a {phase:.3g} s phase in a {period:.3g} s period leaves the reset "
                                f"switch less than {GAP:.0e} s")


def sample_times(phase, period, phases):
    """End of every sampling phase, the instant at which VBE1 and VBE2 are read."""
    return [GAP + n * period + phase for n in range(phases)]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def testbench(setup, phase, period):
    """The front end without permanent loads, and one reset, switched 1 pF on each output."""
    lines = common.testbench(setup, "sampled load bench", loads=False)
    lines += [
        "",
        "* ADC sampling network (ideal switches)",
        f".model adc_switch sw vt={CONTROL / 2:g} vh=0 ron=100 roff=1e15",
        "Ssample1 VBE1  HOLD1 SAMPLE 0 adc_switch",
        "Sreset1  HOLD1 0     RESET  0 adc_switch",
        f"Chold1   HOLD1 0     {common.LOAD}",
        "Ssample2 VBE2  HOLD2 SAMPLE 0 adc_switch",
        "Sreset2  HOLD2 0     RESET  0 adc_switch",
        f"Chold2   HOLD2 0     {common.LOAD}",
        "",
        "* Reset holds both capacitors at 0 V in the operating point and opens at 0. Sampling",
        "* starts GAP later, and reset closes again GAP after each phase.",
        f"Vsample SAMPLE 0 pulse(0 {CONTROL:g} {GAP:g} {EDGE:g} {EDGE:g} {phase - EDGE:g} {period:g})",
        f"Vreset  RESET  0 pulse({CONTROL:g} 0 0 {EDGE:g} {EDGE:g} {phase + 2 * GAP - EDGE:g} {period:g})",
        "",
        "* Gear integration, because the trapezoidal rule rings on the 100 ps switch time constant.",
        ".option method=gear",
    ]
    return lines


def unit(k):
    return f"abs({common.device_current(f'xmirror.xunit{k}', 'sg13_lv_pmos')})"


def trim_lines(setup):
    """Every rotation at the trim point, then back to the run's temperature and supply."""
    p = setup.sizing["p"]
    lines = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)
    return lines + common.temperature(setup.temp) + common.supply(setup.vdd)


def pick_lines(setup):
    """Operating points that rank the units, pick the weakest and hold its rotation.

    Every unit is ranked in its own rotation, where it feeds VBE1 as it does when held.
    """
    p, vdd = setup.sizing["p"], setup.vdd
    lines = []
    for k in range(p + 1):
        lines += common.rotation(k, p, vdd) + ["op", f"let ranked_{k} = {unit(k)}", f"set ranking_{k} = $curplot"]
    lines += [f"let units = vector({p + 1})"]
    lines += [f"let units[{k}] = {{$ranking_{k}}}.ranked_{k}" for k in range(p + 1)]
    lines += [runner.echo(f"ranked_{k}", f"units[{k}]") for k in range(p + 1)]

    # first of equal currents wins, as in weakest()
    lines += [
        "let least = units[0]",
        "let weakest = 0",
        "let k = 1",
        f"while k < {p + 1}",
        "  if units[k] < least",
        "    let least = units[k]",
        "    let weakest = k",
        "  end",
        "  let k = k + 1",
        "end",
        runner.echo("weakest", "weakest"),
    ]
    for k in range(p + 1):
        lines += [f"let select_{k} = {vdd} * (weakest eq {k})", f"alter Vsel{k} dc = $&select_{k}"]

    # DC point of the chosen rotation
    lines += ["op",
              runner.echo("dc_vbe1", "v(VBE1)"),
              runner.echo("dc_vbe2", "v(VBE2)")]
    lines += [runner.echo(f"dc_unit_{k}", unit(k)) for k in range(p + 1)]
    lines += [runner.echo(f"dc_sel_{k}", f"v(SEL{k})") for k in range(p + 1)]
    return lines


def transient_lines(phase, period, phases):
    """The sampled transient and the shortfall of VBE1 and VBE2 at the end of every phase.

    The step is held to MAX_STEP, because the truncation-error control takes the VBE1 tail
    (time constant about 90 ns) in steps of its own size and misses most of the shortfall.
    10 ns keeps the shortfall within 2 % of a 1 ns run, where 20 ns read it 6 % low.
    """
    times = sample_times(phase, period, phases)
    lines = [f"tran {MAX_STEP:g} {times[-1] + GAP:g} 0 {MAX_STEP:g}",
             runner.echo("start_vbe1", "v(VBE1)[0]"),
             runner.echo("start_vbe2", "v(VBE2)[0]"),
             "let shortfall1 = v(VBE1)[0] - v(VBE1)",
             "let shortfall2 = v(VBE2)[0] - v(VBE2)"]

    # meas keeps seven significant digits (0.1 uV on a VBE), so it reads the shortfalls
    # instead of the voltages.
    for n, time in enumerate(times):
        for branch in (1, 2):
            lines += [f"meas tran shortfall{branch}_{n} find shortfall{branch} at={time:.9g}",
                      runner.echo(f"shortfall{branch}_{n}", f"shortfall{branch}_{n}")]
    return lines


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

def weakest(currents):
    """Index of the unit with the least current; of equal currents the first."""
    currents = common.finite(currents)
    return min(range(len(currents)), key=lambda k: currents[k])


def worst(errors):
    """The phase error largest in magnitude, with its sign."""
    return common.largest_magnitude(errors)


def holds(errors, limit=LIMIT_C):
    """True when every phase reads within the limit of DC."""
    return all(abs(error) <= limit for error in common.finite(errors))


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def value(values, label):
    if label not in values:
        raise common.BenchError(f"{label} is missing from the log")
    return values[label]


def evaluate(values, p, vdd, temp, phases, constants):
    """Result of one die from the labelled values of its run.

    The DC and the sampled readings both use the die's own trimmed alpha (DR-30).
    """
    ranked = [value(values, f"ranked_{k}") for k in range(p + 1)]
    rotation = weakest(ranked)
    if value(values, "weakest") != rotation:
        raise common.BenchError(f"ngspice held rotation {values['weakest']:g}, the weakest unit is {rotation}")
    selects = [value(values, f"dc_sel_{k}") for k in range(p + 1)]
    expected = [vdd if k == rotation else 0.0 for k in range(p + 1)]
    if any(abs(level - wanted) > 1e-6 for level, wanted in zip(selects, expected)):
        raise common.BenchError(f"select lines {selects} are not rotation {rotation}")
    units = [value(values, f"dc_unit_{k}") for k in range(p + 1)]

    dc_vbe1, dc_vbe2 = value(values, "dc_vbe1"), value(values, "dc_vbe2")
    for branch, dc_level in ((1, dc_vbe1), (2, dc_vbe2)):
        start = value(values, f"start_vbe{branch}")
        if abs(start - dc_level) > START_TOLERANCE:
            raise common.BenchError(f"the transient starts VBE{branch} at {start:.9g} V, "
                                    f"{abs(start - dc_level) * 1e6:.3g} uV from its DC point")
    shortfalls = [(value(values, f"shortfall1_{n}"), value(values, f"shortfall2_{n}")) for n in range(phases)]

    try:
        if units[rotation] <= 0:
            raise readout.OutOfRange(f"unit {rotation} carries {units[rotation]:.3g} A")
        alpha = readout.trim(readout.dem_average(common.split(values, "trim_"), p), constants)
        dc = common.single_die(dc_vbe1, dc_vbe2)
        sampled = [common.single_die(dc_vbe1 - short1, dc_vbe2 - short2) for short1, short2 in shortfalls]
    except readout.OutOfRange as error:
        raise common.no_reading(temp, str(error)) from None
    reference = readout.reading(dc, alpha, constants)
    errors = [readout.reading(each, alpha, constants) - reference for each in sampled]
    return Result(rotation, units[rotation], ranked, alpha, dc, sampled, errors, worst(errors))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(setup, phase=PHASE, period=PERIOD, phases=PHASES, constants=None):
    """One die on its weakest rotation, sampled by the ADC for phases of the given length."""
    check_timing(phase, period, phases)
    constants = readout.load_constants() if constants is None else constants
    control = trim_lines(setup) + pick_lines(setup) + transient_lines(phase, period, phases)
    values = common.simulate_lines(setup, testbench(setup, phase, period), control, "sampled_load")
    return evaluate(values, setup.sizing["p"], setup.vdd, setup.temp, phases, constants)


def measure(setup):
    return run(setup).error_c


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
