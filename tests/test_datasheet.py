import datetime
import json
import os
import re
import shutil
import sys
from pathlib import Path

import matplotlib.image
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

from crocus import spice  # noqa: E402
from crocus.cccii import schematic  # noqa: E402


def make_run(folder, reverse=False):
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", run / "report.json")
    shutil.copy(CASES / "table.md", run / "spec/table.md")
    header, *lines = (CASES / "values.csv").read_text().splitlines()
    if reverse:
        lines.reverse()
    (run / "spec/values.csv").write_text("\n".join([header, *lines]) + "\n")
    return run


def rows(run):
    return {row.name: row for row in datasheet.read_run(run, CASES / "limits.toml").rows}


@pytest.fixture(params=["as written", "reversed"])
def judged(request, tmp_path):
    return rows(make_run(tmp_path, request.param == "reversed"))


# worst figure

def test_least_of_a_min_row(judged):
    assert judged["rx_ratio"].worst == "17.5"
    assert judged["rx_ratio"].where == "ss, -40 C, 1.35 V"
    assert judged["rx_ratio"].status == "met"


def test_greatest_of_a_max_row(judged):
    assert judged["supply_current"].worst == "160 uA"
    assert judged["supply_current"].where == "ff, 125 C, 1.95 V"
    assert judged["supply_current"].limit == "at most 200 uA"


def test_nearest_limit_of_a_two_sided_row(judged):
    assert judged["current_gain"].worst == "1.04"
    assert judged["current_gain"].where == "fs, -40 C, 1.5 V, 50 uA"
    assert judged["offset"].worst == "-6 mV"


@pytest.mark.parametrize("low, high, values, expected", [
    (3, None, [2.0, 1.5], 1.5),
    (None, 200, [1.5, 2.0], 2.0),
    (0.95, 1.05, [0.97, 1.04], 1.04),
    (0.95, 1.05, [0.955, 1.04], 0.955),
])
def test_worst_in_both_orders(low, high, values, expected):
    entries = [(value, f"point {index}") for index, value in enumerate(values)]
    assert datasheet.worst(entries, low, high)[0] == expected
    assert datasheet.worst(entries[::-1], low, high)[0] == expected


def test_worst_against_the_table_is_checked(tmp_path):
    run = make_run(tmp_path)
    table = run / "spec/table.md"
    table.write_text(table.read_text().replace("| at most 200 | 160 |", "| at most 200 | 150 |"))
    with pytest.raises(datasheet.DatasheetError, match="supply_current"):
        datasheet.read_run(run, CASES / "limits.toml")


# status

def test_missed_row_stays_missed(judged):
    assert judged["bandwidth"].status == "missed"
    assert judged["bandwidth"].worst == "18 MHz"


def test_pending_row_is_missed(judged):
    assert judged["offset"].status == "missed"


def test_row_left_out_of_the_run_is_shown_missed(judged):
    assert judged["rz"].status == "missed"
    assert judged["rz"].worst == "not run"


def test_schematic_only_row_is_missed(tmp_path):
    run = make_run(tmp_path)
    values = run / "spec/values.csv"
    values.write_text(re.sub(r"^(rx_ratio,.*),layout$", r"\1,schematic", values.read_text(), flags=re.M))
    row = rows(run)["rx_ratio"]
    assert row.status == "missed"
    assert row.where.endswith("(schematic)")


def test_measured_row_shows_its_span(judged):
    assert judged["rx_io20"].worst == "0.9 to 1.3 kOhm"
    assert judged["rx_io20"].status == "measured"
    assert "area" not in judged


def test_every_row_is_on_the_page(tmp_path):
    run = datasheet.read_run(make_run(tmp_path), CASES / "limits.toml")
    text = datasheet.page(run, "abc1234", "the extraction with resistance and capacitance")
    for name in ("rx_ratio", "supply_current", "current_gain", "bandwidth", "offset", "rx_io20", "rz"):
        assert f"`{name}`" in text
    assert re.search(r"`bandwidth` .*\| 18 MHz \|.*\*\*missed\*\*", text)


# run line

