"""Closed guard rings of tap, licon, li1 and met1 for both tap types, and the isolated p-well built from them."""

from crocus.primitives.devices import size_name
from crocus.primitives.parameters import checked
from crocus.primitives.shapes import Shapes, contact_row, template, um_to_nm
from crocus.tech import MET1_PITCH, MET1_WIDTH, PLACE_X, PLACE_Y, LayoutError, check_kit, rule, snap_up

TAPS = {
    "ptap": {"implant": "psdm", "well": None},
    "ntap": {"implant": "nsdm", "well": "nwell"},
}

# tap wide enough for a licon with li1 and met1 centred on it
TAP_WIDTH = rule("licon_size") + 2 * (rule("li_enclose_licon"))
# met1 centre line of a side, measured from the inner tap edge
MID = TAP_WIDTH // 2
INNER_MIN = 1000

# clearance from a device's outline (implant, lvtn, well or hvi) to the inner edge of its ring
CLEARANCE = 300


def check(tap, width, height, kit="sky130"):
    check_kit(kit)
    if tap not in TAPS:
        raise LayoutError(f"unknown tap type '{tap}': rings are ptap or ntap")
    sizes = []
    for key, value, step in (("width", width, PLACE_X), ("height", height, PLACE_Y)):
        nm = um_to_nm(value, key)
        if nm < INNER_MIN:
            raise LayoutError(f"{key} = {value} um is under the {INNER_MIN / 1000:g} um that a ring encloses")
        if nm % step:
            raise LayoutError(f"{key} = {value} um is not a multiple of the {step / 1000:g} um placement grid")
        sizes.append(nm)
    return tuple(sizes)


def draw(tap, width, height, net="b", kit="sky130"):
    """A ring around an inner box of width x height, its boundary corner at the origin; the pin is on its met1."""
    width_nm, height_nm = check(tap, width, height, kit)
    return draw_nm(tap, *lifted(width_nm, height_nm), net).normalised()


def lifted(width, height):
    """The inner box of width x height nm whose bottom met1 centre line is the met1 track at y = 0."""
    return 0, MID, width, height + MID


