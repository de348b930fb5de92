# ---------------------------------------------------------------------------
# test_study.py   stages, pruning and picks of the sizing study
# ---------------------------------------------------------------------------

import json
import math

import optuna
import pytest

from wimtherm import design, readout
from wimtherm.benches import common
from wimtherm.sizing import area, space, stages, study

PARAMETERS = {"unit_w": 2.0, "unit_l": 4.0, "unit_current": 315e-9, "diode_l": 4.0, "bias_w": 2.0, "bias_l": 4.0,
              "p": 7, "m": 2}


# ---------------------------------------------------------------------------
# Picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.2, -0.3], [-0.3, 0.2]])
def test_worst_in_both_orders(values):
    assert stages.worst(values) == -0.3


@pytest.mark.parametrize("values", [[4.1, 5.2], [5.2, 4.1]])
def test_greatest_in_both_orders(values):
    assert stages.greatest(values) == 5.2


@pytest.mark.parametrize("values", [[], [1.0, math.nan]], ids=["empty", "nan"])
def test_picks_refuse_bad_values(values):
    with pytest.raises(common.BenchError):
        stages.worst(values)


def test_three_sigma_bounds():
    low, high = stages.three_sigma_bounds([1.0, 2.0, 3.0])
    assert (low, high) == pytest.approx((-1.0, 5.0))
    with pytest.raises(common.BenchError):
        stages.three_sigma_bounds([1.0])


@pytest.mark.parametrize("value, passes", [(0.5, True), (0.5001, False), (-0.5001, False)])
def test_limit_edges(value, passes):
    if passes:
        stages.require("corners", "error_c", value, -0.5, 0.5)
    else:
        with pytest.raises(stages.Infeasible):
            stages.require("corners", "error_c", value, -0.5, 0.5)


def test_unfinite_figure_is_a_bench_failure():
    with pytest.raises(common.BenchError):
        stages.require("corners", "error_c", math.nan, -0.5, 0.5)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_sizing_of_parameters():
    base = design.sizing()
    committed_p = base["p"]
    sizing = space.sizing(base, dict(PARAMETERS, p=5, m=4, unit_w=1.234567))
    assert (sizing["p"], sizing["m"]) == (5, 4)
    assert sizing["unit"]["w"] == 1.235
    assert base["p"] == committed_p


@pytest.mark.parametrize("change", [{"unit_current": 100e-9}, {"unit_l": 0.1}, {"p": 16}, {"m": 3},
                                    {"unit_w": math.nan}])
def test_parameters_outside_the_ranges_are_refused(change):
    with pytest.raises(ValueError):
        space.sizing(design.sizing(), dict(PARAMETERS, **change))


# ---------------------------------------------------------------------------
# Stage order and pruning
# ---------------------------------------------------------------------------

def staged(monkeypatch, failing=None, error=None):
    calls = []

    def step(name):
        def run(*args, **kwargs):
            calls.append(name)
            if name == failing:
                if error is not None:
                    raise error
                raise stages.Infeasible(name, "planted")
        return run

    monkeypatch.setattr(stages, "stage_area", step("area"))
    monkeypatch.setattr(stages, "stage_corners", step("corners"))
    monkeypatch.setattr(stages, "stage_transients", step("transients"))
    monkeypatch.setattr(stages, "stage_monte_carlo", step("monte_carlo"))
    return calls


def test_stages_run_cheapest_first(tmp_path, monkeypatch):
    calls = staged(monkeypatch)
    stages.evaluate(stages.Evaluation(design.sizing(), tmp_path))
    assert calls == list(stages.STAGES)


def test_trial_failing_stage_two_never_reaches_the_monte_carlo(tmp_path, monkeypatch):
    calls = staged(monkeypatch, failing="corners")
    evaluation = stages.Evaluation(design.sizing(), tmp_path)
    with pytest.raises(stages.Infeasible):
        stages.evaluate(evaluation)
    assert calls == ["area", "corners"]
    assert evaluation.reached == "corners"


