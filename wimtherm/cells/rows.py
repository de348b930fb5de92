# ---------------------------------------------------------------------------
# rows.py   MOS rows joined by one routing channel
# ---------------------------------------------------------------------------
# A block is an NMOS row under a channel and a PMOS row over it. Each row is drawn in a
# frame of its own with the channel above, and the PMOS row is mirrored into place. Every
# device stands with its Activ top at y = 0 of that frame, its gate contact in the pad zone
# above, and the supply terminals run down to a tap rail. Every other terminal rises as a
# lane into the channel: Metal1 from the NMOS row, Metal3 from the PMOS row, so that lanes
# from both sides never meet. Each net gets a Metal2 track in the channel, shared by nets
# whose spans do not overlap (left-edge packing).

from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from wimtherm import kit
from wimtherm.cells import geometry as g
from wimtherm.cells.devices import um

GRID        = 5
LANE        = 480     # least distance between two lanes of one device
PAD         = 300     # gate contact pad, poly and Metal1
PAD_LOW     = 180     # pad zone above the Activ tops
PAD_HIGH    = 480
PAD_Y       = 330
ROW_TOP     = 480     # lanes leave the row here
CONT        = 160
VIA         = 190
M1_WIRE     = 160
M1_VIA_PAD  = (210, 290)
M2_PAD      = (200, 720)
M3_WIRE     = 200
LANE_EXTENT = 240     # Metal1 width kept free around a lane when rows are packed
TRACK       = 200
TRACK_PITCH = 420
TRACK_END   = 145     # track beyond its outermost via centre
FIRST_TRACK = 805     # from the NMOS Activ tops to the lowest track
LAST_TRACK  = 805     # from the highest track to the PMOS Activ tops
RAIL        = 480
RAIL_GAP    = 500     # lowest Activ bottom to the rail
TAP         = 300
TAP_PSD     = 100
WELL        = 310     # NWell beyond PMOS Activ and beyond the pad zone
WELL_TAP    = 300     # NWell beyond the N+ tap
PSD_MARGIN  = 180
SPACE = {"Activ": 210, "GatPoly": 180, "Metal1": 180, "Metal2": 210, "Metal3": 210}


class LayoutError(ValueError):
    pass


