"""Transistors that the library draws, their limits and their marking layers."""

from crocus.primitives.parameters import listed
from crocus.primitives.shapes import number, um_to_nm
from crocus.tech import GRID, LayoutError, check_kit, rule

DEVICES = {
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "l_min": 150, "l_max": 8000, "native": False},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "l_min": 350, "l_max": 8000, "native": False},
    "nfet_03v3_nvt": {"implant": "nsdm", "well": None, "l_min": 500, "l_max": 908, "native": True},
}

# finger widths by gate length, in nm, that the native model of libs.tech/ngspice holds
# its bins lie 5 nm either side of these sizes and ngspice stops at any other size, although
# the continuous model of libs.tech/combined would take it
MODELLED = {
    "nfet_03v3_nvt": {500: (420, 700, 1000, 4000, 10000), 600: (420, 700, 1000), 800: (420,)},
}

MODEL_PREFIX = "sky130_fd_pr__"
W_MAX = 100000
NF_MAX = 64


def check(device, w, l, nf, kit="sky130", names=("w", "l")):
    """Sizes in nm (total width, length, fingers) of a valid unit, or a LayoutError.

    names are the parameter keys of the width and the length, as the messages give them.
    """
    check_kit(kit)
    if device not in DEVICES:
        raise LayoutError(f"unknown device '{device}': the library draws {', '.join(sorted(DEVICES))}")
    spec = DEVICES[device]
    w_name, l_name = names
    fingers(nf)
    w_nm = um_to_nm(w, w_name)

    # the limits are checked ahead of the grid, so that a length past one is refused as such
    if not spec["l_min"] <= round(number(l, l_name) * 1000, 6) <= spec["l_max"]:
        raise LayoutError(f"{l_name} = {l} um is outside {spec['l_min'] / 1000:g} to {spec['l_max'] / 1000:g} um "
                          f"for {device}")
    l_nm = um_to_nm(l, l_name)
    if w_nm % nf:
        raise LayoutError(f"{w_name} = {w} um does not split into {nf} equal fingers")
    finger = w_nm // nf
    given = f"{w_name} = {w} um" if nf == 1 else f"{w_name} = {w} um in {nf} fingers of {finger / 1000:g} um"
    if finger < rule("diff_width_min"):
        raise LayoutError(f"{given} is under the {rule('diff_width_min') / 1000:g} um finger width minimum "
                          f"of {device}")
    if finger % GRID:
        raise LayoutError(f"{given} puts each finger off the {GRID / 1000:g} um manufacturing grid")
    if w_nm > W_MAX:
        raise LayoutError(f"{w_name} = {w} um is over the {W_MAX / 1000:g} um that the unit draws")
    modelled = MODELLED.get(device)
    if modelled is not None:
        if l_nm not in modelled:
            raise LayoutError(f"{l_name} = {l} um has no model of {device} in the kit, whose lengths are "
                              f"{_listed(modelled)} um")
        if finger not in modelled[l_nm]:
            raise LayoutError(f"{given} has no model of {device} in the kit, whose finger widths at "
                              f"{l_name} = {l} um are {_listed(modelled[l_nm])} um")
    return w_nm, l_nm, nf


def fingers(nf):
    if isinstance(nf, bool) or not isinstance(nf, int) or not 1 <= nf <= NF_MAX:
        raise LayoutError(f"nf (fingers) must be a whole number from 1 to {NF_MAX}, not {nf!r}")
    return nf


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


def _listed(sizes):
    return listed(f"{size / 1000:g}" for size in sizes)


def size_name(value):
    """A size in um for a cell name, 0.42 as 0p42, exact to the nm."""
    return f"{float(value):.3f}".rstrip("0").rstrip(".").replace(".", "p")
