# ---------------------------------------------------------------------------
# bias_generator.py   cascoded self-biased reference with start-up and enable
# ---------------------------------------------------------------------------

from wimtherm.cells import rppd_array
from wimtherm.cells.devices import mos, stack, subckt

NAME  = "bias_generator"
PORTS = ["VDD", "VSS", "EN", "VP", "VPC"]

# the degenerated NMOS whose width ratio to its diode twin sets the current
REFERENCE = "reference"


def netlist(sizing):
    # The PMOS copies p1, p2 and p3 have their own size, apart from the mirror unit, because
    # their offset moves the reference current of the whole front end (DR-28).
    core = sizing["bias_core"]
    pcascode = sizing["pmos_cascode"]
    ncascode = sizing["nmos_cascode"]
    diode = sizing["nmos_diode"]
    bias = sizing["cascode_bias"]
    startup = sizing["startup"]
    logic = sizing["logic"]
    gate = sizing["power_down"]
    k = sizing["reference"]["k"]

    body = [
        "* enable",
        mos("enable_p", "ENB", "EN", "VDD", "VDD", "p", logic["wp"], logic["l"]),
        mos("enable_n", "ENB", "EN", "VSS", "VSS", "n", logic["wn"], logic["l"]),

        "* branch 1: PMOS copy into the NMOS diode",
        mos("p1", "P1", "VP", "VDD", "VDD", "p", core["w"], core["l"]),
        mos("p1_cascode", "VN", "VPC", "P1", "VDD", "p", pcascode["w"], pcascode["l"]),
        mos("n1_cascode", "VN", "VNC", "N1", "VSS", "n", ncascode["w"], ncascode["l"]),
        mos("diode", "N1", "VN", "VSS", "VSS", "n", diode["w"], diode["l"]),

        "* branch 2: PMOS diode over the degenerated NMOS",
        mos("p2", "P2", "VP", "VDD", "VDD", "p", core["w"], core["l"]),
        mos("p2_cascode", "VP", "VPC", "P2", "VDD", "p", pcascode["w"], pcascode["l"]),
        mos("n2_cascode", "VPS", "VNC", "N2", "VSS", "n", ncascode["w"], ncascode["l"]),
        mos(REFERENCE, "N2", "VN", "RS", "VSS", "n", diode["w"], diode["l"], m=k),
        f"Xresistor RS VSS VSS {rppd_array.NAME}",

        "* NMOS cascode bias",
        mos("p3", "P3", "VP", "VDD", "VDD", "p", core["w"], core["l"]),
        mos("p3_cascode", "VNC", "VPC", "P3", "VDD", "p", pcascode["w"], pcascode["l"]),
        mos("nmos_bias", "VNC", "VNC", "VSS", "VSS", "n", bias["nw"], bias["nl"]),

        "* PMOS cascode bias",
        mos("pmos_bias", "VPC", "VPC", "VDD", "VDD", "p", bias["pw"], bias["pl"]),
        mos("n4", "VPC", "VN", "FOOT", "VSS", "n", diode["w"], diode["l"]),

        "* start-up: ST is high until VN rises, and pulls VP and VPC down",
        *stack("startup_pullup", "ST", "ENB", "VDD", "VDD", "p", startup["pullup_w"], startup["pullup_l"],
               startup["pullup_stack"]),
        mos("startup_sense", "ST", "VN", "VSS", "VSS", "n", startup["sense_w"], startup["sense_l"]),
        mos("startup", "VP", "ST", "FOOT", "VSS", "n", startup["kick_w"], startup["kick_l"]),
        mos("startup_cascode", "VPC", "ST", "FOOT", "VSS", "n", startup["kick_w"], startup["kick_l"]),
        mos("startup_off", "ST", "ENB", "VSS", "VSS", "n", logic["wn"], logic["l"]),

        "* power-down: VP and VPC sit at VDD with EN low, so the NMOS paths from them are",
        "* opened by EN to keep their leakage off the supply",
        mos("off_reference", "VP", "EN", "VPS", "VSS", "n", gate["w"], gate["l"]),
        mos("off_footer", "FOOT", "EN", "VSS", "VSS", "n", gate["w"], gate["l"]),
        mos("off_vp", "VP", "EN", "VDD", "VDD", "p", logic["wp"], logic["l"]),
        mos("off_vpc", "VPC", "EN", "VDD", "VDD", "p", logic["wp"], logic["l"]),
        mos("off_vn", "VN", "ENB", "VSS", "VSS", "n", logic["wn"], logic["l"]),
        mos("off_vnc", "VNC", "ENB", "VSS", "VSS", "n", logic["wn"], logic["l"]),
    ]
    return rppd_array.netlist(sizing) + subckt(NAME, PORTS, body)