def test_page_names_the_commit_and_the_date(tmp_path):
    run = make_run(tmp_path)
    stamp = datetime.datetime(2031, 2, 3, 23, 30, tzinfo=datetime.timezone.utc).timestamp()
    os.utime(run / "report.json", (stamp, stamp))
    judged = datasheet.read_run(run, CASES / "limits.toml")
    assert judged.date == "2031-02-03"
    assert judged.verdict == "OPEN"
    text = datasheet.page(judged, "abc1234 with uncommitted changes", "the extraction with capacitance only")
    head = "\n".join(text.splitlines()[:3])
    assert "scripts/datasheet.py" in head
    assert "abc1234 with uncommitted changes on 2031-02-03" in head
    assert "24000 um2" in text


def test_revision_names_head():
    assert re.fullmatch(r"[0-9a-f]{4,40}( with uncommitted changes)?", datasheet.revision())


# inputs that must fail

def run_main(run, tmp_path):
    page = tmp_path / "out/datasheet.md"
    code = datasheet.main([str(run), str(page), "--limits", str(CASES / "limits.toml")])
    return code, page


@pytest.mark.parametrize("missing", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_input_fails_and_writes_nothing(tmp_path, capsys, missing):
    run = make_run(tmp_path)
    (run / missing).unlink()
    code, page = run_main(run, tmp_path)
    assert code == 1
    assert Path(missing).name in capsys.readouterr().err
    assert not page.parent.exists()


@pytest.mark.parametrize("file, old, new, message", [
    ("spec/table.md", "| 17.5 |  |", "| 17.5 |", "cells"),
    ("spec/table.md", "| 0.99 | 1.04 | met |", "| 0.99 | 1,04 | met |", "not a number"),
    ("spec/table.md", "| 18 | 25 | missed |", "| 18 | 25 | fine |", "unknown status"),
    ("spec/table.md", "at least 3 |", "at least 4 |", "limit"),
    ("spec/values.csv", "rx_ratio,tt temp=27 vdd=1.5,20,", "rx_ratio,tt temp=27 vdd=1.5,2O,", "not a number"),
    ("spec/values.csv", "bandwidth,tt temp=27 vdd=1.5,25,MHz,layout", "bandwidth,tt temp=27 vdd=1.5,25", "fields"),
    ("spec/values.csv", "24000,um2,layout", "24000,um2,gds", "netlist"),
    ("report.json", '"verdict": "OPEN",', '"verdict": "OPEN"', "report.json"),
    ("report.json", '"cccii_p.area_um2"', '"cccii_p.width_um"', "area_um2"),
])
def test_garbled_input_fails_and_writes_nothing(tmp_path, capsys, file, old, new, message):
    run = make_run(tmp_path)
    path = run / file
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    code, page = run_main(run, tmp_path)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not page.parent.exists()


def test_partial_run_fails(tmp_path):
    run = make_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["not_run"] = ["drc", "spec"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="without the spec check"):
        datasheet.read_run(run, CASES / "limits.toml")


def test_table_row_unknown_to_the_limits_fails(tmp_path):
    run = make_run(tmp_path)
    table = run / "spec/table.md"
    table.write_text(table.read_text().replace("Rx ratio, a row", "Rx ratio, another row"))
    with pytest.raises(datasheet.DatasheetError, match="limits file lacks"):
        datasheet.read_run(run, CASES / "limits.toml")


# characterisation

def stub(decks, failing=False):
    def simulate(text, name):
        decks[name] = text
        if failing:
            raise spice.SimulationError(f"{name}: ngspice failed")
        table = re.search(r"^wrdata (\S+) gain$", text, re.M)
        if table:
            Path(table.group(1)).write_text("1e5 1.0\n1e6 0.9\n1e7 0.5\n")
            return ""
        bias = int(re.search(r"^iib vdd ib (\d+)u$", text, re.M).group(1))
        return f"rx_kohm = {20 / bias:.6e}\n"
    return simulate


def test_characterisation_decks_and_figures(tmp_path):
    netlist = tmp_path / "cccii_p.spice"
    netlist.write_text(".subckt cccii_p vdd vss y x z ib\n.ends\n")
    decks = {}
    rx, sweep = datasheet.characterise(netlist, stub(decks))
    assert rx == [(bias, pytest.approx(20 / bias)) for bias in (2, 5, 10, 20, 50)]
    assert sweep == [(1e5, 1.0), (1e6, 0.9), (1e7, 0.5)]
    assert sorted(decks) == ["datasheet_iz", *sorted(f"datasheet_rx{bias}" for bias in (2, 5, 10, 20, 50))]
    for text in decks.values():
        assert f".include {netlist.resolve()}" in text
        assert ".temp 27" in text and ".param vdd=1.5" in text
        assert "corners/tt.spice" in text
    assert ".param io=20u" in decks["datasheet_iz"]
    assert "ac dec 50 100k 1g" in decks["datasheet_iz"]
    assert "ac lin 1 10k 10k" in decks["datasheet_rx2"]


def test_failed_simulation_raises(tmp_path):
    netlist = tmp_path / "cccii_p.spice"
    netlist.write_text(".subckt cccii_p vdd vss y x z ib\n.ends\n")
    with pytest.raises(spice.SimulationError):
        datasheet.characterise(netlist, stub({}, failing=True))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="extracted netlist"):
        datasheet.characterise(tmp_path / "cccii_p.spice", stub({}))


