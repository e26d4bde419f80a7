import pytest

from crocus import searches

DIRECT = "Circuit: * run at tt\nDoing analysis at TEMP = 27\nalpha = 1.0\n"
STEPPED = "Circuit: * run at tt\nNote: Starting source stepping\nNote: Source stepping completed\nalpha = 1.0\n"
GMIN = "Circuit: * run at tt\nNote: Starting dynamic gmin stepping\nalpha = 1.0\n"
FALLBACK = "Circuit: * run at tt\nNote: Starting source stepping\nNote: Transient op started\nalpha = 1.0\n"


def sign_off(folder, runs):
    for (bench, point, name), text in runs.items():
        run = folder / "spec" / bench / point
        run.mkdir(parents=True)
        (run / name).write_text(text)
    return folder


@pytest.mark.parametrize("text, kind", [(DIRECT, "direct"), (STEPPED, "stepped"), (GMIN, "stepped"),
                                        (FALLBACK, "fallback")])
def test_each_kind_of_search(text, kind):
    assert searches.classify(text) == kind


def test_counts_by_bench_and_point(tmp_path):
    folder = sign_off(tmp_path, {("dc", "ss_temp_-40_vdd_1.35", "command.log"): STEPPED,
                                 ("dc", "tt_temp_27_vdd_1.5", "command.log"): DIRECT,
                                 ("dc", "ff_temp_27_vdd_1.5_sample_3", "command.log"): FALLBACK,
                                 ("startup", "tt_io_2u_temp_27_vdd_1.35", "run.log"): DIRECT})
    counts = searches.count(folder)
    assert counts["dc"].runs == 3
    assert counts["dc"].stepped == ["ss_temp_-40_vdd_1.35"]
    assert counts["dc"].fallback == ["ff_temp_27_vdd_1.5_sample_3"]
    assert (counts["startup"].runs, counts["startup"].stepped, counts["startup"].fallback) == (1, [], [])
    text = searches.table(counts)
    assert "| `dc` | 3 | 1 | 1 |" in text and "| `startup` | 1 | 0 | 0 |" in text


def test_a_run_without_a_log_fails(tmp_path):
    folder = sign_off(tmp_path, {("dc", "tt_temp_27_vdd_1.5", "command.log"): DIRECT})
    (folder / "spec" / "dc" / "ss_temp_27_vdd_1.5").mkdir()
    with pytest.raises(searches.LogError, match="holds 0"):
        searches.count(folder)


@pytest.mark.parametrize("text", ["", "alpha = 1.0\n", "\x00\x01garbled"])
def test_a_log_that_ngspice_did_not_write_fails(tmp_path, text):
    folder = sign_off(tmp_path, {("dc", "tt_temp_27_vdd_1.5", "command.log"): text})
    with pytest.raises(searches.LogError, match="Circuit"):
        searches.count(folder)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(searches.LogError, match="no bench runs"):
        searches.count(tmp_path)
    assert searches.main([str(tmp_path)]) == 1
