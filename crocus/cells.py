"""Top cells of the library, each primitive at two sizes, and one primitive at the sizes that a user gives."""

import argparse
import sys

import laygo2.object.database as database

from crocus import files, group_cells
from crocus.primitives import nfet_lvt, nfet_native, pfet_lvt, ring, ring_ntap, ring_ptap
from crocus.primitives.shapes import copy_pins, template_cell
from crocus.tech import LIBNAME, PLACE_X, PLACE_Y, LayoutError, placement_grid

RING_CLEARANCE = ring.CLEARANCE

TRANSISTORS = [
    (nfet_lvt.UNIT, "ptap", {"w": 0.42, "l": 0.15, "nf": 1}),
    (nfet_lvt.UNIT, "ptap", {"w": 8, "l": 0.5, "nf": 4}),
    (pfet_lvt.UNIT, "ntap", {"w": 0.42, "l": 0.35, "nf": 1}),
    (pfet_lvt.UNIT, "ntap", {"w": 8, "l": 1, "nf": 4}),
    (nfet_native.UNIT, "ptap", {"w": 1, "l": 0.5, "nf": 1}),
    (nfet_native.UNIT, "ptap", {"w": 1.68, "l": 0.8, "nf": 4}),
]

# units that bring their own isolated p-well and rings
ISOLATED = [
    (nfet_lvt.UNIT, {"w": 2, "l": 0.5, "nf": 2, "isolated": True}),
    (nfet_lvt.UNIT, {"w": 8, "l": 0.5, "nf": 4, "isolated": True}),
]

RINGS = [
    (ring_ptap.RING, {"width": 3.01, "height": 2.8}),
    (ring_ptap.RING, {"width": 6.02, "height": 3.6}),
    (ring_ntap.RING, {"width": 3.01, "height": 2.8}),
    (ring_ntap.RING, {"width": 6.02, "height": 3.6}),
]

# the least unit of each tap's type, placed inside the ring cells
LOADS = {
    "ptap": (nfet_lvt.UNIT, {"w": 0.42, "l": 0.15, "nf": 1}),
    "ntap": (pfet_lvt.UNIT, {"w": 0.42, "l": 0.35, "nf": 1}),
}


def diffusion(shapes, dx=0, dy=0):
    return [(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy) for layer, box in shapes.rects if layer == "diff"]


def transistor_cell(unit, tap, params):
    """A design holding the unit and its ring; pins d, g, s of the unit and b of the ring."""
    name = unit.cellname(params)
    design = database.Design(name=name, libname=LIBNAME)
    grid = placement_grid()
    device = unit.template.generate(name="M0", params=params)
    design.place(inst=device, grid=grid, mn=[0, 0])
    shapes = unit.draw(params)
    around = ring.around(shapes, tap, RING_CLEARANCE)
    guard = around.instance(f"ring_{tap}", name="ring")
    design.append(guard)
    copy_pins(design, device, guard)
    netlist = unit.subcircuit(params, name)
    return design, netlist, group_cells.unit_record(name, netlist, tap, around.bbox(["tap"]), diffusion(shapes))


def ring_cell(primitive, params):
    """A design holding the ring and, centred in its box, the least unit of the tap's type.

    The unit gives LVS a device to match, and its body must come out on the ring's pin b.
    """
    name = primitive.cellname(params)
    unit, load = LOADS[primitive.tap]
    design = database.Design(name=name, libname=LIBNAME)
    grid = placement_grid()
    width, height = ring.check(primitive.tap, params["width"], params["height"], params.get("kit", "sky130"))
    inner = ring.lifted(width, height)
    around = ring.draw_nm(primitive.tap, *inner)
    guard = around.instance(primitive.cellname(params), name="ring")
    design.append(guard)
    shapes = unit.draw(load)
    box = shapes.bbox()
    mn = [round((inner[0] + inner[2] - box[2] - box[0]) / 2 / PLACE_X),
          round((inner[1] + inner[3] - box[3] - box[1]) / 2 / PLACE_Y)]
    left, bottom = box[0] + mn[0] * PLACE_X, box[1] + mn[1] * PLACE_Y
    right, top = box[2] + mn[0] * PLACE_X, box[3] + mn[1] * PLACE_Y
    if min(left - inner[0], bottom - inner[1], inner[2] - right, inner[3] - top) < RING_CLEARANCE:
        raise LayoutError(f"{name}: the box is too small for its {unit.cellname(load)} with "
                          f"{RING_CLEARANCE / 1000:g} um clearance")
    device = unit.template.generate(name="M0", params=load)
    design.place(inst=device, grid=grid, mn=mn)
    copy_pins(design, device, guard)
    netlist = unit.subcircuit(load, name)
    return design, netlist, group_cells.unit_record(name, netlist, primitive.tap, around.bbox(["tap"]),
                                                    diffusion(shapes, mn[0] * PLACE_X, mn[1] * PLACE_Y), "load")


