import re
import tomllib
from pathlib import Path

import pytest

from crocus.cccii import schematic

ROOT = Path(__file__).resolve().parent.parent
CELL = "cccii_p"
LIMITS = tomllib.loads((ROOT / "signoff" / f"{CELL}.limits.toml").read_text())
CONFIG = tomllib.loads((ROOT / "signoff" / f"{CELL}.toml").read_text())


def deck_of(entry):
    """The deck of a bench entry: its own, or the one that benches/seeded.py runs."""
    if "deck" in entry:
        return entry["deck"]
    words = entry.get("command", "").split()
    if "benches/seeded.py" in words[:-1]:
        return f"benches/{words[words.index('benches/seeded.py') + 1]}.sp"
    return None


DECKS = {entry["name"]: deck_of(entry) for entry in CONFIG.get("bench", []) if deck_of(entry)}
FIGURES = sorted({row["figure"] for row in LIMITS["spec"] if row["figure"].split(".")[0] != CELL})


def read_deck(name):
    assert name in DECKS, f"no [[bench]] entry named {name}"
    path = ROOT / DECKS[name]
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def control_block(text):
    match = re.search(r"(?ims)^\.control\b(.*?)^\.endc\b", text)
    assert match, "the deck has no .control block"
    return match[1]


def printed_names(text):
    """Names that the deck writes as 'name = number': print, echo and meas results."""
    names = set()
    for line in control_block(text).splitlines():
        words = line.split()
        if words[:1] == ["print"]:
            names.update(word for word in words[1:] if re.fullmatch(r"\w+", word))
        elif words[:1] == ["echo"]:
            names.update(re.findall(r"(\w+) = ", line))
    names.update(re.findall(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", text))
    return names


# figures of the specification

@pytest.mark.parametrize("figure", FIGURES)
def test_figure_is_printed_by_its_deck(figure):
    bench, name = figure.split(".")
    assert name in printed_names(read_deck(bench)), f"{DECKS[bench]} never prints {name}"


def test_every_deck_has_an_entry():
    decks = {path.relative_to(ROOT).as_posix() for path in (ROOT / "benches").glob("*.sp")}
    assert decks == set(DECKS.values())
    assert {figure.split(".")[0] for figure in FIGURES} <= set(DECKS)


# what signoff supplies

@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_loads_no_models_temperature_seed_or_cell(name):
    text = read_deck(name)
    circuit = [line.strip() for line in text.splitlines()[1:]]
    assert not [line for line in circuit if re.match(r"(?i)\.(lib|inc)", line)]
    assert not [line for line in circuit if re.match(r"(?i)\.temp\b", line) or re.search(r"(?i)\btemp\s*=", line)]
    assert not re.search(r"(?i)seed", text)
    assert not re.search(rf"(?im)^\.subckt\s+{CELL}\b", text)


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_form(name):
    text = read_deck(name)
    assert not text.splitlines()[0].startswith("."), "the first line must be the title"
    assert re.search(r"(?im)^\.param\b.*\bio\s*=", text), "no default of the parameter io"
    # a power-up ramps the supply to {vdd}
    assert re.search(r"(?im)^v\w*\s+vdd\s+0\s+(\{vdd\}|pwl\(.*\{vdd\}\))\s*$", text), "the supply does not follow {vdd}"
    assert re.search(rf"(?im)^x\w*(\s+\S+){{6}}\s+{CELL}\s*$", text), f"no instance of {CELL} with six ports"
    control_block(text)


# inner nets

def schematic_nets():
    nets = set()
    for line in schematic.netlist().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            for word in words[1:]:
                if word.startswith("sky130_fd_pr__"):
                    break
                nets.add(word)
    return nets


@pytest.mark.parametrize("name", sorted(DECKS))
def test_probed_nets_are_in_the_schematic(name):
    probed = set(re.findall(r"(?i)\bxdut\.(\w+)", read_deck(name)))
    assert not probed - schematic_nets(), f"{DECKS[name]} probes nets that {CELL} does not have"
