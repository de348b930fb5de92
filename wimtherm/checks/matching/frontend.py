# ---------------------------------------------------------------------------
# frontend.py   thermal_frontend blocks, their counts and unlabelled nets
# ---------------------------------------------------------------------------

from . import counts
from .bias import on, one_diffusion_on
from .common import BIAS, BIAS_NET, DUMMY_NET, MIRROR, names

NAME = "thermal_frontend"

# Q1 and Q2 are diode connected, and both emitters are on VSS.
BINDINGS = {"npn_array": {"VBE1": ["B1", "C1"], "VBE2": ["B2", "C2"], "VSS": ["E", "VSS"]}}


def expected(sizing):
    """Blocks with a rule of their own, and how many of each the schematic places."""
    return {f"npn_array_m{counts.whole(sizing, 'm')}": 1, MIRROR: 1, BIAS: 1}


def net_labels(nets):
    return {label for circuit in nets.l2n.netlist().each_circuit() for net in circuit.each_net()
            for label in names(net.name)}


def bias_lines(devices, found):
    """Keys of the unlabelled nets on the PMOS gates of both the bias generator and the mirror."""
    shared = None
    for name in (BIAS, MIRROR):
        block = next(placement for placement in found if placement.name == name)
        gates = {device.key("gate") for device in devices if device.kind == "PMOS" and not device.name("gate")
                 and block.holds(device.x, device.y)}
        shared = gates if shared is None else shared & gates
    return shared


def driver_outputs(devices, line):
    """Keys of the unlabelled nets that an NMOS drives with its gate on line and its source on VSS."""
    found = set()
    for device in devices:
        if device.kind != "NMOS" or line not in names(device.name("gate")) or not one_diffusion_on(device, DUMMY_NET):
            continue
        output = "drain" if on(device, "source", DUMMY_NET) else "source"
        if not device.name(output):
            found.add(device.key(output))
    return found


def inner_ports(devices, taken, found, sizing, result):
    """Parent net keys of VP and SELB0 .. SELBp, which carry no label in the front end.

    VP is the net that joins PMOS gates of the bias generator to those of the mirror, and
    SELBk is the output of the driver whose input is SELk. A name that a label in taken
    already gives is left to the label.
    """
    ports = {}

    blocks = [placement.name for placement in found]
    if BIAS_NET not in taken and blocks.count(BIAS) == 1 and blocks.count(MIRROR) == 1:
        lines = bias_lines(devices, found)
        if len(lines) == 1:
            ports[lines.pop()] = [BIAS_NET]
        else:
            result.faults.append(f"{'no' if not lines else len(lines)} net{'' if len(lines) == 1 else 's'} without "
                                 f"a label join{'s' if len(lines) == 1 else ''} the PMOS gates of {BIAS} and "
                                 f"{MIRROR}, so {BIAS_NET} can't be named")

    for k in range(counts.mirror_units(sizing)):
        inverted = f"SELB{k}"
        if inverted in taken:
            continue
        outputs = driver_outputs(devices, f"SEL{k}")
        if len(outputs) == 1:
            ports[outputs.pop()] = [inverted]
        else:
            result.faults.append(f"{'no' if not outputs else len(outputs)} net{'' if len(outputs) == 1 else 's'} "
                                 f"without a label {'is' if len(outputs) == 1 else 'are'} driven by an NMOS with its "
                                 f"gate on SEL{k} and its source on {DUMMY_NET}, so {inverted} can't be named")
    return ports
