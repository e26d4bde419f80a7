import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRITE = "from crocus.cccii import schematic; print(schematic.netlist(), end='')"


class PlantError(Exception):
    pass


def committed(folder):
    """crocus/ as committed, unpacked in folder, so that edits in the working tree do not count."""
    archive = subprocess.run(["git", "archive", "HEAD", "crocus"], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-f", "-", "-C", str(folder)], input=archive.stdout, check=True)
    return folder


def patched(patch, folder):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise PlantError(f"{patch.name} does not apply: {result.stderr.strip()}")
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)
    return folder


def netlist(folder):
    """The schematic netlist of cccii_p that the generator in folder writes."""
    # -c puts folder ahead of the installed crocus on the path
    result = subprocess.run([sys.executable, "-c", WRITE], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise PlantError(f"no netlist from {folder}: {result.stderr.strip()}")
    return result.stdout
