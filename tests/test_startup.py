import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import bench, operating, schematic, sizing
import planted

ROOT = Path(__file__).resolve().parent.parent

# the supply ramps from zero, every node starting at zero, and is read once it has settled
RAMP_US, END_US = 10, 60
POINTS = [("tt", 27, 1.5), ("ss", -40, 1.35), ("ff", 125, 1.95), ("sf", -40, 1.35), ("fs", 125, 1.35)]
CURRENTS = (2e-6, 20e-6)
# the stuck state that the block can power up into draws about a quarter of its designed current
LEAST_SHARE = 0.8
# in operation MSK holds su, the gate of MSN, at most this far above vss, and MSN carries at most this
# share of Io out of pb
SWITCH_OFF_V = 0.1
LEAKAGE_SHARE = 0.01


def deck(netlist, corner, temp, vdd, io, ramp_us=RAMP_US, bias_us=0):
    """A supply ramp of ramp_us from zero, Io switched on at bias_us, and the supply current read at the end."""
    end_us = max(END_US, 2 * ramp_us)
    step = f"{end_us / 1200:g}u"
    bias = f"pwl(0 0 {bias_us}u 0 {bias_us + 1}u {io})" if bias_us else f"{io}"
    return "\n".join([
        "* cccii_p powered up from zero", *spice.header(corner, temp, vdd), f".include {netlist}",
        f"vsup vdd 0 pwl(0 0 {ramp_us}u {vdd})", f"vy y 0 pwl(0 0 {ramp_us}u {vdd / 2})",
        f"vz z 0 pwl(0 0 {ramp_us}u {vdd / 2})", f"iib vdd ib {bias}", "xdut vdd 0 y x z ib cccii_p",
        "rx x y 1g", ".control", f"tran {step} {end_us}u 0 {step} uic",
        f"meas tran idd find i(vsup) at={end_us - 1}u", "print idd", ".endc", ".end"])


def started(figures, io):
    """Problems of a power-up: the supply current must reach LEAST_SHARE of its designed value."""
    if "idd" not in figures or not math.isfinite(figures["idd"]):
        return ["the deck printed no supply current"]
    designed = sum(sizing.branch_currents(io, io).values())
    drawn = -figures["idd"]
    if drawn < LEAST_SHARE * designed:
        return [f"{drawn * 1e6:.1f} uA drawn after power-up, under {LEAST_SHARE:g} of the designed "
                f"{designed * 1e6:.1f} uA"]
    return []


def switch_off(point, io):
    """Problems of the start-up in operation: su must stay low and MSN carry no more than leakage."""
    try:
        gate = point["nodes"]["su"]
        current = abs(point["MSN"]["id"])
    except KeyError as missing:
        return [f"the operating point has no {missing}"]
    problems = []
    if not gate <= SWITCH_OFF_V:
        problems.append(f"su is at {gate:.3f} V, over {SWITCH_OFF_V:g} V")
    if not current <= LEAKAGE_SHARE * io:
        problems.append(f"MSN carries {current * 1e9:.1f} nA, over {LEAKAGE_SHARE:g} of Io")
    return problems


def power_up(netlist, corner, temp, vdd, io, **timing):
    log = spice.run(deck(netlist, corner, temp, vdd, io, **timing), f"startup_{corner}")
    return spice.figures(log, ["idd"])


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return schematic.write(tmp_path_factory.mktemp("startup") / "cccii_p.spice")


@pytest.mark.parametrize("io", CURRENTS, ids=["2u", "20u"])
@pytest.mark.parametrize("corner, temp, vdd", POINTS, ids=[f"{c}_{t}_{v}" for c, t, v in POINTS])
def test_block_powers_up(netlist, corner, temp, vdd, io):
    assert started(power_up(netlist, corner, temp, vdd, io), io) == []


# a supply that rises in 1 us or in 200 us, and a bias current that arrives 20 us after the supply
# began to rise
TIMINGS = [{"ramp_us": 1}, {"ramp_us": 200}, {"bias_us": 20}]


@pytest.mark.parametrize("timing", TIMINGS, ids=["ramp_1us", "ramp_200us", "bias_late"])
@pytest.mark.parametrize("io", CURRENTS, ids=["2u", "20u"])
@pytest.mark.parametrize("corner, temp, vdd", POINTS, ids=[f"{c}_{t}_{v}" for c, t, v in POINTS])
def test_block_powers_up_at_other_timings(netlist, corner, temp, vdd, io, timing):
    assert started(power_up(netlist, corner, temp, vdd, io, **timing), io) == []


def test_deck_takes_its_timings():
    text = deck("dut.spice", "tt", 27, 1.5, 2e-06, ramp_us=200, bias_us=20)
    assert "vsup vdd 0 pwl(0 0 200u 1.5)" in text
    assert "iib vdd ib pwl(0 0 20u 0 21u 2e-06)" in text
    assert "tran 0.333333u 400u 0 0.333333u uic" in text and "at=399u" in text
    assert "iib vdd ib 2e-06" in deck("dut.spice", "tt", 27, 1.5, 2e-06)


