"""Rectangles, contact rows and pins of the primitives, collected for a laygo2 virtual instance."""

import math
import numbers

import laygo2.object.database as database
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from crocus.tech import GRID, LIBNAME, PLACE_X, PLACE_Y, LayoutError, placement_grid, snap_up
from crocus.tech.rules import snap_down


def number(value, what):
    """A finite int or float as a float; anything else, booleans and text among them, is a LayoutError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LayoutError(f"{what} must be a number in um, not {value!r}")
    return float(value)


def um_to_nm(value, what):
    """A size in um as whole nm on the manufacturing grid, or a LayoutError."""
    number_um = number(value, what)
    nm = round(number_um * 1000)
    if abs(nm - number_um * 1000) > 1e-6 or nm % GRID:
        raise LayoutError(f"{what} = {value} um is off the {GRID / 1000:g} um manufacturing grid")
    return nm


def contact_row(low, high, size, space):
    """Lower edges of the most contacts of pitch size + space that fit in [low, high], centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + snap_down((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


class Shapes:
    def __init__(self):
        self.rects = []
        self.pins = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box[0] == box[2] or box[1] == box[3]:
            raise LayoutError(f"empty {layer} shape at {box}")
        self.rects.append((layer, box))
        return box

    def pin(self, net, layer, x0, y0, x1, y1):
        self.pins.append((net, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def label(self, net, layer, x, y):
        """A text that names the net on the label purpose of the layer, with no pin under it."""
        self.labels.append((net, layer, (x, y)))

    def add_routed(self, objects, dx=0, dy=0):
        """The wires, vias and pins that laygo2's RoutingGrid.route, via and pin give, drawn with the grid's origin at dx, dy.

        A wire carries its extensions past its end points, as laygo2 draws it, and a via is drawn as
        the rectangles of its template.
        """
        for item in objects if isinstance(objects, (list, tuple)) else [objects]:
            if isinstance(item, Pin):
                (x0, y0), (x1, y1) = np.sort(np.asarray(item.xy), axis=0)
                self.pin(item.netname, item.layer[0], x0 + dx, y0 + dy, x1 + dx, y1 + dy)
            elif isinstance(item, Rect):
                (x0, y0), (x1, y1) = np.sort(np.asarray(item.xy), axis=0)
                self.add(item.layer[0], x0 - item.hextension + dx, y0 - item.vextension + dy,
                         x1 + item.hextension + dx, y1 + item.vextension + dy)
            elif isinstance(item, VirtualInstance):
                if item.transform != "R0":
                    raise LayoutError(f"a routed {item.cellname} is turned ({item.transform}), which add_routed does not draw")
                ox, oy = np.asarray(item.xy)
                for element in item.native_elements.values():
                    self.add_routed([element], ox + dx, oy + dy)
            else:
                raise LayoutError(f"add_routed does not draw {type(item).__name__}")

    def shifted(self, dx, dy):
        moved = Shapes()
        moved.rects = [(layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for layer, b in self.rects]
        moved.pins = [(net, layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for net, layer, b in self.pins]
        moved.labels = [(net, layer, (x + dx, y + dy)) for net, layer, (x, y) in self.labels]
        return moved

    def bbox(self, layers=None):
        boxes = [b for layer, b in self.rects if layers is None or layer in layers]
        if not boxes:
            return None
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def boundary(self):
        """The bounding box rounded out to the placement grid."""
        box = self.bbox()
        return (-snap_up(-box[0], PLACE_X), -snap_up(-box[1], PLACE_Y), snap_up(box[2], PLACE_X), snap_up(box[3], PLACE_Y))

    def normalised(self):
        """The same shapes with the lower left corner of the boundary at the origin."""
        boundary = self.boundary()
        return self.shifted(-boundary[0], -boundary[1])

    def instance(self, cellname, name=None, transform="R0", params=None):
        """A virtual instance whose origin is the lower left corner of the boundary, placed where the shapes lie."""
        boundary = self.boundary()
        local = self.shifted(-boundary[0], -boundary[1])
        elements = {f"r{index}": Rect(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[layer, "drawing"])
                    for index, (layer, b) in enumerate(local.rects)}
        elements["boundary"] = Rect(xy=[[0, 0], [boundary[2] - boundary[0], boundary[3] - boundary[1]]],
                                    layer=["prBoundary", "drawing"])
        for index, (net, layer, point) in enumerate(local.labels):
            elements[f"t{index}"] = Text(xy=list(point), layer=[layer, "label"], text=net)
        pins = {net: Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=[layer, "pin"], netname=net)
                for net, layer, b in local.pins}
        return VirtualInstance(name=name or cellname, libname=LIBNAME, cellname=cellname,
                               xy=np.array([boundary[0], boundary[1]]),
                               native_elements=elements, shape=None, pitch=None,
                               unit_size=[boundary[2] - boundary[0], boundary[3] - boundary[1]],
                               pins=pins, transform=transform, params=params)


def template(name, draw, cellname):
    """A laygo2 UserDefinedTemplate from draw(params) -> Shapes."""
    def bbox(params):
        box = draw(params).boundary()
        return np.array([[box[0], box[1]], [box[2], box[3]]])

    def pins(params):
        return draw(params).instance(cellname(params)).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        return draw(params).instance(cellname(params), name=name, transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


def copy_pins(design, *instances):
    """The pins of the instances as pins of the design, so that the GDS writer labels them."""
    for instance in instances:
        for pin in instance.pins.values():
            design.append(Pin(xy=pin.xy.copy(), layer=list(pin.layer), netname=pin.netname, name=pin.netname))


def template_cell(name, template, params):
    """A design holding one instance of the template at the origin, with its pins."""
    design = database.Design(name=name, libname=LIBNAME)
    instance = template.generate(name="I0", params=params)
    design.place(inst=instance, grid=placement_grid(), mn=[0, 0])
    copy_pins(design, instance)
    return design
