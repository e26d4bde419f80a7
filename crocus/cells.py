"""Top cells of the library: each primitive at two sizes, every transistor inside its own ring or isolated p-well."""

import argparse
import sys
from pathlib import Path

import laygo2.object.database as database

from crocus import group_cells
from crocus.export import gds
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


def transistor_cell(unit, tap, params):
    """A design holding the unit and its ring; pins d, g, s of the unit and b of the ring."""
    name = unit.cellname(params)
    design = database.Design(name=name, libname=LIBNAME)
    grid = placement_grid()
    device = unit.template.generate(name="M0", params=params)
    design.place(inst=device, grid=grid, mn=[0, 0])
    guard = ring.around(unit.draw(params), tap, RING_CLEARANCE).instance(f"ring_{tap}", name="ring")
    design.append(guard)
    copy_pins(design, device, guard)
    return design, unit.subcircuit(params, name)


def ring_cell(primitive, params):
    """A design holding the ring and, centred in its box, the least unit of the tap's type.

    The unit gives LVS a device to match, and its body must come out on the ring's pin b.
    """
    name = primitive.cellname(params)
    unit, load = LOADS[primitive.tap]
    design = database.Design(name=name, libname=LIBNAME)
    grid = placement_grid()
    width, height = ring.check(primitive.tap, params["width"], params["height"], params.get("kit", "sky130"))
    guard = ring.draw_nm(primitive.tap, 0, 0, width, height).instance(primitive.cellname(params), name="ring")
    design.append(guard)
    box = unit.draw(load).bbox()
    mn = [round((width - box[2] - box[0]) / 2 / PLACE_X), round((height - box[3] - box[1]) / 2 / PLACE_Y)]
    left, bottom = box[0] + mn[0] * PLACE_X, box[1] + mn[1] * PLACE_Y
    right, top = box[2] + mn[0] * PLACE_X, box[3] + mn[1] * PLACE_Y
    if min(left, bottom, width - right, height - top) < RING_CLEARANCE:
        raise LayoutError(f"{name}: the box is too small for its {unit.cellname(load)} with "
                          f"{RING_CLEARANCE / 1000:g} um clearance")
    device = unit.template.generate(name="M0", params=load)
    design.place(inst=device, grid=grid, mn=mn)
    copy_pins(design, device, guard)
    return design, unit.subcircuit(load, name)


def isolated_cell(unit, params):
    """A design holding the isolated unit, with its pins d, g, s, b and vdd."""
    name = unit.cellname(params)
    return template_cell(name, unit.template, params), unit.subcircuit(params, name)


def all_cells():
    cells = [transistor_cell(unit, tap, params) for unit, tap, params in TRANSISTORS]
    cells += [ring_cell(primitive, params) for primitive, params in RINGS]
    cells += [isolated_cell(unit, params) for unit, params in ISOLATED]
    return cells


def build(root):
    root = Path(root)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    names = []
    for design, netlist in all_cells():
        gds.write(design, root / "gds" / f"{design.cellname}.gds")
        (root / "netlist" / f"{design.cellname}.spice").write_text(f"* {design.cellname}, written by crocus.cells\n{netlist}")
        names.append(design.cellname)
    return names + group_cells.build(root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the primitive top cells into GDS and SPICE")
    parser.add_argument("root", help="build folder, gets gds/ and netlist/")
    arguments = parser.parse_args(argv)
    try:
        for name in build(arguments.root):
            print(name)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
