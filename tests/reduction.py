"""Run a testbench reduction on a folder"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