def draw_nm(tap, x0, y0, x1, y1, net="b", well=True):
    """The same ring around a box in nm, for cells that place a device inside.

    An n-tap ring brings an n-well over itself and its whole inside unless well is False.
    """
    spec = TAPS[tap]
    shapes = Shapes()
    t = TAP_WIDTH
    X0, Y0, X1, Y1 = x0 - t, y0 - t, x1 + t, y1 + t
    mid = MID

    # tap ring, horizontal sides across the corners
    for box in ((X0, Y0, X1, Y0 + t), (X0, Y1 - t, X1, Y1), (X0, Y0 + t, X0 + t, Y1 - t), (X1 - t, Y0 + t, X1, Y1 - t)):
        shapes.add("tap", *box)

    # li1 and met1 rings on the centre line
    for layer, half in (("li1", rule("li_width") // 2), ("met1", MET1_WIDTH // 2)):
        for box in ((X0 + mid - half, Y0 + mid - half, X1 - mid + half, Y0 + mid + half),
                    (X0 + mid - half, Y1 - mid - half, X1 - mid + half, Y1 - mid + half),
                    (X0 + mid - half, Y0 + mid - half, X0 + mid + half, Y1 - mid + half),
                    (X1 - mid - half, Y0 + mid - half, X1 - mid + half, Y1 - mid + half)):
            shapes.add(layer, *box)

    # contacts, the corner rows kept inside li1 and met1 and the side rows clear of them
    li_half, m1_half = rule("li_width") // 2, MET1_WIDTH // 2
    for cut, size, space, end in (
            ("licon", rule("licon_size"), rule("licon_space"),
             max(rule("tap_enclose_licon"), mid - li_half + rule("li_enclose_licon"))),
            ("mcon", rule("mcon_size"), rule("mcon_space"),
             max(mid - li_half, mid - m1_half + rule("m1_enclose_mcon_end")))):
        half = size // 2
        for y in (Y0 + mid, Y1 - mid):
            for x in contact_row(X0 + end, X1 - end, size, space):
                shapes.add(cut, x, y - half, x + size, y + half)
        clear = mid + half + space
        for x in (X0 + mid, X1 - mid):
            for y in contact_row(Y0 + clear, Y1 - clear, size, space):
                shapes.add(cut, x - half, y, x + half, y + size)

    implant = rule("implant_enclose_diff")
    outer = (X0 - implant, Y0 - implant, X1 + implant, Y1 + implant)
    inner = (x0 + implant, y0 + implant, x1 - implant, y1 - implant)
    for box in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
        shapes.add(spec["implant"], *box)
    if spec["well"] and well:
        enclose = rule("nwell_enclose_ntap")
        shapes.add(spec["well"], X0 - enclose, Y0 - enclose, X1 + enclose, Y1 + enclose)

    shapes.pin(net, "met1", X0 + mid - MET1_WIDTH // 2, Y0 + mid - MET1_WIDTH // 2,
               X1 - mid + MET1_WIDTH // 2, Y0 + mid + MET1_WIDTH // 2)
    return shapes


def bridge(inner, outer):
    """A met1 strap from the right side of a ring to the right side of a ring around it.

    inner and outer are the outer tap edges of the two rings. Without it the inner ring would
    reach its pin only through the substrate or the well.
    """
    shapes = Shapes()
    mid, half = TAP_WIDTH // 2, MET1_WIDTH // 2
    y = snap_up((inner[1] + inner[3]) // 2 - half) + half
    shapes.add("met1", inner[2] - mid, y - half, outer[2] - mid, y + half)
    return shapes


def inner_box(box, keep_out):
    """The inner edge of a ring that clears box by keep_out, on the placement grid along x and on tracks along y."""
    return on_tracks((-snap_up(-(box[0] - keep_out), PLACE_X), box[1] - keep_out,
                      snap_up(box[2] + keep_out, PLACE_X), box[3] + keep_out))


def on_tracks(box):
    """box with its bottom and top moved out until the met1 centre lines of a ring around it lie on met1 tracks."""
    return box[0], MID - snap_up(MID - box[1], MET1_PITCH), box[2], snap_up(box[3] + MID, MET1_PITCH) - MID


def around(device, tap, keep_out, net="b"):
    """The ring for a device: its inner edge clears the device by keep_out, rounded out to the grid."""
    return draw_nm(tap, *inner_box(device.bbox(), keep_out), net)


def isolate(device, keep_out=CLEARANCE, body="b", supply="vdd"):
    """The device in an isolated p-well: its p-tap ring on a deep n-well, walled in by an n-well ring.

    The n-well ring holds an n-tap ring with the pin supply and overlaps the deep n-well edge
    as nwell.5a and nwell.6 ask, and the p-tap ring carries the pin body.
    """
    shapes = Shapes()
    shapes.rects += device.rects
    shapes.pins += device.pins
    inner = around(device, "ptap", keep_out, body)
    shapes.rects += inner.rects
    shapes.pins += inner.pins
    outer = wall(inner.bbox(["tap"]), supply)
    shapes.rects += outer.rects
    shapes.pins += outer.pins
    return shapes


def wall(tap, supply="vdd"):
    """The deep n-well under a p-tap ring whose tap spans tap, and the n-well ring with its n-tap ring of supply."""
    shapes = Shapes()

    # n-tap ring on the met1 tracks, and the hole of the n-well ring that it lies just inside
    ntap = wall_box(tap)
    hole = _grown(ntap, -rule("nwell_enclose_ntap"))
    outer = draw_nm("ntap", *ntap, net=supply, well=False)
    shapes.rects += outer.rects
    shapes.pins += outer.pins

    # deep n-well and the n-well ring over its edge
    deep = _grown(hole, rule("dnwell_enclose_nwell_hole"))
    shapes.add("dnwell", *deep)
    well = _grown(deep, rule("nwell_overlap_dnwell"))
    for box in ((well[0], well[1], well[2], hole[1]), (well[0], hole[3], well[2], well[3]),
                (well[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], well[2], hole[3])):
        shapes.add("nwell", *box)
    return shapes


def wall_box(tap):
    """The inner box of the n-tap ring that wall() draws around a p-tap ring whose tap spans tap.

    It clears the p-tap ring by the tap to n-well space and the n-well enclosure of the n-tap, and
    its bottom and top are moved out onto the met1 tracks, which may widen the hole of the n-well
    ring along y.
    """
    return on_tracks(_grown(tap, rule("ptap_space_nwell") + rule("nwell_enclose_ntap")))


def _grown(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


class Ring:
    """A guard-ring primitive around an inner box of width x height um, with its one pin b."""

    pins = ("b",)
    required = ("width", "height")
    optional = ("kit",)

    def __init__(self, tap):
        self.tap = tap
        self.template = template(f"ring_{tap}", self.draw, self.cellname)

    def checked(self, params):
        return checked(f"ring_{self.tap}", params, self.required, self.optional, sizes=self.required)

    def cellname(self, params):
        self.checked(params)
        return f"ring_{self.tap}_{size_name(params['width'])}x{size_name(params['height'])}"

    def draw(self, params):
        self.checked(params)
        return draw(self.tap, params["width"], params["height"], kit=params.get("kit", "sky130"))

    def subcircuit(self, params, name=None):
        self.checked(params)
        check(self.tap, params["width"], params["height"], params.get("kit", "sky130"))
        return "\n".join([f".subckt {name or self.cellname(params)} {' '.join(self.pins)}", ".ends", ""])
