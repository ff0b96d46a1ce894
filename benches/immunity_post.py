"""Reduce the immunity testbench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

CENTRE = 2.44e9

# sweep of benches/immunity.sp and benches/diff/immunity.sp
START, STOP, POINTS = 2.40e9, 2.48e9, 81

# each run's file and the node of its 1 V source
SOURCES = {"signal": "v(emf)", "bounce": "v(bounce)", "supply": "v(supply)"}

# Cap a rejection at 200 dB, so that exactly balanced halves print a finite figure.
REJECTION_CAP_DB = 200.0


def read_gain(folder, run):
    """Output over the run's own source, checked for its grid and for the other sources at zero."""
    path = folder / f"{run}.txt"
    frequency, vectors = rf.read_wrdata(path, ["output", *SOURCES.values()])
    if len(frequency) != POINTS or not np.allclose(frequency, np.linspace(START, STOP, POINTS), rtol=1e-9):
        raise rf.OutputError(f"{path}: sweep of {len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                             f"not {POINTS} from {START:g} to {STOP:g} Hz")
    for name, source in SOURCES.items():
        level = 1.0 if name == run else 0.0
        if not np.allclose(vectors[source], level, rtol=0, atol=1e-9):
            raise rf.OutputError(f"{path}: {source} is not {level:g} V across the sweep")
    return frequency, vectors["output"] / vectors[SOURCES[run]]


def rejection_db(frequency, signal, disturbance):
    """Lowest signal gain over disturbance gain in the band, capped."""
    floor = np.finfo(float).tiny
    rejection = rf.db(signal) - rf.db(np.maximum(np.abs(disturbance), floor))
    return min(rf.in_band(frequency, rejection, START, STOP, min), REJECTION_CAP_DB)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, signal = read_gain(folder, "signal")
    _, bounce = read_gain(folder, "bounce")
    _, supply = read_gain(folder, "supply")
    if np.any(np.abs(signal) == 0):
        raise rf.OutputError(f"{folder / 'signal.txt'}: the input EMF does not reach the output")

    figures = {
        "bounce_rejection_db": rejection_db(frequency, signal, bounce),
        "supply_rejection_db": rejection_db(frequency, signal, supply),
        "signal_gain_db": rf.db(rf.at_frequency(frequency, signal, CENTRE)),
    }
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_reduction("immunity_post", main)
