# ---------------------------------------------------------------------------
# npn_array.py   common-centroid npn13G2 pair with dummies
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import kit
from wimtherm.cells import geometry as g
from wimtherm.cells import guard_ring

PORTS = ["C1", "B1", "C2", "B2", "E", "VSS"]

# kit PCell npn13G2 at its defaults (one 0.07 um x 0.9 um emitter)
DEVICE       = {"le": "0.9u", "we": "0.07u", "Nx": 1}
DEVICE_SPICE = "le=0.9u we=0.07u Nx=1"

# Neighbouring PCells share their substrate ring, so the pitch is the ring's inner size plus one ring width.
PITCH_X = 5800
PITCH_Y = 6210

# ---------------------------------------------------------------------------
# Device geometry relative to the emitter centre (read off the PCell)
# ---------------------------------------------------------------------------

RING_INNER     = g.box(-2650, -2630, 2650, 3080)
COLLECTOR_BAR  = g.box(-925, 1010, 925, 1250)
BASE_BAR       = g.box(-975, -1260, 975, -1020)
EMITTER_METAL1 = g.box(-350, -785, 350, 770)

# ---------------------------------------------------------------------------
# Routing plan
# ---------------------------------------------------------------------------

WIRE           = 300
COLUMN         = 400
STUB_COLLECTOR = -550
STUB_BASE      = 550
JOINER_X       = {"C": -600, "B": 600}
EMITTER_VIAS   = (-410, 0, 410)

# track centres above a device row (collectors) and below the next row (bases)
TRACK_Y = {
    ("C", 1): 1700,
    ("C", 2): 2300,
    ("B", 1): PITCH_Y - 2300,
    ("B", 2): PITCH_Y - 1700,
}

# One row of the pattern per active row; 1 is Q1 and 2 is Q2.
PATTERNS = {
    2: ["12", "21"],
    4: ["1221", "2112"],
}


def name(m):
    return f"npn_array_m{m}"


def grid(m):
    """Role of every position: 1, 2 or 'D' (dummy), keyed by (column, row)."""
    if m not in PATTERNS:
        raise ValueError(f"multiplicity {m} has no common-centroid pattern (2 or 4)")
    pattern = PATTERNS[m]
    columns = len(pattern[0]) + 2
    rows = len(pattern) + 2
    roles = {}
    for row in range(rows):
        for column in range(columns):
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            roles[(column, row)] = int(pattern[row - 1][column - 1]) if inside else "D"
    return roles, columns, rows


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def joiner_x(terminal, group, columns):
    """Joiners of Q1 lie over the left dummy column, those of Q2 over the right one."""
    return JOINER_X[terminal] + (0 if group == 1 else (columns - 1) * PITCH_X)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def draw_dummy_ties(cell, column, row, columns, rows):
    x, y = origin(column, row)
    metal1 = g.shapes(cell, "Metal1")
    metal1.insert(g.box(x - 350, y + BASE_BAR.top, x + 350, y + EMITTER_METAL1.bottom))
    metal1.insert(g.box(x - 350, y + EMITTER_METAL1.top, x + 350, y + COLLECTOR_BAR.bottom))

    if row == rows - 1:
        metal1.insert(g.box(x - 350, y + COLLECTOR_BAR.top - 10, x + 350, y + RING_INNER.top + guard_ring.WIDTH))
    elif row == 0:
        metal1.insert(g.box(x - 350, y + RING_INNER.bottom - guard_ring.WIDTH, x + 350, y + BASE_BAR.bottom + 10))
    elif column == 0:
        metal1.insert(g.box(x + RING_INNER.left - guard_ring.WIDTH, y - 150, x, y + 150))
    else:
        metal1.insert(g.box(x, y - 150, x + RING_INNER.right + guard_ring.WIDTH, y + 150))


