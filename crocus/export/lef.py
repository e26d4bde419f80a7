"""LEF abstract of the conveyor, read from its GDS: size, met3 pins and the obstructions of every metal."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from crocus.tech import LAYERS

# layer names of the kit's technology LEF, bottom up
METALS = ("li1", "met1", "met2", "met3", "met4")
PIN_LAYER = "met3"

# direction and use of every port
PINS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "y": ("INPUT", "ANALOG"),
    "x": ("INOUT", "ANALOG"),
    "z": ("OUTPUT", "ANALOG"),
    "ib": ("INPUT", "ANALOG"),
}


class AbstractError(ValueError):
    pass


@dataclass
class Abstract:
    """A macro in nm: its boundary, the boxes of each pin and the obstruction boxes of each metal."""
    name: str
    boundary: kdb.Box
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def _where(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g})"


def _pair(layer):
    return "/".join(map(str, layer))


def _rectangles(region):
    """The region as boxes that do not overlap, sorted bottom up and left to right."""
    pieces = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise AbstractError(f"the shape at {_where(polygon.bbox())} is not rectilinear")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


class _Reader:
    """The flattened shapes and labels of one cell, in nm."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise AbstractError(f"GDS {path} not found")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise AbstractError(f"{path} is no readable GDS ({error})") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise AbstractError(f"{path} holds no cell {name}")
        self.scale = kdb.ICplxTrans(self.layout.dbu / 0.001)

    def layers(self):
        """(layer, datatype) of every layer that holds a shape under the cell."""
        found = set()
        for index in self.layout.layer_indexes():
            if not self.cell.begin_shapes_rec(index).at_end():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found

    def region(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).transformed(self.scale)

    def labels(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return []
        texts = kdb.Texts(self.cell.begin_shapes_rec(index)).transformed(self.scale)
        found = [(text.string, text.position()) for text in texts.each()]
        return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def read(path, name=None):
    """The abstract of cell name, by default the GDS file's own name, in the GDS at path.

    Raises AbstractError on what the LEF cannot state.
    """
    name = name or Path(path).stem
    gds = _Reader(path, name)

    # every layer must be known, so that no metal goes unseen
    known = {pair for purposes in LAYERS.values() for pair in purposes.values()}
    unknown = ", ".join(f"{number}/{datatype}" for number, datatype in sorted(gds.layers() - known))
    if unknown:
        raise AbstractError(f"{name} has shapes on {unknown}, which the layer map lacks")

    boundary = gds.region(*LAYERS["prBoundary"]["drawing"])
    if boundary.is_empty():
        raise AbstractError(f"{name} has no boundary on prBoundary ({_pair(LAYERS['prBoundary']['drawing'])})")
    box = boundary.bbox()
    metal = {layer: gds.region(*LAYERS[layer]["drawing"]).merged() for layer in METALS}
    for layer, region in metal.items():
        outside = region - kdb.Region(box)
        if not outside.is_empty():
            raise AbstractError(f"{layer} at {_where(outside.bbox())} lies outside the boundary {_where(box)}")

    # labels of a port on another metal would be left out of the LEF
    for layer in METALS:
        if layer == PIN_LAYER:
            continue
        for text, point in gds.labels(*LAYERS[layer]["label"]):
            if text in PINS:
                raise AbstractError(f"the label {text} at ({point.x / 1000:g}, {point.y / 1000:g}) is on {layer}, "
                                    f"and the pins of {name} are on {PIN_LAYER} only")

    pins = _pins(gds, name, metal[PIN_LAYER])
    abstract = Abstract(name, box, {port: _rectangles(region) for port, region in pins.items()})
    taken = kdb.Region()
    for region in pins.values():
        taken += region
    for layer, region in metal.items():
        blocked = region - taken if layer == PIN_LAYER else region
        if not blocked.is_empty():
            abstract.obstructions[layer] = _rectangles(blocked)
    return abstract


def _pins(gds, name, met3):
    """{port: merged pin region} from the met3 pin shapes and their labels, in the order of the ports."""
    shapes = gds.region(*LAYERS[PIN_LAYER]["pin"]).merged()
    pieces = list(shapes.each())
    named = {}
    for text, point in gds.labels(*LAYERS[PIN_LAYER]["label"]):
        if text not in PINS:
            raise AbstractError(f"the {PIN_LAYER} label {text} is no port of {name} ({' '.join(PINS)})")
        hits = [index for index, piece in enumerate(pieces) if piece.inside(point)]
        if not hits:
            raise AbstractError(f"the label {text} at ({point.x / 1000:g}, {point.y / 1000:g}) lies on no {PIN_LAYER} "
                                f"pin shape ({_pair(LAYERS[PIN_LAYER]['pin'])})")
        for index in hits:
            other = named.setdefault(index, text)
            if other != text:
                raise AbstractError(f"the {PIN_LAYER} pin shape at {_where(pieces[index].bbox())} carries the labels "
                                    f"{other} and {text}")
    for index, piece in enumerate(pieces):
        if index not in named:
            raise AbstractError(f"the {PIN_LAYER} pin shape at {_where(piece.bbox())} has no label")
        off = kdb.Region(piece) - met3
        if not off.is_empty():
            raise AbstractError(f"the pin {named[index]} at {_where(off.bbox())} is off the {PIN_LAYER} drawing")
    if not pieces:
        raise AbstractError(f"{name} has no {PIN_LAYER} pins")
    missing = [port for port in PINS if port not in named.values()]
    if missing:
        raise AbstractError(f"{name} has no {PIN_LAYER} pin for {' '.join(missing)}")

    pins = {port: kdb.Region() for port in PINS}
    for index, text in named.items():
        pins[text].insert(pieces[index])
    return pins


def _um(value):
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def text(abstract):
    """The LEF of one abstract, in a fixed order and number format."""
    box = abstract.boundary
    lines = [f"# {abstract.name}, written by crocus.export.lef from the GDS of the cell",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {abstract.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {abstract.name} ;",
             f"  ORIGIN {_um(-box.left)} {_um(-box.bottom)} ;",
             f"  SIZE {_um(box.width())} BY {_um(box.height())} ;"]
    for port, boxes in abstract.pins.items():
        direction, use = PINS[port]
        lines += [f"  PIN {port}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;",
                  "    PORT",
                  f"      LAYER {PIN_LAYER} ;",
                  *(f"        {_rect(one)}" for one in boxes),
                  "    END",
                  f"  END {port}"]
    lines.append("  OBS")
    for layer in METALS:
        if layer in abstract.obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_rect(one)}" for one in abstract.obstructions[layer]]
    lines += ["  END", f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds_path, lef_path, name=None):
    abstract = read(gds_path, name)
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text(abstract))
    return abstract


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crocus.export.lef",
                                     description="Write the LEF abstract of the conveyor from its GDS.")
    parser.add_argument("gds", type=Path, help="GDS that holds the cell")
    parser.add_argument("lef", type=Path, help="LEF to write")
    parser.add_argument("--cell", help="top cell (default: the GDS file's name without .gds)")
    arguments = parser.parse_args(argv)
    try:
        abstract = write(arguments.gds, arguments.lef, arguments.cell)
    except AbstractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rects = sum(len(boxes) for boxes in abstract.obstructions.values())
    print(f"{arguments.lef}: {abstract.name} {_um(abstract.boundary.width())} by {_um(abstract.boundary.height())} um, "
          f"{len(abstract.pins)} pins, {rects} obstruction rectangles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
