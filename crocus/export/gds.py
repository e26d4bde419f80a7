"""GDS writer for laygo2 designs on klayout.db, since laygo2's own writer needs gdspy."""

import numpy as np
import klayout.db as kdb
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.util import transform as tf

from crocus.tech import LAYERS

DBU = 0.001
LABEL_SIZE = 100


def _layer(layout, layer, purpose):
    try:
        number, datatype = LAYERS[layer][purpose]
    except KeyError:
        raise ValueError(f"layer {layer}/{purpose} is not in the layer map") from None
    return layout.layer(number, datatype)


def _box(xy, origin=(0, 0), transform="R0"):
    corners = np.asarray(origin) + np.dot(np.asarray(xy), tf.Mt(transform).T)
    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
    return kdb.Box(int(x0), int(y0), int(x1), int(y1))


def _extended(rect):
    """The corners of a rect with its extensions, which a wire of RoutingGrid.route carries past its end points."""
    (x0, y0), (x1, y1) = np.sort(np.asarray(rect.xy), axis=0)
    return [[x0 - rect.hextension, y0 - rect.vextension], [x1 + rect.hextension, y1 + rect.vextension]]


def _pin(layout, cell, pin, origin=(0, 0), transform="R0"):
    layer, _ = pin.layer
    box = _box(pin.xy, origin, transform)
    cell.shapes(_layer(layout, layer, "drawing")).insert(box)
    cell.shapes(_layer(layout, layer, "pin")).insert(box)
    text = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
    text.size = LABEL_SIZE
    cell.shapes(_layer(layout, layer, "label")).insert(text)


def _text(layout, cell, item, origin=(0, 0), transform="R0"):
    layer, purpose = item.layer
    x, y = np.asarray(origin) + np.dot(np.asarray(item.xy).reshape(-1, 2)[0], tf.Mt(transform).T)
    text = kdb.Text(item.text, kdb.Trans(int(x), int(y)))
    text.size = LABEL_SIZE
    cell.shapes(_layer(layout, layer, purpose)).insert(text)


def _elements(layout, cell, objects, origin=(0, 0), transform="R0", pins=True):
    for item in objects:
        if isinstance(item, VirtualInstance):
            place = np.asarray(origin) + np.dot(np.asarray(item.xy), tf.Mt(transform).T)
            inner = tf.combine(item.transform, transform) if transform != "R0" else item.transform
            _elements(layout, cell, item.native_elements.values(), place, inner, pins=False)
        elif isinstance(item, Pin):
            if pins:
                _pin(layout, cell, item, origin, transform)
        elif isinstance(item, Text):
            _text(layout, cell, item, origin, transform)
        elif isinstance(item, Rect):
            layer, purpose = item.layer
            cell.shapes(_layer(layout, layer, purpose)).insert(_box(_extended(item), origin, transform))
        else:
            raise TypeError(f"the GDS writer does not draw {type(item).__name__}")


def write(design, path, cellname=None):
    """Write one laygo2 Design as a flat top cell.

    Only the design's own pins are labelled, while the texts of its instances, which name inner nets,
    are all written into the top cell.
    """
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cellname or design.cellname)
    objects = [*design.r.values(), *design.vi.values(), *design.p.values()]
    if not objects:
        raise ValueError(f"design {cellname or design.cellname} is empty")
    _elements(layout, cell, objects)
    for index in list(range(layout.layers())):
        if layout.is_valid_layer(index):
            region = kdb.Region(cell.shapes(index))
            if not region.is_empty() and layout.get_info(index).datatype not in (5, 16):
                cell.shapes(index).clear()
                cell.shapes(index).insert(region.merged())
    layout.write(str(path))
    return path
