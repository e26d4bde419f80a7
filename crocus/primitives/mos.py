"""Multi-finger MOS unit shared by the transistor primitives.

The gates run vertically. Source and drain columns alternate between the gates, the
sources are strapped on met1 below the diffusion and the drains above it, and the
gates are joined by a poly bar above the drain strap. All three straps lie on met1
tracks of the routing grid, measured from the device origin.
"""

from crocus.primitives.shapes import Shapes, contact_row, template, um_to_nm
from crocus.tech import MET1_PITCH, MET1_WIDTH, LayoutError, check_kit, rule, snap_up

DEVICES = {
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "l_min": 150, "l_max": 8000, "native": False},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "l_min": 350, "l_max": 8000, "native": False},
    "nfet_03v3_nvt": {"implant": "nsdm", "well": None, "l_min": 500, "l_max": 908, "native": True},
}

MODEL_PREFIX = "sky130_fd_pr__"
W_MAX = 100000
NF_MAX = 64


def check(device, w, l, nf, kit="sky130"):
    """Sizes in nm (total width, length, fingers) of a valid unit, or a LayoutError."""
    check_kit(kit)
    if device not in DEVICES:
        raise LayoutError(f"unknown device '{device}': the library draws {', '.join(sorted(DEVICES))}")
    spec = DEVICES[device]
    if isinstance(nf, bool) or not isinstance(nf, int) or not 1 <= nf <= NF_MAX:
        raise LayoutError(f"fingers must be a whole number from 1 to {NF_MAX}, not {nf!r}")
    w_nm = um_to_nm(w, "W")

    # the limits are checked ahead of the grid, so that a length past one is refused as such
    if not spec["l_min"] <= round(_number(l, "L") * 1000, 6) <= spec["l_max"]:
        raise LayoutError(f"L = {l} um is outside {spec['l_min'] / 1000:g} to {spec['l_max'] / 1000:g} um for {device}")
    l_nm = um_to_nm(l, "L")
    if w_nm % nf:
        raise LayoutError(f"W = {w} um does not split into {nf} equal fingers")
    finger = w_nm // nf
    if finger < rule("diff_width_min"):
        raise LayoutError(f"finger width {finger / 1000:g} um is under the {rule('diff_width_min') / 1000:g} um "
                          f"minimum of {device}")
    if finger % 5:
        raise LayoutError(f"finger width {finger / 1000:g} um is off the manufacturing grid")
    if w_nm > W_MAX:
        raise LayoutError(f"W = {w} um is over the {W_MAX / 1000:g} um that the unit draws")
    return w_nm, l_nm, nf