def one_trial_study(tmp_path, monkeypatch, failing=None, error=None):
    staged(monkeypatch, failing, error)
    monkeypatch.setattr(stages, "tune_resistor", lambda sizing, target, folder: (sizing, target))
    original_evaluate = stages.evaluate

    def evaluate(evaluation, *args, **kwargs):
        evaluation.figures["area_um2"] = 1000.0
        return original_evaluate(evaluation, *args, **kwargs)

    monkeypatch.setattr(stages, "evaluate", evaluate)
    trial_study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=1))
    objective = study.objective_for(design.sizing(), tmp_path, samples=2)
    trial_study.optimize(objective, n_trials=1, catch=study.BENCH_FAILURES)
    return trial_study


def test_feasible_trial_completes_with_its_area(tmp_path, monkeypatch):
    trial_study = one_trial_study(tmp_path, monkeypatch)
    assert trial_study.trials[0].state == optuna.trial.TrialState.COMPLETE
    assert study.best_feasible(trial_study) == 1000.0


def test_infeasible_trial_is_pruned_at_its_stage(tmp_path, monkeypatch):
    trial_study = one_trial_study(tmp_path, monkeypatch, failing="transients")
    trial = trial_study.trials[0]
    assert trial.state == optuna.trial.TrialState.PRUNED
    assert trial.user_attrs["stage"] == "transients"
    assert study.best_feasible(trial_study) is None


@pytest.mark.parametrize("error", [
    common.BenchError("sampled VBE1 is missing"),
    common.runner.SimulationError("bench: result_x has no number ('abc')"),
    readout.ReadoutError("vbe1_3 = nan is not a finite number"),
], ids=["missing", "garbled", "nan"])
def test_bad_bench_output_fails_the_trial(tmp_path, monkeypatch, error):
    trial_study = one_trial_study(tmp_path, monkeypatch, failing="corners", error=error)
    assert trial_study.trials[0].state == optuna.trial.TrialState.FAIL
    assert study.best_feasible(trial_study) is None
    with pytest.raises(stages.Infeasible):
        study.chosen(trial_study)


def test_area_stage_prunes_what_cannot_beat_the_best(tmp_path, monkeypatch):
    monkeypatch.setattr(area, "area_um2", lambda sizing: 3000.0)
    evaluation = stages.Evaluation(design.sizing(), tmp_path)
    stages.stage_area(evaluation, best_area=3500.0)
    with pytest.raises(stages.Infeasible):
        stages.stage_area(evaluation, best_area=3000.0)


@pytest.mark.parametrize("values", [[3000.0, 2500.0], [2500.0, 3000.0]])
def test_chosen_is_the_least_area_in_both_orders(values):
    trial_study = optuna.create_study(direction="minimize")
    for value in values:
        trial_study.add_trial(optuna.trial.create_trial(value=value, params={}, distributions={}))
    assert study.chosen(trial_study).value == 2500.0


# ---------------------------------------------------------------------------
# Resistor tuning
# ---------------------------------------------------------------------------

def test_tuning_reaches_the_unit_current(tmp_path):
    """The tuned sizing draws 500 nA within 2 % in an operating point of its own."""
    sizing = space.sizing(design.sizing(), dict(PARAMETERS, unit_current=500e-9))
    tuned, _ = stages.tune_resistor(sizing, 500e-9, tmp_path / "tune")
    units = common.unit_currents(common.own_setup("tt", tmp_path / "check", sizing=tuned))
    assert sum(units) / len(units) == pytest.approx(500e-9, rel=0.02)
    assert tuned["resistor"]["l"] != sizing["resistor"]["l"]


def stub_currents(monkeypatch, law):
    """unit_current as a function of the rppd segment length, with the lengths tried."""
    tried = []

    def unit_current(sizing, folder):
        tried.append(sizing["resistor"]["l"])
        return law(sizing["resistor"]["l"])

    monkeypatch.setattr(stages, "unit_current", unit_current)
    return tried


