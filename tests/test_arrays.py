# ---------------------------------------------------------------------------
# test_arrays.py   rppd_array and cmim_array: drawing, pairs, R and C
# ---------------------------------------------------------------------------

import copy
import math
import re
import tomllib

import pytest

from wimtherm import design, kit
from wimtherm.cells import cmim_array, pair, rppd_array
from wimtherm.spice import deck, runner

# from the kit's models: cap_cmim area and perimeter capacitance
CMIM_AREA    = 1.5e-15
CMIM_EDGE    = 40e-18


TEXT_LAYERS = [f"{metal}.text" for metal in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1")]


def labels(cell):
    """Port labels on the metal text layers of the cell itself."""
    layout = cell.layout()
    found = []
    for name in TEXT_LAYERS:
        index = layout.find_layer(kit.layer_info(name))
        if index is not None:
            found += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    return sorted(found)


def instances(cell):
    return sum(1 for _ in cell.each_inst())


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", [3, 8, 12])
def test_rppd_row_holds_segments_and_two_dummies(count):
    sizing = copy.deepcopy(design.sizing())
    sizing["resistor"]["segments"] = count
    layout, cell = rppd_array.layout(sizing)
    assert instances(cell) == count + 2
    assert labels(cell) == sorted(rppd_array.PORTS)


@pytest.mark.parametrize("rows, columns", [(1, 1), (2, 3), (4, 4)])
def test_cmim_grid_holds_units_inside_a_ring_of_dummies(rows, columns):
    layout, cell = cmim_array.layout(rows, columns, 6.4)
    assert instances(cell) == (rows + 2) * (columns + 2)
    assert labels(cell) == sorted(cmim_array.PORTS)
    text = cmim_array.netlist(rows, columns, 6.4)
    assert text.count("TOP BOTTOM cap_cmim") == rows * columns
    assert text.count("VSS VSS cap_cmim") == (rows + 2) * (columns + 2) - rows * columns


def test_cmim_pitch_keeps_plates_of_other_nets_apart():
    for unit in (2.0, 6.4, 6.99, 20.0):
        grid = cmim_array.plan(1, 1, unit)
        gap = grid.pitch - grid.unit
        assert gap >= 2 * cmim_array.M5_BEYOND + cmim_array.METAL5_GAP
        assert gap + cmim_array.top_inset(grid.unit) - cmim_array.TOP_MARGIN >= cmim_array.TOP_SPACE


def test_cmim_array_needs_a_unit():
    with pytest.raises(ValueError):
        cmim_array.plan(0, 4, 6.4)


def test_pairs_share_one_ring_side():
    sizing = design.sizing()
    single_layout, single = rppd_array.layout(sizing)
    both_layout, both = pair.rppd_array_pair_layout(sizing)
    assert both.bbox().width() < 2 * single.bbox().width()
    assert labels(both).count("VSS") == 1

    single_layout, single = cmim_array.layout()
    both_layout, both = pair.cmim_array_pair_layout()
    assert both.bbox().width() == 2 * single.bbox().width() - cmim_array.RING_WIDTH
    assert labels(both).count("VSS") == 1


# ---------------------------------------------------------------------------
# Resistance and capacitance against the kit's model values
# ---------------------------------------------------------------------------

def kit_rppd():
    """Typical sheet resistance, end resistance times width and the two width offsets of the kit's rppd."""
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\s*$(.*?)^\.ENDL res_typ\b", corners, re.M | re.S | re.I).group(1)
    rppd = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd\b", (models / "resistors_mod.lib").read_text(),
                     re.M | re.S | re.I).group(1)

    def number(pattern, text):
        return float(re.search(pattern, text, re.M).group(1))

    return {"sheet":        number(r"\brsh_rppd\s*=\s*([\d.eE+-]+)", typical),
            "end":          number(r"\brzspec=([\d.eE+-]+)", rppd) * 1e6,
            "subckt_widen": number(r"\bweff=w\+([\d.eE+-]+)", rppd) * 1e6,
            "model_widen":  number(r"^\+xw=([\d.eE+-]+)", rppd)}


def test_kit_rppd_figures():
    assert kit_rppd() == pytest.approx({"sheet": 260.0, "end": 35.0, "subckt_widen": 0.006, "model_widen": 0.006})


def test_rppd_array_resistance_against_squares(tmp_path):
    """A DC run of the netlist at 27 C (no temperature coefficient) against the squares of the sizing table.

    The kit widens the drawn width twice: the rppd subcircuit passes w + 6 nm to its r3_cmc
    model, whose xw adds another 6 nm. The depletion and field terms of the model move the
    1 V run by under 1e-5, so the hand value holds to 1e-4.
    """
    resistor = tomllib.loads(design.SIZING.read_text())["sizing"]["resistor"]
    count, width, length = resistor["segments"], resistor["w"], resistor["l"]
    figures = kit_rppd()
    squares = length / (width + figures["subckt_widen"] + figures["model_widen"])
    hand = count * (figures["sheet"] * squares + 2 * figures["end"] / width)

    sizing = design.sizing()
    lines = ["rppd array resistance", deck.model_header("tt", temp=27).rstrip(), rppd_array.netlist(sizing),
             f"Xarray PLUS 0 0 {rppd_array.NAME}", "Vtest PLUS 0 1",
             ".control", "op", runner.echo("current", "i(Vtest)"), runner.end_line(), ".endc", ".end", ""]
    resistance = 1 / abs(runner.run("\n".join(lines), tmp_path, "rppd")["current"])
    assert resistance == pytest.approx(hand, rel=1e-4)


def test_cmim_array_capacitance_against_area(tmp_path):
    """An AC run of the sign-off instance at 1 MHz against area and perimeter, about 1 pF."""
    rows, columns, unit = cmim_array.SIGNOFF_ROWS, cmim_array.SIGNOFF_COLUMNS, cmim_array.SIGNOFF_UNIT
    lines = ["cmim array capacitance", deck.model_header("tt", temp=27).rstrip(), cmim_array.netlist(),
             f"Xarray TOP 0 0 {cmim_array.NAME}", "Vtest TOP 0 dc 0 ac 1",
             ".control", "ac lin 1 1e6 1e6", runner.echo("current", "abs(i(Vtest))"), runner.end_line(),
             ".endc", ".end", ""]
    capacitance = runner.run("\n".join(lines), tmp_path, "cmim")["current"] / (2 * math.pi * 1e6)

    each = CMIM_AREA * unit * unit + CMIM_EDGE * 4 * unit
    assert capacitance == pytest.approx(rows * columns * each, rel=0.03)
    assert capacitance == pytest.approx(1e-12, rel=0.05)