def test_bandwidth_of_a_sweep():
    edge = 10 ** (7 + (1 - 2 ** -0.5) / 0.5)
    assert datasheet.bandwidth([(1e6, 1.0), (1e7, 1.0), (1e8, 0.5)]) == pytest.approx(edge)
    assert datasheet.bandwidth([(1e6, 1.0), (1e7, 0.9)]) is None


def test_plots_are_small_and_signed(tmp_path):
    rx_plot, iz_plot = tmp_path / "rx.png", tmp_path / "iz.png"
    datasheet.plot_rx([(2, 9.0), (20, 1.0), (50, 0.5)], rx_plot)
    datasheet.plot_iz([(1e5, 1.0), (1e7, 0.9), (1e8, 0.3)], iz_plot)
    for path in (rx_plot, iz_plot):
        assert matplotlib.image.imread(path).shape[:2] == (320, 480)
        assert Image.open(path).text["Description"] == "drawn by scripts/datasheet.py"


def test_one_real_rx_run_on_the_schematic(tmp_path):
    netlist = schematic.write(tmp_path / "cccii_p.spice")
    log = spice.run(datasheet.rx_deck(netlist, 20), "datasheet_rx20")
    rx = spice.figures(log, ["rx_kohm"])["rx_kohm"]
    assert 0.7 < rx < 1.5, f"Rx at 20 uA on the schematic is {rx:.3f} kOhm"


def test_extraction_with_resistance_is_named(tmp_path):
    netlist = tmp_path / "cccii_p.spice"
    netlist.write_text(".subckt cccii_p vdd vss\nXM1 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                       "Rw0 vdd vdd__1 2.5\nCw0 vdd vss 1f\n.ends cccii_p\n")
    assert datasheet.extraction_of(netlist) == "the extraction with resistance and capacitance"


def test_extraction_with_capacitance_only_is_named(tmp_path):
    netlist = tmp_path / "cccii_p.spice"
    netlist.write_text(".subckt cccii_p vdd vss\nXM1 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                       "Cw0 vdd vss 1f\n.ends cccii_p\n")
    assert datasheet.extraction_of(netlist) == "the extraction with capacitance only"


@pytest.mark.parametrize("text", [None, "", "Rw0 a b 1\n"])
def test_extraction_of_a_missing_or_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "cccii_p.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extraction_of(netlist)


def test_row_without_a_title_fails(tmp_path, monkeypatch):
    run = datasheet.read_run(make_run(tmp_path), CASES / "limits.toml")
    monkeypatch.delitem(datasheet.TITLES, "rz")
    with pytest.raises(datasheet.DatasheetError, match="without a title on the page: rz"):
        datasheet.page(run, "abc1234", "the extraction with capacitance only")


def test_every_row_of_the_locked_limits_has_a_title():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff" / "cccii_p.limits.toml").read_text())
    names = [row["name"] for row in limits["spec"]]
    assert [name for name in names if name not in datasheet.TITLES and name != "area"] == []
