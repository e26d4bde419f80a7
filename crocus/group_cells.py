"""Top cells of the mirrors and pairs, each at two sizes, and the placement records of every top cell."""

import json
from pathlib import Path

from crocus.export import gds
from crocus.primitives import diff_pair, mirror_afc, mirror_cascode, mirror_simple
from crocus.primitives.shapes import template_cell

GROUP_CELLS = [
    (mirror_simple.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}),
    (mirror_simple.MIRROR, {"polarity": "p", "w": 2, "l": 1, "units": [1, 2]}),
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}),
    (mirror_cascode.MIRROR, {"polarity": "p", "w": 2, "l": 1, "units": [2, 2]}),
    (mirror_cascode.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "lc": 0.5, "units": [1, 1], "cascode": "native"}),
    (mirror_afc.MIRROR, {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}),
    (mirror_afc.MIRROR, {"polarity": "p", "w": 2, "l": 1, "units": [1, 2]}),
    (diff_pair.PAIR, {"polarity": "n", "w": 1, "l": 0.5, "units": [2, 2]}),
    (diff_pair.PAIR, {"polarity": "p", "w": 2, "l": 1, "units": [4, 4]}),
]


PRIMITIVES = {primitive.prefix: primitive for primitive in
              (mirror_simple.MIRROR, mirror_cascode.MIRROR, mirror_afc.MIRROR, diff_pair.PAIR)}


def group_cell(primitive, params):
    name = primitive.cellname(params)
    return template_cell(name, primitive.template, params), primitive.subcircuit(params, name), primitive.record(params, name)


def folders(root):
    for folder in ("gds", "netlist"):
        (root / folder).mkdir(parents=True, exist_ok=True)


def unit_record(name, netlist, tap, ring_box, diffusion, group="unit"):
    """The placement record of a cell that holds one unit in a ring of its own.

    Every X line of the netlist is a finger of the unit, and diffusion lists its diff rectangles.
    """
    devices = [line.split()[0] for line in netlist.splitlines() if line[:1] in ("X", "x")]
    return {"cell": name, "gds": f"{name}.gds", "netlist": f"../netlist/{name}.spice",
            "groups": [{"name": group, "kind": "unit", "tap": tap, "ring": list(ring_box),
                        "devices": devices, "diffusion": [list(box) for box in diffusion]}]}


def write(root, design, netlist, record, writer="crocus.group_cells"):
    """GDS, netlist and placement record of one cell under root; returns the cell name."""
    root = Path(root)
    folders(root)
    name = design.cellname
    gds.write(design, root / "gds" / f"{name}.gds")
    (root / "netlist" / f"{name}.spice").write_text(f"* {name}, written by {writer}\n{netlist}")
    (root / "gds" / f"{name}.place.json").write_text(json.dumps(record, indent=1) + "\n")
    return name


def build(root):
    return [write(root, *group_cell(primitive, params)) for primitive, params in GROUP_CELLS]
