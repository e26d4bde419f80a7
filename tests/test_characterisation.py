"""Hand model and benches against each other on the schematic at tt, 27 C, 1.5 V."""

import concurrent.futures
import statistics

import pytest

from crocus.cccii import bench, model, operating, sizing

SAMPLES = 40


@pytest.fixture(scope="module")
def point():
    return operating.simulate("tt", 27, 1.5)


@pytest.fixture(scope="module")
def rx():
    return bench.run("rx")


@pytest.mark.parametrize("io, figure", [(2e-6, "rx_io2_kohm"), (20e-6, "rx_io20_kohm"), (50e-6, "rx_io50_kohm")])
def test_hand_rx_against_the_rx_bench(rx, io, figure):
    predicted = model.rx_hand(sizing.load_tables(), io) / 1000
    assert 0.7 < predicted / rx[figure] < 1.4, f"hand {predicted:.3f} kOhm, bench {rx[figure]:.3f} kOhm"


def test_equation_4_against_the_rx_bench(point, rx):
    assert 0.8 < model.rx_op(point) / 1000 / rx["rx_io20_kohm"] < 1.25


def test_equation_5_against_the_zout_bench(point):
    measured = bench.run("zout")["rz_mohm"]
    predicted = model.rz_op(point) / 1e6
    assert 0.6 < predicted / measured < 1.6, f"equation 5 {predicted:.0f} MOhm, bench {measured:.0f} MOhm"


def test_dc_gain_against_the_ac_gain():
    dc = bench.run("dc")["alpha"]
    ac = bench.run("iz_ac")["alpha_ac"]
    assert ac == pytest.approx(dc, rel=0.01)
    assert 0.9 < dc < 1.1


def test_systematic_offset_against_the_mean_of_the_dc_bench(point):
    with concurrent.futures.ThreadPoolExecutor() as pool:
        samples = list(pool.map(lambda seed: bench.run("dc", seed=seed)["vos_mv"], range(1, SAMPLES + 1)))
    mean = statistics.fmean(samples)
    assert abs(mean - point["vos_mv"]) < 1.0, f"systematic {point['vos_mv']:.2f} mV, mean {mean:.2f} mV"
    assert statistics.stdev(samples) > 0.1
