# ---------------------------------------------------------------------------
# test_benches.py   accuracy and supply benches on the front-end schematic
# ---------------------------------------------------------------------------

import copy
import resource
import time

import pytest

from tests.cases import frontend
from wimtherm import design, readout
from wimtherm.benches import accuracy, common, supply, vdd_shift
from wimtherm.cells import thermal_frontend
from wimtherm.sizing import stages
from wimtherm.spice import deck



def changed_p(p):
    sizing = copy.deepcopy(design.sizing())
    sizing["p"] = p
    return sizing


# ---------------------------------------------------------------------------
# Sizing follows p (DR-2)
# ---------------------------------------------------------------------------

def test_bench_follows_a_changed_p(tmp_path, monkeypatch):
    committed = design.sizing()["p"]
    other = committed + 2
    text = design.SIZING.read_text().replace(f"\np = {committed}\n", f"\np = {other}\n")
    assert f"\np = {other}\n" in text
    sizing_file = tmp_path / "sizing.toml"
    sizing_file.write_text(text)
    monkeypatch.setattr(design, "SIZING", sizing_file)
    sizing = design.sizing()
    assert sizing["p"] == other

    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(deck.model_header("tt"))
    netlist.write_text(thermal_frontend.netlist(sizing))
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_TEMP": "35",
                   "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path / "run")}
    setup = common.from_signoff(environment)

    ports = next(line for line in setup.netlist.splitlines() if line.startswith(".subckt thermal_frontend"))
    assert ports.split()[2:] == ["VDD", "VSS", "EN"] + [f"SEL{k}" for k in range(other + 1)] + ["VBE1", "VBE2"]
    drawn = supply.currents(setup)
    assert len(drawn) == other + 1
    assert all(1.0 < value < 10.0 for value in drawn)



def test_supply_sweep_gives_each_supplys_rotations(tmp_path):
    """The nested sweep of rotation and supply against one rotation sweep per supply."""
    setup = common.own_setup("ss", tmp_path / "nested", seed=7)
    p = setup.sizing["p"]
    supplies = (1.08, 1.20, 1.32)
    prefixes = [f"v{index}_" for index in range(len(supplies))]
    nested = common.simulate(setup, "nested", common.supply_rotation_ops(prefixes, p, 1.08, 0.12), "nested")

    control = []
    for prefix, vdd in zip(prefixes, supplies):
        control += common.rotation_ops(prefix, p, vdd)
    setup.folder = tmp_path / "apart"
    apart = common.simulate(setup, "apart", control, "apart")

    for prefix, vdd in zip(prefixes, supplies):
        assert nested.pop(f"{prefix}vdd") == pytest.approx(vdd, abs=1e-9)
    assert set(nested) == set(apart)
    assert abs(nested["v2_idd_0"] - nested["v0_idd_0"]) > 1e-8
    for label, value in apart.items():
        assert nested[label] == pytest.approx(value, abs=1e-8 if "vbe" in label else 1e-11)

# ---------------------------------------------------------------------------
# Mismatch draw (DR-8)
# ---------------------------------------------------------------------------

def test_rotation_sweep_gives_each_rotations_operating_point(tmp_path):
    """The DC sweep of ROT against one operating point per rotation, on a die whose units differ.

    10 nV is 0.05 mC of reading, and twenty times the largest difference on this die (0.5 nV).
    """
    setup = common.own_setup("ss", tmp_path / "sweep", seed=7)
    p = setup.sizing["p"]
    swept = common.simulate(setup, "sweep", common.rotation_ops("", p, setup.vdd), "sweep")

    control = common.supply(setup.vdd)
    for k in range(p + 1):
        control += common.rotation(k) + ["op"]
        control += [common.runner.echo(f"{quantity}_{k}", expression)
                    for quantity, expression in (("vbe1", "v(VBE1)"), ("vbe2", "v(VBE2)"), ("idd", "i(Vdd)"))]
    setup.folder = tmp_path / "ops"
    separate = common.simulate(setup, "operating points", control, "ops")

    assert set(swept) == set(separate)
    assert max(swept[f"vbe1_{k}"] for k in range(p + 1)) - min(swept[f"vbe1_{k}"] for k in range(p + 1)) > 1e-4
    for label, value in separate.items():
        assert swept[label] == pytest.approx(value, abs=1e-8 if "vbe" in label else 1e-11)


def probe_values(tmp_path, seed, name):
    setup = common.own_setup("tt", tmp_path / name, seed=seed)
    return common.operating_point(setup, {"vbe1": "v(VBE1)", "vbe2": "v(VBE2)", "idd": "i(Vdd)"})


def test_same_seed_repeats_and_seeds_differ(tmp_path):
    first = probe_values(tmp_path, 3, "first")
    again = probe_values(tmp_path, 3, "again")
    other = probe_values(tmp_path, 4, "other")
    assert first == again
    assert abs(first["vbe2"] - other["vbe2"]) > 1e-4
    assert abs(first["idd"] / other["idd"] - 1) > 0.01