def miller_reference(monkeypatch, switch=True):
    """The conveyor with CR across MB3 (pb to pbd), which powered up stuck before the start-up devices."""
    capacitors = [("CR", "pb", "pbd") if name == "CR" else (name, top, bottom)
                  for name, top, bottom in schematic.CAPACITORS]
    monkeypatch.setattr(schematic, "CAPACITORS", capacitors)
    if not switch:
        parts = [device for device in schematic.devices() if device.name != "MSW"]
        monkeypatch.setattr(schematic, "devices", lambda: parts)


def test_miller_reference_capacitor_without_start_up_powers_up_stuck(tmp_path, monkeypatch):
    miller_reference(monkeypatch, switch=False)
    stuck = schematic.write(tmp_path / "cccii_p.spice")

    assert started(power_up(stuck, "tt", 27, 1.5, 20e-6), 20e-6)


def test_start_up_frees_the_miller_reference_capacitor(tmp_path, monkeypatch):
    miller_reference(monkeypatch)
    freed = schematic.write(tmp_path / "cccii_p.spice")

    assert started(power_up(freed, "tt", 27, 1.5, 20e-6), 20e-6) == []


def test_share_just_under_and_over_the_bound():
    designed = sum(sizing.branch_currents(20e-6, 20e-6).values())

    assert started({"idd": -0.79 * designed}, 20e-6)
    assert started({"idd": -0.81 * designed}, 20e-6) == []


@pytest.mark.parametrize("figures", [{}, {"idd": float("nan")}], ids=["missing", "nan"])
def test_missing_or_garbled_current_fails(figures):
    assert started(figures, 20e-6) == ["the deck printed no supply current"]


@pytest.mark.parametrize("io", (2e-6, 50e-6), ids=["2u", "50u"])
@pytest.mark.parametrize("corner, temp, vdd", POINTS, ids=[f"{c}_{t}_{v}" for c, t, v in POINTS])
def test_start_up_is_off_in_operation(corner, temp, vdd, io):
    assert switch_off(operating.simulate(corner, temp, vdd, io), io) == []


def case(gate, current):
    return {"nodes": {"su": gate}, "MSN": {"id": current}}


def test_switch_just_past_each_bound():
    assert switch_off(case(0.09, 1e-9), 2e-6) == []
    assert switch_off(case(0.11, 1e-9), 2e-6)
    assert switch_off(case(0.0, 19e-9), 2e-6) == []
    assert switch_off(case(0.0, -21e-9), 2e-6)


@pytest.mark.parametrize("point", [{}, {"nodes": {}, "MSN": {"id": 0}}, case(float("nan"), 0),
                                   case(0.0, float("nan"))], ids=["empty", "no_su", "nan_gate", "nan_current"])
def test_missing_or_garbled_operating_point_fails(point):
    assert switch_off(point, 2e-6)


# the startup bench itself, Ix at -5 uA through the ramp, at the 60 points of its row
BENCH_POINTS = [(corner, temp, vdd, io) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)
                for vdd in (1.35, 1.95) for io in ("2u", "20u")]
ROW = (0.95, 1.05)


def outside_row(point, sizes=None):
    try:
        alpha = bench.run("startup", *point, sizes=sizes)["alpha"]
    except (spice.SimulationError, ValueError) as error:
        return point, f"no figure: {str(error).splitlines()[0]}"
    return (point, f"alpha {alpha:.4f}") if not ROW[0] <= alpha <= ROW[1] else None


def test_startup_bench_meets_its_row_on_the_schematic():
    with ThreadPoolExecutor(max_workers=4) as pool:
        missed = [found for found in pool.map(outside_row, BENCH_POINTS) if found]
    assert missed == []


def test_startup_bench_finds_a_switch_on_pbd(monkeypatch):
    # the earlier start-up pulled pbd down through MSW (8/1) and MSK; at ss, -40 C, 1.35 V and 2 uA
    # d1 sits near 0.5 V in the stuck state, AR's input device on d1 conducts little, and the block
    # starts too late for the bench's window
    parts = [device for device in schematic.devices() if device.name != "MSN"]
    parts = [schematic.Device("MSW", "p", "su", "sd", "pbd", "vdd") if device.name == "MSW" else device
             for device in parts]
    monkeypatch.setattr(schematic, "devices", lambda: parts)
    assert outside_row(("ss", -40, 1.35, "2u"), dict(sizing.SIZES, MSW=(8, 1, 2)))


# the planted fault no_startup: on the schematic, the block powers up stuck without the switch
@pytest.fixture(scope="module")
def no_startup(tmp_path_factory):
    folder = planted.committed(tmp_path_factory.mktemp("no_startup"))
    copy = planted.patched(ROOT / "tests" / "faults" / "no_startup.patch", folder)
    path = copy / "cccii_p.spice"
    path.write_text(planted.netlist(copy))
    return path


def test_no_startup_patch_opens_the_switch(no_startup):
    assert re.search(r"(?m)^XMSW su vdd vdd vdd ", no_startup.read_text())


@pytest.mark.parametrize("io", CURRENTS, ids=["2u", "20u"])
@pytest.mark.parametrize("corner", ["ss", "sf"])
def test_block_without_switch_powers_up_stuck(no_startup, corner, io):
    assert started(power_up(no_startup, corner, -40, 1.35, io), io)
