# ---------------------------------------------------------------------------
# unit_mirror.py   p+1 PMOS unit sources with switch pairs and dummies
# ---------------------------------------------------------------------------

from wimtherm.cells.devices import mos, subckt

NAME = "unit_mirror"
DUMMIES = 2


def ports(p):
    return (["VDD", "VP"] + [f"SEL{k}" for k in range(p + 1)] + [f"SELB{k}" for k in range(p + 1)]
            + ["VBE1", "VBE2"])


def netlist(sizing):
    p = sizing["p"]
    unit = sizing["unit"]
    switch = sizing["switch"]
    body = []
    for k in range(p + 1):
        body += [
            f"* unit {k}: SEL{k} high sends it to VBE1",
            mos(f"unit{k}", f"D{k}", "VP", "VDD", "VDD", "p", unit["w"], unit["l"]),
            mos(f"to_vbe1_{k}", "VBE1", f"SELB{k}", f"D{k}", "VDD", "p", switch["w"], switch["l"]),
            mos(f"to_vbe2_{k}", "VBE2", f"SEL{k}", f"D{k}", "VDD", "p", switch["w"], switch["l"]),
        ]
    body.append("* dummies at both ends")
    body += [mos(f"dummy{index}", "VDD", "VDD", "VDD", "VDD", "p", unit["w"], unit["l"]) for index in range(DUMMIES)]
    return subckt(NAME, ports(sizing["p"]), body)
