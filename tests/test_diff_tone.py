"""Reduction of the differential tone testbench"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from reduction import figures, run_post  # noqa: E402

POST = "diff/tone_post.py"
FREQUENCY = 2.44e9


def write_tone(folder, plus, minus, names=("v(rf_outp)", "v(rf_outn)")):
    """Write a tone.txt as wrdata does, from the two output waveforms."""
    time = np.arange(30 * 64 * 24 + 1) * (30e-9 / (30 * 64 * 24))
    phase = 2 * np.pi * FREQUENCY * time
    table = np.column_stack([time, plus * np.sin(phase + 0.4), minus * np.sin(phase + 0.4)])
    header = " ".join(["time", *names])
    np.savetxt(folder / "tone.txt", table, header=header, comments=" ")


def test_known_output(tmp_path):
    # a matched through passes half the 28.284 mV EMF, 7.071 mV on each output, for 0 dB
    write_tone(tmp_path, 7.071e-3, -7.071e-3)
    result = run_post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(0.0, abs=0.01)

    # twice the swing is 6 dB more
    write_tone(tmp_path, 14.142e-3, -14.142e-3)
    assert figures(run_post(POST, tmp_path).stdout)["gain_db"] == pytest.approx(6.0206, abs=0.01)


def test_common_mode_output_is_not_gain(tmp_path):
    # both outputs in phase carry no differential tone
    write_tone(tmp_path, 14.142e-3, 14.142e-3)
    result = run_post(POST, tmp_path)
    printed = figures(result.stdout) if result.returncode == 0 else {}
    assert result.returncode != 0 or printed["gain_db"] < -100


def test_pads_through_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(ROOT / "tests" / "cases" / "pad_tone_diff.sp", tmp_path / "deck.sp")
    print("running ngspice on pad_tone_diff.sp")
    simulation = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = run_post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(-6.0206, abs=0.02)


def test_missing_or_garbled_output_fails(tmp_path):
    assert run_post(POST, tmp_path).returncode != 0

    # one output missing
    write_tone(tmp_path, 14.142e-3, -14.142e-3, names=("v(rf_outp)", "v(rf_out)"))
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert "v(rf_outn)" in result.stderr

    # cut inside a row
    write_tone(tmp_path, 14.142e-3, -14.142e-3)
    text = (tmp_path / "tone.txt").read_text()
    (tmp_path / "tone.txt").write_text(text[: len(text) // 2 + 11])
    assert run_post(POST, tmp_path).returncode != 0
