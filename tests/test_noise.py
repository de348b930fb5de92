# ---------------------------------------------------------------------------
# test_noise.py   reading-noise bench, its band integral and hand comparisons
# ---------------------------------------------------------------------------

import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from wimtherm import design, readout
from wimtherm.benches import common, noise
from wimtherm.cells import devices
from wimtherm.spice import runner

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
HAND      = readout.Constants(a=704.0, b=-273.5, sizing_digest="hand")


# ---------------------------------------------------------------------------
# Slopes of the linearised reading
# ---------------------------------------------------------------------------

def test_slopes_against_a_finite_difference_of_the_readout():
    vbe1, vbe2, alpha, step = 0.6022, 0.6389, 12.73, 1e-7
    k1, k2 = noise.slopes(vbe1, vbe2, alpha, HAND)

    def reading(first, second):
        return readout.reading(readout.Die(first, second - first), alpha, HAND)

    assert k1 == pytest.approx((reading(vbe1 + step, vbe2) - reading(vbe1 - step, vbe2)) / (2 * step), rel=1e-6)
    assert k2 == pytest.approx((reading(vbe1, vbe2 + step) - reading(vbe1, vbe2 - step)) / (2 * step), rel=1e-6)

    # about -4.9 C/mV and +4.6 C/mV on the chosen sizing, nearly cancelling for a common shift
    assert -5.5e3 < k1 < -4.5e3 and 4.2e3 < k2 < 5.0e3


def hand_slopes(vbe1, vbe2, alpha, a):
    """dT/dVBE1 and dT/dVBE2 of T = A mu + B, mu = alpha dVBE / (VBE1 + alpha dVBE), dVBE = VBE2 - VBE1.

    With D = VBE1 + alpha (VBE2 - VBE1), dD/dVBE1 = 1 - alpha and dD/dVBE2 = alpha, so
    dmu/dVBE1 = (-alpha D - alpha dVBE (1 - alpha)) / D^2 = -alpha VBE2 / D^2 and
    dmu/dVBE2 = (alpha D - alpha dVBE alpha) / D^2 = alpha VBE1 / D^2.
    """
    denominator = (vbe1 + alpha * (vbe2 - vbe1)) ** 2
    return -a * alpha * vbe2 / denominator, a * alpha * vbe1 / denominator


def test_slopes_against_hand_values_at_one_die():
    # VBE1 0.6022 V, VBE2 0.6389 V, alpha 12.73, A 704 C:
    # D = 0.6022 + 12.73 x 0.0367 = 1.069391 V, D^2 = 1.143597 V^2, A alpha = 8961.92 C
    # k1 = -8961.92 x 0.6389 / 1.143597 = -5006.808 C/V, k2 = 8961.92 x 0.6022 / 1.143597 = 4719.204 C/V
    k1, k2 = noise.slopes(0.6022, 0.6389, 12.73, HAND)
    assert k1 == pytest.approx(-5006.80758, rel=1e-6)
    assert k2 == pytest.approx(4719.20414, rel=1e-6)
    assert (k1, k2) == pytest.approx(hand_slopes(0.6022, 0.6389, 12.73, HAND.a), rel=1e-12)

    # the review's first sizing read -4.88 C/mV and +4.60 C/mV
    assert k1 == pytest.approx(-4.88e3, rel=0.1)
    assert k2 == pytest.approx(4.60e3, rel=0.1)


# ---------------------------------------------------------------------------
# Band integral
# ---------------------------------------------------------------------------

def log_sweep(start, stop, per_decade=noise.POINTS_PER_DECADE):
    count = round(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (index / count) for index in range(count + 1)]


def test_flicker_density_integrates_to_its_hand_value():
    # S(f) = c^2 / f gives c^2 ln(100) from 1 Hz to 100 Hz
    frequency = log_sweep(1.0, 100.0)
    density = [0.078 / math.sqrt(f) for f in frequency]
    assert noise.band_rms(frequency, density) == pytest.approx(0.078 * math.sqrt(math.log(100)), rel=1e-9)


def test_white_density_integrates_to_its_hand_value():
    frequency = log_sweep(1.0, 100.0)
    assert noise.band_rms(frequency, [2e-3] * len(frequency)) == pytest.approx(2e-3 * math.sqrt(99), rel=1e-9)


