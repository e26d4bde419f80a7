"""Transistors that the library draws, their limits and their marking layers."""

from crocus.primitives.shapes import um_to_nm
from crocus.tech import LayoutError, check_kit, rule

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


def size_name(value):
    return f"{float(value):g}".replace(".", "p")
