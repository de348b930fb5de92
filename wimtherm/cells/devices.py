# ---------------------------------------------------------------------------
# devices.py   SPICE lines of the kit's devices
# ---------------------------------------------------------------------------

import math

MOS_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# valid range of the sg13_lv models per finger, in um
MIN_W = 0.15
MAX_W = 10.0
MIN_L = 0.13
MAX_L = 10.0

# Below this width the kit's PCell draws contacts only on a 10 nm grid (DR-29).
NARROW_W    = 0.3
NARROW_GRID = 0.01

# a dimension within this of a limit or grid line is taken as on it (float rounding)
TOLERANCE = 1e-9


class DeviceError(ValueError):
    pass


def um(value):
    return f"{float(value):g}u"


# ---------------------------------------------------------------------------
# Model range
# ---------------------------------------------------------------------------

def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) <= TOLERANCE * max(1.0, abs(steps))


def check_mos(name, w, l, fingers=1):
    """Refuse a MOS outside the model's range per finger, or a narrow finger off the 10 nm grid."""
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{name}: {label} = {value!r} is not a number")
    finger = w / fingers
    if not MIN_W - TOLERANCE <= finger <= MAX_W + TOLERANCE:
        raise DeviceError(f"{name}: finger width {finger:g} um lies outside {MIN_W:g} um to {MAX_W:g} um")
    if not MIN_L - TOLERANCE <= l <= MAX_L + TOLERANCE:
        raise DeviceError(f"{name}: length {l:g} um lies outside {MIN_L:g} um to {MAX_L:g} um; "
                          "a longer device is a series stack")
    if finger < NARROW_W - TOLERANCE and not on_grid(finger, NARROW_GRID):
        raise DeviceError(f"{name}: finger width {finger:g} um under {NARROW_W:g} um is no multiple of "
                          f"{NARROW_GRID * 1000:g} nm, so the kit's PCell draws no contacts")


# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

def mos(name, drain, gate, source, bulk, kind, w, l, m=1):
    """One sg13_lv MOS instance; w and l in um."""
    check_mos(f"X{name}", w, l)
    line = f"X{name} {drain} {gate} {source} {bulk} {MOS_MODELS[kind]} w={um(w)} l={um(l)} ng=1"
    return line + (f" m={m}" if m != 1 else "")


def stack(name, drain, gate, source, bulk, kind, w, l, count):
    """count devices of one gate in series from drain to source, X{name}0 at the drain."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DeviceError(f"X{name}: a stack needs a positive whole count, not {count!r}")
    nodes = [drain] + [f"{name.upper()}_S{index}" for index in range(1, count)] + [source]
    return [mos(f"{name}{index}", nodes[index], gate, nodes[index + 1], bulk, kind, w, l)
            for index in range(count)]


def rppd(name, plus, minus, bulk, w, l):
    return f"X{name} {plus} {minus} {bulk} rppd w={um(w)} l={um(l)} b=0 m=1"


def subckt(name, ports, body):
    return "\n".join([f".subckt {name} " + " ".join(ports), *body, f".ends {name}", ""])
