"""Reduce the package testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)

# sweep of benches/package.sp
START, STOP, POINTS = 0.1e9, 20e9, 1991


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, s = rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    k, _ = rf.rollett(s)
    figures = {
        "k_min": rf.in_band(frequency, k, START, STOP, min),
        "s21_db": rf.db(rf.at_frequency(frequency, s[:, 1, 0], CENTRE)),
        "s12_db": rf.in_band(frequency, rf.db(s[:, 0, 1]), *BAND, max),
    }
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_reduction("package_post", main)