def test_sweep_past_the_band_is_cut_at_its_edges():
    frequency = log_sweep(0.5, 200.0, per_decade=7)
    density = [0.078 / math.sqrt(f) for f in frequency]
    assert noise.band_rms(frequency, density) == pytest.approx(0.078 * math.sqrt(math.log(100)), rel=1e-9)


@pytest.mark.parametrize("start, stop, covered", [
    (1.0, 100.0, True), (0.99, 101.0, True), (1.01, 100.0, False), (1.0, 99.0, False),
], ids=["edges", "just outside", "just past 1 Hz", "just short of 100 Hz"])
def test_band_edges(start, stop, covered):
    frequency = log_sweep(start, stop)
    density = [0.05 / math.sqrt(f) for f in frequency]
    if covered:
        noise.band_rms(frequency, density)
    else:
        with pytest.raises(common.BenchError, match="not the band"):
            noise.band_rms(frequency, density)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0, 100.0], [0.1, math.nan, 0.01]),
    ([1.0, 10.0, 100.0], [0.1, -0.03, 0.01]),
    ([1.0, 10.0, 100.0], [0.1, 0.03]),
    ([1.0, 100.0, 10.0], [0.1, 0.01, 0.03]),
    ([1.0], [0.1]),
], ids=["nan", "negative", "short column", "frequency not increasing", "one point"])
def test_unusable_spectrum_fails(frequency, density):
    with pytest.raises(common.BenchError):
        noise.band_rms(frequency, density)


# ---------------------------------------------------------------------------
# Noise output and the printed figure
# ---------------------------------------------------------------------------

def write_spectrum(path, rows, header="frequency onoise_spectrum"):
    path.write_text("\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n")
    return path


def test_spectrum_file_reads(tmp_path):
    path = write_spectrum(tmp_path / "n.txt", [[1.0, 0.078], [10.0, 0.0247], [100.0, 0.0078]])
    assert noise.read_spectrum(path) == ([1.0, 10.0, 100.0], [0.078, 0.0247, 0.0078])


@pytest.mark.parametrize("damage", ["missing", "header", "garbled", "column"])
def test_damaged_spectrum_file_fails(tmp_path, damage):
    rows = [[1.0, 0.078], [10.0, 0.0247], [100.0, 0.0078]]
    header = "frequency onoise_spectrum"
    if damage == "header":
        header = "frequency inoise_spectrum"
    elif damage == "garbled":
        rows[1][1] = "0.02.47"
    elif damage == "column":
        rows[1] = rows[1][:1]
    path = tmp_path / "n.txt"
    if damage != "missing":
        write_spectrum(path, rows, header)
    with pytest.raises(common.BenchError):
        noise.read_spectrum(path)