def up_to_grid(value):
    return GRID * -(-value // GRID)


def on_grid(value):
    return GRID * round(value / GRID)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Footprint:
    """A kit MOS PCell as drawn, unturned: source stripe left, drain stripe right."""
    activ: db.Box
    gate:  db.Box
    left:  db.Box
    right: db.Box
    psd:   db.Box


@lru_cache(maxsize=None)
def footprint(kind, w, l):
    layout = kit.new_layout()
    cell = kit.pcell(layout, PCELL[kind], w=um(w / 1000), l=um(l / 1000), ng="1")
    kit.check_contacts(cell, f"{PCELL[kind]} w={w} nm l={l} nm")
    stripes = sorted((polygon.bbox() for polygon in kit.region(cell, "Metal1").merged().each()),
                     key=lambda box: box.left)
    if len(stripes) != 2:
        raise LayoutError(f"{PCELL[kind]} w={w} l={l}: {len(stripes)} Metal1 stripes, not 2")
    return Footprint(kit.region(cell, "Activ").bbox(), kit.region(cell, "GatPoly").bbox(), stripes[0], stripes[1],
                     kit.region(cell, "pSD").bbox())


PCELL = {"n": "nmos", "p": "pmos"}


@dataclass(frozen=True)
class Mos:
    name:   str
    kind:   str
    w:      int
    l:      int
    drain:  str
    gate:   str
    source: str

    @property
    def footprint(self):
        return footprint(self.kind, self.w, self.l)


def upright(device, x, mirror=False):
    """Transformation of an upright device whose Activ spans x to the right and ends at y = 0."""
    activ = device.footprint.activ
    if mirror:
        return db.Trans(db.Trans.M90, x + activ.right, -activ.top)
    return db.Trans(0, False, x - activ.left, -activ.top)


def turned(device, x):
    """Transformation of a device turned by 90 degrees: source at the bottom, drain at the top."""
    activ = device.footprint.activ
    return db.Trans(1, False, x + activ.top, -activ.right)


# ---------------------------------------------------------------------------
# Drawn pieces of an item, in the row frame
# ---------------------------------------------------------------------------

@dataclass
class Piece:
    instances: list = field(default_factory=list)   # (device, transformation)
    shapes:    list = field(default_factory=list)   # (layer, box)
    lanes:     list = field(default_factory=list)   # (net, x, y) where the lane starts
    supplies:  list = field(default_factory=list)   # boxes of Metal1 to join to the rail

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def moved(self, dx):
        shift = db.Trans(dx, 0)
        return Piece([(device, shift * trans) for device, trans in self.instances],
                     [(layer, box.moved(dx, 0)) for layer, box in self.shapes],
                     [(net, x + dx, y) for net, x, y in self.lanes],
                     [box.moved(dx, 0) for box in self.supplies])

    def boxes(self, layer):
        """Every box of a layer, the devices' own included."""
        found = [box for name, box in self.shapes if name == layer]
        for device, trans in self.instances:
            fp = device.footprint
            if layer == "Activ":
                found.append(fp.activ.transformed(trans))
            elif layer == "GatPoly":
                found.append(fp.gate.transformed(trans))
            elif layer == "Metal1":
                found += [fp.left.transformed(trans), fp.right.transformed(trans)]
        return found

    def extent(self, layer):
        found = self.boxes(layer)
        if layer == "Metal1":
            found += [g.box(x - LANE_EXTENT // 2, y, x + LANE_EXTENT // 2, y + 1) for _, x, y in self.lanes]
        if not found:
            return None
        return min(box.left for box in found), max(box.right for box in found)

    def activ_bottom(self):
        return min(box.bottom for box in self.boxes("Activ"))


def stripe_centre(box):
    return on_grid((box.left + box.right) // 2)


def gate_pad(piece, x, gate_box):
    """Gate contact in the pad zone at x, with poly from the gate's top end."""
    low = min(gate_box.left, x - PAD // 2)
    high = max(gate_box.right, x + PAD // 2)
    piece.add("GatPoly", g.box(low, PAD_LOW, high, PAD_HIGH))
    piece.add("GatPoly", g.box(gate_box.left, gate_box.top - GRID, gate_box.right, PAD_LOW + GRID))
    piece.add("Cont", g.centred_box(x, PAD_Y, CONT, CONT))
    piece.add("Metal1", g.box(x - PAD // 2, PAD_LOW, x + PAD // 2, PAD_HIGH))


def rise(piece, net, x, bottom):
    """A lane from a terminal at x whose Metal1 ends at bottom, up to the pad zone."""
    piece.add("Metal1", g.box(x - M1_WIRE // 2, bottom, x + M1_WIRE // 2, PAD_HIGH))
    piece.lanes.append((net, x, PAD_HIGH))


# ---------------------------------------------------------------------------
# Items of a row
# ---------------------------------------------------------------------------

class Single:
    """One upright device; mirror puts its source on the right."""

    def __init__(self, device, mirror=False):
        self.device = device
        self.mirror = mirror

    def piece(self, supply):
        device = self.device
        trans = upright(device, 0, self.mirror)
        fp = device.footprint
        piece = Piece(instances=[(device, trans)])
        left, right = fp.left.transformed(trans), fp.right.transformed(trans)
        nets = (device.drain, device.source) if self.mirror else (device.source, device.drain)
        stripes = list(zip(nets, (left, right)))
        gate = fp.gate.transformed(trans)

        for net, box in stripes:
            if net == supply:
                piece.supplies.append(box)
            else:
                rise(piece, net, stripe_centre(box), box.top - GRID)

        # the gate contact over a terminal of its own net, over a supply terminal, between
        # the stripes or, when they stand too close, left of the device
        shared = [stripe_centre(box) for net, box in stripes if net == device.gate]
        outward = [stripe_centre(box) for net, box in stripes if net == supply]
        centres = [stripe_centre(box) for _, box in stripes]
        if device.gate == supply:
            raise LayoutError(f"{device.name}: a gate on the supply is drawn as a dummy")
        if shared:
            gate_pad(piece, shared[0], gate)
            return piece
        if outward:
            x = outward[0]
        elif centres[1] - centres[0] >= 2 * LANE:
            x = on_grid((gate.left + gate.right) // 2)
        else:
            x = centres[0] - LANE
        gate_pad(piece, x, gate)
        piece.lanes.append((device.gate, x, PAD_HIGH))
        return piece


class Stack:
    """Devices of one gate in series, stacked upright with their gates merged; the first at the top."""

    def __init__(self, devices):
        self.devices = devices

    def piece(self, supply):
        first = self.devices[0]
        fp = first.footprint
        pitch = max(fp.activ.height() + SPACE["Activ"], fp.gate.height())
        piece = Piece()
        stripes = []
        for index, device in enumerate(self.devices):
            trans = db.Trans(0, -index * pitch) * upright(device, 0, mirror=index % 2 == 1)
            piece.instances.append((device, trans))
            stripes.append({device.source: fp.left.transformed(trans), device.drain: fp.right.transformed(trans)})

        # joins at alternate ends, drain of each device to the source above it
        for upper, lower, device in zip(stripes, stripes[1:], self.devices[1:]):
            top, bottom = upper[device.drain], lower[device.drain]
            piece.add("Metal1", g.box(top.left, bottom.bottom, top.right, top.top))

        gates = [fp.gate.transformed(trans) for _, trans in piece.instances]
        plate = g.box(gates[0].left, gates[-1].bottom, gates[0].right, gates[0].top)
        piece.add("GatPoly", plate)

        head, tail = self.devices[0], self.devices[-1]
        top_stripe = stripes[0][head.drain]
        rise(piece, head.drain, stripe_centre(top_stripe), top_stripe.top - GRID)
        end = stripes[-1][tail.source]
        if tail.source != supply:
            raise LayoutError(f"{tail.name}: the stack's last source must be on {supply}")
        piece.supplies.append(end)
        x = on_grid((plate.left + plate.right) // 2)
        gate_pad(piece, x, plate)
        piece.lanes.append((head.gate, x, PAD_HIGH))
        return piece


class Group:
    """A matched row: a dummy, devices of one orientation, and a dummy.

    The matched gates are joined by a poly bar. Upright devices get one gate contact over
    the first supply terminal among them, turned ones get it beside the last of them. The
    row does not insist on one size, so that a damaged table is still drawn; the matching
    check judges the sizes.
    """

    def __init__(self, devices, turn=False):
        if len(devices) < 3 or len({device.kind for device in devices}) != 1:
            raise LayoutError("a matched row holds two dummies and devices of one kind")
        self.devices = devices
        self.turn = turn

    @property
    def matched(self):
        return self.devices[1:-1]

    def piece(self, supply):
        for dummy in (self.devices[0], self.devices[-1]):
            if {dummy.drain, dummy.gate, dummy.source} != {supply}:
                raise LayoutError(f"{dummy.name}: a dummy has every terminal on {supply}")
        return self.turned_piece(supply) if self.turn else self.upright_piece(supply)

    def upright_piece(self, supply):
        step = max(device.footprint.activ.width() for device in self.devices) + SPACE["Activ"]
        piece = Piece()
        gates = []
        pads = []
        last = len(self.devices) - 1
        for index, device in enumerate(self.devices):
            fp = device.footprint
            trans = upright(device, index * step)
            piece.instances.append((device, trans))
            left, right = fp.left.transformed(trans), fp.right.transformed(trans)
            gate = fp.gate.transformed(trans)

            # dummy: gate contact over its outer stripe, one Metal1 block over all three terminals
            if index in (0, last):
                x = stripe_centre(left if index == 0 else right)
                gate_pad(piece, x, gate)
                piece.add("Metal1", g.box(left.left, left.bottom, right.right, right.top))
                piece.add("Metal1", g.box(x - PAD // 2, left.top - GRID, x + PAD // 2, PAD_LOW + GRID))
                piece.supplies.append(g.box(left.left, left.bottom, right.right, left.bottom + M1_WIRE))
                continue

            gates.append(gate)
            for net, box in ((device.source, left), (device.drain, right)):
                if net == supply:
                    piece.supplies.append(box)
                    pads.append(stripe_centre(box))
                else:
                    rise(piece, net, stripe_centre(box), box.top - GRID)

        if not pads:
            raise LayoutError(f"{self.matched[0].name}: no supply terminal in the row for the gate contact")
        piece.add("GatPoly", g.box(gates[0].left, PAD_LOW, gates[-1].right, PAD_HIGH))
        for gate in gates:
            piece.add("GatPoly", g.box(gate.left, gate.top - GRID, gate.right, PAD_LOW + GRID))
        piece.add("Cont", g.centred_box(pads[0], PAD_Y, CONT, CONT))
        piece.add("Metal1", g.box(pads[0] - PAD // 2, PAD_LOW, pads[0] + PAD // 2, PAD_HIGH))
        piece.lanes.append((self.matched[0].gate, pads[0], PAD_HIGH))
        return piece

    def turned_piece(self, supply):
        def endcap(device):
            fp = device.footprint
            return fp.gate.top - fp.activ.top

        def width(device):
            return device.footprint.activ.height()

        # gates of the matched devices touch; the dummies' gates and the contact stand apart
        first, *matched, final = self.devices
        positions = [0]
        x = width(first) + endcap(first) + SPACE["GatPoly"] + endcap(matched[0])
        for index, device in enumerate(matched):
            positions.append(x)
            x += width(device) + endcap(device)
            if index + 1 < len(matched):
                x += endcap(matched[index + 1])
        last_drain = positions[-1] + width(matched[-1]) // 2
        pad_left = up_to_grid(max(x, last_drain + LANE - PAD // 2))
        pad_x = pad_left + PAD // 2
        positions.append(pad_left + PAD + SPACE["GatPoly"] + endcap(final))

        piece = Piece()
        gates = []
        last = len(self.devices) - 1
        for index, (device, left_x) in enumerate(zip(self.devices, positions)):
            fp = device.footprint
            trans = turned(device, left_x)
            piece.instances.append((device, trans))
            source, drain = fp.left.transformed(trans), fp.right.transformed(trans)
            gate = fp.gate.transformed(trans)
            activ = fp.activ.transformed(trans)

            # dummy: gate contact outside the row, one Metal1 block over all three terminals
            if index in (0, last):
                outward = -1 if index == 0 else 1
                edge = activ.left - endcap(device) if outward < 0 else activ.right + endcap(device)
                x_pad = on_grid(edge + outward * PAD // 2)
                y_pad = on_grid((gate.bottom + gate.top) // 2)
                piece.add("GatPoly", g.box(min(edge, gate.left), gate.bottom, max(edge, gate.right), gate.top))
                piece.add("GatPoly", g.centred_box(x_pad, y_pad, PAD, PAD))
                piece.add("Cont", g.centred_box(x_pad, y_pad, CONT, CONT))
                block = g.box(min(activ.left, x_pad - PAD // 2), source.bottom, max(activ.right, x_pad + PAD // 2),
                              drain.top)
                piece.add("Metal1", block)
                piece.supplies.append(g.box(block.left, block.bottom, block.right, block.bottom + M1_WIRE))
                continue

            if device.source != supply:
                raise LayoutError(f"{device.name}: a turned device keeps its source on {supply}")
            gates.append(gate)
            piece.supplies.append(source)
            rise(piece, device.drain, stripe_centre(drain), drain.top - GRID)

        # one poly bar over every matched gate out to the contact beside the last one
        bar = g.box(gates[0].left, max(gate.bottom for gate in gates), pad_x + PAD // 2,
                    min(gate.top for gate in gates))
        if bar.height() < min(gate.height() for gate in gates):
            raise LayoutError(f"{matched[0].name}: the matched gates do not line up for one poly bar")
        y_pad = on_grid((bar.bottom + bar.top) // 2)
        piece.add("GatPoly", bar)
        piece.add("GatPoly", g.centred_box(pad_x, y_pad, PAD, PAD))
        piece.add("Cont", g.centred_box(pad_x, y_pad, CONT, CONT))
        piece.add("Metal1", g.centred_box(pad_x, y_pad, PAD, PAD))
        piece.add("Metal1", g.box(pad_x - M1_WIRE // 2, y_pad, pad_x + M1_WIRE // 2, PAD_HIGH))
        piece.lanes.append((matched[0].gate, pad_x, PAD_HIGH))
        return piece


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

class Row:
    """Items packed left to right at the least spacing of every layer, on a tap rail."""

    def __init__(self, kind, supply, items):
        self.kind = kind
        self.supply = supply
        self.pieces = []
        reach = {}
        for item in items:
            piece = item.piece(supply)
            shift = 0 if not self.pieces else None
            for layer, space in SPACE.items():
                extent = piece.extent(layer)
                if extent is None or layer not in reach:
                    continue
                need = reach[layer] + space - extent[0]
                shift = need if shift is None else max(shift, need)
            piece = piece.moved(up_to_grid(shift or 0))
            for layer in SPACE:
                extent = piece.extent(layer)
                if extent is not None:
                    reach[layer] = max(reach.get(layer, extent[1]), extent[1])
            self.pieces.append(piece)

        spans = [piece.extent(layer) for piece in self.pieces for layer in SPACE if piece.extent(layer)]
        self.left = min(span[0] for span in spans)
        self.right = max(span[1] for span in spans)
        self.rail_top = min(piece.activ_bottom() for piece in self.pieces) - RAIL_GAP

    @property
    def lanes(self):
        return [(net, x) for piece in self.pieces for net, x, _ in piece.lanes]

    @property
    def bottom(self):
        """Lowest drawn edge in the row frame: the rail, or for PMOS the NWell under it."""
        rail = self.rail_top - RAIL
        return rail - WELL_TAP if self.kind == "p" else rail

    @property
    def outline(self):
        """Left and right edge, the NWell included."""
        margin = WELL if self.kind == "p" else 0
        return self.left - margin, self.right + margin

    def draw(self, cell, trans, devices):
        """Draw the row into cell through trans; devices caches one PCell per size."""
        def put(layer, box):
            g.shapes(cell, layer).insert(box.transformed(trans))

        for piece in self.pieces:
            for device, placement in piece.instances:
                key = (device.kind, device.w, device.l)
                if key not in devices:
                    devices[key] = kit.pcell(cell.layout(), PCELL[device.kind], w=um(device.w / 1000),
                                             l=um(device.l / 1000), ng="1")
                cell.insert(db.CellInstArray(devices[key].cell_index(), trans * placement))
            for layer, box in piece.shapes:
                put(layer, box)
            for box in piece.supplies:
                put("Metal1", g.box(box.left, self.rail_top - GRID, box.right, box.bottom + GRID))

        # tap rail
        rail = g.box(self.left, self.rail_top - RAIL, self.right, self.rail_top)
        put("Metal1", rail)
        tap = g.box(self.left + CONT, rail.bottom + (RAIL - TAP) // 2, self.right - CONT, rail.top - (RAIL - TAP) // 2)
        put("Activ", tap)
        y = on_grid((tap.bottom + tap.top) // 2)
        for x in g.row_positions(tap.left, tap.right, g.CONT_SIZE, g.CONT_SPACE, 70):
            put("Cont", g.centred_box(x, y, CONT, CONT))

        if self.kind == "n":
            put("pSD", tap.enlarged(TAP_PSD, TAP_PSD))
        else:
            implant = [device.footprint.psd.transformed(placement) for piece in self.pieces
                       for device, placement in piece.instances]
            put("pSD", g.box(min(box.left for box in implant), min(box.bottom for box in implant),
                             max(box.right for box in implant), max(box.top for box in implant)))
            left, right = self.outline
            put("NWell", g.box(left, self.bottom, right, PAD_HIGH + WELL))
            for _, x in self.lanes:
                put("Via1", g.centred_box(x, PAD_Y, VIA, VIA))
                put("Metal1", g.centred_box(x, PAD_Y, *M1_VIA_PAD))
                put("Metal2", g.box(x - M2_PAD[0] // 2, PAD_Y + TRACK_END - M2_PAD[1], x + M2_PAD[0] // 2,
                                    PAD_Y + TRACK_END))
                put("Via2", g.centred_box(x, PAD_Y, VIA, VIA))
                put("Metal3", g.box(x - M3_WIRE // 2, PAD_Y - TRACK_END, x + M3_WIRE // 2, PAD_HIGH))
        return rail.transformed(trans)


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

@dataclass
class Track:
    net:   str
    left:  int
    right: int
    index: int = 0


def assign(spans):
    """Left-edge packing: net to Track, each track holding spans that keep the Metal2 space."""
    tracks = []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, reach in enumerate(tracks):
            if left >= reach + SPACE["Metal2"]:
                tracks[index] = right
                break
        else:
            index = len(tracks)
            tracks.append(right)
        spans[net] = Track(net, left, right, index)
    return spans, len(tracks)


class Block:
    """An NMOS row at the bottom, a PMOS row on top, and the channel between them."""

    def __init__(self, nrow, prow, reach=None):
        self.nrow = nrow
        self.prow = prow
        lanes = {}
        for net, x in nrow.lanes + prow.lanes:
            lanes.setdefault(net, []).append(x)
        self.left = min(nrow.outline[0], prow.outline[0])
        self.right = max(nrow.outline[1], prow.outline[1])
        spans = {net: [min(xs) - TRACK_END, max(xs) + TRACK_END] for net, xs in lanes.items()}
        for net, (low, high) in (reach or {}).items():
            spans.setdefault(net, [low, high])
            spans[net] = [min(spans[net][0], low), max(spans[net][1], high)]
        self.tracks, self.count = assign(spans)
        self.top_of_pmos = self.track_y(self.count - 1) + LAST_TRACK

    def track_y(self, index):
        return FIRST_TRACK + index * TRACK_PITCH

    @property
    def ptrans(self):
        return db.Trans(db.Trans.M0, 0, self.top_of_pmos)

    def draw(self, cell):
        devices = {}
        vss = self.nrow.draw(cell, db.Trans(), devices)
        vdd = self.prow.draw(cell, self.ptrans, devices)

        def put(layer, box):
            g.shapes(cell, layer).insert(box)

        for track in self.tracks.values():
            y = self.track_y(track.index)
            put("Metal2", g.box(track.left, y - TRACK // 2, track.right, y + TRACK // 2))
        for net, x in self.nrow.lanes:
            y = self.track_y(self.tracks[net].index)
            put("Metal1", g.box(x - M1_WIRE // 2, PAD_HIGH - GRID, x + M1_WIRE // 2, y))
            put("Metal1", g.centred_box(x, y, *M1_VIA_PAD))
            put("Via1", g.centred_box(x, y, VIA, VIA))
        for net, x in self.prow.lanes:
            y = self.track_y(self.tracks[net].index)
            put("Metal3", g.box(x - M3_WIRE // 2, y - TRACK_END, x + M3_WIRE // 2, self.top_of_pmos - PAD_HIGH + GRID))
            put("Via2", g.centred_box(x, y, VIA, VIA))
        return vss, vdd

    def track_box(self, net):
        track = self.tracks[net]
        y = self.track_y(track.index)
        return g.box(track.left, y - TRACK // 2, track.right, y + TRACK // 2)
