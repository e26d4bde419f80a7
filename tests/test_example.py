import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from layout_reading import ports, read
from test_pins_on_tracks import pin_problems

EXAMPLE = ROOT / "examples" / "mirror_and_pair.py"
OPEN_TAIL = ROOT / "tests" / "faults" / "example_open_tail.patch"
CELL = "mirror_and_pair"
PORTS = ["in", "vc", "s", "g1", "g2", "d1", "d2", "b"]


def build(example, folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(example), str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def signoff(folder):
    """The run and the report of drc and lvs on the cell in folder, with a scratch configuration.

    signoff is run in folder, so that the pending list of the project does not apply to the cell.
    """
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = folder / "scratch.toml"
    config.write_text("\n".join(['kind = "analog"', 'kit = "sky130"', "[library]", f'cells = ["{CELL}"]',
                                 f'layout = "{folder}/{{cell}}.gds"', f'schematic = "{folder}/{{cell}}.spice"', ""]))
    result = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "-j", "2",
                             "--out", str(folder / "signoff")], cwd=folder, capture_output=True, text=True)
    report = folder / "signoff" / "report.json"
    assert report.is_file(), result.stdout + result.stderr
    return result, json.loads(report.read_text())


def verdicts(result):
    return [line for line in result.stdout.splitlines() if line.startswith(("PASS ", "FAIL ", "SIGNOFF "))]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(EXAMPLE, tmp_path_factory.mktemp("example"))


# the example as written

def test_example_is_short():
    assert len(EXAMPLE.read_text().splitlines()) < 40


def test_example_writes_gds_and_netlist(built):
    layout, top = read(built / f"{CELL}.gds")
    netlist = (built / f"{CELL}.spice").read_text()

    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}

    assert top.name == CELL
    assert labels == set(PORTS)
    assert netlist.startswith(f"* {CELL}\n")
    assert ports(netlist[netlist.index(f".subckt {CELL} "):]) == PORTS


def test_example_pins_lie_on_tracks(built):
    assert pin_problems(built / f"{CELL}.gds") == []


def test_example_passes_drc_and_lvs(built):
    result, report = signoff(built)
    lines = verdicts(result)

    assert report["checks"]["drc"]["status"] == "pass", lines
    assert report["checks"]["lvs"]["status"] == "pass", lines
    assert lines[-1].startswith("SIGNOFF PARTIAL"), lines


# a planted fault

def test_open_tail_fails_lvs(tmp_path):
    assert OPEN_TAIL.read_text().startswith("Deliberate test bug")
    tree = tmp_path / "tree"
    (tree / "examples").mkdir(parents=True)
    shutil.copy(EXAMPLE, tree / "examples" / EXAMPLE.name)
    patched = subprocess.run(["patch", "-p1", "-i", str(OPEN_TAIL)], cwd=tree, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result, report = signoff(build(tree / "examples" / EXAMPLE.name, tmp_path / "cell"))
    lines = verdicts(result)
    lvs = report["checks"]["lvs"]

    assert report["checks"]["drc"]["status"] == "pass", lines
    assert lvs["status"] == "fail", lines
    assert "unmatched nets of the schematic: tail" in lvs["items"][0]["text"], lvs
    assert lines[-1].startswith("SIGNOFF FAIL"), lines


# the manual says that primitives abut without spacing errors, but two n primitives stacked edge to
# edge leave their psdm 0.22 um apart, where psdm.1 asks 0.38 um; a listed miss of the library
@pytest.mark.xfail(strict=True, reason="abutting p-tap rings break psdm.1 (0.22 um against 0.38 um)")
def test_primitives_abut_without_spacing_errors(tmp_path):
    text = EXAMPLE.read_text()
    assert "grid.mn.top_left(mirror) + [0, 1]" in text
    example = tmp_path / "abutted.py"
    example.write_text(text.replace("grid.mn.top_left(mirror) + [0, 1]", "grid.mn.top_left(mirror)"))
    result, report = signoff(build(example, tmp_path / "abutted"))

    assert report["checks"]["drc"]["status"] == "pass", verdicts(result)
