# ---------------------------------------------------------------------------
# frontend.py   MOS devices of the front-end netlist for tests
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from wimtherm import design, readout
from wimtherm.cells import thermal_frontend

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
        fields = line.split()
        if block in INSTANCES and line.startswith("X") and len(fields) >= 6:
            name, drain, gate, source, _bulk, model = fields[:6]
            if model.startswith("sg13_lv_"):
                found.append((f"{INSTANCES[block]}.{name.lower()}", model, drain, gate, source))
    return found



# ---------------------------------------------------------------------------
# Starting sizing
# ---------------------------------------------------------------------------

STARTING = Path(__file__).resolve().parent / "starting_sizing.toml"


def starting_sizing():
    return design.sizing(STARTING)


def starting_constants():
    return readout.constants_for(starting_sizing(), design.constants(STARTING))