def test_alter_and_option_temp_keep_the_draw(tmp_path):
    setup = common.own_setup("tt", tmp_path, seed=5)
    control = common.supply(setup.vdd)
    stages = [("start", 0, 35), ("rotated", 3, 35), ("back", 0, 35), ("cold", 0, 20), ("warm_again", 0, 35)]
    for label, rotation, temp in stages:
        control += common.temperature(temp) + common.rotation(rotation)
        control += ["op", common.runner.echo(f"{label}_vbe1", "v(VBE1)"), common.runner.echo(f"{label}_vbe2", "v(VBE2)")]
    values = common.simulate(setup, "draw test", control, "draw")

    # unit 3 differs from unit 0 on this die, so the draw acts
    assert abs(values["rotated_vbe1"] - values["start_vbe1"]) > 1e-6
    assert values["cold_vbe1"] > values["start_vbe1"] + 0.02
    for label in ("back", "warm_again"):
        assert values[f"{label}_vbe1"] == pytest.approx(values["start_vbe1"], abs=1e-9)
        assert values[f"{label}_vbe2"] == pytest.approx(values["start_vbe2"], abs=1e-9)


# ---------------------------------------------------------------------------
# One core per run (DR-13)
# ---------------------------------------------------------------------------

def test_one_run_uses_one_core(tmp_path):
    setup = common.own_setup("tt", tmp_path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    accuracy.dies(setup, [20])
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert cpu > 0.1
    assert cpu <= 1.2 * wall, f"{cpu:.2f} CPU s in {wall:.2f} s"


# ---------------------------------------------------------------------------
# Supply against the branch currents
# ---------------------------------------------------------------------------

def test_supply_against_branch_currents(tmp_path):
    setup = common.own_setup("tt", tmp_path)
    figure = supply.currents(setup)[0]

    # every PMOS whose source is VDD carries one branch
    branches = {path.replace(".", "_"): common.device_current(path, model) for path, model, _drain, _gate, source
                in frontend.devices(setup.sizing) if model == "sg13_lv_pmos" and source == "VDD"}
    values = common.operating_point(setup, branches, name="branches")
    total = sum(values.values()) * 1e6
    assert len(branches) >= setup.sizing["p"] + 1 + 4
    assert total == pytest.approx(figure, rel=0.02)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_supply_figure_is_the_greatest_rotation_in_both_orders(tmp_path, monkeypatch, order):
    # greatest at rotation 1 or p - 1, never first or last
    p = design.sizing()["p"]
    drawn = [4.1 + 0.1 * k for k in range(p + 1)]
    drawn[1] = 5.2
    values = {f"idd_{k}": -current * 1e-6 for k, current in enumerate(drawn[::order])}
    monkeypatch.setattr(common, "simulate", lambda *args: dict(values))
    assert supply.measure(common.own_setup("tt", tmp_path)) == pytest.approx(5.2, rel=1e-12)


# ---------------------------------------------------------------------------
# Unit current at ss (DR-12, DR-21)
# ---------------------------------------------------------------------------

def test_unit_current_change_at_ss_within_budget(tmp_path):
    # from 1.20 V to either end of the supply range (DR-33)
    units = {vdd: common.unit_currents(common.own_setup("ss", tmp_path / f"v{vdd}", vdd=vdd))
             for vdd in (vdd_shift.VDD_LOW, readout.TRIM_VDD, vdd_shift.VDD_HIGH)}
    down = vdd_shift.unit_change(units[readout.TRIM_VDD], units[vdd_shift.VDD_LOW])
    up = vdd_shift.unit_change(units[readout.TRIM_VDD], units[vdd_shift.VDD_HIGH])
    assert down < 0 < up
    for change in (down, up):
        assert abs(change) <= vdd_shift.UNIT_CHANGE_BUDGET, f"unit current moves {100 * change:.2f} % at ss"


def test_weakest_ss_unit_above_floor(tmp_path):
    # the study's own check: sigma of one unit against the nominal current, short ss Monte Carlo
    nominal, sigma, weakest = stages.weakest_unit(design.sizing(), tmp_path)
    assert sigma > 0
    assert weakest > stages.FLOOR_SS_A, f"{weakest * 1e9:.1f} nA (sigma {100 * sigma:.2f} %)"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_bench_outside_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert common.main(supply.measure, supply.FIGURE) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_with_a_broken_netlist_fails(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(deck.model_header("tt"))
    netlist.write_text(thermal_frontend.netlist(design.sizing()).replace("sg13_lv_pmos", "nokit_pmos", 1))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_TEMP": 35,
                        "SIGNOFF_VDD": 1.2, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))
    assert common.main(accuracy.measure, accuracy.FIGURE) == 1
    assert "error_c =" not in capsys.readouterr().out


