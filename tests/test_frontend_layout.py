# ---------------------------------------------------------------------------
# test_frontend_layout.py   thermal_frontend drawn whole, its arrangements and area
# ---------------------------------------------------------------------------

import copy
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from wimtherm import design, kit
from wimtherm.cells import bias_generator, npn_array, select_drivers, thermal_frontend, unit_mirror
from wimtherm.sizing import area

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
SIZES  = [(3, 2), (3, 4), (7, 2), (15, 4)]


def sized(p, m):
    sizing = copy.deepcopy(design.sizing())
    sizing.update(p=p, m=m)
    return sizing


def drawn(sizing, arrangement):
    """Layout and top cell of one arrangement; the layout must outlive the cell."""
    layout = kit.new_layout()
    cell = layout.create_cell(thermal_frontend.NAME)
    thermal_frontend.draw(cell, sizing, arrangement)
    return layout, cell


def labels(cell):
    """Port name to (metal, text position) of every label in the cell itself."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        index = layout.find_layer(kit.layer_info(f"{metal}.text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    return found


# ---------------------------------------------------------------------------
# Drawn cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", SIZES)
def test_every_port_is_labelled_once_on_the_top_edge(arrangement, p, m):
    _layout, cell = drawn(sized(p, m), arrangement)
    found = labels(cell)
    assert sorted(found) == sorted(thermal_frontend.ports(p))
    top = cell.bbox().top
    for port, places in found.items():
        assert len(places) == 1, port
        metal, position = places[0]
        assert metal == "Metal3", port
        assert top - 200 <= position.y <= top, port


@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", SIZES)
def test_each_block_is_placed_once(arrangement, p, m):
    _layout, cell = drawn(sized(p, m), arrangement)
    placed = sorted(instance.cell.name for instance in cell.each_inst())
    assert placed == sorted([bias_generator.NAME, npn_array.name(m), unit_mirror.NAME, select_drivers.NAME])


def drawn_region(instance):
    """Every drawn shape of a placed block, on all layers, in the top cell's coordinates."""
    layout = instance.cell.layout()
    region = db.Region()
    for index in layout.layer_indexes():
        region += db.Region(instance.cell.begin_shapes_rec(index))
    return region.transformed(instance.cplx_trans).merged()


@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", SIZES)
def test_blocks_share_no_shape(arrangement, p, m):
    """The mirror stands inside the bias generator's box, in its free corner, so shapes are compared."""
    _layout, cell = drawn(sized(p, m), arrangement)
    regions = {instance.cell.name: drawn_region(instance) for instance in cell.each_inst()}
    assert not any(region.is_empty() for region in regions.values())
    names = sorted(regions)
    for index, one in enumerate(names):
        for other in names[index + 1:]:
            assert (regions[one] & regions[other]).is_empty(), (one, other)


def block_pins(cell, name, sizing):
    """Port name to Metal2 pin box of a placed block, read from its own labelled layout."""
    drawings = {unit_mirror.NAME: unit_mirror.layout, select_drivers.NAME: select_drivers.layout}
    instance = next(instance for instance in cell.each_inst() if instance.cell.name == name)
    own_layout, own = drawings[name](sizing)
    pins = db.Region(own.shapes(own_layout.layer(kit.layer_info("Metal2.pin"))))
    found = {}
    for shape in own.shapes(own_layout.layer(kit.layer_info("Metal2.text"))).each():
        spot = shape.text.trans.disp
        box = next(polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(spot))
        found[shape.text.string] = box.transformed(instance.trans)
    return found


def select_ports(p):
    return [port for k in range(p + 1) for port in (f"SELB{k}", f"SEL{k}")]


@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", SIZES)
def test_driver_pins_line_up_with_the_mirror_pins(arrangement, p, m):
    sizing = sized(p, m)
    _layout, cell = drawn(sizing, arrangement)
    mirror = block_pins(cell, unit_mirror.NAME, sizing)
    drivers = block_pins(cell, select_drivers.NAME, sizing)
    order = select_ports(p)
    for pins in (mirror, drivers):
        centres = [pins[port].center().x for port in order]
        assert centres == sorted(centres) and len(set(centres)) == len(order)
        for prefix in ("SELB", "SEL"):
            steps = {pins[f"{prefix}{k + 1}"].center().x - pins[f"{prefix}{k}"].center().x for k in range(p)}
            assert steps == {unit_mirror.plan(sizing).pitch}, prefix
    assert [drivers[port].center().x for port in order] == [mirror[port].center().x for port in order]
    assert all(drivers[port].bottom > mirror[port].top for port in order)


