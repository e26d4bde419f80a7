"""The xschem symbol of cccii_p and its testbench, netlisted by xschem in batch and run in ngspice."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from crocus import spice
from crocus.cccii import schematic

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
TESTBENCH = "cccii_p_tb.sch"
DECK = "cccii_p_tb.spice"
TIMEOUT = 60
FIGURES = ("vx_vy_mv", "iz_ix")
GAIN_LIMITS = (0.95, 1.05)
OFFSET_LIMIT_MV = 10.0
POINT = {"temp": 27.0, "vdd": 1.5, "io": 20e-6}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def netlist(folder, source=XSCHEM, environment=None):
    """The deck that xschem writes from the testbench in source, as text."""
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(source / "xschemrc"),
               "--netlist_path", str(folder), str(source / TESTBENCH)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    deck = Path(folder, DECK)
    if result.returncode or not deck.is_file():
        pytest.fail(f"xschem wrote no deck (exit {result.returncode})\n{result.stdout}{result.stderr}")
    return deck.read_text()


def check_instance(deck):
    """The one instance of cccii_p must have its nets in the order of the subcircuit's ports."""
    instances = [line.split() for line in deck.splitlines()
                 if line[:1].lower() == "x" and line.split()[-1] == schematic.NAME]
    if len(instances) != 1:
        raise AssertionError(f"{len(instances)} instance lines of {schematic.NAME} in the deck")
    nets = tuple(instances[0][1:-1])
    if nets != schematic.PORTS:
        raise AssertionError(f"instance nets {' '.join(nets)}, ports {' '.join(schematic.PORTS)}")
    definitions = [line for line in deck.splitlines() if line.lower().split()[:2] == [".subckt", schematic.NAME]]
    if definitions:
        raise AssertionError(f"the deck defines {schematic.NAME} itself, which would hide the included netlist")


def check_models(deck):
    """The deck must load the tt section of the kit's combined library."""
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("combined/sky130.lib.spice"):
            if words[2] != "tt":
                raise AssertionError(f"section {words[2]} loaded, not tt")
            if not Path(words[1]).is_file():
                raise AssertionError(f"no library at {words[1]}")
            return
    raise AssertionError("the deck loads no section of the kit's combined library")


def number(text):
    scale = SUFFIXES.get(text[-1:].lower(), 1.0)
    return float(text[:-1] if scale != 1.0 else text) * scale