def test_tuning_follows_a_hand_law(tmp_path, monkeypatch):
    # I = 12.6 uA um / l, so 420 nA needs l = 30 um
    tried = stub_currents(monkeypatch, lambda length: 12.6e-6 / length)
    tuned, current = stages.tune_resistor(design.sizing(), 420e-9, tmp_path)
    assert tuned["resistor"]["l"] == pytest.approx(30.0, abs=0.01)
    assert current == pytest.approx(420e-9, rel=0.02)
    assert len(tried) <= 2


@pytest.mark.parametrize("law, target, reason", [
    (lambda length: 1e-7 / length, 1e-6, "rppd segment"),
    (lambda length: 400e-9, 300e-9, "does not follow the resistor"),
    ("alternating", 420e-9, "after 6 steps"),
], ids=["segment out of range", "current ignores the resistor", "never within 2 %"])
def test_tuning_refusals(tmp_path, monkeypatch, law, target, reason):
    if law == "alternating":
        # 3 % above and below the target in turn, each step toward it
        calls = []

        def law(length):
            calls.append(length)
            return target * (1.03 if len(calls) % 2 else 0.97)
    stub_currents(monkeypatch, law)
    with pytest.raises(stages.Infeasible, match=reason):
        stages.tune_resistor(design.sizing(), target, tmp_path)


# ---------------------------------------------------------------------------
# Chosen point repeats (DR-15)
# ---------------------------------------------------------------------------

def committed_tt_figures(folder):
    evaluation = stages.Evaluation(design.sizing(), folder)
    evaluation.constants = readout.load_constants()
    evaluation.alpha = design.constants()["alpha"]
    return dict(stages.corner_figures(evaluation, "tt"), current_ua=stages.corner_current(evaluation, "tt"),
                noise_c=stages.corner_noise(evaluation, "tt"))


def test_chosen_point_repeats_outside_the_study(tmp_path):
    """design/sizing.toml's sizing, evaluated twice, gives the same tt figures, near those its study recorded.

    Where the committed sizing is the study's point itself, the figures must agree with the record.
    Where wimtherm.sizing.legal has brought it inside the model range (its record then keeps
    the study's point), the record belongs to the other point, so the figures are held near it.
    """
    record = design.read()["study"]
    recorded = json.loads(record["figures"])
    first = committed_tt_figures(tmp_path / "first")
    assert committed_tt_figures(tmp_path / "again") == first
    if "point" in record:
        assert first["current_ua"] == pytest.approx(recorded["tt"]["current_ua"], rel=0.02)
        assert first["shift_c"] == pytest.approx(recorded["tt"]["shift_c"], abs=0.02)
        assert abs(first["error_c"]) < 0.05
    else:
        # The dummies of the rppd_array and of the bias core's matched rows, drawn after the
        # study, move the figures in the seventh digit, and the readout constants fitted again
        # for them move the error by about 2e-4 C. The benches have run at reltol = 1e-5 since
        # the study, which moved the supply shift by 4e-5 C. The exact repeat is the one just
        # above.
        assert first["error_c"] == pytest.approx(recorded["tt"]["error_c"], abs=5e-4)
        assert first["shift_c"] == pytest.approx(recorded["tt"]["shift_c"], abs=1e-4)
        others = {key: value for key, value in first.items() if key not in ("error_c", "shift_c")}
        assert others == pytest.approx({key: recorded["tt"][key] for key in others}, rel=1e-5, abs=1e-6)


def test_weakest_unit_counts_the_spread_of_the_die_mean(tmp_path, monkeypatch):
    """Four dies whose units match each other but sit 10 % off nominal, two low and two high."""
    draws = {None: [1.0, 1.0], 1: [0.9, 0.9], 2: [1.1, 1.1], 3: [0.9, 0.9], 4: [1.1, 1.1]}

    class Die:
        def __init__(self, seed):
            self.seed = seed

    monkeypatch.setattr(common, "own_setup", lambda corner, folder, sizing=None, seed=None: Die(seed))
    monkeypatch.setattr(common, "unit_currents", lambda setup: draws[setup.seed])
    nominal, sigma, weakest = stages.weakest_unit(design.sizing(), tmp_path)

    # eight deviations of -0.1 and +0.1: sample sigma 0.1 * sqrt(8/7)
    assert nominal == 1.0
    assert sigma == pytest.approx(0.1 * math.sqrt(8 / 7))
    assert weakest == pytest.approx(1 - 3 * sigma)


