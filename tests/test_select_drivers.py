# ---------------------------------------------------------------------------
# test_select_drivers.py   select_drivers layout and its plan
# ---------------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from wimtherm import design, kit
from wimtherm.cells import select_drivers, unit_mirror


def sized(p=None):
    sizing = copy.deepcopy(design.sizing())
    if p is not None:
        sizing["p"] = p
    return sizing


def drawn(sizing, pitch=None):
    layout = kit.new_layout()
    cell = layout.create_cell(select_drivers.NAME)
    extent, pins = select_drivers.draw(cell, sizing, pitch)
    return layout, cell, extent, pins


def labels(cell):
    """Port name to the metal layers its labels lie on, from the cell's own shapes."""
    layout = cell.layout()
    found = {}
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(kit.layer_info(f"{metal}.text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text.string, []).append(metal)
    return found


def gates(cell):
    """Centres of the NMOS and PMOS gates (GatPoly over Activ), each sorted by x."""
    channels = (kit.region(cell, "GatPoly") & kit.region(cell, "Activ")).merged()
    implant = kit.region(cell, "pSD")
    found = {"n": [], "p": []}
    for polygon in channels.each():
        kind = "p" if not (implant & db.Region(polygon)).is_empty() else "n"
        found[kind].append(polygon.bbox().center())
    return {kind: sorted(centres, key=lambda point: point.x) for kind, centres in found.items()}


# ---------------------------------------------------------------------------
# Pins and labels
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("p", [3, 15])
def test_selb_and_sel_on_the_bottom_edge_in_the_mirrors_order(p):
    _, _, extent, pins = drawn(sized(p))
    assert list(pins) == select_drivers.ports(p)
    order = [port for k in range(p + 1) for port in (f"SELB{k}", f"SEL{k}")]
    assert all(pins[port][0] == "Metal2" and pins[port][1].bottom == extent.bottom for port in order)
    centres = [pins[port][1].center().x for port in order]
    assert centres == sorted(centres) and len(set(centres)) == len(order)


@pytest.mark.parametrize("p", [3, 15])
def test_pins_stand_at_the_mirrors_pitch_and_spacing(p):
    sizing = sized(p)
    mirror = unit_mirror.plan(sizing)
    _, _, _, pins = drawn(sizing)
    for port, index in (("SELB", 0), ("SEL", 1)):
        centres = [pins[f"{port}{k}"][1].center().x for k in range(p + 1)]
        offset = centres[0] - mirror.select_x(0)[index]
        assert [x - offset for x in centres] == [mirror.select_x(k)[index] for k in range(p + 1)], port


@pytest.mark.parametrize("p", [3, 15])
def test_sel_runs_from_the_top_edge_to_the_bottom_edge(p):
    layout, cell, extent, pins = drawn(sized(p))
    metal2 = kit.region(cell, "Metal2").merged()
    for k in range(p + 1):
        line = metal2.interacting(db.Region(pins[f"SEL{k}"][1]))
        assert line.count() == 1
        assert line.bbox().bottom == extent.bottom and line.bbox().top == extent.top
        assert line.interacting(db.Region(pins[f"SELB{k}"][1])).is_empty()


@pytest.mark.parametrize("p", [3, 15])
def test_every_port_is_labelled_once_on_metal(p):
    layout, cell, _, _ = drawn(sized(p))
    found = labels(cell)
    assert sorted(found) == sorted(select_drivers.ports(p))
    assert all(len(metals) == 1 for metals in found.values())
    assert found["VDD"] == found["VSS"] == ["Metal1"]


def test_plan_gives_the_drawn_pins():
    sizing = sized(7)
    plan = select_drivers.plan(sizing, 1560)
    _, _, extent, pins = drawn(sizing, 1560)
    assert (extent.width(), extent.height()) == (plan.width, plan.height)
    for k in range(plan.p + 1):
        assert pins[f"SEL{k}"][1] == db.Box(*plan.sel_pin(k))
        assert pins[f"SELB{k}"][1] == db.Box(*plan.selb_pin(k))


# ---------------------------------------------------------------------------
# Devices and pitch
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("p", [3, 15])
def test_one_nmos_and_one_pmos_per_inverter_at_the_pitch(p):
    sizing = sized(p)
    layout, cell, _, _ = drawn(sizing)
    found = gates(cell)
    pitch = select_drivers.plan(sizing).pitch
    assert len(found["n"]) == len(found["p"]) == p + 1
    assert [point.x for point in found["n"]] == [point.x for point in found["p"]]
    steps = {second.x - first.x for first, second in zip(found["n"], found["n"][1:])}
    assert steps == {pitch}
    assert all(pmos.y > nmos.y for nmos, pmos in zip(found["n"], found["p"]))


@pytest.mark.parametrize("p", [3, 15])
def test_larger_pitch_is_honoured(p):
    sizing = sized(p)
    pitch = unit_mirror.plan(sizing).pitch + 40
    layout, cell, _, pins = drawn(sizing, pitch)
    found = gates(cell)
    assert {second.x - first.x for first, second in zip(found["n"], found["n"][1:])} == {pitch}
    assert {pins[f"SEL{k + 1}"][1].left - pins[f"SEL{k}"][1].left for k in range(p)} == {pitch}


def test_pitch_below_the_smallest_is_refused():
    sizing = sized()
    smallest = select_drivers.plan(sizing).minimum_pitch
    assert select_drivers.plan(sizing, smallest).pitch == smallest
    with pytest.raises(select_drivers.PitchError):
        select_drivers.plan(sizing, smallest - select_drivers.GRID)
    with pytest.raises(select_drivers.PitchError):
        select_drivers.layout(sizing, smallest - select_drivers.GRID)
    with pytest.raises(select_drivers.PitchError):
        select_drivers.plan(sizing, smallest + 1)


@pytest.mark.parametrize("driver, pitch", [((0.3, 0.3, 0.13), None), ((0.15, 0.15, 0.13), None),
                                           ((0.58, 1.0, 0.885), 1785), ((0.3, 0.3, 0.13), 1345)])
def test_every_shape_lies_on_the_drawing_grid(driver, pitch):
    sizing = sized(4)
    sizing["driver"] = dict(zip(("wn", "wp", "l"), driver))
    layout, cell = select_drivers.layout(sizing, pitch)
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
                    if point.x % select_drivers.GRID or point.y % select_drivers.GRID]
    assert not off, off[:5]


def test_default_pitch_and_spacing_are_the_mirrors():
    sizing = sized()
    mirror, row = unit_mirror.plan(sizing), select_drivers.plan(sizing)
    assert (row.pitch, row.spacing) == (mirror.pitch, mirror.select_spacing)
    assert row.minimum_pitch <= row.pitch


def test_mirror_pitch_below_the_drivers_smallest_is_refused():
    sizing = sized()
    sizing["driver"] = {"wn": 0.58, "wp": 1.0, "l": 0.885}
    assert select_drivers.plan(sizing, 1785).pitch == 1785
    with pytest.raises(select_drivers.PitchError, match="below the smallest legal pitch"):
        select_drivers.plan(sizing)


@pytest.mark.parametrize("spacing, refused", [(460, False), (455, True)])
def test_mirror_spacing_below_the_smallest_is_refused(monkeypatch, spacing, refused):
    monkeypatch.setattr(unit_mirror.Plan, "select_spacing", property(lambda plan: spacing))
    sizing = sized()
    if refused:
        with pytest.raises(select_drivers.PitchError, match="spacing of 455 nm lies below the smallest of 460 nm"):
            select_drivers.plan(sizing)
    else:
        assert select_drivers.plan(sizing).spacing == spacing
