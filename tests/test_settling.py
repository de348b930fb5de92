# ---------------------------------------------------------------------------
# test_settling.py   settling bench, its checks and the loop time constant
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from tests.cases import frontend
from wimtherm import design, readout
from wimtherm.benches import common, settling

BAND = settling.BAND_C


# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

def test_time_is_first_point_after_last_excursion():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    reading = numpy.array([numpy.nan, 30.0, 25.05, 25.2, 25.09, 25.0])
    assert settling.settling_time(time, reading, 25.0) == 4.0


@pytest.mark.parametrize("offset, settled", [(BAND * 1.001, 3.0), (BAND * 0.999, 2.0)],
                         ids=["just past the band", "just within"])
def test_band_edge(offset, settled):
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    reading = numpy.array([numpy.nan, 26.0, 25.0 + offset, 25.0, 25.0])
    assert settling.settling_time(time, reading, 25.0) == settled


@pytest.mark.parametrize("last", [25.0 + BAND * 1.01, 25.0 - BAND * 1.01, numpy.nan],
                         ids=["above", "below", "no reading"])
def test_last_reading_outside_the_band_fails(last):
    time = numpy.array([0.0, 1.0, 2.0])
    reading = numpy.array([numpy.nan, 25.0, last])
    with pytest.raises(settling.NotSettled):
        settling.settling_time(time, reading, 25.0)


def test_reading_always_within_band_settles_at_start():
    time = numpy.array([0.0, 1.0])
    assert settling.settling_time(time, numpy.array([25.0, 25.0]), 25.0) == 0.0


# ---------------------------------------------------------------------------
# Supply current against DC
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.0201, 0.9799], ids=["above", "below"])
def test_supply_just_past_two_percent_fails(ratio):
    with pytest.raises(settling.NotSettled, match="has not started"):
        settling.check_supply(4.0, 4.0 * ratio)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801], ids=["above", "below"])
def test_supply_just_within_two_percent_passes(ratio):
    settling.check_supply(4.0, 4.0 * ratio)


@pytest.mark.parametrize("dc, last", [(math.nan, 4.0), (4.0, math.nan)], ids=["dc nan", "last nan"])
def test_unusable_supply_fails(dc, last):
    with pytest.raises(common.BenchError):
        settling.check_supply(dc, last)


@pytest.mark.parametrize("dc, last", [(0.0, 0.0), (-4.0, -4.0)], ids=["no current", "negative"])
def test_front_end_without_current_has_not_settled(dc, last):
    with pytest.raises(settling.NotSettled):
        settling.check_supply(dc, last)


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def write_waveform(path, rows, header=" ".join(settling.COLUMNS)):
    path.write_text("\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n")
    return path


GOOD_ROWS = [[0.0, 0.2, 0.3, -1e-9], [30e-6, 0.6, 0.65, -4e-6], [settling.WINDOW, 0.6, 0.65, -4e-6]]


def test_good_waveform_reads(tmp_path):
    waveform = settling.read_waveform(write_waveform(tmp_path / "w.txt", GOOD_ROWS))
    assert list(waveform.vbe2) == [0.3, 0.65, 0.65]


@pytest.mark.parametrize("damage", ["missing", "header", "garbled", "nan", "short", "column", "time"])
def test_damaged_waveform_fails(tmp_path, damage):
    path = tmp_path / "w.txt"
    rows = [list(row) for row in GOOD_ROWS]
    header = " ".join(settling.COLUMNS)
    if damage == "header":
        header = "time v(vbe1) v(vbe2)"
    elif damage == "garbled":
        rows[1][2] = "0.6x"
    elif damage == "nan":
        rows[1][1] = "nan"
    elif damage == "short":
        rows = rows[:2]
    elif damage == "column":
        rows[1] = rows[1][:3]
    elif damage == "time":
        rows[1][0] = 0.0
    if damage != "missing":
        write_waveform(path, rows, header)
    with pytest.raises(common.BenchError):
        settling.read_waveform(path)


def test_readings_against_the_readout():
    constants = readout.load_constants()
    waveform = settling.Waveform(numpy.array([0.0, 1.0]), numpy.array([0.25, 0.6038]),
                                 numpy.array([0.30, 0.6567]), numpy.array([0.0, -4e-6]))
    alpha = 9.5
    values = settling.readings(waveform, alpha, constants)
    assert math.isnan(values[0])
    assert values[1] == pytest.approx(readout.reading(readout.Die(0.6038, 0.6567 - 0.6038), alpha, constants))


# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------

