"""Power sweep reduction of the differential variant"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from reduction import figures, run_post  # noqa: E402

# stepped tone of benches/diff/sweep.sp
FREQUENCY = 2.44e9
CYCLES, LEVELS, START_DBM = 40, 36, -37
HEADER = "time v(rf_outp) v(rf_outn) v(xlna.g2p) v(xlna.g2n)"


def stepped_tone():
    """Time, available power and peak differential EMF of the stepped tone, 64 points a cycle."""
    points = 64
    time = np.arange(LEVELS * CYCLES * points + 1) / (points * FREQUENCY)
    level = np.minimum((time * FREQUENCY / CYCLES).astype(int), LEVELS - 1)
    power = START_DBM + level
    return time, power, np.sqrt(8 * 100 * 1e-3) * 10 ** (power / 20)


def write_sweep(folder, columns):
    np.savetxt(folder / "sweep.txt", np.column_stack(columns), header=HEADER, comments=" ")


def sweep_columns(output_sign=-1):
    """A 20 dB amplifier compressing from -18 dBm and a stage 1 of 3 dB compressing from -14 dBm."""
    time, power, emf = stepped_tone()
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    gain = 20 - np.maximum(0, power + 18) * 0.25
    output = emf / 2 * 10 ** (gain / 20) * carrier
    stage1 = emf * 10 ** ((3 - np.maximum(0, power + 14) * 0.5) / 20) * np.cos(2 * np.pi * FREQUENCY * time)
    return [time, output / 2, output_sign * output / 2, stage1 / 2, -stage1 / 2]


def run(folder):
    print(f"reducing the differential sweep in {folder}")
    return run_post("diff/sweep_post.py", folder)


def test_known_compression(tmp_path):
    # a gain of 20 dB that falls 0.25 dB per dB above -18 dBm is 1 dB down at -14 dBm
    write_sweep(tmp_path, sweep_columns())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert printed["ip1db_dbm"] == pytest.approx(-14.0, abs=0.05)
    assert printed["stage1_ip1db_dbm"] == pytest.approx(-12.0, abs=0.05)


def test_in_phase_outputs_fail(tmp_path):
    # equal outputs on both pins carry no differential tone
    write_sweep(tmp_path, sweep_columns(output_sign=1))
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_or_cut(tmp_path):
    columns = sweep_columns()
    write_sweep(tmp_path, [column[: len(column) // 2] for column in columns])
    assert run(tmp_path).returncode != 0

    np.savetxt(tmp_path / "sweep.txt", np.column_stack(columns[:4]),
               header="time v(rf_outp) v(rf_outn) v(xlna.g2p)", comments=" ")
    assert run(tmp_path).returncode != 0

    (tmp_path / "sweep.txt").unlink()
    assert run(tmp_path).returncode != 0
