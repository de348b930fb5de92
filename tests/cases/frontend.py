# ---------------------------------------------------------------------------
# frontend.py   operating points of the front end for tests
# ---------------------------------------------------------------------------

import re

from wimtherm.benches import common
from wimtherm.cells import thermal_frontend
from wimtherm.spice import runner

# subcircuit instance of each block inside thermal_frontend
INSTANCES = {"bias_generator": "xbias", "unit_mirror": "xmirror", "select_drivers": "xdrivers"}


def devices(sizing):
    """(path, model, drain, gate, source) of every MOS inside the front end, as ngspice names them."""
    found, block = [], None
    for line in thermal_frontend.netlist(sizing).splitlines():
        header = re.match(r"\.subckt (\S+)", line)
        if header:
            block = header.group(1)
            continue
        if block in INSTANCES and line.startswith("X"):
            name, drain, gate, source, _bulk, model = line.split()[:6]
            if model.startswith("sg13_lv_"):
                found.append((f"{INSTANCES[block]}.{name.lower()}", model, drain, gate, source))
    return found


def current(path, model):
    return f"@n.xdut.{path}.n{model}[ids]"


def operating_point(setup, probes, rotation=0, name="op"):
    """One operating point with the given rotation; probes maps labels to ngspice expressions."""
    p = setup.sizing["p"]
    control = common.supply(setup.vdd) + common.rotation(rotation, p, setup.vdd) + ["op"]
    control += [runner.echo(label, expression) for label, expression in probes.items()]
    lines = common.testbench(setup, "operating point") + [".option savecurrents", "", ".control", *control,
                                                          runner.end_line(), ".endc", ".end", ""]
    return runner.run("\n".join(lines), setup.folder, name)


def unit_currents(setup, name="units"):
    p = setup.sizing["p"]
    probes = {f"unit{k}": current(f"xmirror.xunit{k}", "sg13_lv_pmos") for k in range(p + 1)}
    values = operating_point(setup, probes, name=name)
    return [values[f"unit{k}"] for k in range(p + 1)]
