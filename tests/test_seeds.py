import importlib.util
import os
import re
import tomllib
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import seeds

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "seeds" / "cccii_p.seeds"
REDUCTION = ROOT / "build" / "pex" / "cccii_p.c.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "cccii_p.toml").read_text())
# the simulator set-up of the sign-off's runs: the kit needs the HSPICE compatibility mode
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

specification = importlib.util.spec_from_file_location("seeded", ROOT / "benches" / "seeded.py")
seeded = importlib.util.module_from_spec(specification)
specification.loader.exec_module(seeded)


def stepped(log):
    return spice.STEPPED.search(log) or spice.FALLBACK.search(log)


def table_text(rows, columns=("d1", "g1", "x", "ib")):
    lines = ["* cases", " ".join([*seeded.KEYS, *columns])]
    return "\n".join(lines + [" ".join(row) for row in rows]) + "\n"


@pytest.fixture(scope="module")
def table():
    if not TABLE.is_file():
        raise FileNotFoundError(f"{TABLE} is missing: run make seeds")
    return seeded.read_seeds(TABLE)


def environment(folder, corner, temp, vdd, io=None, sample=None):
    """What signoff gives a command, for a run of the sign-off's netlist at one point."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    section = f"{corner}_mm" if sample else corner
    lines = spice.header(section, temp, vdd, options=f"{spice.OPTIONS} klu")
    if sample:
        lines.append(f".option seed={sample}")
    if io:
        lines.append(f".param io={io}")
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    found = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(REDUCTION),
                 SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=corner, SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDD=f"{vdd:g}",
                 SPICE_USERINIT_DIR=str(folder))
    if io:
        found["SIGNOFF_IO"] = io
    return found


def figures(log, names=("alpha", "vos_mv", "idd_ua")):
    return spice.figures(log, names)


def dc_run(folder, point, cold=False, seeds_path=TABLE, instances=None):
    status, log = seeded.run("dc", instances or {"xdut": None}, seeds_path, environment(folder, *point), cold)
    assert status == 0, log[-2000:]
    return log


# numbers and the table

@pytest.mark.parametrize("text, expected", [("2u", 2e-6), ("50e-6", 50e-6), ("1.35", 1.35), ("-40", -40.0),
                                            ("1meg", 1e6), ("20U", 20e-6)])
def test_spice_numbers(text, expected):
    assert seeded.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["2x", "", "u", "1.3.5", "nan"])
def test_a_garbled_number_fails(text):
    with pytest.raises(seeded.SeedError):
        seeded.value(text)


def test_a_row_is_found_by_its_point(tmp_path):
    path = tmp_path / "seeds"
    path.write_text(table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75", "0.6"],
                                ["tt", "27", "1.5", "2u", "1.3", "1.0", "0.74", "0.5"]]))
    found = seeded.seed_for(seeded.read_seeds(path), "tt", 27, 1.5, 2e-6)
    assert found == {"d1": 1.3, "g1": 1.0, "x": 0.74, "ib": 0.5}


def test_a_point_without_a_row_fails(tmp_path):
    path = tmp_path / "seeds"
    path.write_text(table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75", "0.6"]]))
    for point in (("ss", 27, 1.5, 20e-6), ("tt", 125, 1.5, 20e-6), ("tt", 27, 1.35, 20e-6), ("tt", 27, 1.5, 2e-6)):
        with pytest.raises(seeded.SeedError, match="no seed"):
            seeded.seed_for(seeded.read_seeds(path), *point)


@pytest.mark.parametrize("text, message", [
    (None, "no seed table"),
    ("", "does not begin"),
    ("corner temp vdd d1\ntt 27 1.5 1.2\n", "does not begin"),
    (table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75"]]), "a row of 7 words"),
    (table_text([["tt", "27", "1.5", "20u", "1.2", "x1.1", "0.75", "0.6"]]), "not a number"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "seeds"
    if text is not None:
        path.write_text(text)
    with pytest.raises(seeded.SeedError, match=message):
        seeded.read_seeds(path)


def printed_voltages(skip=None, garbled=None):
    lines = []
    for index, name in enumerate(seeds.columns()):
        if name == skip:
            continue
        probe = name if name in seeds.PORTS else f"xdut.{name}"
        lines.append(f"v({probe}) = {'1.2.3' if name == garbled else f'{0.1 + index / 100:.10e}'}")
    return "Circuit: seed\n" + "\n".join(lines) + "\n"


def test_the_schematic_voltages_are_read_in_column_order():
    volts = seeds.parse(printed_voltages())
    assert volts == pytest.approx([0.1 + index / 100 for index in range(len(seeds.columns()))])


@pytest.mark.parametrize("skip, garbled, message", [("d1", None, "no voltage printed for d1"),
                                                     ("ib", None, "no voltage printed for ib"),
                                                     (None, "vgp", "garbled")])
def test_a_missing_or_garbled_schematic_voltage_fails(skip, garbled, message):
    with pytest.raises(seeds.SeedError, match=message):
        seeds.parse(printed_voltages(skip, garbled))


def test_the_table_holds_every_point_of_the_specification(table):
    assert len(table) == 45 * 3
    nets = set(seeds.columns())
    assert all(set(row) == nets for row in table.values())
    assert len(nets) == 39


# the deck

DECK = """bench
.param io=20u
vz z 0 1
xdut vdd 0 y x z ib cccii_p
xdut2 vdd 0 y x2 z ib2 cccii_p
.control
op
.endc
"""


def test_each_instance_is_seeded_from_the_row_of_its_own_io(tmp_path):
    path = tmp_path / "seeds"
    path.write_text(table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75", "0.6"],
                                ["tt", "27", "1.5", "2u", "1.3", "1.0", "0.74", "0.5"]]))
    line = seeded.nodeset(DECK, {"xdut": 20e-6, "xdut2": 2e-6}, seeded.read_seeds(path), "tt", 27, 1.5)
    settings = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", line))
    assert settings == {"xdut.d1": "1.200000", "xdut.g1": "1.100000", "x": "0.750000", "ib": "0.600000",
                        "xdut2.d1": "1.300000", "xdut2.g1": "1.000000", "x2": "0.740000", "ib2": "0.500000"}


def test_a_port_on_ground_is_not_seeded(tmp_path):
    path = tmp_path / "seeds"
    path.write_text(table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75", "0.6"]]))
    line = seeded.nodeset(DECK.replace("y x z ib cccii_p", "y 0 z ib cccii_p", 1), {"xdut": 20e-6},
                          seeded.read_seeds(path), "tt", 27, 1.5)
    assert "v(0)" not in line and "v(ib)=0.600000" in line


def test_an_instance_that_the_bench_lacks_fails(tmp_path):
    path = tmp_path / "seeds"
    path.write_text(table_text([["tt", "27", "1.5", "20u", "1.2", "1.1", "0.75", "0.6"]]))
    with pytest.raises(seeded.SeedError, match="no instance xdut5"):
        seeded.nodeset(DECK, {"xdut5": 20e-6}, seeded.read_seeds(path), "tt", 27, 1.5)


@pytest.mark.parametrize("items", [["xdut2"], ["=2u"], ["xdut2="], ["xdut2=two"]])
def test_a_garbled_instance_argument_fails(items):
    with pytest.raises(seeded.SeedError):
        seeded.instance_currents(items)


def test_the_run_takes_the_io_of_its_row(tmp_path, table):
    env = environment(tmp_path, "tt", 27, 1.5, io="2u")
    text = seeded.write_deck("dc", {"xdut": None}, table, env)
    assert ".param io=2e-06" in text and ".param io=20u" not in text
    assert f"v(xdut.d1)={table[('tt', 27.0, 1.5, 2e-6)]['d1']:.6f}" in text
    assert text.splitlines()[0] == (ROOT / "benches" / "dc.sp").read_text().splitlines()[0]


def test_a_cold_run_has_no_nodeset(tmp_path, table):
    text = seeded.write_deck("dc", {"xdut": None}, table, environment(tmp_path, "tt", 27, 1.5), cold=True)
    assert ".nodeset" not in text


def test_a_missing_environment_fails(tmp_path):
    with pytest.raises(seeded.SeedError, match="SIGNOFF_NETLIST"):
        seeded.run("dc", {"xdut": None}, TABLE, {"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": str(tmp_path)})


def test_a_missing_bench_fails(tmp_path, table):
    with pytest.raises(seeded.SeedError, match="no bench"):
        seeded.write_deck("nobench", {"xdut": None}, table, environment(tmp_path, "tt", 27, 1.5))


@pytest.mark.parametrize("returncode, log, failing", [
    (0, "alpha = 1.0\n", False),
    (1, "alpha = 1.0\n", True),
    (0, "Error: vector live not found\nalpha = 1.0\n", True),
    (0, "  error on line 3\n", True),
    (0, "Warning: Nodeset on non-existent node\n", False),
])
def test_a_failed_simulation_is_an_error(returncode, log, failing):
    assert (spice.failure(returncode, log) is not None) == failing


# seeded against stepped, on the sign-off's netlist

@pytest.mark.parametrize("point", [("ss", -40, 1.35), ("ff", -40, 1.35, None, 10)], ids=["nominal", "sample10"])
def test_seeded_and_stepped_runs_agree(tmp_path, point):
    (tmp_path / "seeded").mkdir()
    (tmp_path / "cold").mkdir()
    seeded_log = dc_run(tmp_path / "seeded", point)
    cold_log = dc_run(tmp_path / "cold", point, cold=True)
    assert not stepped(seeded_log)
    assert stepped(cold_log)
    warm, cold = figures(seeded_log), figures(cold_log)
    assert warm["alpha"] == pytest.approx(cold["alpha"], abs=2e-5)
    assert warm["vos_mv"] == pytest.approx(cold["vos_mv"], abs=2e-3)
    assert warm["idd_ua"] == pytest.approx(cold["idd_ua"], rel=1e-5)


def test_a_seed_far_off_still_ends_at_the_same_answer(tmp_path, table):
    point = ("tt", 27, 1.5)
    far = tmp_path / "far.seeds"
    rows = []
    for (corner, temp, vdd, io), volts in table.items():
        shifted = [f"{volts[net] + (0.3 if index % 2 else -0.3):.6f}" for index, net in enumerate(volts)]
        rows.append([corner, f"{temp:g}", f"{vdd:g}", f"{io:g}", *shifted])
    far.write_text(table_text(rows, columns=list(next(iter(table.values())))))
    (tmp_path / "near").mkdir()
    (tmp_path / "far").mkdir()
    near_log = dc_run(tmp_path / "near", point)
    far_log = dc_run(tmp_path / "far", point, seeds_path=far)
    assert stepped(far_log)
    near, off = figures(near_log), figures(far_log)
    assert off["alpha"] == pytest.approx(near["alpha"], abs=2e-5)
    assert off["vos_mv"] == pytest.approx(near["vos_mv"], abs=2e-3)
    assert off["idd_ua"] == pytest.approx(near["idd_ua"], rel=1e-5)


def test_the_ends_of_the_sweep_at_2_ua_need_no_seed_of_their_own(tmp_path):
    log = dc_run(tmp_path, ("ff", -40, 1.35, "2u"))
    assert not stepped(log)
    assert figures(log)["alpha"] == pytest.approx(1.0, abs=0.01)


# the sign-off's benches

def test_every_bench_but_startup_is_seeded():
    benches = {entry["name"]: entry for entry in CONFIG["bench"]}
    assert "deck" in benches.pop("startup")
    for name, entry in benches.items():
        assert entry.get("command", "").startswith(f".venv/bin/python -S benches/seeded.py {name}"), name
        assert entry.get("cell") == "cccii_p", name


def test_startup_holds_no_seed():
    text = (ROOT / "benches" / "startup.sp").read_text()
    assert not re.search(r"(?im)^\s*\.(nodeset|ic)\b", text)
    assert re.search(r"(?im)^\s*tran\b.*\buic\s*$", text)