def test_typical_die_settles_to_its_dc_reading(tmp_path):
    """The end of the window against a separate operating point of rotation 0 with EN high.

    20 uV on VBE1 alone is about 0.1 C, and 1 % of supply current is half the bench's band.
    """
    result = settling.run(common.own_setup("tt", tmp_path / "bench"))
    assert 0.3 < result.time_us < 50
    op = common.operating_point(common.own_setup("tt", tmp_path / "op"),
                                {"vbe1": "v(VBE1)", "vbe2": "v(VBE2)", "idd": "i(Vdd)"})
    assert result.waveform.vbe1[-1] == pytest.approx(op["vbe1"], abs=20e-6)
    assert result.waveform.vbe2[-1] == pytest.approx(op["vbe2"], abs=20e-6)
    assert result.last_supply_ua == pytest.approx(-op["idd"] * 1e6, rel=0.01)


def without_vp_kick(netlist):
    lines = netlist.splitlines()
    kick = [line for line in lines if line.split()[:3] == ["Xstartup", "VP", "ST"]]
    assert len(kick) == 1
    return "\n".join(line for line in lines if line not in kick)


def use_starting_sizing(monkeypatch):
    """The bench's own reads of the sizing and constants give the starting sizing's."""
    sizing, constants = frontend.starting_sizing(), frontend.starting_constants()
    monkeypatch.setattr(design, "sizing", lambda path=None: sizing)
    monkeypatch.setattr(readout, "load_constants", lambda path=None: constants)


