"""Reduce the tone testbench of the differential LNA"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from ocarina import rf  # noqa: E402

# differential source of benches/diff/tone.sp
FREQUENCY = 2.44e9
SOURCE_PEAK = 28.284e-3
CYCLES = 24


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'tone.txt'}", file=sys.stderr)
    time, vectors = rf.read_wrdata(folder / "tone.txt", ["v(rf_outp)", "v(rf_outn)"])
    output = vectors["v(rf_outp)"] - vectors["v(rf_outn)"]
    output_peak = rf.tone_amplitude(time, output, FREQUENCY, CYCLES)
    if output_peak <= 0:
        raise rf.OutputError("no differential tone at the output")

    # transducer gain into the matched 100 ohm load
    gain = 20 * math.log10(2 * output_peak / SOURCE_PEAK)
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    rf.run_reduction("tone_post", main)
