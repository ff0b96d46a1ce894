"""Reduce the power sweep of the differential LNA"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ocarina import rf  # noqa: E402
from sweep_post import compression_point  # noqa: E402

# stepped tone of benches/diff/sweep.sp
FREQUENCY = 2.44e9
CYCLES, LEVELS, START_DBM = 40, 36, -37
WINDOW = 16

# peak differential EMF of 1 mW available from 100 ohm
EMF_PEAK_1MW = math.sqrt(8 * 100 * 1e-3)


def gains(time, signal, scale):
    """Gain of each level in dB, the fundamental of a differential node times scale over the peak EMF."""
    period = 1 / FREQUENCY
    if time[-1] < LEVELS * CYCLES * period * (1 - 1e-6):
        raise rf.OutputError("sweep ends before its last level")
    result = []
    for level in range(LEVELS):
        end = (level + 1) * CYCLES * period
        inside = time <= end * (1 + 1e-9)
        source_peak = EMF_PEAK_1MW * 10 ** ((START_DBM + level) / 20)
        amplitude = rf.tone_amplitude(time[inside], signal[inside], FREQUENCY, WINDOW)
        if not amplitude > 0:
            raise rf.OutputError(f"no tone at the output at {START_DBM + level} dBm")
        result.append(20 * math.log10(scale * amplitude / source_peak))
    return np.array(result)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    power = START_DBM + np.arange(LEVELS)
    names = ["v(rf_outp)", "v(rf_outn)", "v(xlna.g2p)", "v(xlna.g2n)"]
    time, vectors = rf.read_wrdata(folder / "sweep.txt", names)

    # transducer gain into the 100 ohm differential load, and stage 1 at the two g2
    gain = gains(time, vectors["v(rf_outp)"] - vectors["v(rf_outn)"], 2)
    stage1 = gains(time, vectors["v(xlna.g2p)"] - vectors["v(xlna.g2n)"], 1)
    for level in range(LEVELS):
        print(f"# {power[level]:6.1f} dBm  gain {gain[level]:7.3f} dB  stage 1 {stage1[level]:7.3f} dB")
    print(f"gain_db = {gain[0]:.3f}")
    print(f"ip1db_dbm = {compression_point(power, gain):.3f}")
    print(f"stage1_ip1db_dbm = {compression_point(power, stage1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"sweep_post: {error}")
