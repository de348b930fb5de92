# ---------------------------------------------------------------------------
# test_unit_mirror.py   unit_mirror layout, its plan and its pair
# ---------------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from wimtherm import design, kit
from wimtherm.cells import pair, unit_mirror


def sized(p=None, unit=None):
    sizing = copy.deepcopy(design.sizing())
    if p is not None:
        sizing["p"] = p
    if unit is not None:
        sizing["unit"] = dict(zip(("w", "l"), unit))
    return sizing


def labels(cell):
    """Port name to the metal layer its label lies on, from the cell's own shapes."""
    layout = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(kit.layer_info(f"{metal}.text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text.string, []).append(metal)
    return found


def pcell_counts(cell):
    counts = {}
    for instance in cell.each_inst():
        child = instance.cell
        counts[child.pcell_parameter("ng")] = counts.get(child.pcell_parameter("ng"), 0) + 1
    return counts


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("p", [3, 7, 15])
def test_row_holds_units_dummies_and_switch_pairs(p):
    _, cell = unit_mirror.layout(sized(p))
    assert pcell_counts(cell) == {"1": p + 3, "2": p + 1}


@pytest.mark.parametrize("p", [3, 15])
def test_every_port_is_labelled_once_on_metal(p):
    _, cell = unit_mirror.layout(sized(p))
    found = labels(cell)
    assert sorted(found) == sorted(unit_mirror.ports(p))
    assert all(len(metals) == 1 for metals in found.values())
    assert found["VDD"] == ["Metal1"]


@pytest.mark.parametrize("unit", [(0.15, 0.13), (0.18, 1.19), (0.58, 3.965), (5.055, 0.885), (10.0, 10.0)])
def test_every_shape_lies_on_the_drawing_grid(unit):
    layout, cell = unit_mirror.layout(sized(4, unit))
    flat = layout.create_cell("flat")
    flat.copy_tree(cell)
    flat.flatten(True)
    off = []
    for index in layout.layer_indexes():
        for shape in flat.shapes(index).each():
            # the PCells annotate each device with its name at its centre, off the grid
            if shape.is_text() and not layout.get_info(index).name.endswith(".text"):
                continue
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            off += [(layout.get_info(index).name, point) for point in points
                    if point.x % unit_mirror.GRID or point.y % unit_mirror.GRID]
    assert not off, off[:5]


@pytest.mark.parametrize("unit", [(0.15, 0.13), (0.58, 3.965), (10.0, 10.0)])
def test_pitch_leaves_room_for_the_gate_contact(unit):
    plan = unit_mirror.plan(sized(3, unit))
    room = plan.pitch - plan.unit_width - plan.gate_pad_offset - unit_mirror.POLY_PAD - plan.endcap
    assert room >= unit_mirror.POLY_SPACE
    assert plan.pitch - plan.pair_length >= unit_mirror.ACTIV_GAP
    assert plan.pitch % unit_mirror.GRID == 0


def vp_line(cell):
    """Metal2 of the VP net: the merged Metal2 under the VP label."""
    layout = cell.layout()
    texts = cell.shapes(layout.layer(kit.layer_info("Metal2.text")))
    spots = db.Region([db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                       for shape in texts.each() if shape.text.string == "VP"])
    assert spots.count() == 1
    return kit.region(cell, "Metal2").merged().interacting(spots)


def unit_row(cell):
    """Units and dummies, left to right: the single-finger PCells."""
    row = [instance for instance in cell.each_inst() if instance.cell.pcell_parameter("ng") == "1"]
    return sorted(row, key=lambda instance: instance.bbox().left)


def vp_coupling(cell):
    """For each device of the unit row, the VP line's overlap with its Activ, its gate poly and its
    PCell box (dbu2), and the line's run across that box (dbu)."""
    layout = cell.layout()
    line = vp_line(cell)
    found = []
    for instance in unit_row(cell):
        def own(name):
            index = layout.layer(kit.layer_info(name))
            return db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)

        outline = db.Region(instance.bbox())
        covered = line & outline
        found.append(((line & own("Activ")).area(), (line & own("GatPoly")).area(), covered.area(),
                      covered.bbox().width()))
    return found


@pytest.mark.parametrize("p", [None, 7, 15])
def test_vp_line_crosses_every_unit_and_dummy_alike(p):
    _, cell = unit_mirror.layout(sized(p))
    found = vp_coupling(cell)
    count = (p or design.sizing()["p"]) + 3
    assert len(found) == count
    assert all(all(value > 0 for value in overlap) for overlap in found), found
    assert len(set(found)) == 1, found
    assert found[0][3] == unit_row(cell)[0].bbox().width()


def test_narrow_unit_is_measured_as_the_pcell_draws_it():
    # below 0.3 um the PCell widens source and drain to 0.3 um for their contacts
    plan = unit_mirror.plan(sized(3, (0.18, 1.19)))
    assert plan.unit_width == 300
    assert plan.endcap == 120


# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

def ring_holes(cell):
    ring = kit.region(cell, "Activ") - kit.region(cell, "pSD")
    return sum(polygon.holes() for polygon in ring.merged().each())


def test_pair_shares_one_ring_side():
    sizing = sized()
    single_layout, single = unit_mirror.layout(sizing)
    both_layout, both = pair.unit_mirror_pair_layout(sizing)
    assert ring_holes(single) == 1
    assert ring_holes(both) == 2
    width = single.bbox().width()
    assert both.bbox().width() == 2 * width - (unit_mirror.RING + 2 * unit_mirror.WELL_RING)
    found = labels(both)
    assert found["VDD"] == ["Metal1"]
    assert {name for name in found if name.endswith("_0")} == {f"{port}_0" for port in unit_mirror.ports(sizing["p"])
                                                               if port != "VDD"}


def test_pair_netlist_shares_vdd_only():
    sizing = sized()
    text = pair.unit_mirror_pair_netlist(sizing)
    header = next(line for line in text.splitlines() if line.startswith(".subckt unit_mirror_pair"))
    ports = header.split()[2:]
    assert ports.count("VDD") == 1 and ports[-1] == "VDD"
    assert len(ports) == 2 * (len(unit_mirror.ports(sizing["p"])) - 1) + 1
