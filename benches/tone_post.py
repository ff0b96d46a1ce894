"""Reduce the tone testbench"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

# source of benches/tone.sp
FREQUENCY = 2.44e9
SOURCE_PEAK = 20e-3
CYCLES = 24


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = rf.read_wrdata(folder / "tone.txt", ["v(rf_out)"])
    output_peak = rf.tone_amplitude(time, vectors["v(rf_out)"], FREQUENCY, CYCLES)

    # transducer gain into the matched load
    gain = 20 * math.log10(2 * output_peak / SOURCE_PEAK)
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    rf.run_reduction("tone_post", main)
