import math
import re
import tomllib

import pytest

from crocus import cells, group_cells
from crocus.primitives import (diff_pair, mirror_afc, mirror_cascode, mirror_simple, nfet_lvt, nfet_native, pfet_lvt,
                               ring_ntap, ring_ptap)
from crocus.primitives.devices import MODELLED
from crocus.primitives.group import GroupCell
from crocus.tech import LayoutError, pdk_root

from conftest import ROOT

UNIT = {"w": 1, "l": 0.5, "nf": 1}
RING = {"width": 3.01, "height": 2.8}
GROUP = {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1]}
PAIR = {**GROUP, "units": [2, 2]}

# every primitive at a size that it draws, with its required keys and its sizes in um
PRIMITIVES = [
    pytest.param(nfet_lvt.UNIT, UNIT, ("w", "l", "nf"), ("w", "l"), id="nfet_lvt"),
    pytest.param(pfet_lvt.UNIT, UNIT, ("w", "l", "nf"), ("w", "l"), id="pfet_lvt"),
    pytest.param(nfet_native.UNIT, UNIT, ("w", "l", "nf"), ("w", "l"), id="nfet_native"),
    pytest.param(ring_ptap.RING, RING, ("width", "height"), ("width", "height"), id="ring_ptap"),
    pytest.param(ring_ntap.RING, RING, ("width", "height"), ("width", "height"), id="ring_ntap"),
    pytest.param(mirror_simple.MIRROR, GROUP, ("polarity", "w", "l", "units"), ("w", "l"), id="mirror_simple"),
    pytest.param(mirror_cascode.MIRROR, {**GROUP, "lc": 0.5}, ("polarity", "w", "l", "units"), ("w", "l", "lc"),
                 id="mirror_cascode"),
    pytest.param(mirror_afc.MIRROR, {**GROUP, "lc": 0.5}, ("polarity", "w", "l", "units"), ("w", "l", "lc"),
                 id="mirror_afc"),
    pytest.param(diff_pair.PAIR, PAIR, ("polarity", "w", "l", "units"), ("w", "l"), id="diff_pair"),
]


def uses(primitive, params, naming=True):
    """Every way in which a primitive reads its parameters; the name reads the keys but not the limits."""
    calls = [lambda: primitive.template.generate(name="I0", params=params),
             lambda: primitive.template.bbox(params=params), lambda: primitive.subcircuit(params)]
    if naming:
        calls.append(lambda: primitive.cellname(params))
    if isinstance(primitive, GroupCell):
        calls.append(lambda: primitive.record(params))
    return calls


def refused(primitive, params, *shown, naming=True):
    for call in uses(primitive, params, naming):
        with pytest.raises(LayoutError) as caught:
            call()
        for text in shown:
            assert text in str(caught.value), f"{text!r} is not in: {caught.value}"


def drawn(primitive, params):
    for call in uses(primitive, params):
        call()


# native sizes against the kit

def kit_bins():
    """Centres of the bins of the discrete native model, in nm, as {length: [finger widths]}."""
    path = pdk_root() / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_03v3_nvt.pm3.spice"
    bins = {}
    for lmin, lmax, wmin, wmax in re.findall(
            r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)", path.read_text()):
        lmin, lmax, wmin, wmax = (float(value) * 1e9 for value in (lmin, lmax, wmin, wmax))
        assert round(lmax - lmin) == 10 and round(wmax - wmin) == 10, "a bin is not 5 nm either side of one size"
        bins.setdefault(round((lmin + lmax) / 2), []).append(round((wmin + wmax) / 2))
    return {length: sorted(widths) for length, widths in bins.items()}


def test_native_table_is_the_kit_bins():
    assert kit_bins() == {length: list(widths) for length, widths in MODELLED["nfet_03v3_nvt"].items()}


MODELLED_SIZES = [(width / 1000, length / 1000) for length, widths in MODELLED["nfet_03v3_nvt"].items()
                  for width in widths]


@pytest.mark.parametrize("width, length", MODELLED_SIZES)
def test_native_modelled_size_drawn(width, length):
    drawn(nfet_native.UNIT, {"w": width, "l": length, "nf": 1})


@pytest.mark.parametrize("width, length, listed", [
    (2, 0.5, "0.42, 0.7, 1, 4 and 10 um"),
    (0.705, 0.5, "0.42, 0.7, 1, 4 and 10 um"),
    (0.995, 0.5, "0.42, 0.7, 1, 4 and 10 um"),
    (9.995, 0.5, "0.42, 0.7, 1, 4 and 10 um"),
    (4, 0.6, "0.42, 0.7 and 1 um"),
    (0.425, 0.8, "at l = 0.8 um are 0.42 um"),
    (0.7, 0.8, "at l = 0.8 um are 0.42 um"),
])
def test_native_width_without_model_refused(width, length, listed):
    refused(nfet_native.UNIT, {"w": width, "l": length, "nf": 1}, f"w = {width:g} um", "nfet_03v3_nvt", listed,
            naming=False)


