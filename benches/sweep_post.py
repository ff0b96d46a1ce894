"""Reduce the power sweep"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

# stepped tone of benches/sweep.sp
FREQUENCY = 2.44e9
CYCLES, LEVELS, START_DBM = 40, 36, -40
WINDOW = 16


def compression_point(power, gain):
    """Input power where the gain first falls 1 dB below its small-signal value."""
    target = gain[0] - 1
    for index in range(1, len(gain)):
        if gain[index] <= target:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return power[index - 1] + share * (power[index] - power[index - 1])
    raise rf.OutputError(f"no 1 dB compression up to {power[-1]} dBm")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, vectors = rf.read_wrdata(folder / "sweep.txt", ["v(rf_out)", "v(xlna.g2)"])
    period = 1 / FREQUENCY
    if time[-1] < LEVELS * CYCLES * period * (1 - 1e-6):
        raise rf.OutputError("sweep ends before its last level")

    power = START_DBM + np.arange(LEVELS)
    gain, stage1 = [], []
    for level in range(LEVELS):
        end = (level + 1) * CYCLES * period
        inside = time <= end * (1 + 1e-9)
        source_peak = 0.63246 * 10 ** (power[level] / 20)
        output = rf.tone_amplitude(time[inside], vectors["v(rf_out)"][inside], FREQUENCY, WINDOW)
        gate = rf.tone_amplitude(time[inside], vectors["v(xlna.g2)"][inside], FREQUENCY, WINDOW)
        gain.append(20 * math.log10(2 * output / source_peak))
        stage1.append(20 * math.log10(gate / source_peak))

    for level in range(LEVELS):
        print(f"# {power[level]:6.1f} dBm  gain {gain[level]:7.3f} dB  stage 1 {stage1[level]:7.3f} dB")
    print(f"ip1db_dbm = {compression_point(power, np.array(gain)):.3f}")
    print(f"stage1_ip1db_dbm = {compression_point(power, np.array(stage1)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"sweep_post: {error}")
