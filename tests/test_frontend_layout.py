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
    ([2325.2, 2724.5], 0),
    ([2724.5, 2325.2], 1),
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