@pytest.mark.parametrize("length", [0.505, 0.595, 0.605, 0.795, 0.805, 0.905])
def test_native_length_without_model_refused(length):
    refused(nfet_native.UNIT, {"w": 0.42, "l": length, "nf": 1}, f"l = {length:g} um", "0.5, 0.6 and 0.8 um",
            naming=False)


def test_native_fingers_without_model_refused():
    refused(nfet_native.UNIT, {"w": 8, "l": 0.5, "nf": 4}, "w = 8 um in 4 fingers of 2 um", "0.42, 0.7, 1, 4 and 10 um",
            naming=False)


def test_native_fingers_with_model_drawn():
    drawn(nfet_native.UNIT, {"w": 1.68, "l": 0.8, "nf": 4})
    drawn(nfet_native.UNIT, {"w": 40, "l": 0.5, "nf": 4})


def test_native_cascode_size_names_its_length():
    params = {**GROUP, "lc": 0.8, "cascode": "native"}

    refused(mirror_cascode.MIRROR, params, "w = 1 um", "at lc = 0.8 um are 0.42 um", naming=False)
    drawn(mirror_cascode.MIRROR, {**params, "lc": 0.6})


def test_native_cascode_width_refused():
    refused(mirror_cascode.MIRROR, {**GROUP, "w": 2, "cascode": "native"}, "w = 2 um",
            "at l = 0.5 um are 0.42, 0.7, 1, 4 and 10 um", naming=False)


# unknown, missing and garbled keys

@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES)
def test_base_drawn(primitive, params, required, sizes):
    drawn(primitive, params)


@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES)
def test_unknown_key_refused(primitive, params, required, sizes):
    refused(primitive, {**params, "length": 0.6}, "'length'", "0.6", *required)


@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES)
def test_missing_key_refused(primitive, params, required, sizes):
    for key in required:
        refused(primitive, {name: value for name, value in params.items() if name != key}, f"'{key}'")


@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES)
@pytest.mark.parametrize("garbled", ["abc", "0.5", True, None, [0.5], math.nan, math.inf])
def test_size_not_a_number_refused(primitive, params, required, sizes, garbled):
    for key in sizes:
        refused(primitive, {**params, key: garbled}, f"{key} must be a number in um, not {garbled!r}")


@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES)
@pytest.mark.parametrize("garbled", [None, [1, 0.5], "w=1"])
def test_parameters_not_a_dict_refused(primitive, params, required, sizes, garbled):
    refused(primitive, garbled, "as a dict", repr(garbled))


@pytest.mark.parametrize("primitive, params, required, sizes", PRIMITIVES[:3])
@pytest.mark.parametrize("garbled", [0, 65, 1.0, "1", True])
def test_fingers_refused(primitive, params, required, sizes, garbled):
    refused(primitive, {**params, "nf": garbled}, "nf", f"not {garbled!r}")


def test_most_fingers_drawn():
    drawn(nfet_lvt.UNIT, {"w": 26.88, "l": 0.15, "nf": 64})


@pytest.mark.parametrize("primitive", [mirror_simple.MIRROR, diff_pair.PAIR])
@pytest.mark.parametrize("key", ["lc", "cascode", "amplifier", "isolated"])
def test_key_of_another_primitive_refused(primitive, key):
    params = PAIR if primitive is diff_pair.PAIR else GROUP
    refused(primitive, {**params, key: 0.5}, f"'{key}'")


@pytest.mark.parametrize("polarity", [None, 1, ["n"], "N"])
def test_polarity_refused(polarity):
    refused(mirror_simple.MIRROR, {**GROUP, "polarity": polarity}, "polarity", repr(polarity))


@pytest.mark.parametrize("units", [None, 2, "1,1", [1, 1, 1], [True, 1]])
def test_units_refused(units):
    refused(mirror_simple.MIRROR, {**GROUP, "units": units}, "units", repr(units))


# the amplifier of the active-feedback mirror

def test_amplifier_unknown_key_refused():
    refused(mirror_afc.MIRROR, {**GROUP, "amplifier": {"w": 1, "length": 0.5}}, "amplifier", "'length'",
            "w, l and units")


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("garbled", ["abc", True, None])
def test_amplifier_size_not_a_number_refused(key, garbled):
    refused(mirror_afc.MIRROR, {**GROUP, "amplifier": {key: garbled}},
            f"amplifier.{key} must be a number in um, not {garbled!r}")


@pytest.mark.parametrize("amplifier", [2, "w=1", [1, 0.5, 2]])
def test_amplifier_not_a_dict_refused(amplifier):
    refused(mirror_afc.MIRROR, {**GROUP, "amplifier": amplifier}, "amplifier", "as a dict")


@pytest.mark.parametrize("count", [0, 1, 3, 2.0, True])
def test_amplifier_units_refused(count):
    refused(mirror_afc.MIRROR, {**GROUP, "amplifier": {"units": count}}, "amplifier.units", f"not {count!r}")


@pytest.mark.parametrize("count", [2, 4])
def test_amplifier_units_drawn(count):
    drawn(mirror_afc.MIRROR, {**GROUP, "amplifier": {"units": count}})