def signoff_environment(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(common.deck.model_header("tt"))
    netlist.write_text(common.thermal_frontend.netlist(design.sizing()))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_TEMP": 35,
                        "SIGNOFF_VDD": 1.2, "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("damage", ["no file", "garbled"])
def test_bench_with_damaged_noise_output_exits_non_zero(tmp_path, monkeypatch, capsys, damage):
    signoff_environment(tmp_path, monkeypatch)
    real = common.simulate_lines

    def simulated(setup, bench, control, name):
        values = real(setup, bench, control, name)
        if name == "noise":
            for path in setup.folder.glob("noise_*.txt"):
                if damage == "no file":
                    path.unlink()
                else:
                    path.write_text(path.read_text().replace("e-", "e-x", 1))
        return values

    monkeypatch.setattr(common, "simulate_lines", simulated)
    assert common.main(noise.measure, noise.FIGURE) == 1
    assert f"{noise.FIGURE} =" not in capsys.readouterr().out


def test_noise_just_over_the_limit_fails_as_printed(tmp_path, monkeypatch, capsys):
    config = tomllib.loads((design.ROOT / "signoff" / "thermal_frontend.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "reading_noise")
    assert (row["figure"], row["max"]) == (f"noise.{noise.FIGURE}", 0.1)

    signoff_environment(tmp_path, monkeypatch)
    assert common.main(lambda setup: 0.1000001, noise.FIGURE) == 0
    printed = float(capsys.readouterr().out.split("=")[1])
    assert printed > row["max"]


@pytest.mark.parametrize("figures", [[0.12, 0.17, 0.15], [0.17, 0.15, 0.12]])
def test_noisiest_rotation_in_both_orders(figures):
    rotations = [noise.Rotation(k, 0.6, 0.64, -4.9e3, 4.6e3, rms_c=figure) for k, figure in enumerate(figures)]
    assert noise.worst(rotations).rms_c == 0.17


def test_noisiest_rotation_refuses_no_figure():
    with pytest.raises(common.BenchError):
        noise.worst([noise.Rotation(0, 0.6, 0.64, -4.9e3, 4.6e3, rms_c=math.nan)])
    with pytest.raises(common.BenchError):
        noise.worst([])


# ---------------------------------------------------------------------------
# Every rotation from its own noise plot
# ---------------------------------------------------------------------------
# The stand-in for ngspice below runs the bench's two decks. Each noise analysis adds a
# spectrum plot and an integrated plot, numbered on from noise1 as ngspice 45 numbers them,
# and wrdata writes the spectrum of the plot in use in ngspice's own format. The density of a
# reading is sqrt((c1 e1)^2 + (c2 e2)^2) / sqrt(f), with c1 and c2 the coefficients of its
# poly source on VBE1 and VBE2, and e1 and e2 the noise of the rotation selected at the time.

TRIMMED_ALPHA = 12.75

# VBE1 and VBE2 (V), then the noise of each at 1 Hz (V/sqrt(Hz)), of every rotation
ROTATION_VBE   = [(0.6022, 0.6389), (0.6010, 0.6395), (0.6031, 0.6380), (0.6016, 0.6392)]
ROTATION_NOISE = [(15e-6, 6e-6), (21e-6, 5e-6), (12e-6, 8e-6), (18e-6, 7e-6)]


def operating_values():
    """A trim die that trims to TRIMMED_ALPHA exactly, and rotations that differ at the run's point."""
    target = (readout.TRIM_TEMP - HAND.b) / HAND.a
    trim_dvbe = target * 0.6022 / (TRIMMED_ALPHA * (1 - target))
    values = {}
    for k, (vbe1, vbe2) in enumerate(ROTATION_VBE):
        values.update({f"trim_vbe1_{k}": 0.6022, f"trim_vbe2_{k}": 0.6022 + trim_dvbe, f"trim_idd_{k}": -4e-6,
                       f"op_vbe1_{k}": vbe1, f"op_vbe2_{k}": vbe2, f"op_idd_{k}": -4e-6})
    return values


def stand_in(deck, folder, name="run"):
    if name == "noise_op":
        return operating_values()
    assert name == "noise"

    lines = deck.splitlines()
    coefficients = {}
    for line in lines:
        if line.startswith("Eread"):
            fields = line.split()
            coefficients[fields[1]] = {fields[4]: float(fields[9]), fields[6]: float(fields[10])}

    plots, selected, rotation = [], None, None
    for line in lines[lines.index(".control") + 1:]:
        words = line.split()
        if line.startswith("alter Vrot"):
            rotation = int(float(line.split("=")[1]))
        elif words and words[0] == "noise":
            node = re.fullmatch(r"v\((\w+)\)", words[1]).group(1)
            per_decade, low, high = int(words[4]), float(words[5]), float(words[6])
            count = round(per_decade * math.log10(high / low))
            frequency = [low * 10 ** (index / per_decade) for index in range(count + 1)]
            e1, e2 = ROTATION_NOISE[rotation]
            c1, c2 = coefficients[node]["VBE1"], coefficients[node]["VBE2"]
            density = [math.hypot(c1 * e1, c2 * e2) / math.sqrt(f) for f in frequency]
            plots += [(frequency, density), None]
        elif words and words[0] == "setplot":
            selected = plots[int(words[1].removeprefix("noise")) - 1]
        elif words and words[0] == "wrdata":
            if selected is None:
                raise runner.SimulationError(name, [f"Error: no such vector {words[2]}"])
            rows = [f" {f:.8e}  {d:.8e} " for f, d in zip(*selected)]
            (Path(folder) / words[1]).write_text("\n".join([" frequency       onoise_spectrum", *rows]) + "\n")
    return {}


def test_each_rotation_is_read_from_its_own_noise_plot(tmp_path, monkeypatch):
    sizing = copy.deepcopy(design.sizing())
    sizing["p"] = len(ROTATION_VBE) - 1
    setup = common.own_setup("tt", tmp_path, sizing=sizing)
    setup.folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(runner, "run", stand_in)
    rotations = noise.run(setup, HAND)

    assert [item.rotation for item in rotations] == list(range(len(ROTATION_VBE)))
    for item, (vbe1, vbe2), (e1, e2) in zip(rotations, ROTATION_VBE, ROTATION_NOISE):
        k1, k2 = hand_slopes(vbe1, vbe2, TRIMMED_ALPHA, HAND.a)
        assert (item.k1, item.k2) == pytest.approx((k1, k2), rel=1e-9)

        # c / sqrt(f) gives c sqrt(ln 100) from 1 Hz to 100 Hz
        assert item.rms_c == pytest.approx(math.hypot(k1 * e1, k2 * e2) * math.sqrt(math.log(100)), rel=1e-6)

    # the figures differ, so that one plot read for every rotation is seen
    figures = [item.rms_c for item in rotations]
    assert max(figures) > 1.2 * min(figures)


# ---------------------------------------------------------------------------
# Simulated die and the hand comparisons
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    setup = common.own_setup("tt", folder / "bench")
    return setup, noise.run(setup), folder


def density_at(rotation, frequency):
    index = min(range(len(rotation.frequency)), key=lambda i: abs(rotation.frequency[i] - frequency))
    assert rotation.frequency[index] == pytest.approx(frequency, rel=1e-6)
    return rotation.density[index]


def test_band_integral_against_a_flicker_density(typical):
    """A pure 1/f density gives S(10 Hz) x 10 Hz x ln(100) from 1 Hz to 100 Hz."""
    _, rotations, _ = typical
    for rotation in rotations:
        flicker = density_at(rotation, 10.0) * math.sqrt(10.0 * math.log(100.0))
        assert rotation.rms_c == pytest.approx(flicker, rel=0.2)


def test_density_at_ten_hertz_against_the_branch_one_unit(typical):
    """The branch-1 unit's drain-current noise, simulated alone at its bias, through VT/I and k1.

    The unit feeds Q1, whose small-signal resistance is VT/I, and the reading weighs VBE1 by k1.
    The review found about 90 % of the noise power at 10 Hz in this unit.
    """
    setup, rotations, folder = typical
    held = rotations[0]
    op = common.operating_point(common.own_setup("tt", folder / "op"), {
        "vp": "v(xdut.vp)", "drain": "v(xdut.xmirror.d0)",
        "unit": common.device_current("xmirror.xunit0", "sg13_lv_pmos")})

    unit = setup.sizing["unit"]
    deck = ["branch-1 unit drain-current noise", setup.header.rstrip(),
            f"Vdd VDD 0 dc {setup.vdd} ac 1",
            f"Vgate G 0 {op['vp']:.12g}",
            f"Vdrain D 0 {op['drain']:.12g}",
            devices.mos("unit", "X", "G", "VDD", "VDD", "p", unit["w"], unit["l"]),
            "Vsense X D 0",
            "* 1 V per A, noiseless",
            "Hsense OUT 0 Vsense 1",
            ".control", "op", runner.echo("drain_current", "i(Vsense)"),
            "noise v(OUT) Vdd lin 1 10 10", "setplot noise1",
            runner.echo("current_density", "onoise_spectrum"),
            runner.end_line(), ".endc", ".end", ""]
    values = runner.run("\n".join(deck), folder / "unit", "unit")
    assert abs(values["drain_current"]) == pytest.approx(abs(op["unit"]), rel=0.01)

    thermal = BOLTZMANN * (setup.temp + 273.15) / CHARGE
    hand = abs(held.k1) * values["current_density"] * thermal / abs(op["unit"])
    assert hand == pytest.approx(density_at(held, 10.0), rel=0.25)
