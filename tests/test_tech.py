import re
from functools import lru_cache

import pytest
from laygo2.object.physical import Rect, VirtualInstance

from crocus import tech
from crocus.tech.rules import RULES, rule

KIT_FILES = {
    "klayout": "libs.tech/klayout/drc/sky130A_mr.drc",
    "magic": "libs.tech/magic/sky130A.tech",
    "cif": "libs.tech/magic/sky130A.tech",
}


@lru_cache
def kit_text(source):
    return (tech.pdk_root() / KIT_FILES[source]).read_text(encoding="utf-8")


def klayout_value(text, tag):
    match = re.search(rf'\.output\("{re.escape(tag)}",\s*"[^"]*:\s*([\d.]+)\s*um(²?)"\)', text)
    if match:
        return round(float(match.group(1)) * (1e6 if match.group(2) else 1e3))


def magic_value(text, tag):
    statements = re.sub(r"\\[ \t]*\n", " ", text[text.index("\ndrc\n"):])
    for line in statements.splitlines():
        if f"({tag})" in line:
            return next(int(word) for word in line.split('"')[0].split() if word.isdigit())


def cif_value(text, tag):
    # the block of a layer runs to the next layer, templayer or end of the gdsii style
    output = text[text.index("\ncifoutput\n"):]
    block = re.search(rf"^\s*(?:temp)?layer\s+{re.escape(tag)}\s.*?(?=^\s*(?:temp)?layer\s|^end|^style)",
                      output, re.M | re.S)
    if block:
        amounts = (re.findall(r"^\s*bloat-or\s+\S+\s+\S+\s+(\d+)", block.group(0), re.M)
                   or re.findall(r"^\s*grow\s+(\d+)", block.group(0), re.M))
        return int(amounts[0]) if amounts else None


READERS = {"klayout": klayout_value, "magic": magic_value, "cif": cif_value}

# layers of the MIM capacitor against the GDS numbers of Magic's gdsii output style
KIT_LAYERS = {
    ("capm", "drawing"): "CAPM",
    ("via3", "drawing"): "VIA3",
    ("met4", "drawing"): "MET4",
    ("met4", "label"): "MET4TXT",
    ("met4", "pin"): "MET4PIN",
}


def calma_layer(text, name):
    output = text[text.index("\ncifoutput\n"):]
    style = output[output.index("style gdsii"):]
    style = style[:re.search(r"^\s*style\s", style[1:], re.M).start() + 1]
    block = re.search(rf"^\s*layer\s+{re.escape(name)}\b.*?(?=^\s*(?:temp)?layer\s|\Z)", style, re.M | re.S)
    if block:
        match = re.search(r"^\s*calma\s+(\d+)\s+(\d+)", block.group(0), re.M)
        return (int(match.group(1)), int(match.group(2))) if match else None


# rules against the kit
@pytest.mark.parametrize("name", RULES)
def test_rule_matches_kit(name):
    value, source, tag = RULES[name]
    stated = READERS[source](kit_text(source), tag)
    assert stated is not None, f"{tag} is not stated in the {source} file"
    assert stated == value


@pytest.mark.parametrize("layer, purpose", KIT_LAYERS, ids=[f"{layer}/{purpose}" for layer, purpose in KIT_LAYERS])
def test_layer_matches_kit(layer, purpose):
    stated = calma_layer(kit_text("magic"), KIT_LAYERS[layer, purpose])
    assert stated is not None, f"{KIT_LAYERS[layer, purpose]} has no GDS number in the magic file"
    assert tech.LAYERS[layer][purpose] == stated


# pitches
def test_pitches():
    met1_width = max(rule("mcon_size") + 2 * rule("m1_enclose_mcon"), rule("via_size") + 2 * rule("m1_enclose_via"))
    met2_width = max(rule("via_size") + 2 * rule("m2_enclose_via"), rule("via2_size") + 2 * rule("m2_enclose_via2"))
    met3_width = max(rule("m3_width"), rule("via2_size") + 2 * rule("m3_enclose_via2"))
    poly_pitch = rule("poly_width") + 2 * rule("licon_space_gate") + rule("licon_size")

    assert tech.LI1_PITCH == rule("li_width") + rule("li_space")
    assert tech.MET1_PITCH == met1_width + rule("m1_space")
    assert tech.MET2_PITCH == met2_width + rule("m2_space")
    assert tech.MET3_PITCH == met3_width + rule("m3_space")
    assert tech.POLY_PITCH == poly_pitch
    assert tech.PLACE_X == poly_pitch
    assert tech.PLACE_Y == tech.MET1_PITCH


def test_placement_steps():
    assert tech.PLACE_X % tech.POLY_PITCH == 0
    assert tech.PLACE_Y % tech.MET1_PITCH == 0
    assert list(tech.placement_grid()[2, 3]) == [2 * tech.PLACE_X, 3 * tech.PLACE_Y]


# routing grids
WIRES = {
    "li1": (rule("li_width"), tech.LI1_PITCH),
    "met1": (tech.MET1_WIDTH, tech.MET1_PITCH),
    "met2": (tech.MET2_WIDTH, tech.MET2_PITCH),
    "met3": (tech.MET3_WIDTH, tech.MET3_PITCH),
}


def drawn_size(wire):
    (x0, y0), (x1, y1) = wire.bbox
    return abs(x1 - x0) + 2 * wire.hextension, abs(y1 - y0) + 2 * wire.vextension


@pytest.mark.parametrize("name", tech.routing_grids())
def test_routes(name):
    grid = tech.routing_grids()[name]
    vertical, horizontal = name.split("_")

    wire = grid.route(mn=[[0, 0], [0, 3]])
    assert isinstance(wire, Rect) and wire.layer[0] == vertical
    assert drawn_size(wire)[0] == WIRES[vertical][0]

    wire = grid.route(mn=[[0, 0], [3, 0]])
    assert isinstance(wire, Rect) and wire.layer[0] == horizontal
    assert drawn_size(wire)[1] == WIRES[horizontal][0]


@pytest.mark.parametrize("name", tech.routing_grids())
def test_via_at_crossing(name):
    grid = tech.routing_grids()[name]
    vertical, horizontal = name.split("_")
    via = grid.via(mn=[1, 1])
    assert isinstance(via, VirtualInstance)
    assert list(via.xy) == list(grid[1, 1]) == [WIRES[vertical][1], WIRES[horizontal][1]]


# kit checks
def test_check_kit():
    tech.check_kit("sky130")
    with pytest.raises(ValueError, match="nokit"):
        tech.check_kit("nokit")


def test_pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        tech.pdk_root()
