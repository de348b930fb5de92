# ---------------------------------------------------------------------------
# build.py   writes every cell's GDS and schematic under build/
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from wimtherm import design
from wimtherm.cells import (bias_generator, cmim_array, guard_ring, npn_array, pair, rppd_array, select_drivers,
                            thermal_frontend, unit_mirror)

MULTIPLICITIES = (2, 4)


def cells(sizing):
    """Cell name to (layout builder, netlist builder); the mirror is drawn for the sizing."""
    table = {
        guard_ring.NAME: (guard_ring.layout, guard_ring.netlist),
        pair.name(guard_ring.NAME): (pair.guard_ring_pair_layout, pair.guard_ring_pair_netlist),
        unit_mirror.NAME: (lambda: unit_mirror.layout(sizing), lambda: unit_mirror.netlist(sizing)),
        pair.name(unit_mirror.NAME): (lambda: pair.unit_mirror_pair_layout(sizing),
                                      lambda: pair.unit_mirror_pair_netlist(sizing)),
        rppd_array.NAME: (lambda: rppd_array.layout(sizing), lambda: rppd_array.netlist(sizing)),
        pair.name(rppd_array.NAME): (lambda: pair.rppd_array_pair_layout(sizing),
                                     lambda: pair.rppd_array_pair_netlist(sizing)),
        cmim_array.NAME: (cmim_array.layout, cmim_array.netlist),
        pair.name(cmim_array.NAME): (pair.cmim_array_pair_layout, pair.cmim_array_pair_netlist),
        bias_generator.NAME: (lambda: bias_generator.layout(sizing), lambda: bias_generator.netlist(sizing)),
        select_drivers.NAME: (lambda: select_drivers.layout(sizing), lambda: select_drivers.netlist(sizing)),
        thermal_frontend.NAME: (lambda: thermal_frontend.layout(sizing), lambda: thermal_frontend.netlist(sizing)),
    }
    for m in MULTIPLICITIES:
        table[npn_array.name(m)] = (lambda m=m: npn_array.layout(m), lambda m=m: npn_array.netlist(m))
        table[pair.name(npn_array.name(m))] = (lambda m=m: pair.npn_array_pair_layout(m),
                                               lambda m=m: pair.npn_array_pair_netlist(m))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="write GDS and schematics of the cells")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--sizing", default=None, help="sizing of the front end (default: design/sizing.toml)")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    args = parser.parse_args(argv)

    sizing = design.sizing(args.sizing)
    table = cells(sizing)
    unknown = [name for name in args.cells if name not in table]
    if unknown:
        print("unknown cells: " + " ".join(unknown), file=sys.stderr)
        return 2

    gds_folder = Path(args.out) / "gds"
    netlist_folder = Path(args.out) / "netlists"
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    for name in args.cells or sorted(table):
        layout_builder, netlist_builder = table[name]
        layout, cell = layout_builder()
        layout.write(str(gds_folder / f"{name}.gds"))
        (netlist_folder / f"{name}.spice").write_text(netlist_builder())
        print(f"{name}: {cell.dbbox().width():.3f} um x {cell.dbbox().height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