# ---------------------------------------------------------------------------
# Exit of the study
# ---------------------------------------------------------------------------

def stubbed_objective(outcomes):
    """An objective that gives each trial the next outcome: an area, 'prune' or an exception."""
    def objective_for(base, folder, samples):
        def objective(trial):
            outcome = outcomes[trial.number]
            if outcome == "prune":
                trial.set_user_attr("stage", "corners")
                raise optuna.TrialPruned("planted")
            if isinstance(outcome, Exception):
                trial.set_user_attr("failure", str(outcome))
                raise outcome
            trial.set_user_attr("figures", {"monte_carlo": {"ff_current_3sigma_ua": 5.5}, "tt": {"current_ua": 4.0},
                                            "ss": {"current_ua": 3.0}, "ff": {"current_ua": 5.0}})
            trial.set_user_attr("stage", "monte_carlo")
            return outcome
        return objective
    return objective_for


def run_study(tmp_path, monkeypatch, outcomes, *extra):
    monkeypatch.setattr(study, "objective_for", stubbed_objective(outcomes))
    return study.main(["--name", "stub", "--trials", str(len(outcomes)), "--workers", "1",
                       "--folder", str(tmp_path), *extra])


@pytest.mark.parametrize("outcomes", [
    [common.BenchError("no figure"), common.BenchError("no figure")],
    [2500.0, common.runner.SimulationError("bench: ngspice exited with 1")],
    [common.BenchError("no figure"), 2500.0],
    ["prune", readout.ReadoutError("vbe1_0 = nan is not a finite number")],
], ids=["every trial failed", "last failed", "first failed", "pruned and failed"])
def test_study_with_a_failed_trial_exits_non_zero(tmp_path, monkeypatch, outcomes):
    assert run_study(tmp_path, monkeypatch, outcomes) == 1


def test_study_with_every_trial_pruned_exits_zero_unless_it_must_write(tmp_path, monkeypatch):
    assert run_study(tmp_path / "plain", monkeypatch, ["prune", "prune"]) == 0
    written = tmp_path / "sizing.toml"
    assert run_study(tmp_path / "write", monkeypatch, ["prune", "prune"], "--write", str(written)) == 1
    assert not written.exists()


def test_study_with_a_feasible_trial_exits_zero(tmp_path, monkeypatch):
    assert run_study(tmp_path, monkeypatch, ["prune", 2500.0]) == 0
    assert (tmp_path / "stub" / "area_supply.svg").is_file()


# ---------------------------------------------------------------------------
# Best feasible area and the stage limits at 0.99 and 1.01 of each
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[2500.0, 2480.0], [2480.0, 2500.0]])
def test_best_feasible_in_both_orders(values):
    trial_study = optuna.create_study(direction="minimize")
    for value in values:
        trial_study.add_trial(optuna.trial.create_trial(value=value, params={}, distributions={}))
    trial_study.add_trial(optuna.trial.create_trial(state=optuna.trial.TrialState.PRUNED, params={},
                                                    distributions={}))
    assert study.best_feasible(trial_study) == 2480.0


def corner_stage(monkeypatch, tmp_path, **changes):
    figures = {"error_c": 0.1, "current_ua": 4.0, "shift_c": 0.05, "noise_c": 0.05}
    figures.update(changes)
    monkeypatch.setattr(stages, "fit_constants", lambda evaluation: None)
    monkeypatch.setattr(stages, "corner_current", lambda evaluation, corner: figures["current_ua"])
    monkeypatch.setattr(stages, "corner_noise", lambda evaluation, corner: figures["noise_c"])
    monkeypatch.setattr(stages, "corner_figures",
                        lambda evaluation, corner: {"error_c": figures["error_c"], "shift_c": figures["shift_c"]})
    stages.stage_corners(stages.Evaluation(design.sizing(), tmp_path))