def accuracy_values(p, change):
    values = {}
    for prefix in ("trim_", "t0_"):
        for k in range(p + 1):
            values[f"{prefix}vbe1_{k}"] = 0.6022
            values[f"{prefix}vbe2_{k}"] = 0.6389
    change(values)
    return values


@pytest.mark.parametrize("change", [
    lambda values: values.update(t0_vbe1_1=0.05),
    lambda values: values.update(trim_vbe2_0=0.95),
    lambda values: values.update({label: 0.6022 for label in values if label.startswith("t0_vbe2_")}),
], ids=["VBE1 off at the row's temperature", "VBE2 past the range at the trim", "no dVBE"])
def test_die_without_a_reading_prints_a_failing_error(tmp_path, monkeypatch, capsys, change):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(deck.model_header("ss"))
    netlist.write_text(thermal_frontend.netlist(design.sizing()))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_TEMP": 20,
                        "SIGNOFF_VDD": 1.08, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))
    values = accuracy_values(design.sizing()["p"], change)
    monkeypatch.setattr(common, "simulate", lambda *args: dict(values))
    assert common.main(accuracy.measure, accuracy.FIGURE) == 0
    output = capsys.readouterr()
    assert output.out == f"{accuracy.FIGURE} = {common.ABSOLUTE_ZERO_C - 20:.6g}\n"
    assert "does not work" in output.err


def test_accuracy_of_the_typical_die_is_small(tmp_path):
    errors = accuracy.errors(common.own_setup("tt", tmp_path), [20, 50])
    assert all(abs(value) < 0.05 for value in errors.values())


def test_trim_point_gives_each_sample_its_own_error(tmp_path):
    """The trim code leaves every die its own error at 35 C and 1.20 V, under 0.01 C (DR-31)."""
    errors = [accuracy.errors(common.own_setup("tt", tmp_path / f"sample{seed}", seed=seed), [35])[35]
              for seed in (1, 2, 3, 4)]
    assert len(set(errors)) > 1
    assert all(0 < abs(error) < 0.01 for error in errors)


# ---------------------------------------------------------------------------
# Convergence retries (DR-17)
# ---------------------------------------------------------------------------

def stalled(calls, outcomes):
    def run(deck, folder, name):
        calls.append(deck)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return run


def test_stalled_run_is_repeated_with_the_next_options(tmp_path, monkeypatch):
    calls = []
    stall = common.runner.SimulationError("bench", ["doAnalyses: TRAN:  Timestep too small; time = 8.8e-08"])
    monkeypatch.setattr(common.runner, "run", stalled(calls, [stall, {"x": 1.0}]))
    setup = common.own_setup("tt", tmp_path)
    assert common.simulate_lines(setup, ["title"], ["op"], "bench") == {"x": 1.0}
    assert len(calls) == 2
    assert ".option gmin=1e-12" not in calls[0] and ".option gmin=1e-12" in calls[1]


def test_other_failure_is_not_repeated(tmp_path, monkeypatch):
    calls = []
    error = common.runner.SimulationError("bench", ["Error: no such vector v(nosuch)"])
    monkeypatch.setattr(common.runner, "run", stalled(calls, [error, {"x": 1.0}]))
    with pytest.raises(common.runner.SimulationError):
        common.simulate_lines(common.own_setup("tt", tmp_path), ["title"], ["op"], "bench")
    assert len(calls) == 1


def test_run_that_stalls_with_every_option_set_fails(tmp_path, monkeypatch):
    calls = []
    stall = common.runner.SimulationError("bench", ["gmin stepping failed"])
    monkeypatch.setattr(common.runner, "run", stalled(calls, [stall] * len(common.CONVERGENCE_RETRIES)))
    with pytest.raises(common.runner.SimulationError):
        common.simulate_lines(common.own_setup("tt", tmp_path), ["title"], ["op"], "bench")
    assert len(calls) == len(common.CONVERGENCE_RETRIES)


def test_iteration_limit_is_repeated_with_the_next_options(tmp_path, monkeypatch):
    calls = []
    stall = common.runner.SimulationError("bench", ["doAnalyses: Too many iterations without convergence",
                                                    "dc simulation(s) aborted"])
    monkeypatch.setattr(common.runner, "run", stalled(calls, [stall, {"x": 1.0}]))
    assert common.simulate_lines(common.own_setup("tt", tmp_path), ["title"], ["op"], "bench") == {"x": 1.0}
    assert len(calls) == 2


def test_transient_operating_point_is_switched_off(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(common.runner, "run", stalled(calls, [{"x": 1.0}]))
    common.simulate_lines(common.own_setup("tt", tmp_path), ["title"], ["op"], "bench")
    control = calls[0].split(".control\n", 1)[1].splitlines()
    assert control[0] == common.NO_TRANSIENT_OP
