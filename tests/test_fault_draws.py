from pathlib import Path

import pytest

from planted import PlantError, committed, netlist, patched

ROOT = Path(__file__).resolve().parent.parent
DRAWS = ROOT / "tests" / "faults" / "draw"
# survivors and catches of the draws of seeds 20261225 and 20261226
NAMES = ["XA3T_gate_drain", "XAMB_gate_drain", "XAMT_w_half", "XAQB_gate_drain", "XAQB_w_half", "XARB_gate_drain",
         "XMRP4_w_half", "XMSW_w_half", "XMZP3_w_half"]
SEEDS = {"XAMB_gate_drain": 20261226, "XMRP4_w_half": 20261226, "XMZP3_w_half": 20261226}


class DrawError(Exception):
    pass


def fields(line):
    words = line.split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return [word for word in words if "=" not in word], values


def total_width(values):
    return float(values["W"]) * int(values.get("m", 1))


def judge(name, before, after):
    """The one netlist line that the fault NAME may change, checked against what its name says."""
    device, fault = name.split("_", 1)
    old_lines, new_lines = before.splitlines(), after.splitlines()
    if len(old_lines) != len(new_lines):
        raise DrawError(f"{name} adds or removes lines")
    changed = [(old, new) for old, new in zip(old_lines, new_lines) if old != new]
    if len(changed) != 1:
        raise DrawError(f"{name} changes {len(changed)} lines, not one")
    old, new = changed[0]
    (old_words, old_values), (new_words, new_values) = fields(old), fields(new)
    if old_words[0] != device or new_words[0] != device:
        raise DrawError(f"{name} changes {old_words[0]}, not {device}")

    if fault == "w_half":
        if old_words != new_words:
            raise DrawError(f"{name} changes the nets or the model of {device}")
        rest = {key: value for key, value in new_values.items() if key not in ("W", "m", "mult")}
        if rest != {key: value for key, value in old_values.items() if key not in ("W", "m", "mult")}:
            raise DrawError(f"{name} changes more than the width of {device}")
        if new_values.get("m") != new_values.get("mult"):
            raise DrawError(f"{name} leaves m and mult of {device} apart")
        if abs(total_width(new_values) - total_width(old_values) / 2) > 1e-9:
            raise DrawError(f"{name} gives {device} a width of {total_width(new_values):g} um, "
                            f"not half of {total_width(old_values):g} um")
    elif fault == "gate_drain":
        # subcircuit pins in the order d g s b
        if old_values != new_values or old_words[3:] != new_words[3:] or old_words[1] != new_words[1]:
            raise DrawError(f"{name} changes more than the gate of {device}")
        if new_words[2] != new_words[1] or old_words[2] == old_words[1]:
            raise DrawError(f"{name} moves the gate of {device} to {new_words[2]}, not to its drain {new_words[1]}")
    else:
        raise DrawError(f"{name} names no fault of the draw")


@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    return netlist(committed(tmp_path_factory.mktemp("committed")))


def test_draws_are_planted():
    assert sorted(path.stem for path in DRAWS.glob("*.patch")) == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_patch_says_it_is_a_test_bug(name):
    first = (DRAWS / f"{name}.patch").read_text().splitlines()[0]
    seed = SEEDS.get(name, 20261225)
    assert first.startswith(f"Deliberate test bug of the review's fault draw (seed {seed})")


@pytest.mark.parametrize("name", NAMES)
def test_patch_changes_its_device_alone(name, unpatched, tmp_path):
    folder = patched(DRAWS / f"{name}.patch", committed(tmp_path))
    judge(name, unpatched, netlist(folder))


# refused inputs

def test_missing_patch_is_refused(tmp_path):
    with pytest.raises(PlantError, match="does not apply"):
        patched(tmp_path / "XAQB_w_half.patch", committed(tmp_path))


def test_garbled_patch_is_refused(tmp_path):
    text = (DRAWS / "XAQB_w_half.patch").read_text().replace("Z_OUTPUTS = (", "Z_OUTPUT = (")
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(text)
    with pytest.raises(PlantError, match="does not apply"):
        patched(garbled, committed(tmp_path))


def test_truncated_patch_is_refused(tmp_path):
    lines = (DRAWS / "XARB_gate_drain.patch").read_text().splitlines(keepends=True)
    truncated = tmp_path / "truncated.patch"
    truncated.write_text("".join(lines[:-4]))
    with pytest.raises(PlantError, match="does not apply"):
        patched(truncated, committed(tmp_path))


AQB = "XAQB oq inp AQ_t vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8"
MSW = "XMSW su sd pbd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=2 mult=2"
AQA = "XAQA AQ_m xp AQ_t vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8"


@pytest.mark.parametrize("name, before, after", [
    ("XAQB_w_half", [AQA, AQB], [AQA, AQB.replace("W=1", "W=0.5")]),
    ("XMSW_w_half", [MSW], [MSW.replace("W=4", "W=2")]),
    ("XMSW_w_half", [MSW], [MSW.replace("m=2 mult=2", "m=1 mult=1")]),
    ("XAQB_gate_drain", [AQA, AQB], [AQA, AQB.replace(" inp ", " oq ")]),
], ids=["width", "finger_width", "fingers", "gate"])
def test_judge_takes_the_named_change(name, before, after):
    judge(name, "\n".join(before), "\n".join(after))


@pytest.mark.parametrize("name, before, after, message", [
    ("XAQB_w_half", [AQB], [AQB.replace("W=1", "W=0.501")], "not half"),
    ("XAQB_w_half", [AQB], [AQB.replace("W=1 L=8", "W=0.5 L=4")], "more than the width"),
    ("XMSW_w_half", [MSW], [MSW.replace("m=2 mult=2", "m=1 mult=2")], "m and mult"),
    ("XAQB_w_half", [AQA, AQB], [AQA.replace("W=1", "W=0.5"), AQB.replace("W=1", "W=0.5")], "2 lines"),
    ("XAQB_w_half", [AQA], [AQA.replace("W=1", "W=0.5")], "changes XAQA"),
    ("XAQB_w_half", [AQA, AQB], [AQA], "adds or removes"),
    ("XAQB_w_half", [AQB], [AQB], "0 lines"),
    ("XAQB_gate_drain", [AQB], [AQB.replace(" inp ", " xp ")], "not to its drain"),
    ("XAQB_gate_drain", [AQB], [AQB.replace("oq inp", "inp inp")], "more than the gate"),
    ("XAQB_gate_drain", [AQB], [AQB.replace(" inp ", " oq ").replace("W=1", "W=0.5")], "more than the gate"),
    ("XAQB_open_drain", [AQB], [AQB.replace("oq ", "open ")], "no fault"),
], ids=["width_just_off_half", "length", "fingers_apart", "two_devices", "other_device", "line_lost",
        "nothing", "gate_elsewhere", "drain_moved", "gate_and_width", "unknown_fault"])
def test_judge_refuses(name, before, after, message):
    with pytest.raises(DrawError, match=message):
        judge(name, "\n".join(before), "\n".join(after))
