"""Reduce the differential rf testbench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ocarina import rf  # noqa: E402

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9

# sweep of benches/diff/rf.sp, and the top of the locked stability rows
START, STOP, POINTS = 0.1e9, 20e9, 1991
LOCKED_STOP = 10e9

# Cap the mode conversion and the balance at 200 dB, so that exactly balanced halves print a finite figure.
CAP_DB = 200.0


def ratio_db(wanted, unwanted):
    """Wanted over unwanted transfer in dB, capped for an unwanted transfer of zero."""
    return min(rf.db(wanted) - rf.db(max(unwanted, np.finfo(float).tiny)), CAP_DB)


def differential_figures(folder):
    """Differential-mode figures of the sweep with the differential inductance of each pair at Q = 10."""
    frequency, s = rf.read_four_port(folder / "sparameters.txt", START, STOP, POINTS)
    sdd, _, _, _ = rf.mixed_mode(frequency, s)
    k, delta = rf.rollett(sdd)
    noise = rf.read_input_noise(folder / "noise.txt", CENTRE)
    return {
        "s21_db": rf.db(rf.at_frequency(frequency, sdd[:, 1, 0], CENTRE)),
        "s11_db": rf.in_band(frequency, rf.db(sdd[:, 0, 0]), *BAND, max),
        "s12_db": rf.in_band(frequency, rf.db(sdd[:, 0, 1]), *BAND, max),
        "s22_db": rf.in_band(frequency, rf.db(sdd[:, 1, 1]), *BAND, max),
        "k_min": rf.in_band(frequency, k, START, LOCKED_STOP, min),
        "delta_max": rf.in_band(frequency, delta, START, LOCKED_STOP, max),
        "k_wide_min": rf.in_band(frequency, k, START, STOP, min),
        "delta_wide_max": rf.in_band(frequency, delta, START, STOP, max),
        "nf_db": rf.differential_noise_figure_db(noise),
    }


def common_figures(folder):
    """Common-mode, conversion and balance figures of the sweep with each winding at Q = 10."""
    frequency, s = rf.read_four_port(folder / "sparameters_winding.txt", START, STOP, POINTS)
    sdd, scc, sdc, scd = rf.mixed_mode(frequency, s)
    cm_k, cm_delta = rf.rollett(scc)
    sdd21 = abs(rf.at_frequency(frequency, sdd[:, 1, 0], CENTRE))
    return {
        "cm_k_min": rf.in_band(frequency, cm_k, START, STOP, min),
        "cm_delta_max": rf.in_band(frequency, cm_delta, START, STOP, max),
        "scc21_db": rf.db(rf.at_frequency(frequency, scc[:, 1, 0], CENTRE)),
        "conversion_db": ratio_db(sdd21, abs(rf.at_frequency(frequency, sdc[:, 1, 0], CENTRE))),
        "balance_db": ratio_db(sdd21, abs(rf.at_frequency(frequency, scd[:, 1, 0], CENTRE))),
        "winding_s21_db": rf.db(sdd21),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {**differential_figures(folder), **common_figures(folder)}
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_reduction("rf_post", main)
