# ---------------------------------------------------------------------------
# test_kit.py   tests of kit paths, layers and PCells
# ---------------------------------------------------------------------------

import re

import pytest

from wimtherm import kit


def edi_map():
    """Drawing layers of the kit's stream map, a second source for the layer numbers."""
    path = kit.klayout_tech() / "tech" / "sg13g2.map"
    layers = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1].startswith("NET") and re.fullmatch(r"\d+", fields[2]):
            layers[fields[0]] = (int(fields[2]), int(fields[3]))
    return layers


def test_layers_agree_with_stream_map():
    stream = edi_map()
    for name in ("Metal1", "Metal2", "Metal3"):
        assert kit.layer(name) == stream[name]


@pytest.mark.parametrize("name, expected", [("Activ", (1, 0)), ("Cont", (6, 0)), ("pSD", (14, 0)),
                                            ("Metal1.text", (8, 25)), ("EmWind", (33, 0))])
def test_layer_numbers(name, expected):
    assert kit.layer(name) == expected


def test_unknown_layer_fails():
    with pytest.raises(kit.KitError, match="not in the layer map"):
        kit.layer("Metal9")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.kit_root("nokit")


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech" / "klayout" / "tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="layer map"):
        kit.layer_map("nokit")


def test_npn_pcell_is_drawn():
    layout = kit.new_layout()
    device = kit.pcell(layout, "npn13G2", le="0.9u", we="0.07u")
    assert not device.bbox().empty()


def test_unknown_pcell_fails():
    layout = kit.new_layout()
    with pytest.raises(kit.KitError, match="PCell nopcell"):
        kit.pcell(layout, "nopcell")
