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

PARAMETERS = {"unit_w": 2.0, "unit_l": 4.0, "unit_current": 315e-9, "diode_l": 4.0, "p": 7, "m": 2}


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
    sizing = space.sizing(design.sizing(), dict(PARAMETERS, unit_current=500e-9))
    tuned, current = stages.tune_resistor(sizing, 500e-9, tmp_path)
    assert current == pytest.approx(500e-9, rel=stages.CURRENT_TOLERANCE)
    assert tuned["resistor"]["l"] < design.sizing()["resistor"]["l"]


# ---------------------------------------------------------------------------
# Chosen point repeats (DR-15)
# ---------------------------------------------------------------------------

def committed_tt_figures(folder):
    evaluation = stages.Evaluation(design.sizing(), folder)
    evaluation.constants = readout.load_constants()
    evaluation.alpha = design.constants()["alpha"]
    return stages.corner_figures(evaluation, "tt")


def test_chosen_point_repeats_outside_the_study(tmp_path):
    """design/sizing.toml's sizing, evaluated twice, gives the same tt figures, near those its study recorded.

    Where the committed sizing is the study's point itself, the figures must equal the record.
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
        assert first == pytest.approx(recorded["tt"], rel=1e-9, abs=1e-12)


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
