import json
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from crocus.checks import rings
from crocus.primitives import ring
from crocus.primitives.shapes import Shapes
from crocus.tech import LAYERS

from conftest import ROOT

TAP = ring.TAP_WIDTH
STEP = 5
WIDTH, HEIGHT = 2580, 2400

NAMES = ("XM0_0", "XM0_1", "XM1_0", "XM1_1")
MODELS = {"ptap": "sky130_fd_pr__nfet_01v8_lvt", "ntap": "sky130_fd_pr__pfet_01v8_lvt"}
IMPLANTS = {"ptap": "nsdm", "ntap": "psdm"}


def probe_netlist(groups, cell="probe"):
    """The subcircuit of the probe, one line for each device of the groups that is one of NAMES."""
    lines = ["* ring check probe, written by tests/test_rings.py", f".subckt {cell} d g s b"]
    for entry in groups:
        lines += [f"{name} d g s b {MODELS[entry['tap']]} w=0.8 l=0.15"
                  for name in entry["devices"] if name in NAMES]
    return "\n".join(lines + [".ends", ""])


def outer(x0, y0, x1, y1):
    return [x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP]


def device(shapes, x0, y0, gates=2, stretch=0, implant="nsdm"):
    """A diffusion strip in its implant crossed by vertical poly gates, its box returned for the record."""
    box = (x0 + 500, y0 + 800, x0 + 2080 + stretch, y0 + 1600)
    shapes.add("diff", *box)
    shapes.add(implant, box[0] - 125, box[1] - 125, box[2] + 125, box[3] + 125)
    for index in range(gates):
        left = x0 + 700 + index * 430
        shapes.add("poly", left, y0 + 600, left + 150, y0 + 1800)
    return list(box)


def draw_ring(shapes, tap, box):
    for layer, rect in ring.draw_nm(tap, *box).rects:
        shapes.add(layer, *rect)


def group(shapes, name="mirror", tap="ptap", dx=0, gates=2, devices=("XM0_0", "XM0_1"), stretch=0):
    """A device inside its own ring, placed dx to the right of the origin."""
    inner = (dx, 0, dx + WIDTH, HEIGHT)
    draw_ring(shapes, tap, inner)
    diffusion = device(shapes, dx, 0, gates, stretch, IMPLANTS[tap])
    return {"name": name, "role": "mirror", "tap": tap, "ring": outer(*inner),
            "devices": list(devices), "diffusion": [diffusion]}


def gap(dx=0, side="bottom"):
    """A cut of one grid step across one side of the ring at dx."""
    if side == "bottom":
        return (dx + 1000, -TAP, dx + 1000 + STEP, 0)
    return (dx - TAP, 1000, dx, 1000 + STEP)


def write(folder, shapes, groups, cuts=(), cell="probe", netlist=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes.rects:
        top.shapes(layout.layer(*LAYERS[layer]["drawing"])).insert(kdb.Box(*box))
    tap = layout.layer(*LAYERS["tap"]["drawing"])
    region = kdb.Region(top.shapes(tap))
    for box in cuts:
        region -= kdb.Region(kdb.Box(*box))
    top.shapes(tap).clear()
    top.shapes(tap).insert(region)

    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "netlist").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{cell}.gds"))
    (folder / "netlist" / f"{cell}.spice").write_text(netlist or probe_netlist(groups, cell))
    record = {"cell": cell, "gds": f"{cell}.gds", "netlist": f"../netlist/{cell}.spice", "groups": groups}
    path = folder / "gds" / f"{cell}.place.json"
    path.write_text(json.dumps(record, indent=1))
    return path


def clean(folder, **options):
    shapes = Shapes()
    return write(folder, shapes, [group(shapes, **options)])


def only(problems, text):
    """The problems, after checking that at least one of them says text."""
    assert any(text in problem for problem in problems), problems
    return problems