@pytest.mark.parametrize("name, limit", [("current_ua", 6.0), ("error_c", 0.5), ("shift_c", 0.5),
                                         ("error_c", -0.5), ("shift_c", -0.5), ("noise_c", 0.1)])
def test_corner_stage_limits(tmp_path, monkeypatch, name, limit):
    corner_stage(monkeypatch, tmp_path, **{name: 0.99 * limit})
    with pytest.raises(stages.Infeasible, match=name):
        corner_stage(monkeypatch, tmp_path, **{name: 1.01 * limit})


# ---------------------------------------------------------------------------
# Worst temperature and greatest rotation of a corner
# ---------------------------------------------------------------------------

def corner_benches(monkeypatch, errors, shifts):
    """Reading errors in the order of CORNER_TEMPS, and the same supply shifts at every temperature."""
    by_temp = dict(zip(stages.CORNER_TEMPS, errors))
    monkeypatch.setattr(stages.accuracy, "errors",
                        lambda setup, temps, constants: {temp: by_temp[temp] for temp in temps})
    monkeypatch.setattr(stages.vdd_shift, "shift_table",
                        lambda setup, temps, constants: {temp: dict(shifts) for temp in temps})


@pytest.mark.parametrize("errors", [(0.12, -0.31), (-0.31, 0.12)], ids=["worst second", "worst first"])
@pytest.mark.parametrize("shifts", [{1.08: 0.02, 1.32: -0.04}, {1.08: -0.04, 1.32: 0.02}],
                         ids=["shift high", "shift low"])
def test_corner_figures_take_the_worst_in_both_orders(tmp_path, monkeypatch, errors, shifts):
    corner_benches(monkeypatch, errors, shifts)
    figures = stages.corner_figures(stages.Evaluation(design.sizing(), tmp_path), "tt")
    assert figures == {"error_c": -0.31, "shift_c": -0.04}


@pytest.mark.parametrize("errors", [(0.1, 0.6), (0.6, 0.1)], ids=["second past", "first past"])
def test_corner_stage_prunes_on_either_temperature(tmp_path, monkeypatch, errors):
    corner_benches(monkeypatch, errors, {1.08: 0.01, 1.32: -0.01})
    monkeypatch.setattr(stages, "fit_constants", lambda evaluation: None)
    monkeypatch.setattr(stages, "corner_current", lambda evaluation, corner: 4.0)
    monkeypatch.setattr(stages, "corner_noise", lambda evaluation, corner: 0.05)
    with pytest.raises(stages.Infeasible, match="tt error_c"):
        stages.stage_corners(stages.Evaluation(design.sizing(), tmp_path))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_corner_current_is_the_greatest_rotation_in_both_orders(tmp_path, monkeypatch, order):
    # the greatest lies inside the list in either order, never first or last
    lists = [[4.1, 4.6, 4.3, 4.2], [4.4, 5.2, 4.7, 4.5]][::order]
    drawn = dict(zip(stages.CORNER_TEMPS, (values[::order] for values in lists)))
    monkeypatch.setattr(stages.supply, "currents", lambda setup: drawn[setup.temp])
    assert stages.corner_current(stages.Evaluation(design.sizing(), tmp_path), "ff") == 5.2


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_sample_current_is_the_greatest_rotation_in_both_orders(tmp_path, monkeypatch, order):
    drawn = {"sample1": [4.1, 4.9, 4.3, 4.2], "sample2": [4.4, 4.7, 5.2, 4.5], "sample3": [3.9, 4.6, 4.0, 4.1]}

    def currents(setup):
        assert setup.temp == stages.SUPPLY_TEMP
        return drawn[setup.folder.parent.name][::order]

    monkeypatch.setattr(stages.supply, "currents", currents)
    assert stages.sample_currents(stages.Evaluation(design.sizing(), tmp_path), "ff", 3) == [4.9, 5.2, 4.6]


class Figure:
    def __init__(self, **values):
        self.__dict__.update(values)


