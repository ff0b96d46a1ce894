"""Reduce the rf testbench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9

# sweep of benches/rf.sp, and the top of the stability rows
START, STOP, POINTS = 0.1e9, 20e9, 1991
LOCKED_STOP = 10e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, s = rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    k, delta = rf.rollett(s)
    mu = rf.edwards_sinsky(s)
    noise = rf.read_input_noise(folder / "noise.txt", CENTRE)

    figures = {
        "s21_db": rf.db(rf.at_frequency(frequency, s[:, 1, 0], CENTRE)),
        "s11_db": rf.in_band(frequency, rf.db(s[:, 0, 0]), *BAND, max),
        "s12_db": rf.in_band(frequency, rf.db(s[:, 0, 1]), *BAND, max),
        "s22_db": rf.in_band(frequency, rf.db(s[:, 1, 1]), *BAND, max),
        "k_min": rf.in_band(frequency, k, START, LOCKED_STOP, min),
        "delta_max": rf.in_band(frequency, delta, START, LOCKED_STOP, max),
        "k_wide_min": rf.in_band(frequency, k, START, STOP, min),
        "mu_min": rf.in_band(frequency, mu, START, STOP, min),
        "nf_db": rf.noise_figure_db(noise),
    }
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_reduction("rf_post", main)
