# ---------------------------------------------------------------------------
# test_sampled_load.py   sampled-load bench, its picks and the shortfall formula
# ---------------------------------------------------------------------------

import math
import re

import pytest

from tests.cases import frontend
from wimtherm import design, readout
from wimtherm.benches import common, sampled_load
from wimtherm.cells import thermal_frontend
from wimtherm.spice import deck, runner

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
EMISSION  = 1.018
LOAD_F    = 1e-12
LIMIT     = sampled_load.LIMIT_C


def signoff_environment(tmp_path, monkeypatch, corner="tt"):
    corner = deck.CORNERS[corner]
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(deck.model_header(corner))
    cells.write_text(thermal_frontend.netlist(design.sizing()))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_TEMP": corner.temp,
                        "SIGNOFF_VDD": corner.vdd, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))


def printed(output):
    match = re.search(rf"^{sampled_load.FIGURE} = (\S+)$", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Weakest unit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("currents, expected", [
    ([265e-9, 262e-9, 268e-9], 1),
    ([268e-9, 262e-9, 265e-9], 1),
    ([262e-9, 265e-9, 268e-9], 0),
    ([268e-9, 265e-9, 262e-9], 2),
], ids=["middle", "middle reversed", "first", "last"])
def test_weakest_unit_in_both_orders(currents, expected):
    assert sampled_load.weakest(currents) == expected


def test_weakest_unit_tie_keeps_the_first():
    assert sampled_load.weakest([265e-9, 262e-9, 262e-9, 270e-9]) == 1


@pytest.mark.parametrize("currents", [[], [265e-9, math.nan]], ids=["empty", "nan"])
def test_weakest_unit_refuses_unusable_currents(currents):
    with pytest.raises(common.BenchError):
        sampled_load.weakest(currents)


def test_dead_unit_is_the_weakest():
    assert sampled_load.weakest([265e-9, 0.0, 262e-9]) == 1


# ---------------------------------------------------------------------------
# Worst phase and the limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[0.02, -0.07, 0.05], [0.05, -0.07, 0.02]], ids=["forward", "reversed"])
def test_worst_phase_in_both_orders(errors):
    assert sampled_load.worst(errors) == -0.07


@pytest.mark.parametrize("errors, holds, worst", [
    ([0.01, 0.0999, -0.0999], True, 0.0999),
    ([0.01, 0.1001], False, 0.1001),
    ([-0.1001, 0.01], False, -0.1001),
], ids=["just within", "just past above", "just past below"])
def test_limit_edge(errors, holds, worst):
    assert LIMIT == 0.1
    assert sampled_load.holds(errors) is holds
    assert sampled_load.worst(errors) == worst


@pytest.mark.parametrize("errors", [[], [0.01, math.nan]], ids=["empty", "nan"])
def test_worst_phase_refuses_unusable_errors(errors):
    with pytest.raises(common.BenchError):
        sampled_load.worst(errors)
    with pytest.raises(common.BenchError):
        sampled_load.holds(errors)


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_phases_end_one_period_apart():
    times = sampled_load.sample_times(5e-6, 10e-6, 5)
    assert times[0] == pytest.approx(sampled_load.GAP + 5e-6)
    assert [later - earlier for earlier, later in zip(times, times[1:])] == pytest.approx([10e-6] * 4)


def test_timing_edges():
    edge, gap = sampled_load.EDGE, sampled_load.GAP
    assert (edge, gap) == (1e-9, 100e-9)
    sampled_load.check_timing(1.01 * 2 * edge, 10e-6, 5)
    sampled_load.check_timing(5e-6, 5e-6 + 1.01 * 3 * gap, 5)
    with pytest.raises(common.BenchError):
        sampled_load.check_timing(0.99 * 2 * edge, 10e-6, 5)
    with pytest.raises(common.BenchError):
        sampled_load.check_timing(5e-6, 5e-6 + 0.99 * 3 * gap, 5)


@pytest.mark.parametrize("phase, period, phases", [
    (5e-6, 10e-6, 0),
    (5e-6, 10e-6, 2.0),
    (5e-6, 5.2e-6, 5),
    (1e-9, 10e-6, 5),
], ids=["no phase", "count not an integer", "no time to reset", "phase inside its edges"])
def test_unusable_timing_fails(phase, period, phases):
    with pytest.raises(common.BenchError):
        sampled_load.check_timing(phase, period, phases)


# ---------------------------------------------------------------------------
# Unusable simulator output
# ---------------------------------------------------------------------------

def labelled(label, text):
    return f"{runner.LABEL}_{label} = {text}"


def clean_values(p, weakest=2, recovered=False):
    """Values of a die whose weakest rotation is held; unless recovered, every phase is read."""
    values = {f"trim_vbe{branch}_{k}": level for branch, level in ((1, "0.6022"), (2, "0.6389"))
              for k in range(p + 1)}
    for k in range(p + 1):
        values[f"ranked_{k}"] = "0.6300" if k == weakest else "0.6310"
        values[f"output_{k}"] = "0.6809"
        values[f"dc_sel_{k}"] = "1.08" if k == weakest else "0"
    values.update(weakest=str(weakest), start_vbe1="0.6300", start_vbe2="0.6809",
                  recovery_vbe1="0" if recovered else "2e-06", recovery_vbe2="0", recovered="1" if recovered else "0")
    for n in range(1 if recovered else sampled_load.PHASES):
        values[f"shortfall1_{n}"] = "0"
        values[f"shortfall2_{n}"] = "0"
    return values


def fake_log(monkeypatch, values, before=(), after=()):
    lines = [*before, *[labelled(label, text) for label, text in values.items()], *after,
             labelled(runner.END, "1")]
    monkeypatch.setattr(runner, "run", lambda _deck, _folder, name="run": runner.parse(lines, name))


def test_fake_log_gives_the_worst_phase(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch, "ss")
    values = clean_values(design.sizing()["p"])
    values["shortfall1_3"] = "2.9e-05"
    fake_log(monkeypatch, values)
    result = sampled_load.run(common.from_signoff())
    assert result.rotation == 2
    assert result.ranked_vbe1[2] == 0.63
    assert result.errors[:3] == [0.0, 0.0, 0.0]
    assert result.error_c == result.errors[3] > 0.05


def swap_weakest(values):
    values["weakest"] = "0"


def start_off(values):
    values["start_vbe1"] = "0.630005"


def wrong_select(values):
    values["dc_sel_2"] = "0"


DAMAGED = {
    "missing":            lambda values: values.pop("shortfall2_4"),
    "nan":                lambda values: values.update(shortfall1_0="nan"),
    "garbled":            lambda values: values.update(shortfall1_2="2.9e-0.5"),
    "picks disagree":     swap_weakest,
    "start off DC":       start_off,
    "select not held":    wrong_select,
    "recovery misjudged": lambda values: values.update(recovered="1"),
    "recovery not 0 or 1": lambda values: values.update(recovered="0.5"),
    "recovery missing":   lambda values: values.pop("recovery_vbe2"),
}


@pytest.mark.parametrize("case", DAMAGED)
def test_damaged_value_fails(tmp_path, monkeypatch, capsys, case):
    signoff_environment(tmp_path, monkeypatch, "ss")
    values = clean_values(design.sizing()["p"])
    DAMAGED[case](values)
    fake_log(monkeypatch, values)
    assert common.main(sampled_load.measure, sampled_load.FIGURE) == 1
    assert f"{sampled_load.FIGURE} =" not in capsys.readouterr().out


@pytest.mark.parametrize("lines", [
    ["Error: measure  shortfall1_4  find(AT) : out of interval",
     "Warning from checkvalid: vector shortfall1_4 is not available or has zero length."],
    [f"{runner.LABEL}_shortfall1_4 2.9e-05"],
], ids=["meas failed", "unparsed line"])
def test_failed_measurement_fails(tmp_path, monkeypatch, capsys, lines):
    signoff_environment(tmp_path, monkeypatch, "ss")
    fake_log(monkeypatch, clean_values(design.sizing()["p"]), after=lines)
    assert common.main(sampled_load.measure, sampled_load.FIGURE) == 1
    assert f"{sampled_load.FIGURE} =" not in capsys.readouterr().out


def evaluated(values, p):
    lines = [labelled(key, text) for key, text in values.items()] + [labelled(runner.END, "1")]
    return sampled_load.evaluate(runner.parse(lines), p, 1.08, 20, sampled_load.PHASES, readout.load_constants())


@pytest.mark.parametrize("branch", [1, 2])
def test_start_tolerance_edge(branch):
    assert sampled_load.START_TOLERANCE == 1e-6
    p = design.sizing()["p"]
    dc = float(clean_values(p)["ranked_2" if branch == 1 else "output_2"])
    within = clean_values(p)
    within[f"start_vbe{branch}"] = repr(dc + 0.99e-6)
    evaluated(within, p)
    past = clean_values(p)
    past[f"start_vbe{branch}"] = repr(dc - 1.01e-6)
    with pytest.raises(common.BenchError, match="from its DC point"):
        evaluated(past, p)


# ---------------------------------------------------------------------------
# Later phases that repeat the first
# ---------------------------------------------------------------------------

def test_recovered_die_reads_its_first_phase_only():
    p = design.sizing()["p"]
    values = clean_values(p, recovered=True)
    values["shortfall1_0"] = "2.9e-05"
    result = evaluated(values, p)
    assert result.recovered
    assert len(result.errors) == 1
    assert result.error_c == result.errors[0] > 0.05


def test_unrecovered_die_reads_every_phase():
    p = design.sizing()["p"]
    values = clean_values(p)
    values["shortfall1_4"] = "2.9e-05"
    result = evaluated(values, p)
    assert not result.recovered
    assert len(result.errors) == sampled_load.PHASES
    assert result.error_c == result.errors[4] > 0.05


@pytest.mark.parametrize("branch", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_edge(branch, sign):
    assert (sampled_load.RECOVERY, sampled_load.RECOVERY_WINDOW) == (1e-8, 1e-6)
    p = design.sizing()["p"]
    within = clean_values(p, recovered=True)
    within[f"recovery_vbe{branch}"] = repr(sign * 0.99e-8)
    assert evaluated(within, p).recovered
    past = clean_values(p)
    past[f"recovery_vbe{branch}"] = repr(sign * 1.01e-8)
    assert not evaluated(past, p).recovered


def test_recovery_time_follows_the_phase():
    assert sampled_load.recovery_time(5e-6, 10e-6) == pytest.approx(6.1e-6)
    assert sampled_load.recovery_time(5e-6, 5.6e-6) == 5.6e-6


def test_one_phase_asks_for_no_recovery():
    p = design.sizing()["p"]
    values = clean_values(p, recovered=True)
    for label in ("recovery_vbe1", "recovery_vbe2", "recovered"):
        values.pop(label)
    lines = [labelled(key, text) for key, text in values.items()] + [labelled(runner.END, "1")]
    result = sampled_load.evaluate(runner.parse(lines), p, 1.08, 20, 1, readout.load_constants())
    assert len(result.errors) == 1


def test_missing_trim_rotation_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "ss")
    values = clean_values(design.sizing()["p"])
    values.pop("trim_vbe2_0")
    fake_log(monkeypatch, values)
    assert common.main(sampled_load.measure, sampled_load.FIGURE) == 1
    assert f"{sampled_load.FIGURE} =" not in capsys.readouterr().out


# ---------------------------------------------------------------------------
# A circuit that does not work (DR-32)
# ---------------------------------------------------------------------------

def lost_reading(values):
    values["shortfall1_1"] = "0.4"


def dead_unit(values):
    values.update(ranked_2="0.05", start_vbe1="0.05")


def untrimmable(values):
    for key in [key for key in values if key.startswith("trim_vbe2_")]:
        values[key] = values[key.replace("vbe2", "vbe1")]


@pytest.mark.parametrize("damage", [lost_reading, dead_unit, untrimmable],
                         ids=["VBE1 sampled below the readout's range", "held unit dead", "no dVBE at the trim"])
def test_circuit_that_gives_no_reading_prints_a_failing_figure(tmp_path, monkeypatch, capsys, damage):
    signoff_environment(tmp_path, monkeypatch, "ss")
    values = clean_values(design.sizing()["p"])
    damage(values)
    fake_log(monkeypatch, values)
    assert common.main(sampled_load.measure, sampled_load.FIGURE) == 0
    output = capsys.readouterr()
    assert printed(output.out) == pytest.approx(common.ABSOLUTE_ZERO_C - deck.CORNERS["ss"].temp)
    assert "does not work" in output.err


# ---------------------------------------------------------------------------
# One rotation against its own DC values (DR-30)
# ---------------------------------------------------------------------------

def test_shortfall_of_one_rotation_is_not_diluted(tmp_path, monkeypatch):
    """20 uV short on VBE1 of the held rotation reads about 0.10 C, not the 0.02 C of an average.

    The readout's slope against VBE1 alone is A alpha (VBE1 + dVBE) / (VBE1 + alpha dVBE)^2,
    about 4.9 C/mV on the chosen sizing. Spread over the p+1 rotations of a DEM average the
    same shortfall would read p+1 times less.
    """
    signoff_environment(tmp_path, monkeypatch, "tt")
    p = design.sizing()["p"]
    values = clean_values(p)
    # the held rotation at the trim point itself
    values.update(dc_sel_2="1.2", ranked_2="0.6022", output_2="0.6389", start_vbe1="0.6022", start_vbe2="0.6389",
                  **{f"shortfall1_{n}": "2e-05" for n in range(sampled_load.PHASES)})
    fake_log(monkeypatch, values)
    result = sampled_load.run(common.from_signoff())

    # alpha that reads 35 C on the logged trim die, worked apart from the bench's trim code
    constants = readout.load_constants()
    vbe1, dvbe = 0.6022, 0.0367
    target = (35 - constants.b) / constants.a
    alpha = target * vbe1 / (dvbe * (1 - target))
    slope = constants.a * alpha * (vbe1 + dvbe) / (vbe1 + alpha * dvbe) ** 2
    assert 4.0e3 < slope < 6.0e3

    # the slope leaves out a second-order term of about 2e-4
    assert result.error_c == pytest.approx(20e-6 * slope, rel=2e-3)
    assert 0.08 < result.error_c < 0.12
    assert result.error_c > 3 * 20e-6 * slope / (p + 1)


# ---------------------------------------------------------------------------
# Simulated die
# ---------------------------------------------------------------------------

def own_rotation_current(setup, k):
    """Drain current of unit k in its own rotation, read on the schematic's device."""
    probe = {"unit": common.device_current(f"xmirror.xunit{k}", "sg13_lv_pmos")}
    return abs(common.operating_point(setup, probe, selected=k, name=f"unit{k}")["unit"])


def test_pick_holds_the_weakest_unit_of_a_drawn_die(tmp_path):
    """One short phase on a tt Monte Carlo die: the transient runs on its weakest unit.

    The bench ranks the units by the VBE1 that each gives in its own rotation. The unit
    currents, read on the devices of the schematic, must rank them in the same order.
    """
    setup = common.own_setup("tt", tmp_path, seed=3)
    result = sampled_load.run(setup, phase=3e-6, period=3.5e-6, phases=1)
    assert result.rotation == sampled_load.weakest(result.ranked_vbe1)
    assert min(result.ranked_vbe1) < max(result.ranked_vbe1) - 50e-6

    currents = [own_rotation_current(setup, k) for k in range(setup.sizing["p"] + 1)]
    assert sorted(range(len(currents)), key=currents.__getitem__) == \
        sorted(range(len(currents)), key=result.ranked_vbe1.__getitem__)


def test_error_against_the_shortfall_formula(tmp_path, monkeypatch):
    """A 2.4 us phase at tt, 35 C leaves about 0.1 mV on VBE1 of the starting sizing, about 0.3 C.

    The formula leaves out the node capacitance of VBE1 (more shortfall) and the small
    shortfall of VBE2 (less error), about 10 % each. They nearly cancel here, and 30 % still
    catches a factor of 2 either way. alpha is the fitted one of the sizing's readout
    constants, and VBE1, VBE2 and the shortfalls are the values that ngspice printed.

    A wrong alpha moves the slope by a few percent only (about 5 % when doubled), so the
    printed shortfalls are also converted through T = A mu + B and held to 1e-4 against the
    bench's error of every phase. The fitted alpha and the die's trim code differ by about
    1e-5, which moves that conversion by about 1e-6.
    """
    phase = 2.4e-6
    setup = common.own_setup("tt", tmp_path, sizing=frontend.starting_sizing())
    constants = frontend.starting_constants()
    alpha = design.constants(frontend.STARTING)["alpha"]
    logs = []
    simulate = common.simulate_lines

    def logged(*args):
        logs.append(simulate(*args))
        return logs[-1]

    monkeypatch.setattr(common, "simulate_lines", logged)
    result = sampled_load.run(setup, phase=phase, period=5e-6, phases=2, constants=constants)
    log = logs[0]
    rotation = round(log["weakest"])
    vbe1, vbe2 = log[f"ranked_{rotation}"], log[f"output_{rotation}"]
    dvbe = vbe2 - vbe1

    # formula
    thermal = EMISSION * BOLTZMANN * (setup.temp + 273.15) / CHARGE
    unit = own_rotation_current(setup, rotation)
    shortfall = thermal * math.exp(-(unit * phase - LOAD_F * vbe1) / (LOAD_F * thermal))
    slope = constants.a * alpha * (vbe1 + dvbe) / (vbe1 + alpha * dvbe) ** 2
    assert 50e-6 < shortfall < 200e-6
    assert not sampled_load.holds(result.errors)
    assert result.error_c == pytest.approx(shortfall * slope, rel=0.3)

    # conversion of the printed shortfalls
    def reading(first, second):
        return constants.a * alpha * (second - first) / (first + alpha * (second - first)) + constants.b

    logged_phases = [n for n in range(2) if f"shortfall1_{n}" in log]
    converted = [reading(vbe1 - log[f"shortfall1_{n}"], vbe2 - log[f"shortfall2_{n}"]) - reading(vbe1, vbe2)
                 for n in logged_phases]
    assert len(result.errors) == len(logged_phases)
    assert result.errors == pytest.approx(converted, rel=1e-4)


def test_bench_under_signoff_at_ss(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "ss")
    assert common.main(sampled_load.measure, sampled_load.FIGURE) == 0
    assert abs(printed(capsys.readouterr().out)) < LIMIT


def test_step_bound_reads_the_shortfall_of_a_1_ns_run(tmp_path, monkeypatch):
    """The bench's bounded step reads the VBE1 shortfall within 2 % of a run with 1 ns steps.

    Starting sizing, tt, 35 C, 2.4 us phases, where about 0.11 mV is left on VBE1.
    """
    setup = common.own_setup("tt", tmp_path / "bench", sizing=frontend.starting_sizing())
    constants = frontend.starting_constants()
    bench = sampled_load.run(setup, phase=2.4e-6, period=5e-6, phases=2, constants=constants)
    monkeypatch.setattr(sampled_load, "MAX_STEP", 1e-9)
    setup.folder = tmp_path / "fine"
    fine = sampled_load.run(setup, phase=2.4e-6, period=5e-6, phases=2, constants=constants)

    shortfall = [bench.dc.vbe - sampled.vbe for sampled in bench.sampled]
    reference = [fine.dc.vbe - sampled.vbe for sampled in fine.sampled]
    assert all(value > 50e-6 for value in reference)
    assert shortfall == pytest.approx(reference, rel=0.02)


def test_later_phases_repeat_the_first_on_a_recovered_die(tmp_path, monkeypatch):
    """A die with 0.11 mV left on VBE1 (starting sizing, tt, 2.4 us phases in 6 us) is still
    0.45 uV off 1 us after the phase, so the bench reads every phase. 3 us after the phase it
    is back within 10 nV, and a run that ends there reads the first phase as every phase."""
    constants = frontend.starting_constants()
    setup = common.own_setup("tt", tmp_path / "whole", sizing=frontend.starting_sizing())
    whole = sampled_load.run(setup, phase=2.4e-6, period=6e-6, phases=3, constants=constants)
    assert not whole.recovered and len(whole.errors) == 3
    assert whole.error_c > 0.1

    monkeypatch.setattr(sampled_load, "RECOVERY_WINDOW", 3e-6)
    setup.folder = tmp_path / "short"
    short = sampled_load.run(setup, phase=2.4e-6, period=6e-6, phases=3, constants=constants)
    assert short.recovered and len(short.errors) == 1
    assert short.errors[0] == pytest.approx(whole.errors[0], abs=1e-9)
    assert whole.errors == pytest.approx([short.error_c] * 3, rel=1e-3)


def test_chosen_sizing_recovers_within_the_window(tmp_path):
    """The bench ends after the first phase on an ss Monte Carlo die of the chosen sizing."""
    result = sampled_load.run(common.own_setup("ss", tmp_path, seed=3))
    assert result.recovered and len(result.errors) == 1
