# ---------------------------------------------------------------------------
# test_design.py   tests of sizing.toml handling and the constants fit
# ---------------------------------------------------------------------------

import shutil

import pytest

from wimtherm import constants, design, readout

VALUES = {
    "sizing_digest": "0123456789abcdef",
    "a":             685.591984865603,
    "b":             -275.9842570794684,
    "alpha":         9.469938186228656,
    "residual_c":    0.0017782832117063663,
}


def written(tmp_path, text, name="sizing.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sizing_part(text):
    return text.split(design.GENERATED_MARK)[0].rstrip()


@pytest.fixture
def copy(tmp_path):
    return shutil.copyfile(design.SIZING, tmp_path / "sizing.toml")


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

def test_missing_sizing_file(tmp_path):
    with pytest.raises(design.DesignError):
        design.sizing(tmp_path / "nosuch.toml")


def test_garbled_sizing_file(tmp_path):
    with pytest.raises(design.DesignError):
        design.sizing(written(tmp_path, "[sizing\np = 7\n"))


@pytest.mark.parametrize("text", [
    "[unit]\nw = 2.0\n",
    "[sizing]\nm = 2\n",
    "[sizing]\np = 0\nm = 2\n",
    "[sizing]\np = -1\nm = 2\n",
    '[sizing]\np = "7"\nm = 2\n',
    "[sizing]\np = 7.0\nm = 2\n",
    "[sizing]\np = true\nm = 2\n",
], ids=["no sizing table", "no p", "p 0", "p -1", "p string", "p float", "p true"])
def test_unusable_p(tmp_path, text):
    with pytest.raises(design.DesignError):
        design.sizing(written(tmp_path, text))


# ---------------------------------------------------------------------------
# Readout constants
# ---------------------------------------------------------------------------

def test_sizing_without_readout_table(tmp_path):
    with pytest.raises(design.DesignError):
        design.constants(written(tmp_path, "[sizing]\np = 7\n"))


@pytest.mark.parametrize("key", ["a", "b", "sizing_digest"])
def test_readout_table_lacking_a_key(tmp_path, key):
    lines = [f'{name} = "{value}"' if isinstance(value, str) else f"{name} = {value!r}"
             for name, value in VALUES.items() if name != key]
    with pytest.raises(design.DesignError):
        design.constants(written(tmp_path, "[sizing]\np = 7\n\n[readout]\n" + "\n".join(lines) + "\n"))


def test_write_constants_twice(copy):
    original = copy.read_text()
    first = dict(VALUES, a=600.0, b=-250.0)

    design.write_constants(first, copy)
    design.write_constants(VALUES, copy)

    text = copy.read_text()
    assert sizing_part(text) == sizing_part(original)
    assert text.startswith(sizing_part(original) + "\n")
    assert text.splitlines().count("[readout]") == 1
    assert text.count(design.GENERATED_MARK) == 1
    assert design.constants(copy) == VALUES
    assert design.sizing(copy) == design.sizing(design.SIZING)


def test_write_constants_without_earlier_part(copy):
    original = sizing_part(copy.read_text()) + "\n"
    copy.write_text(original)

    design.write_constants(VALUES, copy)

    text = copy.read_text()
    assert text.startswith(original)
    assert text.splitlines().count("[readout]") == 1
    assert design.constants(copy) == VALUES


# ---------------------------------------------------------------------------
# Constants fit
# ---------------------------------------------------------------------------

# VBE = VG - c*(T + 273.15) and dVBE = d*(T + 273.15), so VBE + (c/d)*dVBE = VG and
# mu(c/d) = c*(T + 273.15)/VG is exactly linear. T = (VG/c)*mu - 273.15.
VG = 1.2
C  = 0.0019


def dies(d, temps):
    return [readout.Die(vbe=VG - C * (temp + 273.15), dvbe=d * (temp + 273.15)) for temp in temps]


@pytest.mark.parametrize("d", [0.000175, 0.000150])
def test_fit_on_exact_model(d):
    temps = constants.FIT_TEMPS
    synthetic = dies(d, temps)

    fitted = constants.fit(synthetic, temps)

    assert fitted["alpha"] == pytest.approx(C / d, rel=1e-3)
    assert fitted["a"] == pytest.approx(VG / C, rel=1e-4)
    assert fitted["b"] == pytest.approx(-273.15, abs=1e-3)
    assert fitted["residual_c"] < 1e-6
    for die, temp in zip(synthetic, temps):
        assert fitted["a"] * readout.mu(die, fitted["alpha"]) + fitted["b"] == pytest.approx(temp, abs=1e-6)


def test_fit_follows_its_input():
    temps = constants.FIT_TEMPS
    low = constants.fit(dies(0.000175, temps), temps)["alpha"]
    high = constants.fit(dies(0.000150, temps), temps)["alpha"]

    # c/d is 10.857 against 12.667
    assert high - low == pytest.approx(1.8095, abs=0.01)