def draw(device, w, l, nf, kit="sky130"):
    """Shapes of one unit, with pins d, g and s on met1, its boundary corner at the origin.

    The body is the ring's or the well's.
    """
    w_nm, l_nm, nf = check(device, w, l, nf, kit)
    spec = DEVICES[device]
    finger = w_nm // nf
    shapes = Shapes()

    contact = rule("licon_size")
    half = contact // 2
    gate_space = rule("licon_space_gate")
    column = contact + 2 * gate_space
    outer = max(rule("diff_enclose_licon") + contact + gate_space, rule("diff_extend_poly"))
    pitch = l_nm + column
    strap = MET1_WIDTH // 2

    # diffusion and contact columns
    bottom = 2 * strap
    top = bottom + finger
    right = 2 * outer + nf * l_nm + (nf - 1) * column
    shapes.add("diff", 0, bottom, right, top)
    enclose = rule("diff_enclose_licon")
    rows = contact_row(bottom + enclose, top - enclose, contact, rule("licon_space"))
    low, high = rows[0], rows[-1] + contact
    centres = [outer + k * pitch - gate_space - half for k in range(nf + 1)]
    for x in centres:
        for y in rows:
            shapes.add("licon", x - half, y, x + half, y + contact)

    # strap tracks
    gate_y = snap_up(top + rule("licon_poly_space_diff") + half, MET1_PITCH)
    drain_y = gate_y - MET1_PITCH
    drain_y = max(drain_y, MET1_PITCH)
    gate_y = drain_y + MET1_PITCH
    source_y = 0

    # source and drain columns in li1, with mcons on their tracks
    sources, drains = centres[0::2], centres[1::2]
    li_end = rule("li_enclose_licon")
    mcon = rule("mcon_size")
    for x in sources:
        shapes.add("li1", x - half, source_y - mcon // 2, x + half, high + li_end)
        shapes.add("mcon", x - mcon // 2, source_y - mcon // 2, x + mcon // 2, source_y + mcon // 2)
    for x in drains:
        shapes.add("li1", x - half, low - li_end, x + half, max(drain_y + mcon // 2, high + li_end))
        shapes.add("mcon", x - mcon // 2, drain_y - mcon // 2, x + mcon // 2, drain_y + mcon // 2)
    for net, xs, y in (("s", sources, source_y), ("d", drains, drain_y)):
        x0, x1 = _strap_ends(xs[0] - mcon // 2, xs[-1] + mcon // 2)
        shapes.add("met1", x0, y - strap, x1, y + strap)
        shapes.pin(net, "met1", x0, y - strap, x1, y + strap)

    # gates and the poly bar with its contacts
    gates = [(outer + k * pitch, outer + k * pitch + l_nm) for k in range(nf)]
    bar_half = half + rule("poly_enclose_licon_side")
    for x0, x1 in gates:
        shapes.add("poly", x0, bottom - rule("poly_endcap"), x1, gate_y - bar_half)
    bar_x0, bar_x1 = gates[0][0], gates[-1][1]
    need = contact + 2 * rule("poly_enclose_licon")
    if bar_x1 - bar_x0 < need:
        grow = snap_up((need - (bar_x1 - bar_x0) + 1) // 2)
        bar_x0, bar_x1 = bar_x0 - grow, bar_x1 + grow
    shapes.add("poly", bar_x0, gate_y - bar_half, bar_x1, gate_y + bar_half)
    poly_contacts = contact_row(bar_x0 + rule("poly_enclose_licon"), bar_x1 - rule("poly_enclose_licon"),
                                contact, rule("licon_space"))
    for x in poly_contacts:
        shapes.add("licon", x, gate_y - half, x + contact, gate_y + half)
    npc = rule("npc_enclose_licon")
    shapes.add("npc", poly_contacts[0] - npc, gate_y - half - npc, poly_contacts[-1] + contact + npc, gate_y + half + npc)
    li_x0, li_x1 = poly_contacts[0] - li_end, poly_contacts[-1] + contact + li_end
    least = snap_up(rule("li_area") // contact + 1)
    if li_x1 - li_x0 < least:
        grow = snap_up((least - (li_x1 - li_x0) + 1) // 2)
        li_x0, li_x1 = li_x0 - grow, li_x1 + grow
    shapes.add("li1", li_x0, gate_y - half, li_x1, gate_y + half)
    gate_mcons = contact_row(li_x0, li_x1, mcon, rule("mcon_space"))
    for x in gate_mcons:
        shapes.add("mcon", x, gate_y - mcon // 2, x + mcon, gate_y + mcon // 2)
    x0, x1 = _strap_ends(gate_mcons[0], gate_mcons[-1] + mcon)
    shapes.add("met1", x0, gate_y - strap, x1, gate_y + strap)
    shapes.pin("g", "met1", x0, gate_y - strap, x1, gate_y + strap)

    # implant, threshold adjust and well
    implant = rule("implant_enclose_diff")
    shapes.add(spec["implant"], -implant, bottom - implant, right + implant, top + implant)
    lvtn = rule("lvtn_enclose_gate")
    shapes.add("lvtn", gates[0][0] - lvtn, bottom - lvtn, gates[-1][1] + lvtn, top + lvtn)
    if spec["well"]:
        well = rule("nwell_enclose_pdiff")
        shapes.add(spec["well"], -well, bottom - well, right + well, top + well)
    if spec["native"]:
        mark_native(shapes, (0, bottom, right, top), (gates[0][0], bottom, gates[-1][1], top))
    return shapes.normalised()


def mark_native(shapes, diffusion, gates):
    """Thick oxide (HVI) and its n implant (HVNTM) over the diffusion and LVID over the gates, which make a gate native."""
    # the kit states the HVI enclosure of the diffusion (diff/tap.22) and the HVI spacing to
    # low-voltage diffusion (diff/tap.23) only as their sum, so the HVI edge is drawn halfway
    hvi = rule("mv_diff_space_lv_diff") // 2
    shapes.add("hvi", diffusion[0] - hvi, diffusion[1] - hvi, diffusion[2] + hvi, diffusion[3] + hvi)
    implant = max(rule("hvntm_enclose_diff"), (rule("hvntm_width") - (diffusion[3] - diffusion[1]) + 1) // 2)
    shapes.add("hvntm", diffusion[0] - implant, diffusion[1] - implant, diffusion[2] + implant, diffusion[3] + implant)
    lvid = rule("lvid_enclose_gate")
    shapes.add("lvid", gates[0] - lvid, gates[1] - lvid, gates[2] + lvid, gates[3] + lvid)


def _number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} must be a number in um, not {value!r}") from None


def _strap_ends(x0, x1):
    """Ends of a met1 strap over mcons from x0 to x1, long enough for the met1 area rule."""
    x0, x1 = x0 - rule("m1_enclose_mcon_end"), x1 + rule("m1_enclose_mcon_end")
    least = snap_up(rule("m1_area") // MET1_WIDTH + 1)
    if x1 - x0 < least:
        grow = snap_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def netlist_lines(device, w, l, nf, d="d", g="g", s="s", b="b", name="M0", kit="sky130"):
    """One SPICE line a finger, as the layout draws it: sources and drains alternate."""
    w_nm, l_nm, nf = check(device, w, l, nf, kit)
    finger = w_nm / nf / 1000
    lines = []
    for index in range(nf):
        left, right = (s, d) if index % 2 == 0 else (d, s)
        lines.append(f"X{name}_{index} {right} {g} {left} {b} {MODEL_PREFIX}{device} W={finger:g} L={l_nm / 1000:g}")
    return lines


class Unit:
    """A transistor primitive: its cell name, shapes, SPICE subcircuit and laygo2 template."""

    pins = ("d", "g", "s", "b")

    def __init__(self, prefix, device):
        self.prefix, self.device = prefix, device
        self.template = template(prefix, self.draw, self.cellname)

    def isolated(self, params):
        """Whether the unit sits in an isolated p-well; only units that draw one accept the option."""
        if params.get("isolated", False) is not False:
            raise LayoutError(f"{self.prefix} cannot be isolated (isolated = {params['isolated']!r})")
        return False

    def cellname(self, params):
        return f"{self.prefix}_w{size_name(params['w'])}_l{size_name(params['l'])}_nf{params['nf']}"

    def ports(self, params):
        self.isolated(params)
        return self.pins

    def draw(self, params):
        self.isolated(params)
        return draw(params.get("device", self.device), params["w"], params["l"], params["nf"], params.get("kit", "sky130"))

    def subcircuit(self, params, name=None):
        body = netlist_lines(params.get("device", self.device), params["w"], params["l"], params["nf"],
                             kit=params.get("kit", "sky130"))
        return "\n".join([f".subckt {name or self.cellname(params)} {' '.join(self.ports(params))}", *body,
                          ".ends", ""])


def size_name(value):
    return f"{float(value):g}".replace(".", "p")
