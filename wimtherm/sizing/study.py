# ---------------------------------------------------------------------------
# study.py   Optuna sizing study of the front end for least area
# ---------------------------------------------------------------------------

import argparse
import json
import multiprocessing
import os
import sys
import time
import warnings
from collections import Counter
from pathlib import Path

import optuna

from wimtherm import design, readout
from wimtherm.benches import common
from wimtherm.sizing import plot, space, stages
from wimtherm.spice import runner

# a trial whose bench output is missing or garbled fails; it never counts as feasible
BENCH_FAILURES = (common.BenchError, runner.SimulationError, readout.ReadoutError, design.DesignError)


# ---------------------------------------------------------------------------
# Trial
# ---------------------------------------------------------------------------

def best_feasible(study):
    complete = [trial.value for trial in study.get_trials(deepcopy=False,
                                                          states=(optuna.trial.TrialState.COMPLETE,))]
    return min(complete) if complete else None


class StageClock:
    """Seconds spent in each stage of one trial, kept in its user attributes."""

    def __init__(self, trial):
        self.trial = trial
        self.seconds = {}
        self.current = None
        self.start = time.perf_counter()

    def enter(self, name):
        self.stop()
        self.current, self.start = name, time.perf_counter()
        self.trial.set_user_attr("stage", name)

    def stop(self):
        if self.current is not None:
            self.seconds[self.current] = self.seconds.get(self.current, 0.0) + time.perf_counter() - self.start
            self.trial.set_user_attr("stage_seconds", self.seconds)
            self.current = None


def objective_for(base, folder, samples):
    def objective(trial):
        parameters = space.suggest(trial)
        trial_folder = Path(folder) / f"trial{trial.number}"
        clock = StageClock(trial)
        clock.enter("area")
        evaluation = None
        try:
            sizing, current = stages.tune_resistor(space.sizing(base, parameters), parameters["unit_current"],
                                                   trial_folder / "tune")
            trial.set_user_attr("unit_current_a", current)
            evaluation = stages.Evaluation(sizing, trial_folder)
            stages.evaluate(evaluation, best_feasible(trial.study), samples, on_stage=clock.enter)
        except stages.Infeasible as infeasible:
            trial.set_user_attr("pruned", infeasible.reason)
            if evaluation is not None:
                trial.set_user_attr("figures", evaluation.figures)

            # TPE ranks a pruned trial by its last step, later first, then by its value. The
            # checks passed and the relative excess of the one missed lead the search toward
            # the feasible region before any trial has reached it.
            trial.report(infeasible.excess, step=evaluation.passed if evaluation is not None else 0)
            raise optuna.TrialPruned(str(infeasible)) from None
        except BENCH_FAILURES as error:
            trial.set_user_attr("failure", f"{type(error).__name__}: {str(error)[:400]}")
            raise
        finally:
            clock.stop()
        trial.set_user_attr("sizing", sizing)
        trial.set_user_attr("figures", evaluation.figures)
        return evaluation.figures["area_um2"]
    return objective


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------

def failed_trials(study):
    return study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.FAIL,))


def summary(study):
    trials = study.get_trials(deepcopy=False)
    finished = [trial for trial in trials if trial.state.is_finished()]
    pruned = Counter(trial.user_attrs.get("stage", "?") for trial in finished
                     if trial.state == optuna.trial.TrialState.PRUNED)
    failed = sum(trial.state == optuna.trial.TrialState.FAIL for trial in finished)
    best = best_feasible(study)
    stages_text = " ".join(f"{stage} {pruned.get(stage, 0)}" for stage in stages.STAGES)
    best_text = f"{best:.0f} um2" if best is not None else "none yet"
    return f"{len(finished)} done, pruned at {stages_text}, failed {failed}, best feasible {best_text}"


def progress(study, trial):
    state = trial.state.name.lower()
    where = trial.user_attrs.get("stage", "?")
    # a pruned trial's value is the excess it reported, not an area
    value = f" {trial.value:.0f} um2" if trial.state == optuna.trial.TrialState.COMPLETE else ""
    print(f"trial {trial.number}: {state} at {where}{value} | {summary(study)}", flush=True)


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

def sampler(seed, worker):
    # Each worker draws its own start points; 1000 apart, so that studies of neighbouring
    # seeds do not share a worker's stream. The multivariate model follows the joint ranges
    # that the reading noise and the supply leave (a large, narrow unit at a high current),
    # which independent draws of each parameter rarely hit.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        return optuna.samplers.TPESampler(seed=seed * 1000 + worker, constant_liar=True, multivariate=True)