def isolated_cell(unit, params):
    """A design holding the isolated unit, with its pins d, g, s, b and vdd."""
    name = unit.cellname(params)
    netlist = unit.subcircuit(params, name)

    # the group's ring is the p-tap ring that ring.isolate draws around the plain unit, moved as the cell is
    plain = unit.draw({**params, "isolated": False})
    corner = ring.isolate(plain, RING_CLEARANCE).boundary()
    around = ring.around(plain, "ptap", RING_CLEARANCE).shifted(-corner[0], -corner[1])
    record = group_cells.unit_record(name, netlist, "ptap", around.bbox(["tap"]), diffusion(unit.draw(params)))
    return template_cell(name, unit.template, params), netlist, record


def all_cells():
    cells = [transistor_cell(unit, tap, params) for unit, tap, params in TRANSISTORS]
    cells += [ring_cell(primitive, params) for primitive, params in RINGS]
    cells += [isolated_cell(unit, params) for unit, params in ISOLATED]
    return cells


def write(root, design, netlist, record):
    """GDS, netlist and placement record of one cell under root; returns the cell name."""
    return group_cells.write(root, design, netlist, record, writer="crocus.cells")


def build(root):
    names = [write(root, *cell) for cell in all_cells()]
    return names + group_cells.build(root)


# own cells: each primitive in the top cell that the library builds for it
UNITS = {unit.prefix: (unit, tap) for unit, tap in
         ((nfet_lvt.UNIT, "ptap"), (pfet_lvt.UNIT, "ntap"), (nfet_native.UNIT, "ptap"))}
RING_PRIMITIVES = {f"ring_{primitive.tap}": primitive for primitive in (ring_ptap.RING, ring_ntap.RING)}
KINDS = [*UNITS, *RING_PRIMITIVES, *group_cells.PRIMITIVES]


def build_own(root, primitive, params):
    """One cell of the named primitive at params under root, as make cells would draw it; returns its name."""
    if primitive in UNITS:
        unit, tap = UNITS[primitive]
        if unit.isolated(unit.checked(params)):
            return write(root, *isolated_cell(unit, params))
        return write(root, *transistor_cell(unit, tap, params))
    if primitive in RING_PRIMITIVES:
        return write(root, *ring_cell(RING_PRIMITIVES[primitive], params))
    return group_cells.write(root, *group_cells.group_cell(group_cells.PRIMITIVES[primitive], params))


def value(text):
    """A parameter value from the command line: a list where there are commas, then a boolean, number or text."""
    if "," in text:
        return [value(part) for part in text.split(",")]
    if text.lower() in ("true", "false"):
        return text.lower() == "true"
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def parameters(settings):
    """The params dict of KEY=VALUE settings, where a dotted key such as amplifier.w fills a nested dict."""
    params = {}
    for setting in settings:
        key, equals, text = setting.partition("=")
        if not equals or not key:
            raise ValueError(f"--param {setting!r} is not KEY=VALUE")
        *outer, last = key.split(".")
        place = params
        for part in outer:
            place = place.setdefault(part, {})
            if not isinstance(place, dict):
                raise ValueError(f"--param {key} sets a value inside {part}, which is given as a value itself")
        if last in place:
            raise ValueError(f"--param {key} is given twice")
        place[last] = value(text)
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cells",
                                     description="build the top cells, or one primitive at given sizes")
    parser.add_argument("root", help="build folder, gets gds/ and netlist/")
    parser.add_argument("--cell", choices=KINDS, help="the one primitive to build instead of the library's cells")
    parser.add_argument("--param", action="append", default=[], metavar="KEY=VALUE",
                        help="a parameter of --cell, for example w=1, units=1,2, isolated=true or amplifier.w=2")
    # a --param without = leaves its value behind as one more argument; the setting is named first
    arguments, extra = parser.parse_known_args(argv)
    if arguments.param and not arguments.cell:
        parser.error("--param needs --cell")
    try:
        params = parameters(arguments.param)
    except ValueError as error:
        parser.error(str(error))
    if extra:
        parser.error(f"unrecognized arguments: {' '.join(extra)}")
    try:
        if arguments.cell:
            names = [build_own(arguments.root, arguments.cell, params)]
        else:
            names = build(arguments.root)
        for name in names:
            print(name)
    except (LayoutError, files.OutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
