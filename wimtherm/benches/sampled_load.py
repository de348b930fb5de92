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

# The transient starts from the operating point of the chosen rotation, which the ranking
# sweep has just solved. A start further away means that the transient ran on another circuit.
START_TOLERANCE = 1e-6

# VBE1 and VBE2 back within 10 nV of their start (0.05 mC of reading at 5 C per mV), 1 us
# after the first phase, end the run there.
RECOVERY        = 1e-8
RECOVERY_WINDOW = 1e-6


@dataclass
class Result:
    """One die on its weakest rotation: its trim, DC die, sampled dies and the error of every phase."""
    rotation:    int
    ranked_vbe1: list
    recovered:   bool
    alpha:       float
    dc:          readout.Die
    sampled:     list
    errors:      list
    error_c:     float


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


def recovery_time(phase, period):
    """When VBE1 and VBE2 are compared with their start: RECOVERY_WINDOW after the first phase."""
    return min(GAP + phase + RECOVERY_WINDOW, period)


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


def trim_lines(setup):
    """Every rotation at the trim point, then back to the run's temperature and supply."""
    p = setup.sizing["p"]
    lines = common.temperature(readout.TRIM_TEMP) + common.rotation_ops("trim_", p, readout.TRIM_VDD)
    return lines + common.temperature(setup.temp) + common.supply(setup.vdd)


def pick_lines(setup):
    """A sweep that ranks the units, then the weakest rotation held.

    Every unit is ranked in its own rotation, where it alone feeds Q1, by the VBE1 that it
    gives: the least current gives the lowest VBE1. The ranking reads only the ports,
    because the extracted netlist renames every device.
    """
    p = setup.sizing["p"]
    lines = [f"dc Vrot 0 {p} 1", "let levels = v(VBE1)", "let outputs = v(VBE2)"]
    lines += [runner.echo(f"ranked_{k}", f"levels[{k}]") for k in range(p + 1)]
    lines += [runner.echo(f"output_{k}", f"outputs[{k}]") for k in range(p + 1)]

    # first of equal levels wins, as in weakest()
    lines += [
        "let least = levels[0]",
        "let weakest = 0",
        "let k = 1",
        f"while k < {p + 1}",
        "  if levels[k] < least",
        "    let least = levels[k]",
        "    let weakest = k",
        "  end",
        "  let k = k + 1",
        "end",
        runner.echo("weakest", "weakest"),
        "alter Vrot dc = $&weakest",
    ]
    return lines


def transient_lines(setup, phase, period, phases):
    """The sampled transient and the shortfall of VBE1 and VBE2 at the end of every phase.

    The step is held to MAX_STEP, because the truncation-error control takes the VBE1 tail
    (time constant about 90 ns) in steps of its own size and misses most of the shortfall.
    10 ns keeps the shortfall within 2 % of a 1 ns run, where 20 ns read it 6 % low.

    The run stops RECOVERY_WINDOW after the first phase. Where VBE1 and VBE2 are then back
    within RECOVERY of their values at the start, the front end is back at its DC point with
    the sampling switch open, as it was at the start, and stays there until the next phase.
    Every later phase then repeats the first, and the run ends. Otherwise it resumes and
    every phase is read.
    """
    p = setup.sizing["p"]
    times = sample_times(phase, period, phases)

    # only the ports are kept, because the extracted netlist has about a thousand nodes
    lines = ["save VBE1 VBE2 " + " ".join(f"SEL{k}" for k in range(p + 1))]
    if phases > 1:
        lines += [f"stop when time > {recovery_time(phase, period):.9g}"]
    lines += [f"tran {MAX_STEP:g} {times[-1] + GAP:g} 0 {MAX_STEP:g}",
              runner.echo("start_vbe1", "v(VBE1)[0]"),
              runner.echo("start_vbe2", "v(VBE2)[0]")]
    lines += [runner.echo(f"dc_sel_{k}", f"v(SEL{k})[0]") for k in range(p + 1)]
    if phases > 1:
        lines += ["let last = length(time) - 1",
                  "let back1 = v(VBE1)[0] - v(VBE1)[last]",
                  "let back2 = v(VBE2)[0] - v(VBE2)[last]",
                  runner.echo("recovery_vbe1", "back1"),
                  runner.echo("recovery_vbe2", "back2"),
                  f"let recovered = abs(back1) lt {RECOVERY:g} and abs(back2) lt {RECOVERY:g}",
                  runner.echo("recovered", "recovered"),
                  "if recovered = 0",
                  "  delete all",
                  "  resume",
                  "end"]
    lines += ["let shortfall1 = v(VBE1)[0] - v(VBE1)",
              "let shortfall2 = v(VBE2)[0] - v(VBE2)"]

    # meas keeps seven significant digits (0.1 uV on a VBE), so it reads the shortfalls
    # instead of the voltages.
    def phase_lines(n, time):
        found = []
        for branch in (1, 2):
            found += [f"meas tran shortfall{branch}_{n} find shortfall{branch} at={time:.9g}",
                      runner.echo(f"shortfall{branch}_{n}", f"shortfall{branch}_{n}")]
        return found

    lines += phase_lines(0, times[0])
    if phases > 1:
        lines += ["if recovered = 0"]
        lines += [line for n, time in enumerate(times[1:], start=1) for line in phase_lines(n, time)]
        lines += ["end"]
    return lines


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

