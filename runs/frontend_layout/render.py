# ---------------------------------------------------------------------------
# render.py   picture of the front end in each arrangement
# ---------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

import klayout.lay as lay

from wimtherm import design, kit
from wimtherm.cells import thermal_frontend

FOLDER = Path(__file__).resolve().parent
PIXELS = (1200, 675)


def render(arrangement, png):
    layout = kit.new_layout()
    cell = layout.create_cell(thermal_frontend.NAME)
    thermal_frontend.draw(cell, design.sizing(), arrangement)
    with tempfile.TemporaryDirectory(prefix="wimtherm-render-") as folder:
        gds = Path(folder) / f"{arrangement}.gds"
        layout.write(str(gds))
        view = lay.LayoutView()
        view.load_layout(str(gds))
        view.max_hier()
        view.load_layer_props(str(kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
        view.zoom_fit()
        view.save_image(str(png), *PIXELS)


def main():
    for arrangement in thermal_frontend.ARRANGEMENTS:
        render(arrangement, FOLDER / f"{arrangement}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
