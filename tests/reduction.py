"""Run a test deck or a testbench reduction on a folder"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def simulate(case, folder, **values):
    """Fill in a test deck, run ngspice on it in folder and return the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / case).read_text()
    for name, value in values.items():
        deck = deck.replace("{" + name + "}", str(value))
    assert "{" not in deck, f"{case}: a value is not filled in"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    print(f"running ngspice on {case} {values}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_post(script, folder, arguments=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values
