# ---------------------------------------------------------------------------
# pair.py   two abutted copies of a primitive
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import kit
from wimtherm.cells import geometry as g
from wimtherm.cells import cmim_array, guard_ring, npn_array, rppd_array, unit_mirror

SHARED_PORTS = {"VSS"}


def name(cell_name):
    return f"{cell_name}_pair"


def abut(cell_name, draw, offset=guard_ring.shared_side_offset, shared=SHARED_PORTS):
    """Two unlabelled copies whose rings share one side; ports get suffixes _0 and _1.

    offset gives the shift of the second copy from the extent of the first, and shared names
    the ports of the common ring, which are labelled once.
    """
    layout = kit.new_layout()
    top = layout.create_cell(name(cell_name))
    copy = layout.create_cell(cell_name)
    extent, ports = draw(copy)
    shift = offset(extent)
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(shift, 0)))

    for index, move in enumerate((0, shift)):
        moved = {port: (metal, pin_box.moved(move, 0)) for port, (metal, pin_box) in ports.items()
                 if port not in shared}
        g.label_ports(top, moved, suffix=f"_{index}")
    g.label_ports(top, {port: ports[port] for port in shared if port in ports})
    return layout, top


def pair_netlist(cell_name, ports, inner_netlist, shared=SHARED_PORTS):
    own = [port for port in ports if port not in shared]
    pins = [f"{port}_{index}" for index in (0, 1) for port in own] + [p for p in ports if p in shared]
    lines = [inner_netlist.rstrip(), f".subckt {name(cell_name)} " + " ".join(pins)]
    for index in (0, 1):
        nets = [f"{port}_{index}" if port not in shared else port for port in ports]
        lines.append(f"X{index} " + " ".join(nets) + f" {cell_name}")
    lines += [f".ends {name(cell_name)}", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Pairs of the primitives
# ---------------------------------------------------------------------------

def guard_ring_pair_layout():
    inner = g.box(0, 0, *guard_ring.DEFAULT_INNER)
    return abut(guard_ring.NAME, lambda cell: guard_ring.draw(cell, inner, with_label=False))


def guard_ring_pair_netlist():
    return pair_netlist(guard_ring.NAME, ["VSS"], guard_ring.netlist())


def npn_array_pair_layout(m):
    return abut(npn_array.name(m), lambda cell: npn_array.draw(cell, m, with_labels=False))


def npn_array_pair_netlist(m):
    return pair_netlist(npn_array.name(m), npn_array.PORTS, npn_array.netlist(m))


def unit_mirror_pair_layout(sizing):
    return abut(unit_mirror.NAME, lambda cell: unit_mirror.draw(cell, sizing, with_labels=False),
                offset=unit_mirror.shared_side_offset, shared={"VDD"})


def unit_mirror_pair_netlist(sizing):
    return pair_netlist(unit_mirror.NAME, unit_mirror.ports(sizing["p"]), unit_mirror.netlist(sizing), {"VDD"})


def rppd_array_pair_layout(sizing):
    return abut(rppd_array.NAME, lambda cell: rppd_array.draw(cell, sizing, with_labels=False))


def rppd_array_pair_netlist(sizing):
    return pair_netlist(rppd_array.NAME, rppd_array.PORTS, rppd_array.netlist(sizing))


def cmim_array_pair_layout():
    return abut(cmim_array.NAME, lambda cell: cmim_array.draw(cell, with_labels=False),
                offset=cmim_array.shared_side_offset)


def cmim_array_pair_netlist():
    return pair_netlist(cmim_array.NAME, cmim_array.PORTS, cmim_array.netlist())