def draw_terminal_stub(cell, x, y, terminal, group):
    """Metal1 stub from a collector or base bar to its Metal2 track, with one Via1."""
    if terminal == "C":
        track = y + TRACK_Y[("C", group)]
        stub_x = x + STUB_COLLECTOR
        bottom, top = y + COLLECTOR_BAR.bottom, track + WIRE // 2
    else:
        track = y - PITCH_Y + TRACK_Y[("B", group)]
        stub_x = x + STUB_BASE
        bottom, top = track - WIRE // 2, y + BASE_BAR.top
    g.shapes(cell, "Metal1").insert(g.box(stub_x - WIRE // 2, bottom, stub_x + WIRE // 2, top))
    g.via(cell, "Via1", stub_x, track)
    return track


def draw(cell, m, with_labels=True):
    layout = cell.layout()
    roles, columns, rows = grid(m)
    device = kit.pcell(layout, "npn13G2", **DEVICE)

    # devices
    for (column, row), role in sorted(roles.items()):
        x, y = origin(column, row)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    # dummies on VSS
    for (column, row), role in roles.items():
        if role == "D":
            draw_dummy_ties(cell, column, row, columns, rows)

    # collector and base tracks
    metal2 = g.shapes(cell, "Metal2")
    metal3 = g.shapes(cell, "Metal3")
    tracks = {}
    for (column, row), role in roles.items():
        if role == "D":
            continue
        x, y = origin(column, row)
        for terminal in ("C", "B"):
            track_y = draw_terminal_stub(cell, x, y, terminal, role)
            tracks.setdefault((terminal, role, track_y), []).append(x)

    # tracks to the joiners
    joiner_span = {}
    for (terminal, group, track_y), xs in tracks.items():
        joiner = joiner_x(terminal, group, columns)
        stub = STUB_COLLECTOR if terminal == "C" else STUB_BASE
        ends = [x + stub for x in xs] + [joiner]
        metal2.insert(g.box(min(ends) - WIRE // 2, track_y - WIRE // 2, max(ends) + WIRE // 2, track_y + WIRE // 2))
        g.via(cell, "Via2", joiner, track_y)
        low, high = joiner_span.get((terminal, group), (track_y, track_y))
        joiner_span[(terminal, group)] = (min(low, track_y), max(high, track_y))

    # joiners
    joiner_boxes = {}
    for (terminal, group), (low, high) in joiner_span.items():
        x = joiner_x(terminal, group, columns)
        joiner = g.box(x - COLUMN // 2, low - COLUMN // 2, x + COLUMN // 2, high + COLUMN // 2)
        metal3.insert(joiner)
        joiner_boxes[f"{terminal}{group}"] = joiner

    # emitter comb over the active columns, joined over the top dummy row
    top_y = (rows - 1) * PITCH_Y
    for column in range(1, columns - 1):
        x, _ = origin(column, 0)
        low = PITCH_Y + EMITTER_VIAS[0] - COLUMN // 2
        metal3.insert(g.box(x - COLUMN // 2, low, x + COLUMN // 2, top_y + COLUMN // 2))
        for row in range(1, rows - 1):
            for offset in EMITTER_VIAS:
                g.via(cell, "Via2", x, row * PITCH_Y + offset)
    emitter_bar = g.box(PITCH_X - COLUMN // 2, top_y - COLUMN // 2,
                        (columns - 2) * PITCH_X + COLUMN // 2, top_y + COLUMN // 2)
    metal3.insert(emitter_bar)

    # guard ring over the outer device rings
    inner = g.box(RING_INNER.left, RING_INNER.bottom,
                  (columns - 1) * PITCH_X + RING_INNER.right, (rows - 1) * PITCH_Y + RING_INNER.top)
    extent, ports = guard_ring.draw(cell, inner, with_label=False)

    ports.update({port: ("Metal3", joiner) for port, joiner in joiner_boxes.items()})
    ports["E"] = ("Metal3", emitter_bar)
    if with_labels:
        g.label_ports(cell, ports)
    return extent, ports


def layout(m):
    layout = kit.new_layout()
    cell = layout.create_cell(name(m))
    draw(cell, m)
    return layout, cell


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def netlist(m):
    roles, _, _ = grid(m)
    lines = [f".subckt {name(m)} " + " ".join(PORTS)]
    counts = {1: 0, 2: 0, "D": 0}
    for position in sorted(roles, key=lambda key: (key[1], key[0])):
        role = roles[position]
        counts[role] += 1
        if role == "D":
            lines.append(f"XD{counts[role]} VSS VSS VSS VSS npn13G2 {DEVICE_SPICE}")
        else:
            lines.append(f"XQ{role}_{counts[role]} C{role} B{role} E VSS npn13G2 {DEVICE_SPICE}")
    lines += [f".ends {name(m)}", ""]
    return "\n".join(lines)
