# ---------------------------------------------------------------------------
# stages.py   staged evaluation of one sizing, cheapest first
# ---------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from scipy.stats import chi2

from wimtherm import constants as fitting
from wimtherm import design, kit, readout
from wimtherm.benches import accuracy, common, noise, sampled_load, settling, supply, vdd_shift
from wimtherm.sizing import area, space

# limits of the binding rows and of the project's own sampled_load and reading_noise rows
ERROR_LIMIT_C     = 0.5
SUPPLY_LIMIT_UA   = 6.0
SHIFT_LIMIT_C     = 0.5
SETTLING_LIMIT_US = 50.0
SAMPLED_LIMIT_C   = 0.1
NOISE_LIMIT_C     = 0.1

# sampled-load floor of the weakest unit at ss, 20 C (Design review of the architecture, DR-20)
FLOOR_SS_A = 165e-9

CORNERS       = ("tt", "ss", "ff")
CORNER_TEMPS  = (20, 50)
SHIFT_TEMPS   = (50,)
SIGMA_SEEDS   = (1, 2, 3, 4)
SAMPLES       = 30
SAMPLE_TEMPS  = (20, 50)
SUPPLY_TEMP   = 50

# Monte Carlo corners: the reading where it bites (ss) and the supply where it bites (ff)
ERROR_CORNERS  = ("ss", "tt")
SUPPLY_CORNERS = ("ff", "tt")

# Thirty samples see about two sigma, and a point chosen for least area sits on the edge of
# its rows, so the stage takes sigma at its 95 % upper confidence limit (1.28 times the sample
# sigma for 30 samples). The first point chosen this way drew 5.93 uA at ff on samples 1 to 30
# with the plain sigma and 6.02 uA on samples 1 to 300.
SIGMA_CONFIDENCE = 0.95

# resistor tuning of the reference to the trial's unit current
CURRENT_TOLERANCE = 0.02
TUNING_STEPS      = 6
SEGMENT_L_RANGE   = (0.5, 400.0)
BASE_POINT        = (40.0, 315e-9)

STAGES = ("area", "corners", "transients", "monte_carlo")


class Infeasible(Exception):
    """A stage that a sizing cannot pass; the trial is pruned there.

    excess is how far the figure lies past its limit, relative to the limit.
    """

    def __init__(self, stage, reason, excess=1.0):
        self.stage = stage
        self.reason = reason
        self.excess = excess
        super().__init__(f"{stage}: {reason}")


@dataclass
class Evaluation:
    sizing:    dict
    folder:    Path
    figures:   dict = field(default_factory=dict)
    constants: readout.Constants = None
    alpha:     float = None
    reached:   str = None
    passed:    int = 0

    def require(self, stage, name, value, low=None, high=None):
        """require(), counting the checks that this sizing has passed."""
        require(stage, name, value, low, high)
        self.passed += 1


# ---------------------------------------------------------------------------
# Worst values
# ---------------------------------------------------------------------------

def worst(values):
    """The value largest in magnitude, with its sign."""
    return common.largest_magnitude(values)


def greatest(values):
    return common.largest(values)


def three_sigma_bounds(values):
    """Mean minus and plus three sigma of a sample."""
    values = common.finite(values)
    if len(values) < 2:
        raise common.BenchError(f"{len(values)} samples give no sigma")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def three_sigma_worst(values):
    """The bound of mean plus or minus three sigma that lies farther from zero, as the rows judge it."""
    return worst(three_sigma_bounds(values))


def guard_factor(count, confidence=SIGMA_CONFIDENCE):
    """Ratio of sigma's one-sided upper confidence limit to the sample sigma, from chi-square."""
    if count < 2:
        raise common.BenchError(f"{count} samples give no sigma")
    return math.sqrt((count - 1) / chi2.ppf(1 - confidence, count - 1))


def guarded_bounds(values):
    """Mean minus and plus three times the upper confidence limit of sigma."""
    values = common.finite(values)
    mean, sigma = statistics.mean(values), statistics.stdev(values) * guard_factor(len(values))
    return mean - 3 * sigma, mean + 3 * sigma


def require(stage, name, value, low=None, high=None):
    """Raise Infeasible unless value lies within low and high."""
    if not math.isfinite(value):
        raise common.BenchError(f"{name} = {value} is not finite")
    for limit, past in ((low, low is not None and value < low), (high, high is not None and value > high)):
        if past:
            excess = abs(value - limit) / abs(limit) if limit else abs(value - limit)
            raise Infeasible(stage, f"{name} = {value:.6g} outside {low} to {high}", excess)


# ---------------------------------------------------------------------------
# Reference current
# ---------------------------------------------------------------------------

def unit_current(sizing, folder):
    """Mean unit current of the typical schematic at 35 C and 1.20 V."""
    currents = common.unit_currents(common.own_setup("tt", folder, sizing=sizing))
    return statistics.mean(common.finite(currents))