# clean groups

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_clean_group_passes(tmp_path, tap):
    assert rings.check(clean(tmp_path, tap=tap)) == []


def test_closed_inner_ring_inside_outer_ring_passes(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    draw_ring(shapes, "ptap", (-TAP - 1000, -TAP - 1000, WIDTH + TAP + 1000, HEIGHT + TAP + 1000))

    assert rings.check(write(tmp_path, shapes, [mirror])) == []


# ring faults

@pytest.mark.parametrize("side", ["bottom", "left"])
def test_gap_of_one_grid_step_fails(tmp_path, side):
    shapes = Shapes()
    path = write(tmp_path, shapes, [group(shapes)], cuts=[gap(side=side)])

    only(rings.check(path), "probe/mirror: the ring is open")


def test_ring_cut_twice_fails(tmp_path):
    shapes = Shapes()
    path = write(tmp_path, shapes, [group(shapes)], cuts=[gap(side="bottom"), gap(side="left")])

    only(rings.check(path), "cut into 2 pieces")


def test_cut_inner_ring_inside_closed_outer_ring_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    draw_ring(shapes, "ptap", (-TAP - 1000, -TAP - 1000, WIDTH + TAP + 1000, HEIGHT + TAP + 1000))
    path = write(tmp_path, shapes, [mirror], cuts=[gap()])

    only(rings.check(path), "the ring is open")


def test_outer_ring_recorded_around_cut_inner_ring_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    outer_box = (-TAP - 1000, -TAP - 1000, WIDTH + TAP + 1000, HEIGHT + TAP + 1000)
    draw_ring(shapes, "ptap", outer_box)
    mirror["ring"] = outer(*outer_box)
    path = write(tmp_path, shapes, [mirror], cuts=[gap()])

    only(rings.check(path), "not the innermost")


def test_ring_not_at_recorded_box_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    mirror["ring"] = [value + sign * STEP for value, sign in zip(mirror["ring"], (-1, -1, 1, 1))]

    only(rings.check(write(tmp_path, shapes, [mirror])), "no tap lies along the edge")


# diffusion outside the ring

def test_diffusion_one_step_into_the_tap_fails(tmp_path):
    shapes = Shapes()
    path = write(tmp_path, shapes, [group(shapes, stretch=WIDTH - 2080 + STEP)])

    only(rings.check(path), "lies outside the ring's hole")


def test_diffusion_one_step_beyond_the_ring_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    shapes.rects = [(layer, box) for layer, box in shapes.rects if layer not in ("diff", "poly")]
    mirror["diffusion"] = [device(shapes, WIDTH + TAP + STEP - 500, 0)]

    only(rings.check(write(tmp_path, shapes, [mirror])), "lies outside the ring's hole")


# tap type

@pytest.mark.parametrize("drawn, recorded, text", [
    ("ptap", "ntap", "part of the ntap ring lies outside nsdm"),
    ("ntap", "ptap", "nsdm covers part of the ptap ring"),
])
def test_wrong_tap_type_fails(tmp_path, drawn, recorded, text):
    shapes = Shapes()
    mirror = group(shapes, tap=drawn)
    mirror["tap"] = recorded

    only(rings.check(write(tmp_path, shapes, [mirror])), text)


# devices against the netlist

@pytest.mark.parametrize("gates, text", [(3, "found 3 gates for 2 devices"), (1, "found 1 gate for 2 devices")])
def test_gate_count_differing_from_devices_fails(tmp_path, gates, text):
    only(rings.check(clean(tmp_path, gates=gates)), text)


def test_device_missing_from_netlist_fails(tmp_path):
    only(rings.check(clean(tmp_path, devices=("XM0_0", "XM9_0"))), "not instances of the netlist: XM9_0")


def test_group_without_diffusion_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    shapes.rects = [(layer, box) for layer, box in shapes.rects if layer != "diff"]
    problems = rings.check(write(tmp_path, shapes, [mirror]))

    only(problems, "no diffusion lies in the recorded diffusion boxes")
    only(problems, "found 0 gates for 2 devices")


def test_netlist_without_subcircuit_fails(tmp_path):
    shapes = Shapes()
    mirror = group(shapes)
    path = write(tmp_path, shapes, [mirror], netlist=probe_netlist([mirror], "other"))

    only(rings.check(path), "holds no subcircuit probe")


# unreadable inputs

def test_empty_gds_without_cell_fails(tmp_path):
    path = clean(tmp_path)
    kdb.Layout().write(str(path.parent / "probe.gds"))

    only(rings.check(path), "holds no cell")


def test_empty_gds_without_shapes_fails(tmp_path):
    path = clean(tmp_path)
    layout = kdb.Layout()
    layout.create_cell("probe")
    layout.write(str(path.parent / "probe.gds"))

    only(rings.check(path), "holds no shapes")


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = clean(tmp_path)
    gds = path.parent / "probe.gds"
    if damage == "random":
        gds.write_bytes(random.Random(130).randbytes(4096))
    else:
        gds.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])

    only(rings.check(path), "cannot be read")


