import math

import pytest

from crocus import spice
from crocus.cccii import schematic, sizing

# the supply ramps from zero, every node starting at zero, and is read once it has settled
RAMP_US, END_US = 10, 60
POINTS = [("tt", 27, 1.5), ("ss", -40, 1.35), ("ff", 125, 1.95), ("sf", -40, 1.35), ("fs", 125, 1.35)]
CURRENTS = (2e-6, 20e-6)
# the stuck state that the block can power up into draws about a quarter of its designed current
LEAST_SHARE = 0.8


def deck(netlist, corner, temp, vdd, io):
    return "\n".join([
        "* cccii_p powered up from zero", *spice.header(corner, temp, vdd), f".include {netlist}",
        f"vsup vdd 0 pwl(0 0 {RAMP_US}u {vdd})", f"vy y 0 pwl(0 0 {RAMP_US}u {vdd / 2})",
        f"vz z 0 pwl(0 0 {RAMP_US}u {vdd / 2})", f"iib vdd ib {io}", "xdut vdd 0 y x z ib cccii_p",
        "rx x y 1g", ".control", f"tran 50n {END_US}u 0 50n uic",
        f"meas tran idd find i(vsup) at={END_US - 1}u", "print idd", ".endc", ".end"])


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


def power_up(netlist, corner, temp, vdd, io):
    log = spice.run(deck(netlist, corner, temp, vdd, io), f"startup_{corner}")
    return spice.figures(log, ["idd"])


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return schematic.write(tmp_path_factory.mktemp("startup") / "cccii_p.spice")


@pytest.mark.parametrize("io", CURRENTS, ids=["2u", "20u"])
@pytest.mark.parametrize("corner, temp, vdd", POINTS, ids=[f"{c}_{t}_{v}" for c, t, v in POINTS])
def test_block_powers_up(netlist, corner, temp, vdd, io):
    assert started(power_up(netlist, corner, temp, vdd, io), io) == []


def test_miller_reference_capacitor_powers_up_stuck(tmp_path, monkeypatch):
    capacitors = [("CR", "pb", "pbd") if name == "CR" else (name, top, bottom)
                  for name, top, bottom in schematic.CAPACITORS]
    monkeypatch.setattr(schematic, "CAPACITORS", capacitors)
    stuck = schematic.write(tmp_path / "cccii_p.spice")

    assert started(power_up(stuck, "tt", 27, 1.5, 20e-6), 20e-6)


def test_share_just_under_and_over_the_bound():
    designed = sum(sizing.branch_currents(20e-6, 20e-6).values())

    assert started({"idd": -0.79 * designed}, 20e-6)
    assert started({"idd": -0.81 * designed}, 20e-6) == []


@pytest.mark.parametrize("figures", [{}, {"idd": float("nan")}], ids=["missing", "nan"])
def test_missing_or_garbled_current_fails(figures):
    assert started(figures, 20e-6) == ["the deck printed no supply current"]
