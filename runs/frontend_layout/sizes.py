# ---------------------------------------------------------------------------
# sizes.py   both arrangements at other p and m through drc and lvs
# ---------------------------------------------------------------------------

import copy
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from wimtherm import design, kit
from wimtherm.build import cells
from wimtherm.cells import select_drivers, thermal_frontend, unit_mirror

ROOT  = design.ROOT
SIZES = [(3, 2), (3, 4), (7, 2), (15, 4)]


def port_lists(p):
    """Configuration ports of every cell whose port list follows p."""
    mirror = [port for port in unit_mirror.ports(p) if port != "VDD"]
    return {
        thermal_frontend.NAME: thermal_frontend.ports(p),
        unit_mirror.NAME: unit_mirror.ports(p),
        select_drivers.NAME: select_drivers.ports(p),
        f"{unit_mirror.NAME}_pair": [f"{port}_{index}" for index in (0, 1) for port in mirror] + ["VDD"],
    }


def configuration(text, p):
    for name, ports in port_lists(p).items():
        pattern = re.compile(rf'(name\s*=\s*"{name}"\n(?:[^\[\n].*\n)*?ports\s*=\s*)"[^"]*"')
        text, count = pattern.subn(lambda match: f'{match.group(1)}"{" ".join(ports)}"', text)
        if count != 1:
            raise RuntimeError(f"the configuration lists {name} {count} times")
    return text


def check(p, m, arrangement, folder):
    """drc and lvs items of thermal_frontend drawn in one arrangement at p and m."""
    sizing = copy.deepcopy(design.sizing())
    sizing.update(p=p, m=m)
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    config = folder / "signoff" / "thermal_frontend.toml"
    config.write_text(configuration(config.read_text(), p))
    for name in ("gds", "netlists"):
        (folder / "build" / name).mkdir(parents=True)
    for name, (layout_builder, netlist_builder) in cells(sizing).items():
        if name == thermal_frontend.NAME:
            layout = kit.new_layout()
            cell = layout.create_cell(name)
            thermal_frontend.draw(cell, sizing, arrangement)
        else:
            layout, cell = layout_builder()
        layout.write(str(folder / "build" / "gds" / f"{name}.gds"))
        (folder / "build" / "netlists" / f"{name}.spice").write_text(netlist_builder())
    area = cell_area(folder / "build" / "gds" / f"{thermal_frontend.NAME}.gds")

    subprocess.run(["signoff", "run", "signoff/thermal_frontend.toml", "--only", "drc,lvs"],
                   cwd=folder, capture_output=True, text=True)
    report = json.loads((folder / "build" / "signoff" / "thermal_frontend" / "report.json").read_text())
    items = {check: next(item for item in report["checks"][check]["items"] if item["name"] == thermal_frontend.NAME)
             for check in ("drc", "lvs")}
    return area, items


def cell_area(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    print("| p | m | arrangement | area (um2) | drc | lvs |")
    print("|---:|---:|---|---:|---|---|")
    failed = False
    for p, m in SIZES:
        for arrangement in thermal_frontend.ARRANGEMENTS:
            with tempfile.TemporaryDirectory(prefix="wimtherm-sizes-") as scratch:
                area, items = check(p, m, arrangement, Path(scratch))
            failed |= any(item["status"] != "pass" for item in items.values())
            print(f"| {p} | {m} | {arrangement} | {area:.1f} | {items['drc']['status']}: {items['drc']['text']} | "
                  f"{items['lvs']['status']}: {items['lvs']['text']} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
