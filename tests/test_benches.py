"""Reductions of the design testbenches"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import sweep_post  # noqa: E402
from ocarina import rf  # noqa: E402
from reduction import figures, run_post  # noqa: E402


def test_noise_groups(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "contributions.txt", tmp_path)
    result = run_post("noise_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    factor = 1 + 1.1314e-9**2 / (4 * rf.BOLTZMANN * 290 * 50)
    assert printed["noise_factor"] == pytest.approx(factor, rel=1e-4)
    excess = factor - 1
    assert printed["f_lg"] == pytest.approx(36 / 70 * excess, rel=1e-3)
    assert printed["f_m2"] == pytest.approx(16 / 70 * excess, rel=1e-3)
    assert printed["f_m1"] == pytest.approx(9 / 70 * excess, rel=1e-3)
    assert printed["f_interstage_load"] == pytest.approx(8 / 70 * excess, rel=1e-3)
    assert printed["f_supply"] == pytest.approx(1 / 70 * excess, rel=1e-3)
    assert printed["f_other"] == 0
    shares = sum(value for name, value in printed.items() if name.startswith("f_"))
    assert shares == pytest.approx(excess, rel=1e-3)


def test_noise_missing_or_cut(tmp_path):
    assert run_post("noise_post.py", tmp_path).returncode != 0
    lines = (ROOT / "tests" / "cases" / "contributions.txt").read_text().splitlines()
    (tmp_path / "contributions.txt").write_text("\n".join(lines[:-1]) + "\n")
    result = run_post("noise_post.py", tmp_path)
    assert result.returncode != 0
    assert "no total" in result.stderr


@pytest.mark.parametrize("knee", [3, 30])
def test_compression_point(knee):
    power = -40 + np.arange(36, dtype=float)
    gain = np.full(36, 15.0)
    gain[knee:] -= 0.4 * np.arange(1, 37 - knee)
    expected = power[knee - 1] + 2.5
    assert sweep_post.compression_point(power, gain) == pytest.approx(expected)
    with pytest.raises(rf.OutputError):
        sweep_post.compression_point(power, np.full(36, 15.0))


def stepped_tone():
    """Time, available power and source peak of the tone that the sweep testbenches step, 64 points a cycle."""
    frequency, cycles, levels, start = sweep_post.FREQUENCY, sweep_post.CYCLES, sweep_post.LEVELS, sweep_post.START_DBM
    points = 64
    time = np.arange(levels * cycles * points + 1) / (points * frequency)
    level = np.minimum((time * frequency / cycles).astype(int), levels - 1)
    power = start + level
    return time, power, 0.63246 * 10 ** (power / 20)


def test_sweep_known_answer(tmp_path):
    # tone stepped as benches/sweep.sp steps it, with a 20 dB gain that compresses above -20 dBm
    frequency = sweep_post.FREQUENCY
    time, power, source = stepped_tone()
    gain = 20 - np.maximum(0, power - (-20)) * 0.25
    output = source / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * frequency * time)
    gate = source * 10 ** (3 / 20) * np.sin(2 * np.pi * frequency * time + 0.3)
    table = np.column_stack([time, output, gate])
    np.savetxt(tmp_path / "sweep.txt", table, header="time v(rf_out) v(xlna.g2)", comments=" ")

    result = run_post("sweep_post.py", tmp_path)
    assert result.returncode != 0
    assert "no 1 dB compression" in result.stderr

    # a gate that also compresses from -16 dBm
    gate = gate * 10 ** (-np.maximum(0, power - (-16)) * 0.5 / 20)
    table = np.column_stack([time, output, gate])
    np.savetxt(tmp_path / "sweep.txt", table, header="time v(rf_out) v(xlna.g2)", comments=" ")
    result = run_post("sweep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["ip1db_dbm"] == pytest.approx(-16.0, abs=0.05)
    assert printed["stage1_ip1db_dbm"] == pytest.approx(-14.0, abs=0.05)

    # a sweep cut before its last level
    np.savetxt(tmp_path / "sweep.txt", table[: len(table) // 2], header="time v(rf_out) v(xlna.g2)", comments=" ")
    assert run_post("sweep_post.py", tmp_path).returncode != 0


def write_sparameters(folder, s):
    """sparameters.txt on the grid of benches/package.sp, as wrdata writes it."""
    frequency = np.linspace(0.1e9, 20e9, 1991)
    columns = [frequency]
    for row, column in [(0, 0), (1, 0), (0, 1), (1, 1)]:
        columns += [np.real(s[:, row, column]), np.imag(s[:, row, column])]
    header = "frequency " + " ".join(f"{name} {name}" for name in ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    np.savetxt(folder / "sparameters.txt", np.column_stack(columns), header=header, comments=" ")


@pytest.mark.parametrize("where", [10, 1900])
def test_package_stability(tmp_path, where):
    print(f"checking the package reduction on a 6 dB pad with a lower K at point {where}")
    s = np.zeros((1991, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    # a reflection at one point: K = (1 - 2 |S11|^2 + |S11^2 - 0.25|^2) / 0.5
    s[where, 0, 0] = s[where, 1, 1] = 0.3
    write_sparameters(tmp_path, s)
    result = run_post("package_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["k_min"] == pytest.approx((1 - 2 * 0.09 + (0.09 - 0.25) ** 2) / 0.5, rel=1e-3)
    assert printed["s21_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert printed["s12_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_package_missing_or_cut(tmp_path):
    print("checking that a missing or cut package output fails")
    assert run_post("package_post.py", tmp_path).returncode != 0
    s = np.zeros((1991, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.5
    write_sparameters(tmp_path, s)
    lines = (tmp_path / "sparameters.txt").read_text().splitlines()
    (tmp_path / "sparameters.txt").write_text("\n".join(lines[:1000]) + "\n")
    assert run_post("package_post.py", tmp_path).returncode != 0


def test_stage1_sweep_known_answer(tmp_path):
    # tone stepped as benches/stage1_sweep.sp steps it, with a gate that compresses from -16 dBm
    frequency = sweep_post.FREQUENCY
    time, power, source = stepped_tone()
    gate = source * 10 ** ((3 - np.maximum(0, power - (-16)) * 0.5) / 20) * np.sin(2 * np.pi * frequency * time)
    table = np.column_stack([time, gate])
    np.savetxt(tmp_path / "stage1_sweep.txt", table, header="time v(g2)", comments=" ")

    print("reducing a stage 1 sweep that compresses 1 dB at -14 dBm")
    result = run_post("sweep_post.py", tmp_path, ["stage1"])
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stage1_ip1db_dbm"] == pytest.approx(-14.0, abs=0.05)

    print("checking that an unknown sweep and a garbled one are refused")
    assert run_post("sweep_post.py", tmp_path, ["stage2"]).returncode != 0
    text = (tmp_path / "stage1_sweep.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "stage1_sweep.txt").write_text("\n".join(text) + "\n")
    assert run_post("sweep_post.py", tmp_path, ["stage1"]).returncode != 0
