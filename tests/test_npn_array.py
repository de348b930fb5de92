# ---------------------------------------------------------------------------
# test_npn_array.py   tests of the npn array and ring generators
# ---------------------------------------------------------------------------

import pytest

from wimtherm.cells import guard_ring, npn_array, pair
from wimtherm.cells import geometry as g


@pytest.mark.parametrize("m", [1, 3, 5])
def test_multiplicity_without_centroid_is_refused(m):
    with pytest.raises(ValueError, match="common-centroid"):
        npn_array.grid(m)


@pytest.mark.parametrize("m, positions", [(2, 16), (4, 24)])
def test_netlist_counts(m, positions):
    lines = npn_array.netlist(m).splitlines()
    assert lines[0] == f".subckt npn_array_m{m} C1 B1 C2 B2 E VSS"
    assert sum(line.startswith("XQ1_") for line in lines) == m
    assert sum(line.startswith("XQ2_") for line in lines) == m
    assert sum(line.startswith("XD") for line in lines) == positions - 2 * m


@pytest.mark.parametrize("m", [2, 4])
def test_every_port_is_labelled_in_the_top_cell(m):
    layout, cell = npn_array.layout(m)
    labels = set()
    for metal in ("Metal1", "Metal3"):
        labels |= {shape.text.string for shape in g.shapes(cell, f"{metal}.text").each() if shape.is_text()}
    assert labels == set(npn_array.PORTS)


def test_ring_contacts_keep_their_spacing():
    centres = guard_ring.contacts(g.box(0, 0, 10000, 10000), guard_ring.WIDTH)
    assert len(centres) == len(set(centres))
    pitch = g.CONT_SIZE + g.CONT_SPACE
    for index, (x, y) in enumerate(centres):
        for other_x, other_y in centres[index + 1:]:
            assert max(abs(x - other_x), abs(y - other_y)) >= pitch


def test_pair_shares_one_ring_side():
    layout, top = pair.guard_ring_pair_layout()
    single, _ = guard_ring.layout()
    width = single.top_cells()[0].bbox().width()
    assert top.bbox().width() == 2 * width - (guard_ring.WIDTH + 2 * guard_ring.PSD_ENCLOSURE)


def test_pair_netlist_ports():
    first = pair.npn_array_pair_netlist(2).splitlines()
    header = next(line for line in first if line.startswith(".subckt npn_array_m2_pair"))
    assert header.split()[2:] == ["C1_0", "B1_0", "C2_0", "B2_0", "E_0",
                                  "C1_1", "B1_1", "C2_1", "B2_1", "E_1", "VSS"]
