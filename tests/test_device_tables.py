import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import device_tables  # noqa: E402

TABLES = ROOT / "data" / "device_tables"
NAMES = ["nfet_01v8_lvt_l0p15.csv", "nfet_01v8_lvt_l0p5.csv", "nfet_01v8_lvt_l1.csv", "nfet_01v8_lvt_l2.csv",
         "nfet_01v8_lvt_l4.csv",
         "pfet_01v8_lvt_l0p35.csv", "pfet_01v8_lvt_l0p5.csv", "pfet_01v8_lvt_l1.csv", "pfet_01v8_lvt_l2.csv",
         "nfet_03v3_nvt_l0p5.csv"]
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def read_table(name):
    path = TABLES / name
    assert path.is_file(), f"{path} is missing"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by scripts/device_tables.py; python3 scripts/device_tables.py")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert rows, f"{path} has no rows"
    for row in rows:
        for column in ("temp", "l", "w", "vgs", "id", "id/w", "gm/id", "gm/gds", "vdsat", "cgg"):
            row[column] = float(row[column])
    return rows


def at(rows, corner, temp):
    return [row for row in rows if row["corner"] == corner and row["temp"] == temp]


# section expansion

def test_section_expansion_resolves_relative_includes(tmp_path):
    library = tmp_path / "kit" / "made_up.lib.spice"
    library.parent.mkdir()
    library.write_text("* made-up library\n"
                       ".lib tt\n"
                       ".param corner_factor=1\n"
                       "* model files\n"
                       ".include models/fet_tt.spice\n"
                       ".include /elsewhere/diodes.spice\n"
                       ".endl tt\n"
                       "\n"
                       ".lib ss\n"
                       ".include models/fet_ss.spice\n"
                       ".endl ss\n")
    assert device_tables.expand_section(library, "tt") == [
        ".param corner_factor=1",
        f'.include "{tmp_path}/kit/models/fet_tt.spice"',
        '.include "/elsewhere/diodes.spice"',
    ]


def test_missing_or_open_section_fails(tmp_path):
    library = tmp_path / "made_up.lib.spice"
    library.write_text(".lib tt\n.include fet.spice\n.endl tt\n.lib ss\n.include fet_ss.spice\n")
    with pytest.raises(ValueError, match="no section ff"):
        device_tables.expand_section(library, "ff")
    with pytest.raises(ValueError, match="no .endl"):
        device_tables.expand_section(library, "ss")


# sweep output

SWEEP_NAMES = ["i(vdrain1)", "@m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"]
SWEEP_POINTS = [0.0, 0.01]
SWEEP_HEADER = " v-sweep i(vdrain1) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]\n"


def test_sweep_output_parses():
    text = SWEEP_HEADER + " 0.0 -1e-12 3e-11\n 1.0e-02 -2e-12 6e-11\n"
    columns = device_tables.parse_sweep(text, SWEEP_NAMES, SWEEP_POINTS)
    assert columns["i(vdrain1)"] == [-1e-12, -2e-12]


@pytest.mark.parametrize("text", [
    "",
    "Error: no simulations run!\n",
    SWEEP_HEADER,
    SWEEP_HEADER + " 0.0 -1e-12 3e-11\n",
    SWEEP_HEADER + " 0.0 -1e-12 3e-11\n 1.0e-02 -2e-12\n",
    SWEEP_HEADER + " 0.0 -1e-12 3e-11\n 1.0e-02 -2e-12 nan\n",
    SWEEP_HEADER + " 0.0 -1e-12 3e-11\n 2.0e-02 -2e-12 6e-11\n",
    " v-sweep i(vdrain2) @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]\n 0.0 -1e-12 3e-11\n 1.0e-02 -2e-12 6e-11\n",
], ids=["empty", "error", "header only", "short", "cut row", "nan", "wrong point", "wrong name"])
def test_garbled_or_empty_sweep_output_fails(text):
    with pytest.raises(ValueError):
        device_tables.parse_sweep(text, SWEEP_NAMES, SWEEP_POINTS)


# committed tables

@pytest.mark.parametrize("name", NAMES)
def test_committed_table_is_complete(name):
    rows = read_table(name)
    points = 131 if name.startswith("nfet_03v3_nvt") else 121
    assert len(rows) in (15 * points, 15 * (points // 2 + 1))
    assert {(row["corner"], row["temp"]) for row in rows} == {
        (corner, temp) for corner in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 27.0, 125.0)}
    assert all(row["id"] > 0 and row["gm/id"] > 0 and row["gm/gds"] > 0 and row["cgg"] > 0 for row in rows)


def test_table_point_agrees_with_a_separate_operating_point(tmp_path):
    rows = at(read_table("nfet_01v8_lvt_l0p5.csv"), "tt", 27.0)
    row = min(rows, key=lambda row: abs(row["vgs"] - 0.5))
    assert abs(row["vgs"] - 0.5) < 0.011

    # loaded with .lib on purpose, so the section expansion of the script is checked as well
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "point.sp"
    deck.write_text(f"* nfet_01v8_lvt 10/0.5 operating point\n"
                    f".lib {library} tt\n"
                    f".options num_threads=1\n"
                    f".temp 27\n"
                    f"vgs g 0 {row['vgs']}\n"
                    f"vds d 0 0.6\n"
                    f"xdevice d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5\n"
                    f".control\nop\n"
                    f"let gm = @m.xdevice.msky130_fd_pr__nfet_01v8_lvt[gm]\n"
                    f"echo drain = $&i(vds)\necho gm = $&gm\n"
                    f".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("drain = ", "gm = ")))
    assert result.returncode == 0 and len(figures) == 2, result.stdout[-2000:]

    current = -float(figures["drain"])
    assert current == pytest.approx(row["id"], rel=0.01)
    assert float(figures["gm"]) / current == pytest.approx(row["gm/id"], rel=0.05)


@pytest.mark.parametrize("name", [name for name in NAMES if name.startswith("pfet")])
def test_pfet_gm_id_peaks_at_the_lowest_current_under_the_thermal_limit(name):
    rows = at(read_table(name), "tt", 27.0)
    limit = 1 / (BOLTZMANN_OVER_CHARGE * 300.15)
    assert max(rows, key=lambda row: row["gm/id"]) is min(rows, key=lambda row: row["id"])
    assert all(row["gm/id"] < limit for row in rows)
