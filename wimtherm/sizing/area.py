# ---------------------------------------------------------------------------
# area.py   drawn area of a sizing, after a check of every device
# ---------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass
from functools import lru_cache

from wimtherm import kit
from wimtherm.cells import npn_array, thermal_frontend

# kit PCell of each netlist model, with the parameters handed to it
PCELLS = {
    "sg13_lv_nmos": ("nmos", ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos", ("w", "l", "ng")),
    "rppd":         ("rppd", ("w", "l", "b")),
}
ARRAYS = {npn_array.name(m): m for m in npn_array.PATTERNS}

# dbu per um
SCALE = round(1 / kit.DBU)


class AreaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Drawn:
    area_um2:    float
    width_um:    float
    height_um:   float
    arrangement: str
    devices:     Counter


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def statements(text):
    """Netlist lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kind_name(model, parameters):
    return " ".join([model] + [f"{key}={value}" for key, value in parameters])


def device(line):
    """(model, parameters) and multiplicity of one X line that places a kit device."""
    fields = line.split()
    values = dict(field.split("=", 1) for field in fields if "=" in field)
    model = [field for field in fields if "=" not in field][-1]
    _, names = PCELLS[model]

    expected = set(names) | {"m"}
    if not set(names) <= set(values) or not set(values) <= expected:
        raise AreaError(f"{model} must carry {', '.join(names)} and at most m: {line}")
    try:
        count = int(values.get("m", "1"))
    except ValueError:
        raise AreaError(f"multiplier is not an integer: {line}") from None
    if count < 1:
        raise AreaError(f"multiplier below 1: {line}")
    return (model, tuple((name, values[name]) for name in names)), count


def subcircuits(text):
    """Body of every subcircuit: kit devices and subcircuit instances, each with its count."""
    bodies, arrays = {}, {}
    current = None
    for line in statements(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise AreaError(f"nested subcircuit: {line}")
            current = fields[1]
            bodies[current] = Counter()
            if current in ARRAYS:
                arrays[current] = []
        elif word == ".ends":
            if current is None:
                raise AreaError(f".ends without .subckt: {line}")
            current = None
        elif current is None:
            raise AreaError(f"statement outside a subcircuit: {line}")
        elif current in ARRAYS:
            arrays[current].append(line)
        elif word.startswith("x") and [field for field in fields if "=" not in field][-1] in PCELLS:
            kind, count = device(line)
            bodies[current][kind] += count
        elif word.startswith("x") and "=" not in line:
            bodies[current][("subckt", fields[-1])] += 1
        else:
            raise AreaError(f"device unknown to the area estimate in {current}: {line}")
    if current is not None:
        raise AreaError(f"subcircuit {current} is not closed")

    # The array is measured on its drawn cell, so its netlist body must be exactly that cell's.
    for name, lines in arrays.items():
        if lines != statements(npn_array.netlist(ARRAYS[name]))[1:-1]:
            raise AreaError(f"subcircuit {name} differs from the drawn npn array")
    return bodies


def inventory(text, top=thermal_frontend.NAME):
    """Kit devices of the top cell, flattened, and its npn arrays."""
    bodies = subcircuits(text)
    devices, arrays = Counter(), Counter()

    def walk(name, factor, path):
        if name in ARRAYS:
            arrays[name] += factor
            return
        if name not in bodies:
            raise AreaError(f"subcircuit {name} is placed but not defined")
        if name in path:
            raise AreaError(f"subcircuit {name} places itself")
        for (model, parameters), count in bodies[name].items():
            if model == "subckt":
                walk(parameters, factor * count, path + (name,))
            else:
                devices[(model, parameters)] += factor * count

    walk(top, 1, ())
    if sum(arrays.values()) != 1:
        raise AreaError(f"{top} must place exactly one npn array, not {dict(arrays)}")
    return devices, arrays


# ---------------------------------------------------------------------------
# Boxes
# ---------------------------------------------------------------------------

@lru_cache(maxsize=None)
def scratch_layout():
    return kit.new_layout()


def micron(value):
    if not value.endswith("u"):
        raise AreaError(f"dimension {value} is not given in um")
    return float(value[:-1])


@lru_cache(maxsize=None)
def device_box(model, parameters):
    """Width and height (dbu) of the kit PCell of one device."""
    name, _ = PCELLS[model]
    cell = kit.pcell(scratch_layout(), name, **dict(parameters))

    # KLayout drops unknown parameter names and the PCells clamp a size below the kit minimum to that
    # minimum, both without an error. Read the parameters back so that neither goes unnoticed.
    drawn = cell.pcell_parameters_by_name()
    for key, value in parameters:
        if str(drawn.get(key)) != value:
            raise AreaError(f"PCell {name} drew {key}={drawn.get(key)} for {kind_name(model, parameters)}")
    given = dict(parameters)
    for key, minimum in (("w", "Wmin"), ("l", "Lmin")):
        if micron(given[key]) < micron(drawn[minimum]) - 1e-9:
            raise AreaError(f"{kind_name(model, parameters)}: {key} is below the kit minimum {drawn[minimum]}")

    box = cell.bbox()
    if box.empty():
        raise AreaError(f"PCell {name} drew nothing for {kind_name(model, parameters)}")
    if name in ("nmos", "pmos"):
        kit.check_contacts(cell, kind_name(model, parameters))
    return box.width(), box.height()


# ---------------------------------------------------------------------------
# Drawn area
# ---------------------------------------------------------------------------

def drawn(sizing):
    """The front end of the sizing in its smallest arrangement, once every device passes its check."""
    devices, _arrays = inventory(thermal_frontend.netlist(sizing))
    for model, parameters in devices:
        device_box(model, parameters)
    try:
        arrangement, _layout, cell = thermal_frontend.smallest(sizing)
    except thermal_frontend.FloorplanError as error:
        raise AreaError(str(error)) from None
    box = cell.bbox()
    return Drawn(area_um2=box.area() / SCALE ** 2, width_um=box.width() / SCALE, height_um=box.height() / SCALE,
                 arrangement=arrangement, devices=devices)


def area_um2(sizing):
    return drawn(sizing).area_um2