def tune_resistor(sizing, target, folder):
    """The sizing with the rppd segment length that gives the target unit current.

    The current goes about as 1/R in weak inversion and steeper in strong inversion, so the
    length is corrected on a log-log secant.
    """
    base_l, base_current = BASE_POINT
    length = base_l * base_current / target
    slope = -1.0
    history = []
    for step in range(TUNING_STEPS):
        if not SEGMENT_L_RANGE[0] <= length <= SEGMENT_L_RANGE[1]:
            raise Infeasible("area", f"rppd segment of {length:.4g} um for {target * 1e9:.1f} nA")
        trial_sizing = space.with_resistor(sizing, length)
        current = unit_current(trial_sizing, Path(folder) / f"tune{step}")
        history.append((math.log(trial_sizing["resistor"]["l"]), math.log(current)))
        if abs(current / target - 1) <= CURRENT_TOLERANCE:
            return trial_sizing, current
        if len(history) >= 2 and history[-1][0] != history[-2][0]:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            if not slope < -0.1:
                raise Infeasible("area", f"unit current does not follow the resistor (slope {slope:.3g})")
        length = math.exp(history[-1][0] + (math.log(target) - history[-1][1]) / slope)
    raise Infeasible("area", f"unit current {current * 1e9:.1f} nA after {TUNING_STEPS} steps "
                     f"against {target * 1e9:.1f} nA")


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def stage_area(evaluation, best_area=None):
    try:
        figure = area.area_um2(evaluation.sizing)
    except kit.NoContact as error:
        raise Infeasible("area", str(error)) from None
    evaluation.figures["area_um2"] = figure
    if best_area is not None and figure >= best_area:
        raise Infeasible("area", f"{figure:.0f} um2 cannot beat the best feasible {best_area:.0f} um2",
                         figure / best_area - 1)


def fit_constants(evaluation):
    dies = fitting.typical_dies(evaluation.sizing, evaluation.folder / "constants")
    fitted = fitting.fit(dies, fitting.FIT_TEMPS)
    evaluation.constants = readout.Constants(fitted["a"], fitted["b"], design.digest(evaluation.sizing))
    evaluation.alpha = fitted["alpha"]
    evaluation.figures["constants"] = fitted


def corner_current(evaluation, corner):
    """Largest supply current of one corner over CORNER_TEMPS and the rotations."""
    drawn = []
    for temp in CORNER_TEMPS:
        drawn += supply.currents(common.own_setup(corner, evaluation.folder / corner / f"supply{temp}",
                                                  sizing=evaluation.sizing, temp=temp))
    return greatest(drawn)


def corner_noise(evaluation, corner):
    """Reading noise of one corner; the nominal die's units are equal, so rotation 0 stands for all."""
    setup = common.own_setup(corner, evaluation.folder / corner / "noise", sizing=evaluation.sizing)
    return noise.worst(noise.run(setup, evaluation.constants, held=[0])).rms_c


def corner_figures(evaluation, corner):
    """Reading error and supply shift of one corner, worst of each."""
    folder = evaluation.folder / corner
    setup = common.own_setup(corner, folder / "accuracy", sizing=evaluation.sizing)
    errors = accuracy.errors(setup, CORNER_TEMPS, evaluation.constants)
    shifts = vdd_shift.shift_table(common.own_setup(corner, folder / "shift", sizing=evaluation.sizing),
                                   SHIFT_TEMPS, evaluation.constants)
    return {"error_c": worst(errors.values()),
            "shift_c": worst(value for table in shifts.values() for value in table.values())}


def stage_corners(evaluation):
    """Supply current, readout constants, reading noise, then reading error and supply shift.

    Each figure is taken at tt, ss and ff before the next, cheapest and most often missed first.
    """
    for corner in CORNERS:
        current = corner_current(evaluation, corner)
        evaluation.figures[corner] = {"current_ua": current}
        evaluation.require("corners", f"{corner} current_ua", current, high=SUPPLY_LIMIT_UA)

    fit_constants(evaluation)
    for corner in CORNERS:
        evaluation.figures[corner]["noise_c"] = corner_noise(evaluation, corner)
        evaluation.require("corners", f"{corner} noise_c", evaluation.figures[corner]["noise_c"],
                           high=NOISE_LIMIT_C)

    for corner in CORNERS:
        figures = corner_figures(evaluation, corner)
        evaluation.figures[corner].update(figures)
        evaluation.require("corners", f"{corner} error_c", figures["error_c"], -ERROR_LIMIT_C, ERROR_LIMIT_C)
        evaluation.require("corners", f"{corner} shift_c", figures["shift_c"], -SHIFT_LIMIT_C, SHIFT_LIMIT_C)