def transient_stage(monkeypatch, tmp_path, time_us=1.3, sampled_c=0.0, weakest_a=330e-9):
    monkeypatch.setattr(stages.settling, "run", lambda setup, constants: Figure(time_us=time_us))
    monkeypatch.setattr(stages.sampled_load, "run", lambda setup, constants: Figure(error_c=sampled_c))
    monkeypatch.setattr(stages, "weakest_unit", lambda sizing, folder: (400e-9, 0.05, weakest_a))
    stages.stage_transients(stages.Evaluation(design.sizing(), tmp_path))


@pytest.mark.parametrize("name, within, past", [
    ("time_us", 0.99 * 50.0, 1.01 * 50.0),
    ("sampled_c", 0.99 * 0.1, 1.01 * 0.1),
    ("sampled_c", -0.99 * 0.1, -1.01 * 0.1),
    ("weakest_a", 1.01 * 165e-9, 0.99 * 165e-9),
])
def test_transient_stage_limits(tmp_path, monkeypatch, name, within, past):
    transient_stage(monkeypatch, tmp_path, **{name: within})
    with pytest.raises(stages.Infeasible):
        transient_stage(monkeypatch, tmp_path, **{name: past})


def monte_carlo_stage(monkeypatch, tmp_path, error_c=0.1, current_ua=4.0, corner="tt"):
    """Stubbed benches: equal samples everywhere, so that mean plus and minus three sigma is the value."""
    def errors(setup, temps, constants):
        return {temp: error_c if setup.folder.parts[-3] == corner else 0.1 for temp in temps}

    def currents(setup):
        return [current_ua - 0.5, current_ua if setup.folder.parts[-3] == corner else 4.0]

    monkeypatch.setattr(stages.accuracy, "errors", errors)
    monkeypatch.setattr(stages.supply, "currents", currents)
    stages.stage_monte_carlo(stages.Evaluation(design.sizing(), tmp_path), samples=3)


@pytest.mark.parametrize("name, limit, corner", [
    ("error_c", 0.5, "tt"), ("error_c", -0.5, "tt"), ("error_c", 0.5, "ss"), ("error_c", -0.5, "ss"),
    ("current_ua", 6.0, "tt"), ("current_ua", 6.0, "ff"),
])
def test_monte_carlo_stage_limits(tmp_path, monkeypatch, name, limit, corner):
    monte_carlo_stage(monkeypatch, tmp_path, corner=corner, **{name: 0.99 * limit})
    with pytest.raises(stages.Infeasible, match=corner):
        monte_carlo_stage(monkeypatch, tmp_path, corner=corner, **{name: 1.01 * limit})


@pytest.mark.parametrize("values", [[5.0, 5.6, 5.3], [5.6, 5.3, 5.0]])
def test_mean_plus_three_sigma_in_both_orders(values):
    # mean 5.3, sample sigma 0.3
    assert stages.three_sigma_bounds(values)[1] == pytest.approx(6.2)


def test_guard_factor_against_the_chi_square_table():
    # chi-square quantiles at 5 % from the table: 17.708 for 29 degrees of freedom, 0.10259 for 2
    assert stages.guard_factor(30) == pytest.approx((29 / 17.708) ** 0.5, rel=1e-4)
    assert stages.guard_factor(3) == pytest.approx((2 / 0.10259) ** 0.5, rel=1e-4)
    with pytest.raises(common.BenchError):
        stages.guard_factor(1)


@pytest.mark.parametrize("values", [[5.0, 5.6, 5.3], [5.3, 5.0, 5.6]])
def test_guarded_bounds_in_both_orders(values):
    # mean 5.3, sample sigma 0.3, guarded sigma 0.3 x 4.415
    low, high = stages.guarded_bounds(values)
    assert high == pytest.approx(5.3 + 3 * 0.3 * (2 / 0.10259) ** 0.5, rel=1e-4)
    assert low == pytest.approx(5.3 - 3 * 0.3 * (2 / 0.10259) ** 0.5, rel=1e-4)


@pytest.mark.parametrize("values, expected", [
    ([0.1, 0.2, 0.3], 0.5), ([0.3, 0.2, 0.1], 0.5), ([-0.1, -0.2, -0.3], -0.5), ([-0.3, -0.1, -0.2], -0.5),
], ids=["rising", "falling", "negative rising", "negative mixed"])
def test_reading_statistic_takes_the_bound_farther_from_zero(values, expected):
    # mean +-0.2, sample sigma 0.1
    assert stages.three_sigma_worst(values) == pytest.approx(expected)


