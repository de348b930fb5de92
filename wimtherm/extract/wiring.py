# ---------------------------------------------------------------------------
# wiring.py   wiring capacitance of each net of an extracted netlist
# ---------------------------------------------------------------------------

from collections import Counter

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class WiringError(ValueError):
    pass


def farads(text):
    """A SPICE capacitance, plain or with one scale letter (1.5e-15, 1.5f)."""
    number, scale = text, 1.0
    if text[-1:].lower() in SCALE:
        number, scale = text[:-1], SCALE[text[-1].lower()]
    try:
        value = float(number) * scale
    except ValueError:
        raise WiringError(f"capacitance {text!r} is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise WiringError(f"capacitance {text!r} is negative or not finite")
    return value


def net(node):
    """The net of a node; an extraction with wire resistance names the pieces of NET as NET__*."""
    return node.split("__", 1)[0].upper()


def statements(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def capacitors(text):
    """(net, net, farads) of every capacitor; a netlist without one fails."""
    found = []
    for number, line in statements(text):
        if line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        found.append((net(fields[1]), net(fields[2]), farads(fields[3])))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def capacitance(text):
    """Total wiring capacitance (F) of each net: to ground and to every other net, its pieces joined.

    A capacitor between two pieces of one net adds nothing to that net.
    """
    totals = Counter()
    for first, second, value in capacitors(text):
        if first != second:
            totals[first] += value
            totals[second] += value
    return dict(totals)


def of(totals, name):
    """Capacitance of one named net, which the netlist must hold."""
    try:
        return totals[name.upper()]
    except KeyError:
        raise WiringError(f"net {name} has no wiring capacitance in the netlist") from None