@pytest.mark.parametrize("target, text", [("probe.gds", "GDS"), ("../netlist/probe.spice", "netlist")])
def test_missing_gds_or_netlist_fails(tmp_path, target, text):
    path = clean(tmp_path)
    (path.parent / target).unlink()

    only(rings.check(path), f"{text} ")
    only(rings.check(path), "not found")


def test_missing_record_fails(tmp_path):
    only(rings.check(tmp_path / "probe.place.json"), "not found")


@pytest.mark.parametrize("change, text", [
    (lambda record: record.update(groups=[]), "names no group"),
    (lambda record: record.pop("gds"), "lacks 'gds'"),
    (lambda record: record["groups"][0].pop("ring"), "lacks 'ring'"),
    (lambda record: record["groups"][0].update(tap="ptapp"), "neither ptap nor ntap"),
    (lambda record: record["groups"][0].update(role="mirrors"), "role 'mirrors' is none of"),
    (lambda record: record["groups"][0].update(kind="mirror"), "keys that a record does not hold: kind"),
])
def test_incomplete_record_fails(tmp_path, change, text):
    path = clean(tmp_path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))

    only(rings.check(path), text)


def test_garbled_record_fails(tmp_path):
    path = clean(tmp_path)
    path.write_text(path.read_text()[:-20])

    only(rings.check(path), "not readable JSON")


def test_crash_in_group_fails(tmp_path, monkeypatch):
    def crash(*arguments):
        raise ZeroDivisionError("probe")

    monkeypatch.setattr(rings, "check_group", crash)

    only(rings.check(clean(tmp_path)), "the check crashed (ZeroDivisionError: probe)")


# command line

def test_folder_without_record_fails(tmp_path, capsys):
    assert rings.main([str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "no placement record" in lines[0]
    assert lines[-1].startswith("ring check failed")


@pytest.mark.parametrize("bad_first", [False, True])
def test_bad_group_reported_beside_good_one(tmp_path, capsys, bad_first):
    shapes = Shapes()
    good = group(shapes, name="good")
    bad = group(shapes, name="bad", dx=5160, devices=("XM1_0", "XM1_1"))
    groups = [bad, good] if bad_first else [good, bad]
    write(tmp_path, shapes, groups, cuts=[gap(dx=5160)])

    assert rings.main([str(tmp_path / "gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("pass probe/good: ptap ring") for line in lines), lines
    assert any(line.startswith("fail probe/bad: the ring is open") for line in lines), lines
    assert lines[-1] == "ring check failed: 2 groups in 1 record, 1 failed"


def test_command_line_passes_clean_folder(tmp_path):
    clean(tmp_path)
    run = subprocess.run([sys.executable, "-m", "crocus.checks.rings", str(tmp_path / "gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "ring check passed: 1 group in 1 record, 0 failed"
