"""The conveyor generator as a user meets it: one command for any z ratio, and no half-written outputs."""

import ast
from pathlib import Path

import pytest

from crocus import cells, files, record
from crocus.cccii import bench, layout, schematic, sizing
from crocus.checks import rings
from crocus.export import gds
from crocus.primitives import group
from crocus.tech import POLARITIES

ROOT = Path(__file__).resolve().parent.parent


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


@pytest.fixture(scope="module")
def k3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("k3")
    assert layout.main(["--k", "3", str(folder)]) == 0
    return folder


def test_one_command_draws_a_conveyor_of_ratio_3(k3):
    assert written(k3) == ["gds/cccii_p_k3.gds", "gds/cccii_p_k3.place.json", "netlist/cccii_p_k3.layout.spice",
                           "netlist/cccii_p_k3.spice"]


def test_a_bench_runs_on_it_without_editing(k3, capsys):
    assert bench.main(["dc", "--netlist", str(k3 / "netlist" / "cccii_p_k3.spice")]) == 0
    alpha = float(capsys.readouterr().out.split("alpha = ")[1].split()[0])

    assert alpha == pytest.approx(3, abs=0.05)


def test_the_ring_check_passes_on_it(k3):
    assert rings.check(k3 / "gds" / "cccii_p_k3.place.json") == []


@pytest.mark.parametrize("k", ["0", "1.5", "-2", "three"])
def test_bad_ratio_names_k_and_leaves_no_folder(k, tmp_path, capsys):
    folder = tmp_path / "out"

    assert layout.main(["--k", k, str(folder)]) == 1
    assert f"k must be a whole number from 1, not {k!r}" in capsys.readouterr().err
    assert not folder.exists()


def test_ratio_2_is_the_library_cell(tmp_path):
    assert layout.main(["--k", "2", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "cccii_p_k2.gds").is_file()


def test_folder_under_a_file_is_named_without_a_traceback(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")

    assert layout.main(["--k", "1", str(blocker / "out")]) == 1
    error = capsys.readouterr().err
    assert str(blocker / "out") in error and "Traceback" not in error


def test_netlist_that_cannot_be_written_leaves_no_gds(tmp_path, capsys):
    # a folder where the netlist should go stands for a netlist/ that cannot be written, also for root
    (tmp_path / "netlist" / "cccii_p.spice").mkdir(parents=True)

    assert layout.main(["--k", "1", str(tmp_path)]) == 1
    assert str(tmp_path / "netlist" / "cccii_p.spice") in capsys.readouterr().err
    assert written(tmp_path) == []


def test_gds_writer_failure_leaves_no_netlist_or_record(tmp_path, monkeypatch):
    def broken(design, path):
        raise RuntimeError(f"Unable to open file: {path} (errno=13) in Layout.write")

    monkeypatch.setattr(gds, "write", broken)
    with pytest.raises(files.OutputError, match="cccii_p.gds"):
        layout.write(tmp_path, 1)
    assert written(tmp_path) == []


def test_library_cell_is_written_together_too(tmp_path):
    (tmp_path / "netlist" / "mirror_simple_n_w1_l0p5_u1x2.spice").mkdir(parents=True)

    assert cells.main([str(tmp_path), "--cell", "mirror_simple", "--param", "polarity=n", "--param", "w=1",
                       "--param", "l=0.5", "--param", "units=1,2"]) == 1
    assert written(tmp_path) == []


def test_writer_that_writes_nothing_fails(tmp_path):
    with pytest.raises(files.OutputError, match="nothing was written"):
        files.write_together([(tmp_path / "a.txt", "a"), (tmp_path / "b.gds", lambda path: None)])
    assert written(tmp_path) == []


@pytest.mark.parametrize("argv", [["--param", "units", "1,2"], ["--param", "units", "1,2", "--param", "w=1"]])
def test_param_without_equals_names_the_parameter(argv, tmp_path, capsys):
    with pytest.raises(SystemExit):
        cells.main([str(tmp_path / "out"), "--cell", "mirror_simple", *argv])
    error = capsys.readouterr().err
    assert "--param 'units' is not KEY=VALUE" in error and "out" not in error.splitlines()[-1]


def test_param_after_the_folder_names_the_parameter(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cells.main(["--cell", "mirror_simple", "--param", "units", "1,2", str(tmp_path / "out")])
    assert "--param 'units' is not KEY=VALUE" in capsys.readouterr().err


def test_the_conveyor_is_drawn_once_a_write(tmp_path, monkeypatch):
    calls = []
    draw = layout.draw

    def counted(*args, **kwargs):
        calls.append(args)
        return draw(*args, **kwargs)

    monkeypatch.setattr(layout, "draw", counted)
    layout.write(tmp_path, 1)
    assert len(calls) == 1


def test_bench_names_a_netlist_without_a_conveyor(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="not one: none"):
        bench.conveyor(path)


# structure

def imported(folder):
    """Modules of crocus that the files of folder import."""
    names = set()
    for path in (ROOT / "crocus" / folder).glob("*.py"):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module:
                names.add(node.module)
            elif isinstance(node, ast.Import):
                names.update(alias.name for alias in node.names)
    return names


def test_export_and_cccii_do_not_import_each_other():
    assert not any(name.startswith("crocus.cccii") for name in imported("export"))


def test_import_scan_sees_an_import():
    assert "crocus.export" in imported("cccii") or "crocus.export.gds" in imported("cccii")


def test_polarity_rule_comes_from_one_table():
    assert schematic.MODELS == {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
    assert (sizing.N, sizing.P) == (POLARITIES["n"].device, POLARITIES["p"].device)
    assert group.POLARITIES == {name: (kind.device, kind.tap) for name, kind in POLARITIES.items()}
    assert rings.DEVICES == {"ptap": "nfet", "ntap": "pfet"}
    assert {name: kind.rail for name, kind in POLARITIES.items()} == {"n": "vss", "p": "vdd"}


def test_amplifier_rails_follow_the_table():
    devices = {device.name: device for device in schematic.amplifier("AX", "p", "a", "b", "o", "t")}
    assert devices["AXA"].body == "vdd" and devices["AXLA"].source == "vss" and devices["AXLA"].polarity == "n"


def test_record_round_trip(tmp_path):
    entry = record.Group("g", "mirror", "ptap", [0, 0, 10, 10], ["XM1"], [[1, 1, 9, 9]])
    path = tmp_path / "c.place.json"
    path.write_text(record.Record("c", "c.gds", "c.spice", [entry]).text())

    assert record.group(record.read(path).groups[0]) == entry
    assert entry.moved(5, -1).ring == [5, -1, 15, 9]
