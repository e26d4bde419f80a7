"""Top cells of the mirrors and pairs, each at two sizes, and the placement records of every top cell."""

from pathlib import Path

from crocus import files
from crocus.export import gds
from crocus.primitives import diff_pair, mirror_afc, mirror_cascode, mirror_simple
from crocus.primitives.shapes import template_cell
from crocus.record import SUFFIX, Group, Record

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


def unit_record(name, netlist, tap, ring_box, diffusion, group="unit"):
    """The placement record of a cell that holds one unit in a ring of its own.

    Every X line of the netlist is a finger of the unit, and diffusion lists its diff rectangles.
    """
    devices = [line.split()[0] for line in netlist.splitlines() if line[:1] in ("X", "x")]
    return Record(name, f"{name}.gds", f"../netlist/{name}.spice",
                  [Group(group, "unit", tap, list(ring_box), devices, [list(box) for box in diffusion])])


def write(root, design, netlist, record, writer="crocus.group_cells"):
    """GDS, netlist and placement record of one cell under root, written together; returns the cell name."""
    root = Path(root)
    name = design.cellname
    files.write_together([
        (root / "netlist" / f"{name}.spice", f"* {name}, written by {writer}\n{netlist}"),
        (root / "gds" / f"{name}{SUFFIX}", record.text()),
        (root / "gds" / f"{name}.gds", lambda path: gds.write(design, path)),
    ])
    return name


def build(root):
    return [write(root, *group_cell(primitive, params)) for primitive, params in GROUP_CELLS]
