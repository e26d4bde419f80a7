import math
import re
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "step.sp"
CAPACITANCE = ROOT / "build" / "pex" / "cccii_p.c.spice"
RESISTANCE = ROOT / "build" / "pex" / "cccii_p.rc.spice"
TRAN = re.compile(r"(?im)^[ \t]*tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$")
RING = re.compile(r"(?m)^\s*ring_pct\s*=\s*(\S+)\s*$")
REFERENCE_STEP = "1n"
TOLERANCE = 0.5
RINGS = 6

# sf is where the sign-off read its worst ring and fs where the extraction with resistance rings
# most; tt at 50 uA is where 2.5 ns read 0.96 points off and ss at 2 uA where 2 ns reads furthest
# off (0.29) of the 135 points on capacitance only. There every ring stays under 1 %, so the
# point with resistance is the one that a step of 4 ns fails by 2.2 points.
POINTS = [
    pytest.param(CAPACITANCE, "sf", 125, 1.95, "2u", id="c-sf-125C-1.95V-2u"),
    pytest.param(CAPACITANCE, "fs", -40, 1.35, "50u", id="c-fs-m40C-1.35V-50u"),
    pytest.param(CAPACITANCE, "tt", 27, 1.95, "50u", id="c-tt-27C-1.95V-50u"),
    pytest.param(CAPACITANCE, "ss", -40, 1.35, "2u", id="c-ss-m40C-1.35V-2u"),
    pytest.param(RESISTANCE, "sf", 125, 1.95, "2u", id="rc-sf-125C-1.95V-2u"),
]


def six_rings(values):
    """The six ring_pct values as numbers; a list of another length or a value that is no finite number raises ValueError."""
    values = list(values)
    if len(values) != RINGS:
        raise ValueError(f"{len(values)} ring_pct values, not {RINGS}")
    numbers = []
    for value in values:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"garbled ring_pct value {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"garbled ring_pct value {value!r}")
        numbers.append(number)
    return numbers


def rings_agree(reference, trial, tolerance=TOLERANCE):
    """True when every ring_pct of trial lies within tolerance (points of %) of the same one of reference."""
    return all(abs(first - second) <= tolerance
               for first, second in zip(six_rings(reference), six_rings(trial)))


def bench_tran():
    """(step, stop, start, maximum step) of the tran line of the committed bench."""
    found = TRAN.findall(BENCH.read_text())
    assert len(found) == 1, f"{BENCH.name} holds {len(found)} tran lines, not one"
    return found[0]


def rings(netlist, corner, temp, vdd, io, step=None):
    """ring_pct values printed by the bench, as text; with step, the tran line is rewritten to that step."""
    text = bench.extracted_deck("step", corner, temp, vdd, netlist, io)
    if step is not None:
        _, stop, start, _ = bench_tran()
        text, count = TRAN.subn(f"tran {step} {stop} {start} {step}", text)
        assert count == 1
    return RING.findall(spice.run(text, "step", spice.TIMEOUT))


# comparison of two runs

@pytest.mark.parametrize("swap", [False, True], ids=["reference-first", "trial-first"])
def test_a_ring_just_past_the_tolerance_disagrees(swap):
    reference = [0.06, 0.16, 0.1, 1.0, 0.01, 0.21]
    trial = [0.06, 0.16, 0.1, 1.501, 0.01, 0.21]
    pair = (trial, reference) if swap else (reference, trial)
    assert not rings_agree(*pair)


@pytest.mark.parametrize("swap", [False, True], ids=["reference-first", "trial-first"])
def test_a_ring_just_within_the_tolerance_agrees(swap):
    reference = [0.06, 0.16, 0.1, 1.0, 0.01, 0.21]
    trial = [0.06, 0.16, 0.1, 1.499, 0.01, 0.21]
    pair = (trial, reference) if swap else (reference, trial)
    assert rings_agree(*pair)


@pytest.mark.parametrize("swap", [False, True], ids=["reference-first", "trial-first"])
def test_five_rings_fail(swap):
    six = [0.06, 0.16, 0.1, 0.03, 0.01, 0.21]
    pair = (six[:5], six) if swap else (six, six[:5])
    with pytest.raises(ValueError, match="5 ring_pct values"):
        rings_agree(*pair)


@pytest.mark.parametrize("garbled", ["0.0.3", "1.2e", "-nan"])
@pytest.mark.parametrize("swap", [False, True], ids=["reference-first", "trial-first"])
def test_a_garbled_ring_fails(swap, garbled):
    six = ["0.06", "0.16", "0.1", "0.03", "0.01", "0.21"]
    broken = six[:3] + [garbled] + six[4:]
    pair = (broken, six) if swap else (six, broken)
    with pytest.raises(ValueError, match="garbled"):
        rings_agree(*pair)


# the committed bench

def test_bench_prints_at_its_maximum_step():
    step, _, _, maximum = bench_tran()
    assert step.lower() == maximum.lower()


@pytest.mark.parametrize("netlist, corner, temp, vdd, io", POINTS)
def test_bench_step_rings_as_the_1ns_run(netlist, corner, temp, vdd, io):
    reference = rings(netlist, corner, temp, vdd, io, REFERENCE_STEP)
    trial = rings(netlist, corner, temp, vdd, io)
    step = bench_tran()[0]
    assert rings_agree(reference, trial), (
        f"ring_pct at {step}: {', '.join(trial)}; at {REFERENCE_STEP}: {', '.join(reference)}")