def check_point(deck):
    """The deck must set the temperature, supply and bias current of POINT."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            found["temp"] = number(words[1])
        elif words[:1] and words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                found[name.lower()] = number(value)
    for name, value in POINT.items():
        if name not in found:
            raise AssertionError(f"the deck sets no {name}")
        if found[name] != pytest.approx(value):
            raise AssertionError(f"{name} = {found[name]:g} in the deck, {value:g} expected")


def simulate(folder, write_netlist=True):
    """Figures printed by ngspice on the deck in folder, beside the schematic netlist."""
    ngspice = tool("ngspice")
    if write_netlist:
        schematic.write(Path(folder, f"{schematic.NAME}.spice"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", DECK], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=spice.TIMEOUT)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode or errors:
        raise spice.SimulationError(f"ngspice failed (exit {result.returncode})\n{log[-3000:]}")
    return spice.figures(log, FIGURES)


def judge(figures):
    """Messages for the figures outside their limits; an empty list passes."""
    failures = []
    low, high = GAIN_LIMITS
    if not low <= figures["iz_ix"] <= high:
        failures.append(f"Iz/Ix = {figures['iz_ix']:.5f}, limits {low} to {high}")
    if not abs(figures["vx_vy_mv"]) < OFFSET_LIMIT_MV:
        failures.append(f"Vx - Vy = {figures['vx_vy_mv']:.3f} mV, limit {OFFSET_LIMIT_MV} mV")
    return failures


@pytest.fixture(scope="module")
def deck_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem_tb")
    netlist(folder)
    return folder


def test_the_deck_holds_the_instance_of_cccii_p(deck_folder):
    deck = Path(deck_folder, DECK).read_text()
    check_instance(deck)
    check_models(deck)
    check_point(deck)


def test_the_testbench_meets_its_limits_at_tt(deck_folder):
    figures = simulate(deck_folder)
    assert judge(figures) == [], figures


# wrong pin order

def swap_pins(symbol, first, second):
    lines = symbol.splitlines()
    positions = [index for index, line in enumerate(lines)
                 for name in (first, second) if line.startswith("B 5 ") and f"{{name={name} " in line]
    assert len(positions) == 2, f"pins {first} and {second} not found in the symbol"
    one, other = positions
    lines[one], lines[other] = lines[other], lines[one]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second", [("y", "x"), ("vdd", "ib")])
def test_a_wrong_pin_order_fails_the_instance_check(tmp_path, first, second):
    source = tmp_path / "xschem"
    shutil.copytree(XSCHEM, source)
    symbol = source / f"{schematic.NAME}.sym"
    symbol.write_text(swap_pins(symbol.read_text(), first, second))
    output = tmp_path / "deck"
    output.mkdir()
    deck = netlist(output, source)
    with pytest.raises(AssertionError, match="instance nets"):
        check_instance(deck)


# instance and model lines

GOOD_DECK = "title\nx1 vdd vss y x z ib cccii_p\n.end\n"


def test_the_instance_check_passes_the_port_order():
    check_instance(GOOD_DECK)


@pytest.mark.parametrize("deck, message", [
    ("title\n.end\n", "0 instance lines"),
    ("title\nx1 vdd vss y x z ib cccii_p\nx2 vdd vss y x z ib cccii_p\n.end\n", "2 instance lines"),
    ("title\nx1 vdd vss y x z cccii_p\n.end\n", "instance nets"),
    ("title\nx1 vdd vss x y z ib cccii_p\n.end\n", "instance nets"),
    ("title\nx1 vdd vss y x z ib cccii_p\n.subckt cccii_p vdd vss y x z ib\n.ends\n.end\n", "defines"),
], ids=["missing", "twice", "short", "swapped", "defined"])
def test_the_instance_check_fails_a_bad_deck(deck, message):
    with pytest.raises(AssertionError, match=message):
        check_instance(deck)


def test_the_model_check_fails_another_corner_and_a_missing_line():
    library = spice.library_path()
    check_models(f"title\n.lib {library} tt\n")
    with pytest.raises(AssertionError, match="section ss"):
        check_models(f"title\n.lib {library} ss\n")
    with pytest.raises(AssertionError, match="no section"):
        check_models("title\n?\n")


@pytest.mark.parametrize("deck, message", [
    (".temp 27\n.param vdd=1.5\n", "no io"),
    (".temp 27\n.param vdd=1.5 io=50u\n", "io = 5e-05"),
    (".temp 125\n.param vdd=1.5 io=20u\n", "temp = 125"),
    (".param vdd=1.95 io=20u\n.temp 27\n", "vdd = 1.95"),
], ids=["missing", "io", "temp", "vdd"])
def test_the_point_check_fails_another_point(deck, message):
    check_point(".temp 27\n.param vdd=1.5 io=20u\n")
    with pytest.raises(AssertionError, match=message):
        check_point(deck)


def test_a_deck_netlisted_without_pdk_root_fails_the_model_check(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    deck = netlist(tmp_path, environment=environment)
    with pytest.raises(AssertionError, match="no section"):
        check_models(deck)


# limits

@pytest.mark.parametrize("figures", [
    {"iz_ix": 0.9501, "vx_vy_mv": 9.99},
    {"iz_ix": 1.0499, "vx_vy_mv": -9.99},
])
def test_figures_just_inside_the_limits_pass(figures):
    assert judge(figures) == []


@pytest.mark.parametrize("figures, message", [
    ({"iz_ix": 0.9499, "vx_vy_mv": 0.0}, "Iz/Ix"),
    ({"iz_ix": 1.0501, "vx_vy_mv": 0.0}, "Iz/Ix"),
    ({"iz_ix": 1.0, "vx_vy_mv": 10.01}, "Vx - Vy"),
    ({"iz_ix": 1.0, "vx_vy_mv": -10.01}, "Vx - Vy"),
])
def test_figures_just_past_a_limit_fail(figures, message):
    failures = judge(figures)
    assert len(failures) == 1 and failures[0].startswith(message)


def test_figures_that_are_not_numbers_fail():
    assert len(judge({"iz_ix": float("nan"), "vx_vy_mv": float("nan")})) == 2


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="no figure printed for iz_ix"):
        spice.figures("vx_vy_mv = -2.5e-01\n", FIGURES)
    with pytest.raises(ValueError, match="garbled"):
        spice.figures("vx_vy_mv = -2.5e-01\niz_ix = nan(\n", FIGURES)


def test_a_deck_without_the_schematic_netlist_fails(tmp_path):
    netlist(tmp_path)
    with pytest.raises(spice.SimulationError):
        simulate(tmp_path, write_netlist=False)


# missing tools

@pytest.mark.parametrize("name", ["xschem", "ngspice"])
def test_a_missing_tool_fails_and_never_skips(monkeypatch, tmp_path, name):
    monkeypatch.setenv("PATH", str(tmp_path))

    # a skip is an exception too, and pytest.raises would let it through as a skipped test
    try:
        if name == "xschem":
            netlist(tmp_path)
        else:
            simulate(tmp_path, write_netlist=False)
    except BaseException as error:
        outcome = error
    else:
        outcome = None
    assert type(outcome) is pytest.fail.Exception, repr(outcome)
    assert f"{name} is not on PATH" in str(outcome)
