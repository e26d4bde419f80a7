import re

import klayout.db as kdb

from crocus.tech import LAYERS


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def one_top(path):
    """(layout, top cell, None) of a GDS with one top cell, or (None, None, problem) where it cannot be read or holds more."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, None, f"{path.name} cannot be read: {error}"
    tops = layout.top_cells()
    if len(tops) != 1:
        return None, None, f"{path.name} holds {len(tops)} top cells, not one"
    return layout, tops[0], None


def region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def layer_region(layout, cell, layer, purpose="drawing"):
    return region(layout, cell, *LAYERS[layer][purpose])


def ports(netlist):
    return re.search(r"^\.subckt \S+ (.*)$", netlist, re.M).group(1).split()


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]
