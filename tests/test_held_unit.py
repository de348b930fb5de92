# ---------------------------------------------------------------------------
# test_held_unit.py   unit current of the held rotation
# ---------------------------------------------------------------------------

import pytest

from runs.sampled_load import held_unit
from wimtherm.benches import common
from wimtherm.spice import runner


def fake_log(monkeypatch, text):
    decks = []

    def run(deck, _folder, name="run"):
        decks.append(deck)
        lines = [] if text is None else [f"{runner.LABEL}_unit = {text}"]
        return runner.parse(lines + [f"{runner.LABEL}_{runner.END} = 1"], name)

    monkeypatch.setattr(runner, "run", run)
    return decks


@pytest.mark.parametrize("rotation, other", [(2, 0), (0, 2)], ids=["unit 2", "unit 0"])
def test_current_of_the_unit_in_its_own_rotation(tmp_path, monkeypatch, rotation, other):
    decks = fake_log(monkeypatch, "-3.130088e-07")
    current = held_unit.own_rotation_current(common.own_setup("ss", tmp_path), rotation)
    assert current == 3.130088e-07
    assert f"alter Vrot dc={rotation}\n" in decks[0]
    assert f"xmirror.xunit{rotation}.nsg13_lv_pmos[ids]" in decks[0]
    assert f"xmirror.xunit{other}." not in decks[0]


@pytest.mark.parametrize("text, error", [(None, common.BenchError), ("3.13e-0.7", runner.SimulationError),
                                         ("nan", runner.SimulationError)],
                         ids=["missing", "garbled", "nan"])
def test_unusable_current_fails(tmp_path, monkeypatch, text, error):
    fake_log(monkeypatch, text)
    with pytest.raises(error):
        held_unit.own_rotation_current(common.own_setup("ss", tmp_path), 1)
