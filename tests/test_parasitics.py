import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cccii_p.toml"
RESISTOR = re.compile(r"(?im)^r\S*\s+\S+\s+\S+\s+\S+")


def simulated_netlist(config):
    """The parasitics that the limits file asks for and the netlist that the sign-off simulates for cccii_p."""
    settings = tomllib.loads(Path(config).read_text())
    limits = tomllib.loads((ROOT / settings["include"]).read_text())
    cells = [cell for cell in settings.get("cell", []) if cell["name"] == "cccii_p"]
    if len(cells) != 1 or "extracted" not in cells[0]:
        raise ValueError(f"{config} names no extracted netlist of cccii_p")
    return limits["library"]["parasitics"], ROOT / cells[0]["extracted"]


def resistance_problem(parasitics, netlist):
    """Why the netlist cannot stand for the extraction that the limits ask for, or None."""
    netlist = Path(netlist)
    if not netlist.is_file():
        return f"{netlist} is missing"
    if parasitics == "rc" and not RESISTOR.search(netlist.read_text()):
        return f"{netlist.name} holds no resistor, and the specification asks for resistance and capacitance"
    return None


@pytest.mark.xfail(strict=True, reason="the rows are judged on the extraction with capacitance only "
                                       "(cccii_p:pex:parasitics in signoff/pending)")
def test_the_sign_off_simulates_the_extraction_that_the_specification_asks_for():
    assert resistance_problem(*simulated_netlist(CONFIG)) is None


@pytest.mark.parametrize("text, parasitics, problem", [
    (".subckt a vdd vss\nR1 vdd n1 12.5\nC1 n1 vss 1f\n.ends\n", "rc", False),
    (".subckt a vdd vss\nC1 vdd vss 1f\n.ends\n", "rc", True),
    (".subckt a vdd vss\nC1 vdd vss 1f\n.ends\n", "c", False),
])
def test_a_netlist_without_resistors_cannot_stand_for_rc(tmp_path, text, parasitics, problem):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    assert (resistance_problem(parasitics, path) is not None) == problem


def test_a_missing_netlist_fails(tmp_path):
    assert "missing" in resistance_problem("c", tmp_path / "none.spice")


def test_a_configuration_without_the_conveyor_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('include = "signoff/cccii_p.limits.toml"\n[[cell]]\nname = "other"\nextracted = "x.spice"\n')
    with pytest.raises(ValueError, match="no extracted netlist"):
        simulated_netlist(config)