def weakest_unit(sizing, folder):
    """Nominal ss unit current, the sigma of one unit from a short ss Monte Carlo, and their floor.

    Each unit is taken against the nominal current, not against its own die's mean, because
    mismatch of the bias copies and the reference moves every unit of a die together (about
    10 % at ss for 0.2 um2 copies, against 4 % between the units of one die).
    """
    nominal = statistics.mean(common.finite(
        common.unit_currents(common.own_setup("ss", folder / "nominal", sizing=sizing))))
    deviations = []
    for seed in SIGMA_SEEDS:
        units = common.unit_currents(common.own_setup("ss", folder / f"seed{seed}", sizing=sizing, seed=seed))
        deviations += [unit / nominal - 1 for unit in common.finite(units)]
    sigma = statistics.stdev(deviations)
    return nominal, sigma, nominal * (1 - 3 * sigma)


def stage_transients(evaluation):
    """One settling and one sampled-load transient at ss, 20 C, and the weakest ss unit."""
    folder = evaluation.folder / "ss"
    time = settling.run(common.own_setup("ss", folder / "settling", sizing=evaluation.sizing),
                        evaluation.constants).time_us
    sampled = sampled_load.run(common.own_setup("ss", folder / "sampled", sizing=evaluation.sizing),
                               constants=evaluation.constants).error_c
    nominal, sigma, weakest = weakest_unit(evaluation.sizing, folder / "units")
    evaluation.figures["transients"] = {"time_us": time, "sampled_error_c": sampled,
                                        "unit_na": nominal * 1e9, "unit_sigma": sigma,
                                        "weakest_unit_na": weakest * 1e9}
    evaluation.require("transients", "ss time_us", time, high=SETTLING_LIMIT_US)
    evaluation.require("transients", "ss sampled_error_c", sampled, -SAMPLED_LIMIT_C, SAMPLED_LIMIT_C)
    evaluation.require("transients", "ss weakest unit (A)", weakest, low=FLOOR_SS_A)


def sample_errors(evaluation, corner, samples):
    """Reading error of every sample at each of SAMPLE_TEMPS, one ngspice process per sample."""
    errors = {temp: [] for temp in SAMPLE_TEMPS}
    for seed in range(1, samples + 1):
        folder = evaluation.folder / "monte_carlo" / corner / f"sample{seed}"
        setup = common.own_setup(corner, folder / "accuracy", sizing=evaluation.sizing, seed=seed)
        for temp, error in accuracy.errors(setup, SAMPLE_TEMPS, evaluation.constants).items():
            errors[temp].append(error)
    return errors


def sample_currents(evaluation, corner, samples):
    """Largest supply current over the rotations of every sample at SUPPLY_TEMP."""
    drawn = []
    for seed in range(1, samples + 1):
        folder = evaluation.folder / "monte_carlo" / corner / f"sample{seed}"
        drawn.append(greatest(supply.currents(common.own_setup(corner, folder / "supply", sizing=evaluation.sizing,
                                                               temp=SUPPLY_TEMP, seed=seed))))
    return drawn


def stage_monte_carlo(evaluation, samples=SAMPLES):
    """Mismatch, each sample in its own ngspice processes with .option seed=N.

    The supply runs at ff and tt and the reading at ss and tt, each judged with its row's
    statistic at the guarded sigma: the supply as mean plus three sigma, the reading as mean
    plus and minus three sigma. The cheaper supply runs first, and each figure is judged as
    soon as it is known.
    """
    figures = {"samples": samples}
    evaluation.figures["monte_carlo"] = figures
    for corner in SUPPLY_CORNERS:
        drawn = sample_currents(evaluation, corner, samples)
        figures[f"{corner}_current_3sigma_ua"] = three_sigma_bounds(drawn)[1]
        name = f"{corner}_current_guarded_ua"
        figures[name] = guarded_bounds(drawn)[1]
        evaluation.require("monte_carlo", name, figures[name], high=SUPPLY_LIMIT_UA)
    for corner in ERROR_CORNERS:
        errors = sample_errors(evaluation, corner, samples)
        figures[f"{corner}_error_3sigma_c"] = worst(three_sigma_worst(errors[temp]) for temp in SAMPLE_TEMPS)
        name = f"{corner}_error_guarded_c"
        figures[name] = worst(worst(guarded_bounds(errors[temp])) for temp in SAMPLE_TEMPS)
        evaluation.require("monte_carlo", name, figures[name], -ERROR_LIMIT_C, ERROR_LIMIT_C)


def evaluate(evaluation, best_area=None, samples=SAMPLES, on_stage=None):
    """Run the stages in order; Infeasible stops at the first that fails."""
    steps = [("area", lambda: stage_area(evaluation, best_area)),
             ("corners", lambda: stage_corners(evaluation)),
             ("transients", lambda: stage_transients(evaluation)),
             ("monte_carlo", lambda: stage_monte_carlo(evaluation, samples))]
    for name, step in steps:
        evaluation.reached = name
        if on_stage is not None:
            on_stage(name)
        try:
            step()
        except (common.CircuitFailure, readout.OutOfRange) as failure:
            # the circuit of this trial does not work, which prunes it like a missed figure
            raise Infeasible(name, f"the circuit does not work: {failure}") from None
    return evaluation
