# ---------------------------------------------------------------------------
# test_frontend.py   front-end schematic, sizing and readout constants
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from wimtherm import constants, design, readout
from wimtherm.cells import bias_generator, rppd_array, select_drivers, thermal_frontend, unit_mirror
from wimtherm.spice import deck

KIT_SUBCIRCUITS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2"}


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line and line[0] not in "*."]


@pytest.mark.parametrize("p", [3, 7, 15])
def test_ports_follow_p(p):
    sizing = dict(design.sizing(), p=p)
    header = next(line for line in thermal_frontend.netlist(sizing).splitlines()
                  if line.startswith(f".subckt {thermal_frontend.NAME} "))
    assert header.split()[2:] == thermal_frontend.ports(p)
    assert len(thermal_frontend.ports(p)) == p + 6
    mirror = unit_mirror.netlist(sizing)
    assert sum(line.startswith("Xunit") for line in mirror.splitlines()) == p + 1
    assert sum(line.startswith("Xto_vbe") for line in mirror.splitlines()) == 2 * (p + 1)
    assert sum(line.startswith("Xp") for line in select_drivers.netlist(sizing).splitlines()) == p + 1


def test_signoff_ports_match_the_sizing():
    config = tomllib.loads(open(design.ROOT / "signoff" / "thermal_frontend.toml").read())
    cells = {cell["name"]: cell["ports"].split() for cell in config["cell"] if "ports" in cell}
    p = design.sizing()["p"]
    assert cells[thermal_frontend.NAME] == thermal_frontend.ports(p)
    assert cells[unit_mirror.NAME] == unit_mirror.ports(p)
    own = [port for port in unit_mirror.ports(p) if port != "VDD"]
    assert cells[f"{unit_mirror.NAME}_pair"] == [f"{port}_{index}" for index in (0, 1) for port in own] + ["VDD"]


def test_no_ideal_element_in_any_cell():
    subcircuits = set(re.findall(r"^\.subckt (\S+)", thermal_frontend.netlist(design.sizing()), re.M))
    for fields in instances(thermal_frontend.netlist(design.sizing())):
        assert fields[0][0] in "Xx", f"{fields[0]} is not a kit device or a subcircuit"
        model = next(field for field in reversed(fields) if "=" not in field)
        assert model in KIT_SUBCIRCUITS | subcircuits, f"{fields[0]} uses {model}"


def test_reference_transistor_is_the_degenerated_nmos():
    lines = [line.split() for line in bias_generator.netlist(design.sizing()).splitlines()]
    reference = next(fields for fields in lines if fields and fields[0] == "X" + bias_generator.REFERENCE)
    diode = next(fields for fields in lines if fields and fields[0] == "Xdiode")
    assert reference[5] == "sg13_lv_nmos"
    assert reference[3] == "RS" and diode[3] == "VSS"
    assert reference[2] == diode[2] == "VN"
    assert f"m={design.sizing()['reference']['k']}" in reference
    resistor = next(fields for fields in lines if fields and fields[0] == "Xresistor")
    assert resistor[1:] == ["RS", "VSS", "VSS", rppd_array.NAME]


def test_committed_constants_belong_to_the_committed_sizing():
    readout.load_constants()


def test_committed_constants_match_a_fresh_fit(tmp_path):
    committed = design.constants()
    fitted = constants.fit(constants.typical_dies(design.sizing(), tmp_path), constants.FIT_TEMPS)
    assert fitted["a"] == pytest.approx(committed["a"], rel=1e-6)
    assert fitted["b"] == pytest.approx(committed["b"], abs=1e-4)


def test_own_corners_are_the_locked_ones():
    limits = tomllib.loads(open(design.ROOT / "signoff" / "thermal_frontend.limits.toml").read())
    for corner in limits["corner"]:
        own = deck.CORNERS[corner["name"]]
        assert (own.process, own.vdd, own.temp) == (corner["process"], corner["vdd"], corner["temp"])
        assert (own.res, own.cap, own.hbt) == tuple(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    assert set(deck.CORNERS) == {corner["name"] for corner in limits["corner"]}


def test_model_header_names_the_corner_libraries():
    header = deck.model_header("ss", seed=4)
    assert "mos_ss_mismatch" in header and "res_wcs_mismatch" in header and "hbt_wcs_mismatch" in header
    assert ".option seed=4" in header and ".temp 20" in header and ".param vdd=1.08" in header
    assert "mismatch" not in deck.model_header("ff")
