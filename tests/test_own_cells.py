import json
import subprocess
import sys

import pytest

from crocus import cells
from crocus.primitives import nfet_native
from layout_reading import ports, read

from conftest import ROOT

MIRROR = ["--cell", "mirror_simple", "--param", "polarity=n", "--param", "w=1", "--param", "l=0.5",
          "--param", "units=1,2"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "crocus.cells", *arguments], cwd=ROOT, capture_output=True, text=True)


# command line values

@pytest.mark.parametrize("text, parsed", [
    ("1", 1), ("0.5", 0.5), ("1,2", [1, 2]), ("0.5,1", [0.5, 1]), ("true", True), ("False", False), ("n", "n"),
    ("native", "native"), ("abc", "abc"),
])
def test_value(text, parsed):
    assert cells.value(text) == parsed
    assert type(cells.value(text)) is type(parsed)


def test_dotted_keys_fill_a_dict():
    params = cells.parameters(["w=1", "amplifier.w=2", "amplifier.units=4"])

    assert params == {"w": 1, "amplifier": {"w": 2, "units": 4}}


@pytest.mark.parametrize("settings, shown", [
    (["w"], "'w' is not KEY=VALUE"),
    (["=1"], "'=1' is not KEY=VALUE"),
    (["w=1", "w=2"], "w is given twice"),
    (["amplifier=2", "amplifier.w=1"], "amplifier"),
])
def test_bad_setting_refused(settings, shown):
    with pytest.raises(ValueError, match=shown):
        cells.parameters(settings)


# one own cell

def test_own_group_cell(tmp_path):
    result = run(*MIRROR, str(tmp_path))
    name = "mirror_simple_n_w1_l0p5_u1x2"

    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [name]
    layout, top = read(tmp_path / "gds" / f"{name}.gds")
    assert top.name == name
    netlist = (tmp_path / "netlist" / f"{name}.spice").read_text()
    assert ports(netlist) == ["in", "out", "s", "b"]
    assert sum(line.startswith("XMOUT_") for line in netlist.splitlines()) == 4
    assert json.loads((tmp_path / "gds" / f"{name}.place.json").read_text())["cell"] == name


def test_own_cell_is_the_built_cell(tmp_path):
    unit, tap, params = next(entry for entry in cells.TRANSISTORS if entry[0] is nfet_native.UNIT)
    name = cells.build_own(tmp_path, "nfet_native", dict(params))

    assert name == unit.cellname(params)
    assert (tmp_path / "netlist" / f"{name}.spice").read_text().splitlines()[1:] == \
        cells.transistor_cell(unit, tap, params)[1].splitlines()


@pytest.mark.parametrize("kind, params", [
    ("nfet_lvt", {"w": 2, "l": 0.5, "nf": 2, "isolated": True}),
    ("ring_ntap", {"width": 3.01, "height": 2.8}),
    ("mirror_afc", {"polarity": "n", "w": 1, "l": 0.5, "units": [1, 1], "amplifier": {"w": 2}}),
])
def test_own_cell_of_each_kind(tmp_path, kind, params):
    name = cells.build_own(tmp_path, kind, params)

    assert (tmp_path / "gds" / f"{name}.gds").is_file()
    assert (tmp_path / "netlist" / f"{name}.spice").is_file()
    assert (tmp_path / "gds" / f"{name}.place.json").is_file()


def test_every_primitive_can_be_built_alone():
    assert sorted(cells.KINDS) == sorted(["nfet_lvt", "pfet_lvt", "nfet_native", "ring_ptap", "ring_ntap",
                                          "mirror_simple", "mirror_cascode", "mirror_afc", "diff_pair"])


# errors

def test_bad_parameter_exits_with_its_message(tmp_path):
    result = run(*MIRROR, "--param", "length=0.5", str(tmp_path))

    assert result.returncode == 1
    assert result.stdout == ""
    assert "mirror_simple has no parameter 'length' (given as 0.5)" in result.stderr
    assert list(tmp_path.rglob("*.*")) == []


def test_native_size_without_model_exits_with_its_message(tmp_path):
    result = run("--cell", "nfet_native", "--param", "w=2", "--param", "l=0.5", "--param", "nf=1", str(tmp_path))

    assert result.returncode == 1
    assert "finger widths at l = 0.5 um are 0.42, 0.7, 1, 4 and 10 um" in result.stderr


@pytest.mark.parametrize("arguments, shown", [
    (["--param", "w=1"], "--param needs --cell"),
    (["--cell", "mirror_simple", "--param", "w"], "'w' is not KEY=VALUE"),
    (["--cell", "mirror_best"], "invalid choice: 'mirror_best'"),
])
def test_bad_command_line_exits_with_usage(tmp_path, arguments, shown):
    result = run(*arguments, str(tmp_path))

    assert result.returncode == 2
    assert shown in result.stderr
