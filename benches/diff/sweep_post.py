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
from sweep_post import LEVELS, compression_point, gains  # noqa: E402

# stepped tone of benches/diff/sweep.sp, at the frequency, level count and step of benches/sweep.sp
START_DBM = -37

# peak differential EMF of 1 mW available from 100 ohm
EMF_PEAK_1MW = math.sqrt(8 * 100 * 1e-3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    power = START_DBM + np.arange(LEVELS)
    names = ["v(rf_outp)", "v(rf_outn)", "v(xlna.g2p)", "v(xlna.g2n)"]
    time, vectors = rf.read_wrdata(folder / "sweep.txt", names)

    # transducer gain into the 100 ohm differential load, and stage 1 at the two g2
    gain = gains(time, vectors["v(rf_outp)"] - vectors["v(rf_outn)"], 2, START_DBM, EMF_PEAK_1MW)
    stage1 = gains(time, vectors["v(xlna.g2p)"] - vectors["v(xlna.g2n)"], 1, START_DBM, EMF_PEAK_1MW)
    for level in range(LEVELS):
        print(f"# {power[level]:6.1f} dBm  gain {gain[level]:7.3f} dB  stage 1 {stage1[level]:7.3f} dB")
    print(f"gain_db = {gain[0]:.3f}")
    print(f"ip1db_dbm = {compression_point(power, gain):.3f}")
    print(f"stage1_ip1db_dbm = {compression_point(power, stage1):.3f}")


if __name__ == "__main__":
    rf.run_reduction("sweep_post", main)