def open_study(name, storage, seed, worker=0):
    return optuna.create_study(study_name=name, storage=storage, direction="minimize",
                               sampler=sampler(seed, worker), load_if_exists=True)


def work(name, storage, seed, worker, trials, folder, samples):
    """One worker process: its own run folder, one ngspice thread per run."""
    os.environ["OMP_NUM_THREADS"] = "1"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = open_study(name, storage, seed, worker)
    if len(study.get_trials(deepcopy=False)) >= trials:
        return
    objective = objective_for(design.sizing(), Path(folder) / f"worker{worker}", samples)
    study.optimize(objective, catch=BENCH_FAILURES,
                   callbacks=[optuna.study.MaxTrialsCallback(trials, states=None), progress])


def run(name, storage, seed, trials, workers, folder, samples):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    open_study(name, storage, seed)
    arguments = [(name, storage, seed, worker, trials, folder, samples) for worker in range(workers)]
    if workers == 1:
        work(*arguments[0])
    else:
        context = multiprocessing.get_context("spawn")
        processes = [context.Process(target=work, args=each) for each in arguments]
        for process in processes:
            process.start()
        for process in processes:
            process.join()
        codes = [process.exitcode for process in processes]
        if any(codes):
            raise RuntimeError(f"a worker exited with {codes}")
    return optuna.load_study(study_name=name, storage=storage)


# ---------------------------------------------------------------------------
# Chosen point
# ---------------------------------------------------------------------------

def chosen(study):
    complete = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,))
    if not complete:
        raise stages.Infeasible("study", "no trial met every stage")
    return min(complete, key=lambda trial: (trial.value, trial.number))


def write_chosen(study, seed, command, path=None):
    """The chosen sizing, its study record and its readout constants into sizing.toml."""
    trial = chosen(study)
    sizing = trial.user_attrs["sizing"]
    figures = trial.user_attrs["figures"]
    record = {"command": command, "study": study.study_name, "seed": seed, "trial": trial.number,
              "area_um2": trial.value, "unit_current_a": trial.user_attrs["unit_current_a"],
              "figures": json.dumps(figures, sort_keys=True)}
    design.write_sizing(sizing, record, path)
    fitted = figures["constants"]
    design.write_constants({"sizing_digest": design.digest(sizing), **fitted}, path)
    return trial


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="size the thermal front end for least area")
    parser.add_argument("--name", default="sizing")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trials", type=int, required=True, help="total trials of the study")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--storage", default=None, help="default: SQLite file under the run folder")
    parser.add_argument("--folder", default="build/study")
    parser.add_argument("--samples", type=int, default=stages.SAMPLES)
    parser.add_argument("--write", default=None, help="sizing file that receives the chosen point")
    args = parser.parse_args(argv)

    folder = Path(args.folder) / args.name
    folder.mkdir(parents=True, exist_ok=True)
    storage = args.storage or f"sqlite:///{(folder / 'study.db').resolve()}"
    start = time.perf_counter()
    study = run(args.name, storage, args.seed, args.trials, args.workers, folder, args.samples)
    print(f"study {args.name}: {summary(study)} in {time.perf_counter() - start:.0f} s", flush=True)

    # A trial whose bench failed is no pruned figure, so it fails the study.
    failed = failed_trials(study)
    for trial in failed:
        print(f"study {args.name}: trial {trial.number} failed: {trial.user_attrs.get('failure', 'no reason recorded')}",
              file=sys.stderr)
    if failed:
        return 1

    try:
        trial = chosen(study)
    except stages.Infeasible as infeasible:
        # a short study may end without a feasible point; only a study that must write one fails
        print(f"study {args.name}: {infeasible.reason}", file=sys.stderr)
        return 1 if args.write else 0
    plot.write(study, trial, folder / "area_supply.svg")
    print(f"chosen: trial {trial.number}, {trial.value:.0f} um2, "
          f"params {json.dumps(trial.params, sort_keys=True)}", flush=True)
    if args.write:
        command = "python -m wimtherm.sizing.study " + " ".join(argv if argv is not None else sys.argv[1:])
        write_chosen(study, args.seed, command, args.write)
        print(f"chosen point written to {args.write}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
