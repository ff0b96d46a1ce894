"""Reduce the power sweep"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

# stepped tone of benches/sweep.sp and benches/stage1_sweep.sp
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


# peak EMF of 1 mW available from 50 ohm
EMF_PEAK_1MW = math.sqrt(8 * 50 * 1e-3)


def gains(time, signal, scale, start_dbm=START_DBM, emf_peak_1mw=EMF_PEAK_1MW):
    """Gain of each level in dB, the fundamental at a node times scale over the source's peak EMF."""
    period = 1 / FREQUENCY
    if time[-1] < LEVELS * CYCLES * period * (1 - 1e-6):
        raise rf.OutputError("sweep ends before its last level")
    result = []
    for level in range(LEVELS):
        end = (level + 1) * CYCLES * period
        inside = time <= end * (1 + 1e-9)
        source_peak = emf_peak_1mw * 10 ** ((start_dbm + level) / 20)
        amplitude = rf.tone_amplitude(time[inside], signal[inside], FREQUENCY, WINDOW)
        if not amplitude > 0:
            raise rf.OutputError(f"no tone at the output at {start_dbm + level} dBm")
        result.append(20 * math.log10(scale * amplitude / source_peak))
    return np.array(result)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    power = START_DBM + np.arange(LEVELS)

    # the input stage alone, its output at g2
    if sys.argv[1:] == ["stage1"]:
        time, vectors = rf.read_wrdata(folder / "stage1_sweep.txt", ["v(g2)"])
        stage1 = gains(time, vectors["v(g2)"], 1)
        for level in range(LEVELS):
            print(f"# {power[level]:6.1f} dBm  stage 1 {stage1[level]:7.3f} dB")
        print(f"stage1_ip1db_dbm = {compression_point(power, stage1):.3f}")
        return
    if sys.argv[1:]:
        raise rf.OutputError(f"unknown sweep {' '.join(sys.argv[1:])}")

    # the whole LNA, and stage 1 at g2 inside it
    time, vectors = rf.read_wrdata(folder / "sweep.txt", ["v(rf_out)", "v(xlna.g2)"])
    gain = gains(time, vectors["v(rf_out)"], 2)
    stage1 = gains(time, vectors["v(xlna.g2)"], 1)
    for level in range(LEVELS):
        print(f"# {power[level]:6.1f} dBm  gain {gain[level]:7.3f} dB  stage 1 {stage1[level]:7.3f} dB")
    print(f"ip1db_dbm = {compression_point(power, gain):.3f}")
    print(f"stage1_ip1db_dbm = {compression_point(power, stage1):.3f}")


if __name__ == "__main__":
    rf.run_reduction("sweep_post", main)
