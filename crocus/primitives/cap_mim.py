"""MIM capacitor sky130_fd_pr__cap_mim_m3_1: a capm top plate of w x l um on met3, under via3 and met4."""

from crocus.primitives.devices import MODEL_PREFIX, size_name
from crocus.primitives.parameters import checked
from crocus.primitives.shapes import Shapes, contact_row, template, template_cell, um_to_nm
from crocus.tech import MET3_WIDTH, LayoutError, check_kit, rule, snap_up

DEVICE = MODEL_PREFIX + "cap_mim_m3_1"

# the bot landing starts where a via2 or any met3 wire clears the capm
LANDING = max(rule("capm_space_met3"), rule("capm_space_unrelated_met3"),
              rule("capm_space_via2") + rule("m2_enclose_via2"))

# Half the plate spacing is kept clear around the drawn shapes, so that caps abut without breaking
# capm.2b or Magic's capm.11, whichever way round their bottom plates lie.
HALO = snap_up((max(rule("capm_plate_space"),
                    rule("capm_space") - 2 * rule("m3_enclose_capm"),
                    rule("capm_space_unrelated_met3") - rule("m3_enclose_capm"),
                    rule("m4_space")) + 1) // 2)


def check(w, l, kit="sky130"):
    """The plate sizes in nm, or a LayoutError naming the parameter."""
    check_kit(kit)
    sizes = []
    for key, value in (("w", w), ("l", l)):
        nm = um_to_nm(value, key)
        if nm < rule("capm_width"):
            least = rule("capm_width") / 1000
            raise LayoutError(f"{key} = {value} um is under the {least:g} um least capm width (capm.1)")
        sizes.append(nm)
    return tuple(sizes)


def draw(w, l, kit="sky130"):
    """The capacitor with its boundary corner at the origin: capm w across and l high, bot landing on the right."""
    width, height = check(w, l, kit)
    shapes = Shapes()

    # top plate and bottom plate
    shapes.add("capm", 0, 0, width, height)
    enclose = rule("m3_enclose_capm")
    reach = width + LANDING + MET3_WIDTH
    shapes.add("met3", -enclose, -enclose, reach, height + enclose)

    # via3 array on the capm, met4 over it
    inset = rule("capm_enclose_via3")
    size, space = rule("via3_size"), rule("via3_space")
    columns = contact_row(inset, width - inset, size, space)
    rows = contact_row(inset, height - inset, size, space)
    for x in columns:
        for y in rows:
            shapes.add("via3", x, y, x + size, y + size)
    cover = rule("m4_enclose_via3")
    plate = (columns[0] - cover, rows[0] - cover, columns[-1] + size + cover, rows[-1] + size + cover)
    shapes.add("met4", *plate)

    # keep-out for neighbours, drawn on the boundary layer that the cell outline is taken from
    shapes.add("prBoundary", -enclose - HALO, -enclose - HALO, reach + HALO, height + enclose + HALO)

    shapes.pin("top", "met4", *plate)
    shapes.pin("bot", "met3", width + LANDING, -enclose, reach, height + enclose)
    return shapes.normalised()


class CapMim:
    """The MIM capacitor primitive with its pins top (met4) and bot (met3)."""

    prefix = "cap_mim"
    pins = ("top", "bot")
    required = ("w", "l")
    optional = ("kit",)

    def __init__(self):
        self.template = template(self.prefix, self.draw, self.cellname)

    def checked(self, params):
        checked(self.prefix, params, self.required, self.optional, sizes=self.required)
        check(params["w"], params["l"], params.get("kit", "sky130"))
        return params

    def cellname(self, params):
        self.checked(params)
        return f"{self.prefix}_w{size_name(params['w'])}_l{size_name(params['l'])}"

    def draw(self, params):
        self.checked(params)
        return draw(params["w"], params["l"], params.get("kit", "sky130"))

    def subcircuit(self, params, name=None):
        self.checked(params)
        width, height = check(params["w"], params["l"], params.get("kit", "sky130"))
        return "\n".join([f".subckt {name or self.cellname(params)} {' '.join(self.pins)}",
                          f"XC0 top bot {DEVICE} W={width / 1000:g} L={height / 1000:g}", ".ends", ""])

    def cell(self, params):
        """The top cell of the capacitor alone and its subcircuit."""
        name = self.cellname(params)
        return template_cell(name, self.template, params), self.subcircuit(params, name)


CAP = CapMim()
TEMPLATE = CAP.template
