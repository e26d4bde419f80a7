import pytest

from crocus.cccii import compare


@pytest.fixture(scope="module")
def netlists():
    for path in (compare.MAGIC, compare.OWN):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run make extracted")
    return compare.MAGIC, compare.OWN


@pytest.fixture(scope="module")
def reference_dc(netlists):
    return compare.dc_figures(netlists[0], compare.voltages(netlists[1], compare.DC_POINT))


def test_reduction_keeps_every_dc_figure(netlists, reference_dc):
    assert compare.outside(reference_dc, compare.dc_figures(netlists[1])) == {}


def test_reduction_keeps_the_step_responses(netlists):
    guide = compare.voltages(netlists[1], compare.STEP_POINT)
    reference, own = compare.step_figures(netlists[0], guide), compare.step_figures(netlists[1])
    assert all(abs(a - b) <= compare.BOUNDS["ring_pct"] for a, b in zip(reference, own)), (reference, own)


def test_lumped_x_wiring_falls_outside(netlists, reference_dc, tmp_path):
    found = compare.outside(reference_dc, compare.dc_figures(compare.lumped(netlists[1], tmp_path / "x.spice", "x")))
    assert "vos_mv" in found, found


def test_lumped_vss_column_falls_outside(netlists, reference_dc, tmp_path):
    found = compare.outside(reference_dc, compare.dc_figures(compare.lumped(netlists[1], tmp_path / "vss.spice", "vss")))
    assert "alpha" in found, found


@pytest.mark.parametrize("name, reference, own, bad", [
    ("alpha", 0.9886, 0.9892, True),
    ("alpha", 0.9892, 0.9886, True),
    ("alpha", 0.9886, 0.9890, False),
    ("idd_ua", 377.8, 379.8, True),
    ("idd_ua", 379.8, 377.8, True),
    ("idd_ua", 377.8, 379.6, False),
    ("vos_mv", -0.458, -0.5085, True),
    ("vos_mv", -0.458, -0.4085, False),
])
def test_bounds_just_past_and_within(name, reference, own, bad):
    assert (name in compare.outside({name: reference}, {name: own})) == bad


def test_a_figure_that_the_reduction_lacks_fails():
    with pytest.raises(KeyError):
        compare.outside({"alpha": 0.99}, {})


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare.dc_figures(tmp_path / "none.spice")


def test_a_run_through_the_transient_fallback_fails(monkeypatch, netlists):
    monkeypatch.setattr(compare.spice, "run", lambda *arguments: "Note: Transient op started\nalpha = 1.0\n")
    with pytest.raises(compare.spice.SimulationError, match="fallback"):
        compare.run("dc", netlists[1], compare.DC_POINT)