def test_sample_with_missing_output_fails_the_stage(tmp_path, monkeypatch):
    def currents(setup):
        if "sample2" in str(setup.folder):
            raise common.BenchError("rotation 3 has no supply current")
        return [4.0, 4.2]

    monkeypatch.setattr(stages.accuracy, "errors", lambda setup, temps, constants: {temp: 0.1 for temp in temps})
    monkeypatch.setattr(stages.supply, "currents", currents)
    with pytest.raises(common.BenchError):
        stages.stage_monte_carlo(stages.Evaluation(design.sizing(), tmp_path), samples=3)


# ---------------------------------------------------------------------------
# Monte Carlo figures of spread samples
# ---------------------------------------------------------------------------
# Thirty samples split in halves at mean - d and mean + d have a sample sigma of
# d sqrt(30/29) = 1.017095 d. The chi-square table gives 17.708 at 5 % for 29 degrees of
# freedom, so the guarded sigma is d sqrt(30/17.708) = 1.301595 d.

PLAIN   = 1.017095
GUARDED = 1.301595


def halves(mean, offset):
    return [mean - offset, mean + offset] * 15


def spread_stage(monkeypatch, evaluation, wide, error_offset=0.1, current_offset=0.3):
    """Monte Carlo stage on stubbed samples whose reading spreads most at the temperature wide."""
    narrow = next(temp for temp in stages.SAMPLE_TEMPS if temp != wide)
    errors = {"ss": {wide: halves(-0.05, error_offset), narrow: halves(0.02, 0.02)},
              "tt": {wide: halves(0.03, 0.05), narrow: halves(0.02, 0.02)}}
    currents = {"ff": halves(4.8, current_offset), "tt": halves(4.0, 0.2)}
    monkeypatch.setattr(stages, "sample_errors", lambda evaluation, corner, samples: errors[corner])
    monkeypatch.setattr(stages, "sample_currents", lambda evaluation, corner, samples: currents[corner])
    stages.stage_monte_carlo(evaluation, samples=30)


@pytest.mark.parametrize("wide", stages.SAMPLE_TEMPS)
def test_monte_carlo_figures_at_the_guarded_sigma_and_the_worst_temperature(tmp_path, monkeypatch, wide):
    evaluation = stages.Evaluation(design.sizing(), tmp_path)
    spread_stage(monkeypatch, evaluation, wide)
    figures = evaluation.figures["monte_carlo"]

    # supply: mean plus three sigma
    assert figures["ff_current_guarded_ua"] == pytest.approx(4.8 + 3 * 0.3 * GUARDED, rel=1e-4)
    assert figures["ff_current_3sigma_ua"] == pytest.approx(4.8 + 3 * 0.3 * PLAIN, rel=1e-4)
    assert figures["tt_current_guarded_ua"] == pytest.approx(4.0 + 3 * 0.2 * GUARDED, rel=1e-4)

    # reading: the bound farther from zero at the wide temperature (the narrow one gives 0.098 C)
    assert figures["ss_error_guarded_c"] == pytest.approx(-0.05 - 3 * 0.1 * GUARDED, rel=1e-4)
    assert figures["ss_error_3sigma_c"] == pytest.approx(-0.05 - 3 * 0.1 * PLAIN, rel=1e-4)
    assert figures["tt_error_guarded_c"] == pytest.approx(0.03 + 3 * 0.05 * GUARDED, rel=1e-4)