@pytest.mark.parametrize("arrangement", thermal_frontend.ARRANGEMENTS)
@pytest.mark.parametrize("p, m", SIZES)
def test_selection_routes_are_single_metal2_shapes_that_do_not_cross(arrangement, p, m):
    """Each join is one Metal2 shape of the top cell, straight or with one jog, from a driver pin to
    the mirror pin of the same name, touching no other pin and holding no via."""
    sizing = sized(p, m)
    layout, cell = drawn(sizing, arrangement)
    own = lambda name: db.Region(cell.shapes(layout.layer(kit.layer_info(name))))
    routes = own("Metal2").merged()
    vias = own("Via1") + own("Via2")
    pins = {(block, port): box for block in (unit_mirror.NAME, select_drivers.NAME)
            for port, box in block_pins(cell, block, sizing).items() if port in select_ports(p)}
    for port in select_ports(p):
        route = routes.interacting(db.Region(pins[(select_drivers.NAME, port)]))
        assert route.count() == 1, port
        touched = {key for key, box in pins.items() if not route.interacting(db.Region(box)).is_empty()}
        assert touched == {(unit_mirror.NAME, port), (select_drivers.NAME, port)}, port
        assert len(list(next(route.each()).each_point_hull())) <= 8, port
        assert vias.interacting(route).is_empty(), port


def test_top_level_leaves_metal4_and_above_free():
    layout, cell = thermal_frontend.layout(design.sizing())
    for name in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        index = layout.find_layer(kit.layer_info(name))
        assert index is None or cell.shapes(index).is_empty(), name


def test_unknown_arrangement_fails():
    with pytest.raises(thermal_frontend.FloorplanError, match="no arrangement 'ring'"):
        drawn(design.sizing(), "ring")


# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("areas, expected", [
    ([2086.6, 2515.0], 0),
    ([2515.0, 2086.6], 1),
    ([2500.0, 2500.0], 0),
], ids=["first", "second", "tie keeps the first"])
def test_least_area_in_both_orders(areas, expected):
    assert thermal_frontend.least(areas) == expected


def test_no_arrangement_fails():
    with pytest.raises(thermal_frontend.FloorplanError, match="no arrangement could be drawn"):
        thermal_frontend.least([])


@pytest.mark.parametrize("p, m, expected", [(3, 2, "beside"), (15, 4, "under")])
def test_the_smaller_arrangement_is_kept(p, m, expected):
    arrangement, _layout, cell = thermal_frontend.smallest(sized(p, m))
    assert arrangement == expected
    for other, _other_layout, drawing in thermal_frontend.drawings(sized(p, m)):
        assert cell.bbox().area() <= drawing.bbox().area(), other


# ---------------------------------------------------------------------------
# Study area against signoff's
# ---------------------------------------------------------------------------

def test_study_area_against_signoffs_area(tmp_path):
    """The study's area of the committed sizing within 5 % of signoff's thermal_frontend.area_um2.

    signoff's lvs check measures the area, so it runs alone on views written into a copy of
    the configuration.
    """
    shutil.copytree(design.ROOT / "signoff", tmp_path / "signoff")
    subprocess.run([sys.executable, "-m", "wimtherm.build", "--out", str(tmp_path / "build")],
                   cwd=design.ROOT, check=True, capture_output=True)
    run = subprocess.run(["signoff", "run", "signoff/thermal_frontend.toml", "--only", "lvs"],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((tmp_path / "build" / "signoff" / "thermal_frontend" / "report.json").read_text())
    signed = report["figures"]["thermal_frontend.area_um2"]

    study = area.area_um2(design.sizing())
    assert study == pytest.approx(signed, rel=0.05)
