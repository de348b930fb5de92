# ---------------------------------------------------------------------------
# test_wiring.py   wiring capacitance of each net of an extracted netlist
# ---------------------------------------------------------------------------

import pytest

from wimtherm.extract import wiring

# pieces as an extraction with wire resistance names them, hand totals below
NETLIST = """\
* two nets over substrate, coupled
.subckt top VDD VSS VBE1 VBE2
X0 VBE1__label3xt0 vbe1 VSS VSS npn13G2
Rw0 VBE1 VBE1__label3xn0 12.5
Cw0 VBE1 VSS 2e-15
Cw1 VBE1__label3xn0 VSS 1.5f
Cw2 VBE1__label3xn0 VBE2__label4xt1 0.5e-15
Cw3 VBE1 VBE1__label3xn0 9e-15
Cw4 vbe2 VSS 3e-15
.ends top
"""


def test_each_net_sums_its_pieces_and_couplings():
    totals = wiring.capacitance(NETLIST)
    assert wiring.of(totals, "VBE1") == pytest.approx(2e-15 + 1.5e-15 + 0.5e-15, rel=1e-12)
    assert wiring.of(totals, "VBE2") == pytest.approx(3e-15 + 0.5e-15, rel=1e-12)
    assert wiring.of(totals, "vss") == pytest.approx(2e-15 + 1.5e-15 + 3e-15, rel=1e-12)


def test_a_capacitor_within_one_net_adds_nothing():
    totals = wiring.capacitance(NETLIST)
    assert wiring.of(totals, "VBE1") < 5e-15


def test_every_capacitor_is_listed_once():
    assert sum(value for _, _, value in wiring.capacitors(NETLIST)) == pytest.approx(16.5e-15, rel=1e-12)


@pytest.mark.parametrize("line, message", [
    ("Cw9 VBE1 VSS", "two nodes and a value"),
    ("Cw9 VBE1 VSS 1e-15 m=2", "two nodes and a value"),
    ("Cw9 VBE1 VSS one", "not a number"),
    ("Cw9 VBE1 VSS -1e-15", "negative"),
    ("Cw9 VBE1 VSS nan", "not a number"),
    ("Cw9 VBE1 VSS 1e999", "negative or not finite"),
])
def test_garbled_capacitor_fails(line, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitance(NETLIST.replace(".ends top", f"{line}\n.ends top"))


def test_continued_capacitor_is_read_whole():
    text = NETLIST.replace("Cw4 vbe2 VSS 3e-15", "Cw4 vbe2 VSS\n+ 3e-15")
    assert wiring.of(wiring.capacitance(text), "VBE2") == pytest.approx(3.5e-15, rel=1e-12)


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.capacitance("\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")))


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="VP has no wiring capacitance"):
        wiring.of(wiring.capacitance(NETLIST), "VP")
