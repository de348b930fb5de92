# ---------------------------------------------------------------------------
# select_drivers.py   complement of each SEL line for the switch pairs
# ---------------------------------------------------------------------------

from wimtherm.cells.devices import mos, subckt

NAME = "select_drivers"


def ports(p):
    return ["VDD", "VSS"] + [f"SEL{k}" for k in range(p + 1)] + [f"SELB{k}" for k in range(p + 1)]


def netlist(sizing):
    driver = sizing["driver"]
    body = []
    for k in range(sizing["p"] + 1):
        body += [
            mos(f"p{k}", f"SELB{k}", f"SEL{k}", "VDD", "VDD", "p", driver["wp"], driver["l"]),
            mos(f"n{k}", f"SELB{k}", f"SEL{k}", "VSS", "VSS", "n", driver["wn"], driver["l"]),
        ]
    return subckt(NAME, ports(sizing["p"]), body)