def signoff_environment(monkeypatch, tmp_path, setup):
    """The SIGNOFF_* variables of one run of the given setup."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(setup.header)
    netlist.write_text(setup.netlist)
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_TEMP": setup.temp,
                        "SIGNOFF_VDD": setup.vdd, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))


def test_reference_without_start_up_prints_the_window(tmp_path, monkeypatch, capsys):
    """The starting sizing at ss, 20 C with its VP kick dropped never starts (DR-7, DR-32).

    The bench prints the whole window, which fails the row, says why and exits 0.
    """
    setup = common.own_setup("ss", tmp_path, sizing=frontend.starting_sizing())
    assert setup.temp == 20
    setup.netlist = without_vp_kick(setup.netlist)
    signoff_environment(monkeypatch, tmp_path, setup)
    use_starting_sizing(monkeypatch)

    assert common.main(settling.measure, settling.FIGURE) == 0
    printed = capsys.readouterr()
    assert printed.out.strip() == f"{settling.FIGURE} = {settling.WINDOW * 1e6:g}"
    assert "has not started" in printed.err


def test_die_without_a_dc_reading_prints_the_window(tmp_path, monkeypatch):
    setup = common.own_setup("ss", tmp_path)
    p = setup.sizing["p"]
    values = {f"trim_vbe{branch}_{k}": level for branch, level in ((1, 0.6022), (2, 0.6389)) for k in range(p + 1)}
    values.update(dc_vbe1=0.12, dc_vbe2=0.13, dc_idd=-1e-9)

    def simulated(own_setup, bench, control, name):
        write_waveform(own_setup.folder / settling.WAVEFORM, GOOD_ROWS)
        return dict(values)

    monkeypatch.setattr(common, "simulate_lines", simulated)
    with pytest.raises(common.CircuitFailure) as raised:
        settling.measure(setup)
    assert raised.value.figure == settling.WINDOW * 1e6
    assert "no DC reading" in raised.value.reason


def test_truncated_log_still_exits_non_zero(tmp_path, monkeypatch, capsys):
    setup = common.own_setup("ss", tmp_path, sizing=frontend.starting_sizing())
    setup.netlist = without_vp_kick(setup.netlist)
    signoff_environment(monkeypatch, tmp_path, setup)
    use_starting_sizing(monkeypatch)

    # the log of the real run, cut before its last labelled line
    real_run = common.runner.run

    def truncated(deck, folder, name):
        real_run(deck, folder, name)
        log = Path(folder) / f"{name}.log"
        lines = log.read_text().splitlines()
        end = max(index for index, line in enumerate(lines) if common.runner.END in line)
        return common.runner.parse(lines[:end - 1], name)

    monkeypatch.setattr(common.runner, "run", truncated)
    assert common.main(settling.measure, settling.FIGURE) == 1
    printed = capsys.readouterr()
    assert settling.FIGURE not in printed.out
    assert "truncated" in printed.err


# ---------------------------------------------------------------------------
# Loop time constant (DR-14)
# ---------------------------------------------------------------------------

def tail_time_constant(time, error, band=BAND):
    """Time constant of the exponential tail, fitted where the error is within 10 and 1/20 of the band."""
    large = numpy.flatnonzero(numpy.abs(error) >= band / 20)
    sign_changes = large[1:][numpy.diff(numpy.sign(error[large])) != 0]
    start = sign_changes[-1] if sign_changes.size else 0
    window = numpy.arange(len(time)) >= start
    window &= (numpy.abs(error) <= 10 * band) & (numpy.abs(error) >= band / 20)
    assert window.sum() >= 10
    slope = numpy.polyfit(time[window], numpy.log(numpy.abs(error[window])), 1)[0]
    return -1 / slope


def test_tail_fit_of_a_known_exponential():
    time = numpy.linspace(0, 5e-6, 500)
    assert tail_time_constant(time, 2.0 * numpy.exp(-time / 0.4e-6)) == pytest.approx(0.4e-6, rel=1e-6)


def loop_time_constant(setup):
    """Slower eigenvalue of the two-node model of the reference loop, VP and VN.

    VP carries the gates of every unit and of the three bias PMOS copies, and is held by
    the PMOS diode p2. VN carries the NMOS diode, the degenerated reference, n4 and the
    start-up sense, and is held by the NMOS diode. The reference feeds back with its
    transconductance divided by 1 + (gm + gmb + gds) R.
    """
    p = setup.sizing["p"]
    devices = {"p1": ("xbias.xp1", "p"), "p2": ("xbias.xp2", "p"), "p3": ("xbias.xp3", "p"),
               "diode": ("xbias.xdiode", "n"), "reference": ("xbias.xreference", "n"),
               "n4": ("xbias.xn4", "n"), "sense": ("xbias.xstartup_sense", "n")}
    devices.update({f"unit{k}": (f"xmirror.xunit{k}", "p") for k in range(p + 1)})
    probes = {"vrs": "v(xdut.xbias.rs)"}
    for name, (path, kind) in devices.items():
        for quantity in ("gm", "gmb", "gds", "cgg", "ids"):
            probes[f"{name}_{quantity}"] = f"@n.xdut.{path}.nsg13_lv_{kind}mos[{quantity}]"
    op = common.operating_point(setup, probes, name="loop")

    vp_gates = ["p1", "p2", "p3"] + [f"unit{k}" for k in range(p + 1)]
    vn_gates = ["diode", "reference", "n4", "sense"]
    c_vp = sum(op[f"{name}_cgg"] for name in vp_gates)
    c_vn = sum(op[f"{name}_cgg"] for name in vn_gates)
    resistance = op["vrs"] / op["reference_ids"]
    g_reference = op["reference_gm"] / (1 + (op["reference_gm"] + op["reference_gmb"]
                                             + op["reference_gds"]) * resistance)
    matrix = numpy.array([[-op["p2_gm"] / c_vp, -g_reference / c_vp],
                          [-op["p1_gm"] / c_vn, -op["diode_gm"] / c_vn]])
    eigenvalues = numpy.linalg.eigvals(matrix)
    assert numpy.all(eigenvalues.real < 0)
    return -1 / max(eigenvalues.real)


def test_settling_tail_against_loop_time_constant(tmp_path):
    """On the starting sizing, whose 8 um2 unit gates make the reference loop the slowest node."""
    sizing = frontend.starting_sizing()
    setup = common.own_setup("ss", tmp_path / "bench", sizing=sizing)
    result = settling.run(setup, frontend.starting_constants())
    fitted = tail_time_constant(result.waveform.time, result.readings - result.target_c)
    model = loop_time_constant(common.own_setup("ss", tmp_path / "op", sizing=sizing))
    assert model == pytest.approx(fitted, rel=0.2)


def test_chosen_sizing_settles_as_its_vbe1_slews(tmp_path):
    """With small unit gates the slowest node is VBE1, which one unit current charges (DR-14).

    Hand model: the unit current slews the 1 pF load from the EN-low VBE1 to its DC value,
    then VBE1 closes the rest with the time constant C*n*VT/I until the reading error falls
    below 0.1 C at the readout's slope against VBE1.
    """
    setup = common.own_setup("ss", tmp_path / "bench")
    constants = readout.load_constants()
    result = settling.run(setup, constants)
    unit = common.unit_currents(common.own_setup("ss", tmp_path / "op"))[0]

    load = 1e-12
    thermal = 1.018 * 1.380649e-23 * (setup.temp + 273.15) / 1.602176634e-19
    vbe1, vbe2 = result.waveform.vbe1[-1], result.waveform.vbe2[-1]
    dvbe = vbe2 - vbe1
    alpha = design.constants()["alpha"]
    slope = constants.a * alpha * (vbe1 + dvbe) / (vbe1 + alpha * dvbe) ** 2
    slew = load * (vbe1 - result.waveform.vbe1[0]) / unit
    tail = load * thermal / unit * math.log(thermal * slope / BAND)
    assert result.time_us == pytest.approx((slew + tail) * 1e6, rel=0.3)