def weakest(levels):
    """Index of the rotation with the lowest VBE1, whose unit carries the least current; of equal levels the first."""
    levels = common.finite(levels)
    return min(range(len(levels)), key=lambda k: levels[k])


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

    dc_vbe1, dc_vbe2 = ranked[rotation], value(values, f"output_{rotation}")
    for branch, dc_level in ((1, dc_vbe1), (2, dc_vbe2)):
        start = value(values, f"start_vbe{branch}")
        if abs(start - dc_level) > START_TOLERANCE:
            raise common.BenchError(f"the transient starts VBE{branch} at {start:.9g} V, "
                                    f"{abs(start - dc_level) * 1e6:.3g} uV from its DC point")

    recovered = phases == 1 or recovery(values)
    shortfalls = [(value(values, f"shortfall1_{n}"), value(values, f"shortfall2_{n}"))
                  for n in range(1 if recovered else phases)]

    try:
        alpha = readout.trim(readout.dem_average(common.split(values, "trim_"), p), constants)
        dc = common.single_die(dc_vbe1, dc_vbe2)
        sampled = [common.single_die(dc_vbe1 - short1, dc_vbe2 - short2) for short1, short2 in shortfalls]
    except readout.OutOfRange as error:
        raise common.no_reading(temp, str(error)) from None
    reference = readout.reading(dc, alpha, constants)
    errors = [readout.reading(each, alpha, constants) - reference for each in sampled]
    return Result(rotation, ranked, recovered, alpha, dc, sampled, errors, worst(errors))


def recovery(values):
    """True when VBE1 and VBE2 were back within RECOVERY after the first phase.

    ngspice's own verdict must agree with the printed differences, because it decided
    whether the run went on.
    """
    differences = [value(values, f"recovery_vbe{branch}") for branch in (1, 2)]
    flag = value(values, "recovered")
    if flag not in (0, 1):
        raise common.BenchError(f"recovered is {flag:g}, not 0 or 1")
    recovered = all(abs(difference) < RECOVERY for difference in differences)
    if recovered != bool(flag):
        raise common.BenchError(f"ngspice judged recovery {flag:g} for {differences} against {RECOVERY:g} V")
    return recovered


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run(setup, phase=PHASE, period=PERIOD, phases=PHASES, constants=None):
    """One die on its weakest rotation, sampled by the ADC for phases of the given length."""
    check_timing(phase, period, phases)
    constants = readout.load_constants() if constants is None else constants
    control = trim_lines(setup) + pick_lines(setup) + transient_lines(setup, phase, period, phases)
    values = common.simulate_lines(setup, testbench(setup, phase, period), control, "sampled_load")
    return evaluate(values, setup.sizing["p"], setup.vdd, setup.temp, phases, constants)


def measure(setup):
    return run(setup).error_c


if __name__ == "__main__":
    sys.exit(common.main(measure, FIGURE))
