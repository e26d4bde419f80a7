import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_planted():
    assert [path.name for path in PATCHES] == ["cut_guard_ring.patch", "example_open_tail.patch",
                                              "half_z_mirror.patch", "no_startup.patch",
                                              "open_cascode_feedback.patch", "veriloga_iz_reversed.patch",
                                              "veriloga_rx_doubled.patch"]


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_tree(path):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
