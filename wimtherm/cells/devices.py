# ---------------------------------------------------------------------------
# devices.py   SPICE lines of the kit's devices
# ---------------------------------------------------------------------------

MOS_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def um(value):
    return f"{float(value):g}u"


def mos(name, drain, gate, source, bulk, kind, w, l, m=1):
    """One sg13_lv MOS instance; w and l in um."""
    line = f"X{name} {drain} {gate} {source} {bulk} {MOS_MODELS[kind]} w={um(w)} l={um(l)} ng=1"
    return line + (f" m={m}" if m != 1 else "")


def rppd(name, plus, minus, bulk, w, l):
    return f"X{name} {plus} {minus} {bulk} rppd w={um(w)} l={um(l)} b=0 m=1"


def subckt(name, ports, body):
    return "\n".join([f".subckt {name} " + " ".join(ports), *body, f".ends {name}", ""])
