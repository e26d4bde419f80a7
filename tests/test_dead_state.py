import re
import tempfile
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import bench, schematic, sizing

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "standin_cccii_p.spice"
BENCHES = sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))
INSTANCE = re.compile(r"(?im)^(x\w+)((?:\s+\S+){6}\s+cccii_p)\s*$")
GUARD = re.compile(r"(?m)^let \w*share\w* = .*/\(([\d.]+)\*@iib\w*\[dc\]\)$")
LEAST = re.compile(r"(?m)^if idd_share >= ([\d.]+)$")
ASSIGNED = re.compile(r"(?m)^\s*let (\w+) = (.*)$")
MEASURED = re.compile(r"(?m)^\s*meas \w+ (\w+) (.*)$")

# the dead block: without MSW nothing turns MSN on to pull pb down, and without the reference's
# cascode sink MB2C nothing pulls pbd under d1, so the pfet reference and every pfet copy stay off
# whatever the start
DEAD = ("XMSW", "XMB2C")


def outcome(text, name):
    """(True, log) for a run that printed its figures, (False, log) for a failed one."""
    try:
        return True, spice.run(text, name)
    except spice.SimulationError as error:
        return False, str(error)


def standin_deck(name, folder, **params):
    """The bench on the stand-in cell; params maps an instance name, or '*' for all, to its parameters."""
    netlist = Path(folder, "standin.spice")
    netlist.write_text(STANDIN.read_text())
    text = bench.deck(name, "tt", 27, 1.5, netlist)

    def with_params(match):
        values = params.get(match[1].lower(), params.get("*", {}))
        return match[1] + match[2] + "".join(f" {key}={value}" for key, value in values.items())

    return INSTANCE.sub(with_params, text)


def unguarded_figures(text, printed):
    """Printed figures that no chain of let and meas lines ties to the guard's $live."""
    assigned = ASSIGNED.findall(text) + MEASURED.findall(text)
    guarded = {vector for vector, formula in assigned if "$live" in formula}
    while True:
        more = {vector for vector, formula in assigned if set(re.findall(r"\w+", formula)) & guarded}
        if more <= guarded:
            break
        guarded |= more
    return sorted(set(printed) - guarded - {"idd_share"})


def dead_deck(name, folder):
    netlist = schematic.write(Path(folder, "cccii_p.spice"))
    lines = netlist.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(tuple(f"{device} " for device in DEAD))]
    assert len(lines) - len(kept) == len(DEAD)
    netlist.write_text("\n".join(kept) + "\n")
    return bench.deck(name, "tt", 27, 1.5, netlist)


# the guard's figures

def test_designed_current_is_the_sizing_total():
    designed = sum(sizing.branch_currents(20e-6, 20e-6).values()) / 20e-6
    assert designed == pytest.approx(7.65)


@pytest.mark.parametrize("name", BENCHES)
def test_deck_guards_at_half_the_designed_current(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    factors = {float(value) for value in GUARD.findall(text)}
    assert factors == {7.65}, f"{name}.sp divides the supply current by {factors or 'nothing'}"
    assert [float(value) for value in LEAST.findall(text)] == [0.5]
    unguarded = unguarded_figures(text, bench.printed(name))
    assert not unguarded, f"{name}.sp prints {unguarded} without the guard"


# a stand-in that draws a set share of the designed current

# the startup bench prints alpha = 0 for a dead block instead of voiding its run, so that a block
# that stays dead misses the row
ZEROED = {"startup": "alpha"}


def refused(name, ran, log):
    """Whether the bench refused the block: a run voided by the guard, or for startup alpha = 0."""
    if name in ZEROED:
        return ran and spice.figures(log, [ZEROED[name]])[ZEROED[name]] == 0
    return not ran and "live: no such variable" in log


@pytest.mark.parametrize("share, passes", [(0.49, False), (0.51, True), (0.6, True)])
@pytest.mark.parametrize("name", BENCHES)
def test_share_of_the_designed_current(name, share, passes):
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(standin_deck(name, folder, **{"*": {"share": share}}), name)
    assert ran or not passes, log[-1500:]
    assert refused(name, ran, log) != passes, log[-1500:]


@pytest.mark.parametrize("dead", ["xdut2", "xdut20", "xdut50"])
def test_rx_fails_on_any_dead_instance(dead):
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(standin_deck("rx", folder, **{"*": {"share": 0.9}, dead: {"share": 0.45}}), "rx")
    assert refused("rx", ran, log)


# dc reads the supply at Ix = -10, 0 and +10 uA; a slope of 5 A/A starves one end or the other
@pytest.mark.parametrize("slope", [5, -5])
def test_dc_fails_on_either_end_of_the_sweep(slope):
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(standin_deck("dc", folder, **{"*": {"share": 0.55, "slope": slope}}), "dc")
    assert refused("dc", ran, log)


def test_garbled_share_fails():
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(standin_deck("dc", folder, **{"*": {"share": "half"}}), "dc")
    assert not ran


def test_figure_without_the_guard_is_found():
    text = (ROOT / "benches" / "bias.sp").read_text().replace("let bias = $live*", "let bias = ")
    assert unguarded_figures(text, bench.printed("bias")) == ["i101_ratio", "i103_ratio", "iq_ratio"]


# the conveyor held in its second dc state

@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason="prints alpha = 0 instead of voiding the run")) if name in ZEROED else name
    for name in BENCHES])
def test_dead_conveyor_fails_every_bench(name):
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(dead_deck(name, folder), name)
    assert not ran
    assert "live: no such variable" in log, log[-1500:]


@pytest.mark.parametrize("name", BENCHES)
def test_dead_conveyor_is_refused_by_every_bench(name):
    with tempfile.TemporaryDirectory() as folder:
        ran, log = outcome(dead_deck(name, folder), name)
    assert refused(name, ran, log), log[-1500:]
