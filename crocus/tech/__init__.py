"""laygo2 technology of sky130A: layer map, placement grid and routing grids, in nm."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from crocus.tech.rules import GRID, rule, snap_up

KIT = "sky130"
PROCESS = "sky130A"
LIBNAME = "crocus"

# layer: {purpose: (gds layer, gds datatype)}
LAYERS = {
    "dnwell": {"drawing": (64, 18)},
    "nwell": {"drawing": (64, 20), "label": (64, 5), "pin": (64, 16)},
    "pwell": {"label": (64, 59), "pin": (122, 16)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20), "label": (66, 5), "pin": (66, 16)},
    "licon": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "lvtn": {"drawing": (125, 44)},
    "hvi": {"drawing": (75, 20)},
    "lvid": {"drawing": (81, 60)},
    "hvntm": {"drawing": (125, 20)},
    "li1": {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
    "capm": {"drawing": (89, 44)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16)},
    "prBoundary": {"drawing": (235, 4)},
}

METALS = ("li1", "met1", "met2", "met3")


@dataclass(frozen=True)
class Polarity:
    """What a transistor polarity takes in this library: the kit's model, the tap of its ring and the rail of that ring."""
    device: str
    tap: str
    rail: str

    @property
    def fet(self):
        """'nfet' or 'pfet', as the ring check names the devices that a ring of this tap surrounds."""
        return self.device.split("_")[0]


# the one table of the rule "n is nfet_01v8_lvt in a ptap ring on vss"
POLARITIES = {"n": Polarity("nfet_01v8_lvt", "ptap", "vss"), "p": Polarity("pfet_01v8_lvt", "ntap", "vdd")}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / PROCESS if root else None
    if path is None or not path.is_dir():
        raise RuntimeError(f"the process {PROCESS} is not found under PDK_ROOT ({root or 'unset'})")
    return path


class LayoutError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise LayoutError(f"kit must be {KIT} ({PROCESS}), the one kit that this library is drawn for, not {name!r}")


# routing pitches: the widest landing of a via on the wire, plus the spacing of that metal
LI1_PITCH = rule("li_width") + rule("li_space")
MET1_WIDTH = max(rule("mcon_size") + 2 * rule("m1_enclose_mcon"), rule("via_size") + 2 * rule("m1_enclose_via"))
MET1_PITCH = MET1_WIDTH + rule("m1_space")
MET2_WIDTH = max(rule("via_size") + 2 * rule("m2_enclose_via"), rule("via2_size") + 2 * rule("m2_enclose_via2"))
MET2_PITCH = MET2_WIDTH + rule("m2_space")
MET3_WIDTH = max(rule("m3_width"), rule("via2_size") + 2 * rule("m3_enclose_via2"))
MET3_PITCH = MET3_WIDTH + rule("m3_space")

# contacted poly pitch at the shortest gate of the library
POLY_PITCH = rule("poly_width") + 2 * rule("licon_space_gate") + rule("licon_size")

PLACE_X = POLY_PITCH
PLACE_Y = MET1_PITCH


def _via_template(name, bottom, cut, top, cut_size, bottom_size, top_size):
    def bbox(params=None):
        half = max(bottom_size, top_size) // 2
        return np.array([[-half, -half], [half, half]])

    def pins(params=None):
        return dict()

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        elements = {
            "bottom": Rect(xy=[[-bottom_size[0] // 2, -bottom_size[1] // 2], [bottom_size[0] // 2, bottom_size[1] // 2]],
                           layer=[bottom, "drawing"]),
            "cut": Rect(xy=[[-cut_size // 2, -cut_size // 2], [cut_size // 2, cut_size // 2]], layer=[cut, "drawing"]),
            "top": Rect(xy=[[-top_size[0] // 2, -top_size[1] // 2], [top_size[0] // 2, top_size[1] // 2]],
                        layer=[top, "drawing"]),
        }
        return VirtualInstance(name=name, libname=LIBNAME, cellname=f"via_{bottom}_{top}", xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch,
                               unit_size=[0, 0], pins=dict(), transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


# vias with the square ends that the routing widths above allow
# odd sizes are rounded to even nm so that the halves stay on integers
def _even(value):
    return value + value % 2


VIA_LI1_MET1 = _via_template(
    "via_li1_met1", "li1", "mcon", "met1", rule("mcon_size"),
    (rule("li_width"), rule("mcon_size") + 2 * rule("li_enclose_licon")),
    (rule("mcon_size") + 2 * rule("m1_enclose_mcon_end"), MET1_WIDTH))
VIA_MET1_MET2 = _via_template(
    "via_met1_met2", "met1", "via", "met2", rule("via_size"),
    (rule("via_size") + 2 * rule("m1_enclose_via_end"), MET1_WIDTH),
    (MET2_WIDTH, rule("via_size") + 2 * rule("m2_enclose_via_end")))
VIA_MET2_MET3 = _via_template(
    "via_met2_met3", "met2", "via2", "met3", rule("via2_size"),
    (MET2_WIDTH, rule("via2_size") + 2 * rule("m2_enclose_via2_end")),
    (_even(MET3_WIDTH), _even(MET3_WIDTH)))


def _routing_grid(name, vlayer, vpitch, vwidth, hlayer, hpitch, hwidth, via):
    def mapping(value, kind=None):
        return CircularMapping([value], dtype=kind) if kind else CircularMapping([value])

    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, vpitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, hpitch], elements=[0]),
        vwidth=mapping(vwidth), hwidth=mapping(hwidth),
        vextension=mapping(vwidth // 2), hextension=mapping(hwidth // 2),
        vextension0=mapping(vwidth // 2), hextension0=mapping(hwidth // 2),
        vlayer=mapping([vlayer, "drawing"], object), hlayer=mapping([hlayer, "drawing"], object),
        pin_vlayer=mapping([vlayer, "pin"], object), pin_hlayer=mapping([hlayer, "pin"], object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        xcolor=mapping(None, object), ycolor=mapping(None, object),
        primary_grid="horizontal",
    )


def placement_grid():
    """The one placement grid of every primitive."""
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, PLACE_X], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, PLACE_Y], elements=[0]),
    )


def routing_grids():
    """Routing grids by name: li1 and met2 run vertically, met1 and met3 horizontally."""
    return {
        "li1_met1": _routing_grid("li1_met1", "li1", LI1_PITCH, rule("li_width"), "met1", MET1_PITCH, MET1_WIDTH,
                                  VIA_LI1_MET1),
        "met2_met1": _routing_grid("met2_met1", "met2", MET2_PITCH, MET2_WIDTH, "met1", MET1_PITCH, MET1_WIDTH,
                                   VIA_MET1_MET2),
        "met2_met3": _routing_grid("met2_met3", "met2", MET2_PITCH, MET2_WIDTH, "met3", MET3_PITCH,
                                   _even(MET3_WIDTH), VIA_MET2_MET3),
    }


def on_grid(value, step=GRID):
    return int(value) % step == 0


__all__ = ["LayoutError", "KIT", "PROCESS", "LIBNAME", "LAYERS", "METALS", "GRID", "PLACE_X", "PLACE_Y", "POLY_PITCH",
           "LI1_PITCH", "MET1_PITCH", "MET1_WIDTH", "MET2_PITCH", "MET2_WIDTH", "MET3_PITCH", "MET3_WIDTH",
           "placement_grid", "routing_grids", "check_kit", "pdk_root", "on_grid", "snap_up", "rule"]
