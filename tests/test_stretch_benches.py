# ---------------------------------------------------------------------------
# test_stretch_benches.py   power-down and dVBE benches
# ---------------------------------------------------------------------------

import math
import re
import tomllib

import pytest

from tests.cases import frontend
from wimtherm import design
from wimtherm.benches import common, dvbe, powerdown
from wimtherm.cells import thermal_frontend
from wimtherm.spice import deck, runner

LIMITS = design.ROOT / "signoff" / "thermal_frontend.limits.toml"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def stretch_row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    assert row.get("stretch") is True
    return row


def signoff_environment(tmp_path, monkeypatch, corner="tt", temp=None, netlist=None):
    corner = deck.CORNERS[corner]
    temp = corner.temp if temp is None else temp
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(deck.model_header(corner, temp))
    cells.write_text(thermal_frontend.netlist(design.sizing()) if netlist is None else netlist)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_TEMP": temp,
                        "SIGNOFF_VDD": corner.vdd, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))


def printed(output, figure):
    match = re.search(rf"^{figure} = (\S+)$", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Leakage against the off currents
# ---------------------------------------------------------------------------

def test_leakage_against_the_off_currents(tmp_path):
    # At ss the leakage is about 20 pA, a fifth of it junction and gate current, so ff is
    # the corner where the summed channel currents account for the leakage.
    setup = common.own_setup("ff", tmp_path)
    figure = powerdown.measure(setup)

    # channel current of every device whose source is VDD
    supplied = {path.replace(".", "_"): common.device_current(path, model)
                for path, model, _drain, _gate, source in frontend.devices(setup.sizing) if source == "VDD"}
    values = powerdown.disabled(setup, supplied, name="devices")
    total = sum(values.values()) * 1e9

    # Gate current into EN and the SEL lines and the n-well junctions make up the rest,
    # about 0.12 nA, which is 4 % of the 2.8 nA at ff, 50 C.
    assert len(supplied) >= setup.sizing["p"] + 1 + 10
    assert figure > 0
    assert total == pytest.approx(figure, rel=0.06)


def test_powerdown_bench_under_signoff(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "ff")
    assert common.main(powerdown.measure, powerdown.FIGURE) == 0
    assert 0 < printed(capsys.readouterr().out, powerdown.FIGURE) < 1000


# ---------------------------------------------------------------------------
# dVBE against the emission coefficient
# ---------------------------------------------------------------------------

def npn_parameters(names):
    """Plain numbers of the npn13G2 VBIC model in the kit's library."""
    text = (deck.models_folder() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    start = text.index(".subckt npn13G2 ")
    body = text[start:text.index(".ends npn13G2", start)]
    found = dict(re.findall(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", body, re.MULTILINE))
    return {name: float(found[name]) for name in names}


def hand_dvbe(temp, p, vbe1, vbe2):
    """n*VT*ln(p) with the model's emission coefficient and its reverse Early term."""
    model = npn_parameters(["nf", "tnf", "tnom", "pe", "me", "fc", "ver"])
    assert vbe2 < model["fc"] * model["pe"]
    n = model["nf"] * (1 + model["tnf"] * (temp - model["tnom"]))
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE

    # VBIC divides the transfer current by q1 = 1 + qje/VER, and qje grows with VBE, so VBE2
    # needs about 0.5 % more than n*VT*ln(p). Below fc*pe qje is the plain depletion charge.
    def q1(vbe):
        charge = model["pe"] * (1 - (1 - vbe / model["pe"]) ** (1 - model["me"])) / (1 - model["me"])
        return 1 + charge / model["ver"]

    return n * thermal * (math.log(p) + math.log(q1(vbe2) / q1(vbe1)))


@pytest.mark.parametrize("corner, temp", [("tt", 20), ("ff", 50)])
def test_dvbe_against_the_emission_coefficient(tmp_path, corner, temp):
    setup = common.own_setup(corner, tmp_path, temp=temp)
    p = setup.sizing["p"]
    die = dvbe.die(setup)
    hand = hand_dvbe(temp, p, die.vbe, die.vbe + die.dvbe)
    assert die.dvbe == pytest.approx(hand, rel=2e-3)

    ideal = BOLTZMANN * (temp + 273.15) / CHARGE * math.log(p)
    assert dvbe.error_pct(die.dvbe, temp, p) == pytest.approx(100 * (hand / ideal - 1), abs=0.2)


def test_dvbe_bench_under_signoff(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch, "tt")
    assert common.main(dvbe.measure, dvbe.FIGURE) == 0
    value = printed(capsys.readouterr().out, dvbe.FIGURE)
    assert 1.0 < value < 4.0


# ---------------------------------------------------------------------------
# Conversions at the stretch limits
# ---------------------------------------------------------------------------

def test_leakage_conversion_at_the_limit():
    row = stretch_row("leakage")
    assert row["figure"] == f"powerdown.{powerdown.FIGURE}"
    limit = row["max"]
    assert limit == 10

    # i(Vdd) is negative when VDD delivers current
    assert powerdown.leakage(-(limit + 0.01) * 1e-9) > limit
    assert powerdown.leakage(-(limit - 0.01) * 1e-9) <= limit
    assert powerdown.leakage(-5e-9) == pytest.approx(5.0)
    assert powerdown.leakage(2e-12) == pytest.approx(-0.002)


def test_noise_floor_edge():
    assert powerdown.NOISE_NA == 0.01
    assert powerdown.leakage(0.99 * 0.01e-9) == pytest.approx(-0.0099)
    with pytest.raises(common.CircuitFailure):
        powerdown.leakage(1.01 * 0.01e-9)


@pytest.mark.parametrize("idd", [1e-9, 5e-9, 2e-11])
def test_leakage_into_vdd_is_a_failing_figure(idd):
    # signoff fails a negative figure that meets the lone maximum only by its sign
    with pytest.raises(common.CircuitFailure) as raised:
        powerdown.leakage(idd)
    assert raised.value.figure == pytest.approx(-idd * 1e9)


@pytest.mark.parametrize("idd", [math.nan, math.inf, None, "1e-9"])
def test_leakage_of_no_number_fails(idd):
    with pytest.raises(common.BenchError):
        powerdown.leakage(idd)


def test_dvbe_conversion_at_the_limit():
    row = stretch_row("dvbe_error")
    assert row["figure"] == f"dvbe.{dvbe.FIGURE}"
    low, high = row["min"], row["max"]
    assert (low, high) == (-1.0, 1.0)

    ideal = BOLTZMANN * 308.15 / CHARGE * math.log(7)
    assert dvbe.ideal(35, 7) == pytest.approx(ideal, rel=1e-12)
    assert ideal == pytest.approx(51.673e-3, rel=1e-4)
    assert dvbe.error_pct(ideal * 1.0101, 35, 7) > high
    assert dvbe.error_pct(ideal * 1.0099, 35, 7) < high
    assert dvbe.error_pct(ideal * 0.9899, 35, 7) < low
    assert dvbe.error_pct(ideal * 0.9901, 35, 7) > low
    assert dvbe.error_pct(ideal * 1.018, 35, 7) == pytest.approx(1.8)


@pytest.mark.parametrize("value, temp, p", [(math.nan, 35, 7), (0.05, 35, 1), (0.05, -300, 7), (None, 35, 7)])
def test_dvbe_conversion_refuses_unusable_input(value, temp, p):
    with pytest.raises(common.BenchError):
        dvbe.error_pct(value, temp, p)


@pytest.mark.parametrize("value, expected", [(0.0, -100.0), (-51.673e-3, -200.0)])
def test_dvbe_of_a_circuit_without_its_ratio_fails_the_row(value, expected):
    assert dvbe.error_pct(value, 35, 7) == pytest.approx(expected, rel=1e-4)


# ---------------------------------------------------------------------------
# Unusable simulator output
# ---------------------------------------------------------------------------

def fake_log(monkeypatch, lines):
    """runner.run returns what runner.parse makes of these log lines."""
    def run(_deck, _folder, name="run"):
        return runner.parse(lines, name)
    monkeypatch.setattr(runner, "run", run)


def labelled(label, text):
    return f"{runner.LABEL}_{label} = {text}"


END = labelled(runner.END, "1")

POWERDOWN_LOGS = {
    "missing":   [END],
    "nan":       [labelled("idd", "nan"), END],
    "garbled":   [labelled("idd", "-1.2e-8x"), END],
    "unparsed":  [f"{runner.LABEL}_idd -1.2e-8", END],
    "truncated": [labelled("idd", "-1.2e-8")],
    "error":     ["Error: no such vector idd", labelled("idd", "-1.2e-8"), END],
}


def test_powerdown_fake_log_is_usable(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch)
    fake_log(monkeypatch, [labelled("idd", "-1.2e-08"), END])
    assert powerdown.measure(common.from_signoff()) == pytest.approx(12.0)


@pytest.mark.parametrize("case", POWERDOWN_LOGS)
def test_powerdown_with_unusable_output_fails(tmp_path, monkeypatch, capsys, case):
    signoff_environment(tmp_path, monkeypatch)
    fake_log(monkeypatch, POWERDOWN_LOGS[case])
    assert common.main(powerdown.measure, powerdown.FIGURE) == 1
    assert f"{powerdown.FIGURE} =" not in capsys.readouterr().out


def test_powerdown_current_into_vdd_prints_its_figure(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    fake_log(monkeypatch, [labelled("idd", "5e-09"), END])
    assert common.main(powerdown.measure, powerdown.FIGURE) == 0
    output = capsys.readouterr()
    assert f"{powerdown.FIGURE} = -5\n" in output.out
    assert "flows into VDD" in output.err


def rotation_log(p, change=None):
    values = {}
    for k in range(p + 1):
        values[f"vbe1_{k}"] = "0.603800"
        values[f"vbe2_{k}"] = "0.656731"
        values[f"idd_{k}"] = "-3.97e-06"
    if change:
        change(values)
    return [labelled(label, text) for label, text in values.items()] + [END]


DVBE_LOGS = {
    "missing":  lambda values: values.pop("vbe2_3"),
    "nan":      lambda values: values.update(vbe1_0="nan"),
    "garbled":  lambda values: values.update(vbe2_5="0.65.7"),
}

# finite outputs that give no dVBE: the circuit, not the simulation, failed
DVBE_CIRCUITS = {
    "range":    lambda values: values.update(vbe1_2="1.2"),
    "swapped":  lambda values: values.update({label: "0.656731" if label.startswith("vbe1") else "0.603800"
                                              for label in values if label.startswith("vbe")}),
}


def test_dvbe_fake_log_is_usable(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch)
    p = design.sizing()["p"]
    fake_log(monkeypatch, rotation_log(p))
    assert dvbe.measure(common.from_signoff()) == pytest.approx(100 * (52.931e-3 / dvbe.ideal(35, p) - 1), abs=1e-3)


@pytest.mark.parametrize("case", DVBE_LOGS)
def test_dvbe_with_unusable_output_fails(tmp_path, monkeypatch, capsys, case):
    signoff_environment(tmp_path, monkeypatch)
    fake_log(monkeypatch, rotation_log(design.sizing()["p"], DVBE_LOGS[case]))
    assert common.main(dvbe.measure, dvbe.FIGURE) == 1
    assert f"{dvbe.FIGURE} =" not in capsys.readouterr().out


def test_powerdown_with_a_broken_netlist_fails(tmp_path, monkeypatch, capsys):
    broken = thermal_frontend.netlist(design.sizing()).replace("sg13_lv_nmos", "nokit_nmos", 1)
    signoff_environment(tmp_path, monkeypatch, netlist=broken)
    assert common.main(powerdown.measure, powerdown.FIGURE) == 1
    assert f"{powerdown.FIGURE} =" not in capsys.readouterr().out


@pytest.mark.parametrize("case", DVBE_CIRCUITS)
def test_dvbe_of_a_circuit_that_does_not_work_prints_a_failing_figure(tmp_path, monkeypatch, capsys, case):
    signoff_environment(tmp_path, monkeypatch)
    fake_log(monkeypatch, rotation_log(design.sizing()["p"], DVBE_CIRCUITS[case]))
    assert common.main(dvbe.measure, dvbe.FIGURE) == 0
    output = capsys.readouterr()
    assert f"{dvbe.FIGURE} = -100\n" in output.out
    assert "does not work" in output.err
