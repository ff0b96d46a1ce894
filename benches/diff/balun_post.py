"""Reduce the balun testbench of the differential LNA"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ocarina import rf  # noqa: E402

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9
SOURCE_OHM, LOAD_OHM = 50.0, 100.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, vectors = rf.read_wrdata(folder / "balun.txt", ["output", "common", "input", "current"])
    if len(frequency) != 81:
        raise rf.OutputError(f"{folder / 'balun.txt'}: {len(frequency)} frequencies where the sweep has 81")

    # transducer gain from the 50 ohm source into the 100 ohm differential load, for a 1 V EMF
    power_gain = np.abs(vectors["output"]) ** 2 / LOAD_OHM / (1 / (4 * SOURCE_OHM))
    impedance = vectors["input"] / vectors["current"]
    reflection = (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)
    noise = rf.read_input_noise(folder / "noise.txt", CENTRE)
    rf.print_figures({
        "gain_db": 10 * math.log10(rf.at_frequency(frequency, power_gain, CENTRE)),
        "s11_db": rf.in_band(frequency, rf.db(reflection), *BAND, max),
        "nf_db": rf.noise_figure_db(noise, SOURCE_OHM),
        "common_db": rf.in_band(frequency, rf.db(vectors["common"]) - rf.db(vectors["output"]), *BAND, max),
    })


if __name__ == "__main__":
    rf.run_reduction("balun_post", main)
