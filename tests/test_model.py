import csv
import math
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import model, operating, sizing

CASE = Path(__file__).resolve().parent / "cases" / "cccii_p_op_tt.log"


@pytest.fixture(scope="module")
def point():
    return operating.parse(CASE.read_text())


def test_operating_point_reader_reads_every_device(point):
    assert point["M101"]["id"] == pytest.approx(20e-6, rel=0.1)
    assert point["M102"]["gm"] > 0 and point["M104"]["gmbs"] > 0
    assert 140 < point["idd_ua"] < 170


def test_operating_point_reader_fails_on_a_missing_device():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("mzn2_"))
    with pytest.raises(ValueError, match="mzn2_id"):
        operating.parse(text)


def test_operating_point_reader_fails_on_a_garbled_value():
    text = CASE.read_text().replace("m102_gm = ", "m102_gm = 4.6x", 1)
    with pytest.raises(ValueError, match="garbled"):
        operating.parse(text)


def test_operating_point_reader_fails_on_an_empty_log():
    with pytest.raises(ValueError):
        operating.parse("")


def test_equation_4_at_the_case(point):
    parts = [point[name][key] for name in ("M102", "M104") for key in ("gm", "gmbs")]
    assert model.rx_op(point) == pytest.approx(1 / sum(parts))
    assert 0.8e3 < model.rx_op(point) < 1.3e3


def test_hand_rx_against_a_calculation_from_the_table():
    # gm/Id read by eye from the rows nearest 0.2 uA/um at tt, 27 C, with n = 1.3 for both devices
    def nearest(name, density):
        rows = [row for row in csv.DictReader(line for line in name.read_text().splitlines()
                                              if not line.startswith("#"))
                if row["corner"] == "tt" and float(row["temp"]) == 27]
        return float(min(rows, key=lambda row: abs(math.log(float(row["id/w"]) / density)))["gm/id"])

    folder = Path(__file__).resolve().parent.parent / "data" / "device_tables"
    gm_n = nearest(folder / "nfet_01v8_lvt_l0p5.csv", 0.2e-6) * 20e-6
    gm_p = nearest(folder / "pfet_01v8_lvt_l0p35.csv", 0.2e-6) * 20e-6
    by_hand = 1 / (1.3 * (gm_n + gm_p))
    predicted = model.rx_hand(sizing.load_tables(), 20e-6)
    assert predicted == pytest.approx(by_hand, rel=0.2)


def test_hand_rx_falls_with_io():
    tables = sizing.load_tables()
    values = [model.rx_hand(tables, io) for io in model.CURRENTS]
    assert values == sorted(values, reverse=True)
    assert 5 < values[0] / values[-1] < 25


def test_figures_refuse_missing_and_garbled_lines():
    with pytest.raises(ValueError, match="no figure printed for beta"):
        spice.figures("alpha = 1.0\n", ["alpha", "beta"])
    with pytest.raises(ValueError, match="garbled"):
        spice.figures("alpha = one\n", ["alpha"])


def test_a_failed_run_raises():
    with pytest.raises(spice.SimulationError):
        spice.run("* broken deck\nx1 a b nokit_device\n.op\n.end\n", "broken")
