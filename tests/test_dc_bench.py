from pathlib import Path

import pytest

from crocus.cccii import bench

ROOT = Path(__file__).resolve().parent.parent
BEFORE = ROOT / "tests" / "cases" / "benches_before_dc"
# the old benches' figures that dc now prints
REPLACED = {"iz_dc": "alpha", "offset": "vos_mv", "supply": "idd_ua"}
POINTS = [("ss", -40, 1.35, None), ("fs", 125, 1.95, "2u")]


@pytest.fixture(scope="module", params=POINTS, ids=lambda point: "_".join(str(part) for part in point if part))
def figures(request):
    point = request.param
    new = bench.run("dc", *point)
    with pytest.MonkeyPatch.context() as monkeypatch:
        monkeypatch.setattr(bench, "BENCHES", BEFORE)
        old = {figure: bench.run(name, *point)[figure] for name, figure in REPLACED.items()}
    return new, old


def test_current_gain_equals_the_old_bench(figures):
    new, old = figures
    assert new["alpha"] == pytest.approx(old["alpha"], abs=1e-5)


def test_offset_equals_the_old_bench_with_x_open(figures):
    new, old = figures
    assert new["vos_mv"] == pytest.approx(old["vos_mv"], abs=0.01)


def test_supply_current_equals_the_old_bench(figures):
    new, old = figures
    assert new["idd_ua"] == pytest.approx(old["idd_ua"], rel=1e-4)


def test_dc_guards_on_the_least_of_its_three_points():
    text = (ROOT / "benches" / "dc.sp").read_text()
    assert "dc ix -10u 10u 10u" in text
    assert "let idd_share = vecmin(idds)/(7.65*@iib[dc])" in text
