import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import diode_probe  # noqa: E402



def test_pfet_deck_forces_current_out_of_the_gate():
    text = diode_probe.deck("pfet", "10", "0.35", "20u", "tt", 27, "lib.spice")
    assert "iforce g 0 20u" in text
    assert "xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35" in text
    assert ".lib lib.spice tt" in text and ".temp 27" in text


def test_nfet_deck_forces_current_into_the_drain():
    text = diode_probe.deck("nfet", "10", "0.5", "20u", "ss", -40, "lib.spice")
    assert "iforce vdd g 20u" in text
    assert "xdiode g g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5" in text


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no combined library"):
        diode_probe.run("pfet", "10", "0.35", "20u", "tt", 27)


@pytest.mark.parametrize("stdout, code", [("no figure here\n", 0), ("vgs = 1.8 garbled\n", 0), ("vgs = 1.8 1.2\n", 1)])
def test_garbled_or_failed_run_fails(monkeypatch, stdout, code):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], code, stdout, "")
    monkeypatch.setattr(diode_probe.subprocess, "run", fake)
    with pytest.raises((RuntimeError, ValueError)):
        diode_probe.run("pfet", "10", "0.35", "20u", "tt", 27)


def test_parsed_voltage_is_the_difference(monkeypatch):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], 0, "vgs = 1.8 1.25\n", "")
    monkeypatch.setattr(diode_probe.subprocess, "run", fake)
    assert diode_probe.run("pfet", "10", "0.35", "20u", "tt", 27) == pytest.approx(0.55)


@pytest.mark.parametrize("kind, length", [("pfet", "0.35"), ("nfet", "0.5")])
def test_probe_agrees_with_a_forced_voltage_run(tmp_path, kind, length):
    """The device biased at the probed Vgs, drain on gate, must draw the forced 20 uA again."""
    vgs = diode_probe.run(kind, "10", length, "20u", "tt", 27)
    assert 0.1 < vgs < 1.0
    library = diode_probe.Path(diode_probe.os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if kind == "pfet":
        device = f"xdiode g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L={length}\nvgate vdd g {vgs}"
    else:
        device = f"xdiode g g 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L={length}\nvgate g 0 {vgs}"
    deck = tmp_path / "forced.sp"
    deck.write_text(f"* forced {kind}\n.lib {library} tt\nvdd vdd 0 1.8\n{device}\n.temp 27\n"
                    ".control\nop\necho current = $&i(vgate)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    line = [row for row in result.stdout.splitlines() if row.startswith("current = ")]
    assert result.returncode == 0 and line, result.stdout[-1000:]
    assert abs(float(line[0].split("=")[1])) == pytest.approx(20e-6, rel=0.02)
