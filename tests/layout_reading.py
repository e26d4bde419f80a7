import re

import klayout.db as kdb

from crocus.tech import LAYERS


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def layer_region(layout, cell, layer, purpose="drawing"):
    return region(layout, cell, *LAYERS[layer][purpose])


def ports(netlist):
    return re.search(r"^\.subckt \S+ (.*)$", netlist, re.M).group(1).split()


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]
