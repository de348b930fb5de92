# ---------------------------------------------------------------------------
# nets.py   metal connectivity with port labels as net names
# ---------------------------------------------------------------------------

import klayout.db as db

from wimtherm import kit

from .common import METALS, VIAS, names, word_list


class Nets:
    """Metal connectivity with the port labels as net names."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for metal in METALS:
            number, datatype = kit.layer(metal)
            self.layers[metal] = self.l2n.make_polygon_layer(layout.layer(number, datatype), metal)
            text_number, text_datatype = kit.layer(f"{metal}.text")
            text_layer = self.l2n.make_text_layer(layout.layer(text_number, text_datatype), f"{metal}.text")
            self.l2n.connect(self.layers[metal])
            self.l2n.connect(self.layers[metal], text_layer)
        for name, (lower, upper) in VIAS.items():
            number, datatype = kit.layer(name)
            cut = self.l2n.make_polygon_layer(layout.layer(number, datatype), name)
            self.l2n.connect(cut)
            self.l2n.connect(self.layers[lower], cut)
            self.l2n.connect(cut, self.layers[upper])
        self.l2n.extract_netlist()
        self.dbu = layout.dbu

    def start(self, layout, top):
        """An empty extraction of the flat layout, for a subclass that picks its own layers."""
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu
        self.source = layout

    def polygons(self, name):
        return self.l2n.make_polygon_layer(self.source.layer(kit.layer_info(name)), name)

    def labels(self, name):
        return self.l2n.make_text_layer(self.source.layer(kit.layer_info(name)), name)

    def name_at(self, metal, x, y):
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return None
        return net.name or ""

    def net_at(self, layer, point):
        """(name, key) of the net under a point, ("", None) where the layer has no shape."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            return "", None
        return net.name or "", net.expanded_name()

    def shorts(self):
        """Label sets of the nets that carry more than one port name."""
        found = []
        for circuit in self.l2n.netlist().each_circuit():
            for net in circuit.each_net():
                labels = names(net.name)
                if len(labels) > 1 and labels not in found:
                    found.append(labels)
        return found


def check_shorts(nets, result, joined=()):
    """joined lists the label sets that the parent puts on one net on purpose."""
    for labels in nets.shorts():
        if labels in joined:
            continue
        result.faults.append("short between port nets " + word_list(sorted(labels)))


class StackNets(Nets):
    """Poly and the whole metal stack with every metal's port labels, to name the nets of a parent cell."""

    STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
             "TopMetal1"]
    LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

    def __init__(self, layout, top):
        self.start(layout, top)
        polygons = self.polygons

        # PolyRes is cut out of the poly, so that an rppd body does not join its two heads.
        heads = polygons("GatPoly") - polygons("PolyRes")
        self.l2n.register(heads, "heads")
        self.layers = {name: polygons(name) for name in self.STACK + ["MIM", "Vmim"]}
        self.layers["GatPoly"] = heads
        for layer in self.layers.values():
            self.l2n.connect(layer)
        stack = [heads] + [self.layers[name] for name in self.STACK]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(self.layers["MIM"], self.layers["Vmim"])
        self.l2n.connect(self.layers["Vmim"], self.layers["TopMetal1"])
        for metal in self.LABELLED:
            text = self.labels(f"{metal}.text")
            self.l2n.connect(self.layers[metal], text)
        self.l2n.extract_netlist()


def ring_nets(nets, ring, contacts, what, result):
    """Metal1 net of every contacted polygon of a ring, each once, and a fault where one has no contact."""
    found = []
    for polygon in ring.each():
        cuts = contacts & db.Region(polygon)
        if cuts.is_empty():
            fault = f"{what} has no contacts"
            if fault not in result.faults:
                result.faults.append(fault)
            continue
        centre = next(iter(cuts.each())).bbox().center()
        net = nets.name_at("Metal1", centre.x, centre.y)
        if net not in found:
            found.append(net)
    return found
