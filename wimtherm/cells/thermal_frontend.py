# ---------------------------------------------------------------------------
# thermal_frontend.py   bias, unit mirror, drivers and HBT array joined
# ---------------------------------------------------------------------------

from wimtherm.cells import bias_generator, select_drivers, unit_mirror
from wimtherm.cells.devices import subckt

NAME = "thermal_frontend"


def ports(p):
    return ["VDD", "VSS", "EN"] + [f"SEL{k}" for k in range(p + 1)] + ["VBE1", "VBE2"]


def netlist(sizing):
    # npn_array is imported here, because its layout part loads klayout, which no bench needs
    from wimtherm.cells import npn_array

    p, m = sizing["p"], sizing["m"]
    select = [f"SEL{k}" for k in range(p + 1)]
    inverted = [f"SELB{k}" for k in range(p + 1)]
    body = [
        f"Xbias VDD VSS EN VP VPC {bias_generator.NAME}",
        "Xmirror " + " ".join(["VDD", "VP", *select, *inverted, "VBE1", "VBE2", unit_mirror.NAME]),
        "Xdrivers " + " ".join(["VDD", "VSS", *select, *inverted, select_drivers.NAME]),
        "* Q1 and Q2 diode connected, emitters on VSS",
        f"Xhbt VBE1 VBE1 VBE2 VBE2 VSS VSS {npn_array.name(m)}",
    ]
    return "\n".join([
        npn_array.netlist(m).rstrip(),
        "",
        bias_generator.netlist(sizing),
        unit_mirror.netlist(sizing),
        select_drivers.netlist(sizing),
        subckt(NAME, ports(p), body),
    ])
