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

# Cap the mode conversion at 200 dB, so that exactly balanced halves print a finite figure.
CONVERSION_CAP_DB = 200.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, s = rf.read_four_port(folder / "sparameters.txt", START, STOP, POINTS)
    sdd, scc, sdc, _ = rf.mixed_mode(frequency, s)
    k, delta = rf.rollett(sdd)
    cm_k, cm_delta = rf.rollett(scc)
    noise = rf.read_input_noise(folder / "noise.txt", CENTRE)

    # gain over the conversion of common mode into the differential output
    sdd21 = abs(rf.at_frequency(frequency, sdd[:, 1, 0], CENTRE))
    sdc21 = abs(rf.at_frequency(frequency, sdc[:, 1, 0], CENTRE))
    conversion = min(rf.db(sdd21) - rf.db(max(sdc21, np.finfo(float).tiny)), CONVERSION_CAP_DB)

    figures = {
        "s21_db": rf.db(sdd21),
        "s11_db": rf.in_band(frequency, rf.db(sdd[:, 0, 0]), *BAND, max),
        "s12_db": rf.in_band(frequency, rf.db(sdd[:, 0, 1]), *BAND, max),
        "s22_db": rf.in_band(frequency, rf.db(sdd[:, 1, 1]), *BAND, max),
        "k_min": rf.in_band(frequency, k, START, LOCKED_STOP, min),
        "delta_max": rf.in_band(frequency, delta, START, LOCKED_STOP, max),
        "k_wide_min": rf.in_band(frequency, k, START, STOP, min),
        "delta_wide_max": rf.in_band(frequency, delta, START, STOP, max),
        "cm_k_min": rf.in_band(frequency, cm_k, START, STOP, min),
        "cm_delta_max": rf.in_band(frequency, cm_delta, START, STOP, max),
        "conversion_db": conversion,
        "scc21_db": rf.db(rf.at_frequency(frequency, scc[:, 1, 0], CENTRE)),
        "nf_db": rf.differential_noise_figure_db(noise),
    }
    for name, value in figures.items():
        print(f"{name} = {float(value):.4f}")


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"rf_post: {error}")
