"""Layout of the conveyor: rows of matched devices, each in a ring of its own, stacked and joined by a met2 bus.

The rows and their devices are set in crocus.cccii.floorplan, their places, rings and the bus in
crocus.cccii.placement, and the capacitors in crocus.cccii.capacitors. draw() puts them together, and
write() draws a conveyor once and writes its files.
"""

import argparse
import sys
from pathlib import Path

from crocus import files
from crocus.cccii import capacitors, floorplan, placement, schematic, sizing
from crocus.export import gds
from crocus.primitives.shapes import Shapes, template, template_cell
from crocus.record import SUFFIX, Group, Record
from crocus.tech import MET1_PITCH, MET1_WIDTH, MET2_PITCH, MET3_PITCH, PLACE_X, PLACE_Y, LayoutError, routing_grids, \
    snap_up
from crocus.tech.rules import snap_down

# rounds of laying the bus and widening the rings until the bus keeps to the met2 tracks of the final frame
MAX_ROUNDS = 4

LABEL_LAYER = "met1"


def label_places(blocks, parts=None):
    """{inner net: (x, y)} in the middle of the first met1 strap of each inner net.

    The labels are texts on the label purpose only, so they make no pins and leave the LEF alone. The
    sign-off names a net after its label in the top cell when LVS fails, and the benches probe inner
    nets by those names.
    """
    places = {}
    wanted = set(schematic.inner_nets(parts))
    for block in blocks:
        for net, straps in block.row.tracks.items():
            if net in wanted and net not in places and straps:
                x0, y, x1 = straps[0]
                places[net] = (snap_down((x0 + x1) // 2), y + block.offset)
    missing = sorted(wanted - set(places))
    if missing:
        raise LayoutError(f"the inner nets {', '.join(missing)} have no met1 strap to carry their labels")
    return places


def draw(sizes=None, parts=None):
    """Shapes of the whole conveyor, its finger netlist lines and its groups for the placement record."""
    sizes = sizing.SIZES if sizes is None else sizes
    blocks = floorplan.rows(sizes, parts)
    outers = placement.place(blocks)

    # met3 tracks are counted from the bottom of the final frame, which the rings of the lowest rows set
    guards = [guard for block in blocks for guard in block.rings] + [outer.shapes for outer in outers]
    base = -snap_up(-placement.extent(guards)[1], PLACE_Y)

    # where each net meets the bus, as (via layer, y): straps, ring sides, pins and capacitor wires
    landing = {}
    bused = {*schematic.PORTS, *capacitors.PLATES, "vdd"} | {block.body for block in blocks}
    for block in blocks:
        for net, straps in block.row.tracks.items():
            if len(straps) > 1 or net in bused or placement.elsewhere(net, block, blocks):
                for _, y, _ in straps:
                    landing.setdefault(net, []).append(("via", y + block.offset))
        for y in placement.ring_lines(block.box):
            landing.setdefault(block.body, []).append(("via", y))
        if block.plan.isolated:
            for y in placement.ring_lines(placement.wall_ring(block.box)):
                landing.setdefault("vdd", []).append(("via", y))
    for outer in outers:
        for y in placement.ring_lines(outer.box):
            landing.setdefault(outer.body, []).append(("via", y))
    used = []
    pins = {}
    for net in schematic.PORTS:
        ys = [y for _, y in landing[net]]
        pins[net] = placement.free((min(ys) + max(ys)) // 2, used, base)
        landing[net].append(("via2", pins[net]))
    outlines = [placement.extent(block.rings) for block in blocks] + [outer.shapes.bbox() for outer in outers]
    plates = capacitors.plan(sizes, landing, used, outlines, base)
    # the bus lies on the met2 tracks of the cell's final frame, whose left edge the rings, widened
    # past the bus, set; a few rounds settle both
    origin = None
    for _ in range(MAX_ROUNDS):
        bus = placement.lay_bus(blocks, landing, origin)
        placement.widen(blocks, outers, bus)
        rings = [guard for block in blocks for guard in block.rings] + [outer.shapes for outer in outers]
        left = -snap_up(-placement.extent(rings)[0], PLACE_X)
        if origin is not None and (left - origin) % MET2_PITCH == 0:
            break
        origin = left
    else:
        raise LayoutError(f"the bus found no met2 tracks that the cell's left edge keeps in {MAX_ROUNDS} rounds")
    grids = routing_grids()
    metal1, metal3 = grids["met2_met1"], grids["met2_met3"]

    def column(x):
        """The met2 track of x, counted from the cell's left edge."""
        if (x - origin) % MET2_PITCH:
            raise LayoutError(f"x = {x} nm lies off the met2 tracks")
        return (x - origin) // MET2_PITCH

    def track(y, pitch):
        if (y - base) % pitch:
            raise LayoutError(f"y = {y} nm lies off the tracks of pitch {pitch} nm")
        return (y - base) // pitch

    # rows, their straps run out to the bus, and their rings
    shapes = Shapes()
    lines, groups = [], []
    for block in blocks:
        shapes.rects += block.shapes.shifted(0, block.offset).rects
        for net, straps in block.row.tracks.items():
            for x0, y, x1 in straps:
                y += block.offset
                shapes.add("met1", x0, y - MET1_WIDTH // 2, x1, y + MET1_WIDTH // 2)
                if net in bus:
                    # the run to the bus, from the bus track to the first met2 track on the strap
                    end = -(-(x0 - origin) // MET2_PITCH)
                    shapes.add_routed(metal1.route(mn=[[column(bus[net]), track(y, MET1_PITCH)],
                                                       [end, track(y, MET1_PITCH)]]), origin, base)
        for guard in block.rings:
            shapes.rects += guard.rects
        lines += block.row.lines
        groups.append(Group(block.plan.name, block.plan.role, block.tap, placement.ring_tap(block.box),
                            [line.split()[0] for line in block.row.lines],
                            [[x0, y0 + block.offset, x1, y1 + block.offset] for x0, y0, x1, y1 in block.row.diffusion]))
    for outer in outers:
        shapes.rects += outer.shapes.rects

    # labels of the inner nets
    for net, (x, y) in label_places(blocks, parts).items():
        shapes.label(net, LABEL_LAYER, x, y)

    # pins on met3 at the left edge, one met2 pitch long from the first met2 track inside the rings
    edge = -(-(shapes.bbox()[0] - origin) // MET2_PITCH)
    for net, y in pins.items():
        row = track(y, MET3_PITCH)
        shapes.add_routed(metal3.pin(name=net, mn=[[edge, row], [edge + 1, row]], netname=net), origin, base)
        shapes.add_routed(metal3.route(mn=[[edge + 1, row], [column(bus[net]), row]]), origin, base)

    # capacitors right of the rows, each plate joined to the bus in met3
    capacitors.draw(shapes, plates, bus)

    # bus: a met2 wire a net on its track, between the met1 tracks at or past its end landings, with
    # a via to each strap and ring side on met1 and a via2 to each met3 wire
    for net, x in bus.items():
        low, high, _, _ = placement.bus_span(landing[net])
        shapes.add_routed(metal1.route(mn=[[column(x), track(low, MET1_PITCH)], [column(x), track(high, MET1_PITCH)]],
                                       direction="vertical"), origin, base)
        for layer, y in landing[net]:
            if layer == "via":
                shapes.add_routed(metal1.via(mn=[column(x), track(y, MET1_PITCH)]), origin, base)
            else:
                shapes.add_routed(metal3.via(mn=[column(x), track(y, MET3_PITCH)]), origin, base)

    # the frame of the cell: the boundary's lower left corner at the origin
    corner = shapes.boundary()
    if corner[1] != base:
        raise LayoutError(f"the cell reaches {base - corner[1]} nm below its rows, which moves its met3 off the tracks")
    if corner[0] != origin:
        raise LayoutError(f"the cell reaches {origin - corner[0]} nm left of its rings, which moves its met2 off the tracks")
    return shapes.normalised(), lines, [group.moved(-corner[0], -corner[1]) for group in groups]


# cells of the library: the conveyor and its z ratio
CELLS = {schematic.NAME: 1, f"{schematic.NAME}_k2": 2}


def ratio(params):
    k = params.get("k", 1)
    sizing.z_ratio(k)
    return k


def cellname(params):
    k = ratio(params)
    return schematic.NAME if k == 1 else f"{schematic.NAME}_k{k}"


def write(root, k=1):
    """GDS, placement record, schematic and finger netlist of the conveyor with z ratio k under root.

    Returns the cell name. The schematic is what LVS and the benches read, and the finger netlist,
    a line a drawn finger, is what the ring check reads. The conveyor is drawn once, and its files
    are written together (crocus.files), so that no GDS stands without its netlists and record.
    """
    root = Path(root)
    params = {"k": k}
    name, sizes = cellname(params), sizing.z_ratio(k)
    shapes, lines, groups = draw(sizes)
    design = template_cell(name, template(schematic.NAME, lambda _: shapes, lambda _: name), params)
    fingers = "\n".join([f"* {name} as drawn, a line a finger, written by crocus.cccii.layout",
                          f".subckt {name} {' '.join(schematic.PORTS)}", *lines, ".ends", ""])
    record = Record(name, f"{name}.gds", f"../netlist/{name}.layout.spice", groups)
    files.write_together([
        (root / "netlist" / f"{name}.spice", lambda path: schematic.write(path, sizes, name)),
        (root / "netlist" / f"{name}.layout.spice", fingers),
        (root / "gds" / f"{name}{SUFFIX}", record.text()),
        (root / "gds" / f"{name}.gds", lambda path: gds.write(design, path)),
    ])
    return name


def whole_ratio(text):
    """k from the command line, or a LayoutError that names k."""
    try:
        k = int(text)
    except ValueError:
        k = None
    if k is None or k < 1:
        raise LayoutError(f"k must be a whole number from 1, not {text!r}")
    return k


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.cccii.layout",
                                     description="Draw conveyor cells and write their GDS, netlists and placement "
                                                 "records under FOLDER/gds and FOLDER/netlist.")
    parser.add_argument("root", type=Path, metavar="FOLDER", help="build folder; gds/ and netlist/ are written under it")
    parser.add_argument("--k", action="append", metavar="K",
                        help="z ratio of one conveyor to draw (Iz = k Ix), a whole number from 1; may be given "
                             f"again; default: the library's cells, k = {', '.join(str(k) for k in CELLS.values())}")
    arguments = parser.parse_args(argv)
    try:
        ratios = [whole_ratio(text) for text in arguments.k] if arguments.k else list(CELLS.values())
        for k in ratios:
            print(write(arguments.root, k))
    except (LayoutError, files.OutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
