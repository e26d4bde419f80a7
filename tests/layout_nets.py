import klayout.db as kdb

from crocus import group_cells
from crocus.tech import LAYERS

# conductors from diffusion up to met2, each joined to the next through its contact
CHAIN = ("sd", "licon", "li1", "mcon", "met1", "via", "met2")


class Traced:
    """Metal and contact connectivity of one top cell, with its gates named after the netlist."""

    def __init__(self, gds, netlist):
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self._layer(name) for name in ("diff", "tap", "poly", *CHAIN[1:])}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        labels = self.l2n.make_text_layer(self._index("met1", "label"), "met1_label")
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for layer in ("tap", "poly", "met2"):
            self.l2n.connect(self.layers[layer])
        self.l2n.connect(self.layers["tap"], self.layers["licon"])
        self.l2n.connect(self.layers["poly"], self.layers["licon"])
        self.l2n.connect(self.layers["met1"], labels)
        self.l2n.extract_netlist()
        self.gates = gate_list(self.layers["diff"], self.layers["poly"])
        self.devices = device_lines(netlist)
        if len(self.gates) != len(self.devices):
            raise ValueError(f"{len(self.gates)} gates in the layout but {len(self.devices)} devices in the netlist")

    def _index(self, name, purpose="drawing"):
        return self.layout.layer(*LAYERS[name][purpose])

    def _layer(self, name):
        return self.l2n.make_polygon_layer(self._index(name), name)

    def net_at(self, layer, point):
        """The traced net under a point (um) of a layer, or None where the layer is absent."""
        return self.l2n.probe_net(self.layers[layer], kdb.DPoint(*point))

    def gate_net(self, net_name):
        """The traced net of the gates that the netlist puts on net_name."""
        found = {self.net_at("poly", centre(gate)).cluster_id for gate, device in zip(self.gates, self.devices)
                 if device["g"] == net_name}
        if len(found) != 1:
            raise ValueError(f"the gates on {net_name} lie on {len(found)} traced nets, not one")
        return found.pop()

    def shapes_of(self, layer, cluster):
        """The shapes of one traced net on a layer, in dbu."""
        net = self.l2n.netlist().top_circuits()[0].net_by_cluster_id(cluster)
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


def gate_list(diff, poly):
    """Gate polygons (poly AND diff), row by row from the bottom and left to right within a row."""
    return sorted((diff & poly).merged().each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))


def centre(gate, dbu=0.001):
    box = gate.bbox()
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def device_lines(path):
    """The X lines of a netlist as dicts of name, d, g and s, in their order."""
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("X")]
    if not lines:
        raise ValueError(f"no devices in {path}")
    return [{"name": words[0], "d": words[1], "g": words[2], "s": words[3]} for words in lines]


def built(root, primitive, params):
    """Writes the cell under root and returns the paths of its GDS, netlist and placement record."""
    name = group_cells.write(root, *group_cells.group_cell(primitive, params))
    return root / "gds" / f"{name}.gds", root / "netlist" / f"{name}.spice", root / "gds" / f"{name}.place.json"
