"""Reduce the differential package testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ocarina import rf  # noqa: E402

# sweep of benches/diff/package.sp
START, STOP, POINTS = 0.1e9, 20e9, 1991


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, s = rf.read_four_port(folder / "sparameters.txt", START, STOP, POINTS)
    sdd, scc, _, _ = rf.mixed_mode(frequency, s)
    k, _ = rf.rollett(sdd)
    cm_k, cm_delta = rf.rollett(scc)
    figures = {
        "k_min": rf.in_band(frequency, k, START, STOP, min),
        "cm_k_min": rf.in_band(frequency, cm_k, START, STOP, min),
        "cm_delta_max": rf.in_band(frequency, cm_delta, START, STOP, max),
        "cm_k_frequency_ghz": frequency[int(cm_k.argmin())] / 1e9,
    }
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_reduction("package_post", main)
