# ---------------------------------------------------------------------------
# common.py   shared limits, nets, results and fault wording
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field


CENTROID_LIMIT_DBU = 1
TERMINAL_SEARCH    = 2000
GRID_TOLERANCE_DBU = 200
DUMMY_NET          = "VSS"
TERMINALS          = {"C": "collector", "B": "base", "E": "emitter"}
METALS             = ["Metal1", "Metal2", "Metal3"]
VIAS               = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}

# nets of collector, base and emitter
GROUP_NETS = {
    "Q1":    {"C": "C1",  "B": "B1",  "E": "E"},
    "Q2":    {"C": "C2",  "B": "B2",  "E": "E"},
    "dummy": {"C": "VSS", "B": "VSS", "E": "VSS"},
}

ARRAY_LAYERS = ["EmWind", "TEXT", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
PAIR_RINGS   = ["ring 0 (left)", "ring 1 (right)"]
SIDES        = ["left", "right", "bottom", "top"]

MIRROR               = "unit_mirror"
MIRROR_TOLERANCE_DBU = 4
SUPPLY_NET           = "VDD"
BIAS_NET             = "VP"
MIRROR_LAYERS        = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2",
                        "Metal1.text", "Metal2.text"]

RESISTORS           = "rppd_array"
CAPACITORS          = "cmim_array"
ARRAY_TOLERANCE_DBU = 4
RESISTOR_LAYERS     = ["PolyRes", "SalBlock", "GatPoly", "Cont", "Metal1", "Metal1.text", "Activ", "pSD"]
CAPACITOR_LAYERS    = ["MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "TopMetal1.text", "Metal5.text"]
HEAD_ENDS           = {"vertical": ("bottom", "top"), "horizontal": ("left", "right")}
PLUS_NET            = "PLUS"
MINUS_NET           = "MINUS"
TOP_NET             = "TOP"
BOTTOM_NET          = "BOTTOM"

BIAS                   = "bias_generator"
BIAS_LAYERS            = ["Activ", "GatPoly", "pSD", "NWell", "PolyRes", "Cont", "Metal1", "Via1", "Metal2",
                          "Via2", "Metal3", "Metal1.text", "Metal2.text"]
DUMMY_REACH            = 2     # pitches beyond an end copy searched for its dummy
MANUFACTURING_GRID_DBU = 5


class MatchingError(RuntimeError):
    """The layout can't be judged (unreadable, or missing what the rule needs)."""


def names(net):
    """Port labels on one net, which the extractor joins with commas."""
    return set(net.split(",")) if net else set()


def word_list(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


@dataclass
class Result:
    cell: str
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.faults


def net_text(net):
    return f"net '{net}'" if net else "an unnamed net"


def touched_sides(box, frame):
    edges = [box.left == frame.left, box.right == frame.right, box.bottom == frame.bottom, box.top == frame.top]
    return [side for side, touches in zip(SIDES, edges) if touches]


def sides_text(sides):
    return f"the {word_list(sides)} side" + ("s" if len(sides) > 1 else "")


def commonest(devices, attribute):
    """The value most devices share, or None on a tie."""
    counts = {}
    for device in devices:
        value = getattr(device, attribute)
        counts[value] = counts.get(value, 0) + 1
    best = max(counts.values())
    leaders = [value for value, count in counts.items() if count == best]
    return leaders[0] if len(leaders) == 1 else None


def size_text(size):
    w, l = size
    return f"W {w / 1000:g} um and L {l / 1000:g} um"


def check_row_likeness(row, result, where="the unit row", figure="unit", turned=True):
    if not row:
        return
    size = commonest(row, "size")
    if size is None:
        sizes = sorted({device.size for device in row})
        result.faults.append(f"{where} holds devices of " + word_list([size_text(s) for s in sizes])
                             + " in equal numbers")
    else:
        result.figures[f"{figure}_w_um"] = size[0] / 1000
        result.figures[f"{figure}_l_um"] = size[1] / 1000
        for device in row:
            if device.size != size:
                result.faults.append(f"{device} is {size_text(device.size)}, where {where}'s other "
                                     f"devices are {size_text(size)}")
    if not turned:
        return
    axis = commonest(row, "axis")
    if axis is None:
        result.faults.append(f"{where} holds as many vertical as horizontal devices")
    else:
        for device in row:
            if device.axis != axis:
                result.faults.append(f"{device} is turned {device.axis}, where {where}'s other devices "
                                     f"are turned {axis}")


def pitch_fault(thing, dx, dy, x, y, where="pitch position", tolerance=MIRROR_TOLERANCE_DBU):
    return (f"{thing} is {dx:g},{dy:g} dbu off its {where} {x:g},{y:g} dbu "
            f"(tolerance {tolerance} dbu)")


def mirror_terminal_fault(device, off):
    """One sentence for the terminals of a device that are off their nets, as (terminal, net, expected)."""
    shared = {}
    for terminal, net, expected in off:
        shared.setdefault((net, expected), []).append(terminal)
    parts = [f"{word_list(terminals)} on {net_text(net)} instead of {expected}"
             for (net, expected), terminals in shared.items()]
    return f"{device} has its " + ", ".join(parts)


def check_nets(devices, expected, result):
    """expected is one net for every terminal, or a table of terminal to net."""
    for device in devices:
        wanted = expected if isinstance(expected, dict) else dict.fromkeys(device.terminals, expected)
        off = [(terminal, device.name(terminal), net) for terminal, net in wanted.items()
               if net not in names(device.name(terminal))]
        if off:
            result.faults.append(mirror_terminal_fault(device, off))
