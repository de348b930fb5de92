# ---------------------------------------------------------------------------
# summary.py   tables of the sizing studies for the report
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from collections import Counter

import optuna

from wimtherm.sizing import stages

STATES = optuna.trial.TrialState


def load(name, folder):
    storage = f"sqlite:///{folder}/{name}/study.db"
    return optuna.load_study(study_name=name, storage=storage)


def cost(study):
    """Trial count, pruned share per stage, CPU hours and the share of time in each stage."""
    trials = [trial for trial in study.get_trials(deepcopy=False) if trial.state.is_finished()]
    pruned = Counter(trial.user_attrs.get("stage") for trial in trials if trial.state == STATES.PRUNED)
    seconds = Counter()
    for trial in trials:
        seconds.update(trial.user_attrs.get("stage_seconds", {}))
    total = sum(seconds.values())
    return {
        "trials": len(trials),
        "complete": sum(trial.state == STATES.COMPLETE for trial in trials),
        "failed": sum(trial.state == STATES.FAIL for trial in trials),
        "pruned": {stage: pruned.get(stage, 0) for stage in stages.STAGES},
        "cpu_hours": total / 3600,
        "time_share": {stage: seconds.get(stage, 0.0) / total if total else 0.0 for stage in stages.STAGES},
    }


def chosen(study):
    complete = study.get_trials(deepcopy=False, states=(STATES.COMPLETE,))
    return min(complete, key=lambda trial: (trial.value, trial.number)) if complete else None


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the sizing studies")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--folder", default="build/study")
    args = parser.parse_args(argv)
    studies = {name: load(name, args.folder) for name in args.names}

    rows = []
    for name, study in studies.items():
        figures = cost(study)
        share = figures["trials"] or 1
        rows.append([name, figures["trials"], figures["complete"], figures["failed"]]
                    + [f"{100 * figures['pruned'][stage] / share:.0f} %" for stage in stages.STAGES]
                    + [f"{figures['cpu_hours']:.2f}", f"{figures['trials'] / figures['cpu_hours']:.1f}"]
                    + [f"{100 * figures['time_share'][stage]:.0f} %" for stage in stages.STAGES])
    print(table(rows, ["study", "trials", "feasible", "failed"]
                + [f"pruned at {stage}" for stage in stages.STAGES]
                + ["CPU h", "trials per CPU h"] + [f"time in {stage}" for stage in stages.STAGES]))
    print()

    rows = []
    for name, study in studies.items():
        trial = chosen(study)
        if trial is None:
            rows.append([name, "none"] + [""] * 8)
            continue
        params = trial.params
        sizing = trial.user_attrs["sizing"]
        rows.append([name, trial.number, f"{trial.value:.0f}", params["p"], params["m"],
                     f"{sizing['unit']['w']:g}/{sizing['unit']['l']:g}",
                     f"{sizing['bias_core']['w']:g}/{sizing['bias_core']['l']:g}",
                     f"{trial.user_attrs['unit_current_a'] * 1e9:.1f}",
                     f"{sizing['nmos_diode']['l']:g}", f"{sizing['resistor']['l']:g}"])
    print(table(rows, ["study", "trial", "area (um2)", "p", "m", "unit W/L (um)", "bias core W/L (um)",
                       "unit current (nA)", "reference L (um)", "rppd segment L (um)"]))
    print()

    rows = []
    for name, study in studies.items():
        trial = chosen(study)
        if trial is None:
            continue
        figures = trial.user_attrs["figures"]
        for corner in ("tt", "ss", "ff"):
            each = figures[corner]
            rows.append([name, corner, f"{each['error_c']:+.4f}", f"{each['current_ua']:.3f}",
                         f"{each['shift_c']:+.4f}", f"{each['noise_c']:.4f}", "", ""])
        transient = figures["transients"]
        rows.append([name, "ss transients", "", "", "", "", f"{transient['time_us']:.2f}",
                     f"{transient['sampled_error_c']:+.2e}"])
        monte = figures["monte_carlo"]
        for corner in stages.ERROR_CORNERS:
            rows.append([name, f"{corner}, {monte['samples']} samples",
                         f"{monte[f'{corner}_error_3sigma_c']:+.4f} (3 sigma), "
                         f"{monte[f'{corner}_error_guarded_c']:+.4f} (guarded)", "", "", "", "", ""])
        for corner in stages.SUPPLY_CORNERS:
            rows.append([name, f"{corner}, {monte['samples']} samples", "",
                         f"{monte[f'{corner}_current_3sigma_ua']:.3f} (mean + 3 sigma), "
                         f"{monte[f'{corner}_current_guarded_ua']:.3f} (guarded)", "", "", "", ""])
        rows.append([name, "weakest ss unit", f"{transient['weakest_unit_na']:.1f} nA",
                     f"sigma {100 * transient['unit_sigma']:.2f} %", "", "", "", ""])
    print(table(rows, ["study", "where", "error_c (C)", "current_ua (uA)", "shift_c (C)", "noise_c (C rms)",
                       "time_us (us)", "sampled error_c (C)"]))
    print()
    print(json.dumps({name: (chosen(study).params if chosen(study) else None)
                      for name, study in studies.items()}, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