@pytest.mark.parametrize("wide", stages.SAMPLE_TEMPS)
@pytest.mark.parametrize("figure, change, guarded, plain", [
    ("ff_current_guarded_ua", {"current_offset": 0.35}, 4.8 + 3 * 0.35 * GUARDED, 4.8 + 3 * 0.35 * PLAIN),
    ("ss_error_guarded_c", {"error_offset": 0.12}, -0.05 - 3 * 0.12 * GUARDED, -0.05 - 3 * 0.12 * PLAIN),
], ids=["supply", "reading"])
def test_monte_carlo_spread_past_the_limit_only_at_the_guarded_sigma(tmp_path, monkeypatch, wide, figure, change,
                                                                      guarded, plain):
    # guarded 6.167 uA and -0.519 C are past the rows, plain 5.868 uA and -0.416 C within
    evaluation = stages.Evaluation(design.sizing(), tmp_path)
    with pytest.raises(stages.Infeasible, match=figure):
        spread_stage(monkeypatch, evaluation, wide, **change)
    figures = evaluation.figures["monte_carlo"]
    assert figures[figure] == pytest.approx(guarded, rel=1e-4)
    assert figures[figure.replace("guarded", "3sigma")] == pytest.approx(plain, rel=1e-4)


# ---------------------------------------------------------------------------
# First chosen sizing (DR-28)
# ---------------------------------------------------------------------------

FIRST_CHOSEN = design.ROOT / "tests" / "cases" / "first_chosen_sizing.toml"


def test_monte_carlo_stage_rejects_the_first_chosen_sizing_on_its_ff_supply(tmp_path, monkeypatch):
    """Eight real samples at ff, 50 C already put mean plus three sigma past 6 uA (6.75 uA).

    The reading is stubbed, so that the stage is judged on the supply alone.
    """
    sizing = design.sizing(FIRST_CHOSEN)
    evaluation = stages.Evaluation(sizing, tmp_path)
    evaluation.constants = readout.constants_for(sizing, design.constants(FIRST_CHOSEN))
    monkeypatch.setattr(stages.accuracy, "errors", lambda setup, temps, constants: {temp: 0.1 for temp in temps})
    with pytest.raises(stages.Infeasible, match="ff_current_guarded_ua"):
        stages.stage_monte_carlo(evaluation, samples=8)
    figures = evaluation.figures["monte_carlo"]
    assert figures["ff_current_3sigma_ua"] > 6.0
    assert figures["ff_current_guarded_ua"] > figures["ff_current_3sigma_ua"]


# ---------------------------------------------------------------------------
# Pruned trials guide the search
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, low, high, excess", [
    (6.6, None, 6.0, 0.1), (0.55, -0.5, 0.5, 0.1), (-0.6, -0.5, 0.5, 0.2), (148.5e-9, 165e-9, None, 0.1),
], ids=["over a maximum", "over the upper bound", "under the lower bound", "under a minimum"])
def test_excess_is_relative_to_the_limit(value, low, high, excess):
    with pytest.raises(stages.Infeasible) as raised:
        stages.require("corners", "figure", value, low, high)
    assert raised.value.excess == pytest.approx(excess)


def test_evaluation_counts_the_checks_passed(tmp_path):
    evaluation = stages.Evaluation(design.sizing(), tmp_path)
    evaluation.require("corners", "current_ua", 4.0, high=6.0)
    evaluation.require("corners", "noise_c", 0.05, high=0.1)
    with pytest.raises(stages.Infeasible):
        evaluation.require("corners", "error_c", 0.7, -0.5, 0.5)
    assert evaluation.passed == 2


def test_pruned_trial_reports_its_progress_and_excess(tmp_path, monkeypatch):
    def stage_corners(evaluation):
        evaluation.require("corners", "current_ua", 4.0, high=6.0)
        evaluation.require("corners", "noise_c", 0.13, high=0.1)

    staged(monkeypatch)
    monkeypatch.setattr(stages, "stage_corners", stage_corners)
    monkeypatch.setattr(stages, "tune_resistor", lambda sizing, target, folder: (sizing, target))
    monkeypatch.setattr(area, "area_um2", lambda sizing: 2000.0)
    trial_study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=1))
    trial_study.optimize(study.objective_for(design.sizing(), tmp_path, samples=2), n_trials=1)
    trial = trial_study.trials[0]
    assert trial.state == optuna.trial.TrialState.PRUNED
    assert trial.intermediate_values == {1: pytest.approx(0.3)}