@pytest.mark.parametrize("amplifier, shown", [
    ({"w": 0.415}, "amplifier.w = 0.415 um"),
    ({"l": 0.345}, "amplifier.l = 0.345 um is outside 0.35 to 8 um for pfet_01v8_lvt"),
    ({"l": 0.502}, "amplifier.l = 0.502 um is off"),
])
def test_amplifier_size_refused(amplifier, shown):
    refused(mirror_afc.MIRROR, {**GROUP, "amplifier": amplifier}, shown, naming=False)


def test_amplifier_size_limits_drawn():
    drawn(mirror_afc.MIRROR, {**GROUP, "amplifier": {"w": 0.42, "l": 0.35}})


# cell names: every parameter that changes the layout changes the name

# a base set and, for each key, another value of it, each set drawn by the primitive
VARIANTS = [
    (nfet_lvt.UNIT, UNIT, {"w": 2, "l": 0.6, "nf": 2, "isolated": True}),
    (pfet_lvt.UNIT, UNIT, {"w": 2, "l": 0.6, "nf": 2}),
    (nfet_native.UNIT, UNIT, {"w": 0.7, "l": 0.6}),
    (nfet_native.UNIT, {"w": 4, "l": 0.5, "nf": 1}, {"nf": 4}),
    (ring_ptap.RING, RING, {"width": 3.44, "height": 3.2}),
    (ring_ntap.RING, RING, {"width": 3.44, "height": 3.2}),
    (mirror_simple.MIRROR, GROUP, {"polarity": "p", "w": 2, "l": 1, "units": [1, 2]}),
    (mirror_simple.MIRROR, GROUP, {"units": [2, 1]}),
    (mirror_cascode.MIRROR, GROUP, {"polarity": "p", "w": 2, "l": 1, "units": [1, 2], "lc": 1, "cascode": "native"}),
    (mirror_cascode.MIRROR, {**GROUP, "lc": 0.5}, {"lc": 0.6}),
    (mirror_afc.MIRROR, GROUP, {"polarity": "p", "w": 2, "l": 1, "units": [1, 2], "lc": 1, "cascode": "native",
                                "amplifier": {"w": 2}}),
    (mirror_afc.MIRROR, {**GROUP, "amplifier": {"w": 2, "l": 1, "units": 2}},
     {"amplifier": {"w": 3, "l": 1, "units": 2}}),
    (mirror_afc.MIRROR, {**GROUP, "amplifier": {"w": 2, "l": 1, "units": 2}},
     {"amplifier": {"w": 2, "l": 0.6, "units": 2}}),
    (mirror_afc.MIRROR, {**GROUP, "amplifier": {"w": 2, "l": 1, "units": 2}},
     {"amplifier": {"w": 2, "l": 1, "units": 4}}),
    (mirror_afc.MIRROR, {**GROUP, "w": 2}, {"amplifier": {"w": 1}}),
    (mirror_afc.MIRROR, {**GROUP, "l": 1}, {"amplifier": {"l": 0.5}}),
    (diff_pair.PAIR, PAIR, {"polarity": "p", "w": 2, "l": 1, "units": [4, 4]}),
]

PAIRS = [pytest.param(primitive, base, {**base, key: value}, id=f"{primitive.cellname(base)}-{key}")
         for primitive, base, changes in VARIANTS for key, value in changes.items()]


@pytest.mark.parametrize("primitive, base, changed", PAIRS)
def test_one_parameter_changes_layout_and_name(primitive, base, changed):
    drawn(primitive, changed)

    assert primitive.draw(base).rects != primitive.draw(changed).rects
    assert primitive.cellname(base) != primitive.cellname(changed)


def test_no_two_sets_share_a_name():
    named = {}
    for pair in PAIRS:
        primitive, base, changed = pair.values
        for params in (base, changed):
            named.setdefault(primitive.cellname(params), set()).add(repr(sorted(params.items())))
    assert {name: sets for name, sets in named.items() if len(sets) > 1} == {}


def test_default_amplifier_keeps_the_name():
    given = {**GROUP, "amplifier": {"w": 1, "l": 0.5, "units": 2}}

    assert mirror_afc.MIRROR.cellname(given) == mirror_afc.MIRROR.cellname(GROUP) == "mirror_afc_n_w1_l0p5_u1x1"
    assert mirror_afc.MIRROR.draw(given).rects == mirror_afc.MIRROR.draw(GROUP).rects


def test_built_cells_keep_their_signoff_names():
    names = [unit.cellname(params) for unit, _, params in cells.TRANSISTORS]
    names += [ring.cellname(params) for ring, params in cells.RINGS]
    names += [unit.cellname(params) for unit, params in cells.ISOLATED]
    names += [primitive.cellname(params) for primitive, params in group_cells.GROUP_CELLS]
    listed = tomllib.loads((ROOT / "signoff" / "cccii_p.toml").read_text())["library"]["cells"]

    assert [name for name in names if name not in listed] == []
