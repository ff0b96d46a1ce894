"""RF code tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from ocarina import rf  # noqa: E402
from reduction import figures, run_post, simulate  # noqa: E402

START, STOP, POINTS = 0.1e9, 20e9, 1991



# pad at both ends of the temperature range and at room temperature
@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_pad_known_answer(tmp_path, celsius):
    folder = simulate("pad.sp", tmp_path, temperature=celsius, port1="p1", port2="p2")
    frequency, s = rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    s21 = rf.db(rf.at_frequency(frequency, s[:, 1, 0], 2.44e9))
    assert s21 == pytest.approx(-6.0206, abs=0.002)
    assert np.max(rf.db(s[:, 0, 0])) < -40
    assert np.max(rf.db(s[:, 1, 1])) < -40

    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + 3 * kelvin / 290)
    noise = rf.read_input_noise(folder / "noise.txt", 2.44e9)
    assert rf.noise_figure_db(noise) == pytest.approx(expected, abs=0.02)

    # the bench's own reduction on the same output
    result = run_post("rf_post.py", folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["s21_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["nf_db"] == pytest.approx(expected, abs=0.02)
    assert printed["k_min"] > 1
    assert printed["delta_max"] == pytest.approx(0.25, abs=1e-3)
    assert printed["k_wide_min"] == pytest.approx(2.125, abs=1e-3)
    assert printed["mu_min"] == pytest.approx(4.0, abs=1e-2)


def test_pad_swapped(tmp_path):
    forward = simulate("pad.sp", tmp_path / "forward", temperature=27, port1="p1", port2="p2")
    reverse = simulate("pad.sp", tmp_path / "reverse", temperature=27, port1="p2", port2="p1")
    _, s_forward = rf.read_sparameters(forward / "sparameters.txt", START, STOP, POINTS)
    _, s_reverse = rf.read_sparameters(reverse / "sparameters.txt", START, STOP, POINTS)
    assert np.allclose(s_reverse, rf.swap_ports(s_forward), atol=1e-6)


def unequal_expected():
    """S-parameters of tests/cases/unequal.sp by nodal analysis, port 1 on the input."""
    conductance = np.zeros((4, 4))
    x, y, a, b = range(4)

    def resistor(n1, n2, ohm):
        for i, j, sign in ((n1, n1, 1), (n2, n2, 1), (n1, n2, -1), (n2, n1, -1)):
            if i is not None and j is not None:
                conductance[i, j] += sign / ohm

    resistor(x, a, 30)
    resistor(a, None, 200)
    resistor(b, None, 100)
    resistor(b, y, 20)
    resistor(a, b, 1000)

    # 20 mS from ground into b, controlled by v(a)
    conductance[b, a] -= 20e-3

    ports, inner = [x, y], [a, b]
    y_ports = (conductance[np.ix_(ports, ports)]
               - conductance[np.ix_(ports, inner)] @ np.linalg.solve(conductance[np.ix_(inner, inner)],
                                                                       conductance[np.ix_(inner, ports)]))
    identity = np.eye(2)
    return (identity - 50 * y_ports) @ np.linalg.inv(identity + 50 * y_ports)


def test_unequal_two_port_both_orders(tmp_path):
    expected = unequal_expected()
    assert len({round(abs(value), 3) for value in expected.ravel()}) == 4

    forward = simulate("unequal.sp", tmp_path / "forward", port1="p1", port2="p2")
    _, s_forward = rf.read_sparameters(forward / "sparameters.txt", START, STOP, POINTS)
    assert np.allclose(s_forward[0], expected, atol=1e-6)

    reverse = simulate("unequal.sp", tmp_path / "reverse", port1="p2", port2="p1")
    _, s_reverse = rf.read_sparameters(reverse / "sparameters.txt", START, STOP, POINTS)
    assert np.allclose(s_reverse[0], rf.swap_ports(expected), atol=1e-6)

    # the bench's reduction follows the ports too
    printed_forward = figures(fake_noise_and_post(forward).stdout)
    printed_reverse = figures(fake_noise_and_post(reverse).stdout)
    assert printed_forward["s21_db"] == pytest.approx(rf.db(expected[1, 0]), abs=1e-3)
    assert printed_forward["s11_db"] == pytest.approx(rf.db(expected[0, 0]), abs=1e-3)
    assert printed_reverse["s21_db"] == pytest.approx(printed_forward["s12_db"], abs=1e-3)
    assert printed_reverse["s11_db"] == pytest.approx(printed_forward["s22_db"], abs=1e-3)


def fake_noise_and_post(folder):
    """The unequal two-port has no noise run, so give the reduction a known one."""
    (folder / "noise.txt").write_text(" frequency inoise_spectrum\n 2.44e9 1e-9\n")
    result = run_post("rf_post.py", folder)
    assert result.returncode == 0, result.stderr
    return result


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_worst_in_band(worst_at):
    frequency = np.array([2.39e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.49e9])
    values = np.array([0.0, -12.0, -15.0, -20.0, -14.0, -13.0, 0.0])
    if worst_at == "first":
        values[1] = -6.5
    else:
        values[5] = -6.5
    assert rf.in_band(frequency, values, 2.40e9, 2.48e9, max) == -6.5
    assert rf.in_band(frequency, -values, 2.40e9, 2.48e9, min) == 6.5


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_largest_difference_in_band(worst_at):
    print(f"checking the largest vector difference with its worst point {worst_at} in band")
    frequency = np.array([2.39e9, 2.40e9, 2.44e9, 2.48e9, 2.49e9])
    first = 0.3 * np.exp(1j * np.linspace(0, 1, 5))
    offset = np.array([0.5, 0.01, 0.02, 0.01, 0.5]) * np.exp(1j * np.array([0.0, 1.0, 2.0, 3.0, 4.0]))
    offset[1 if worst_at == "first" else 3] *= 4
    second = first + offset
    assert rf.largest_difference(frequency, first, second, 2.40e9, 2.48e9) == pytest.approx(0.04)
    assert rf.largest_difference(frequency, second, first, 2.40e9, 2.48e9) == pytest.approx(0.04)


def test_largest_difference_needs_one_grid():
    print("checking that sweeps of unequal length or with a missing value fail")
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    with pytest.raises(rf.OutputError):
        rf.largest_difference(frequency, np.zeros(3), np.zeros(2), 2.40e9, 2.48e9)
    with pytest.raises(rf.OutputError):
        rf.largest_difference(frequency, np.zeros(3), np.array([0, np.nan, 0]), 2.40e9, 2.48e9)
    with pytest.raises(rf.OutputError):
        rf.largest_difference(frequency, np.zeros(3), np.zeros(3), 2.50e9, 2.60e9)


def test_rollett_known_answer():
    # matched 6 dB pad, then a mismatched active two-port
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]], dtype=complex)
    k, delta = rf.rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)
    s = np.array([[[0.9, 0.1], [4.0, 0.9]]], dtype=complex)
    k, delta = rf.rollett(s)
    assert k[0] == pytest.approx((1 - 0.81 - 0.81 + abs(0.81 - 0.4) ** 2) / (2 * 0.4))
    assert delta[0] == pytest.approx(0.41)


def test_mu_known_answer():
    # matched pad: mu = 1 / |S12 S21|
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]], dtype=complex)
    assert rf.edwards_sinsky(s)[0] == pytest.approx(4.0)

    # unilateral amplifier: mu = 1 / |S22|, unequal on the two sides
    s = np.array([[[0.6, 0.0], [3.0, 0.2j]]], dtype=complex)
    assert rf.edwards_sinsky(s)[0] == pytest.approx(5.0)
    assert rf.edwards_sinsky(rf.swap_ports(s))[0] == pytest.approx(1 / 0.6)

    # a potentially unstable two-port reads below 1 together with K
    s = np.array([[[0.9, 0.1], [4.0, 0.9]]], dtype=complex)
    k, _ = rf.rollett(s)
    mu = rf.edwards_sinsky(s)[0]
    delta = 0.81 - 0.4
    assert mu == pytest.approx(0.19 / (abs(0.9 - delta * 0.9) + 0.4))
    assert mu < 1 and k[0] < 1


def test_tone_known_answer():
    frequency = 2.44e9
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 30e-9, 20000))
    time[0], time[-1] = 0.0, 30e-9
    signal = 0.05 + 0.125 * np.sin(2 * np.pi * frequency * time + 0.7) + 0.04 * np.sin(4 * np.pi * frequency * time)
    assert rf.tone_amplitude(time, signal, frequency, 24) == pytest.approx(0.125, rel=2e-3)
    assert rf.tone_amplitude(time, 2 * signal, frequency, 24) == pytest.approx(0.25, rel=2e-3)
    assert rf.tone_amplitude(time, -signal, frequency, 24) == pytest.approx(0.125, rel=2e-3)
    with pytest.raises(rf.OutputError):
        rf.tone_amplitude(time, signal, frequency, 100)


def test_tone_bench_through_pad(tmp_path):
    folder = simulate("pad_tone.sp", tmp_path)
    result = run_post("tone_post.py", folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(-6.0206, abs=0.02)


def test_truncated_output_fails(tmp_path):
    folder = simulate("pad.sp", tmp_path, temperature=27, port1="p1", port2="p2")
    text = (folder / "sparameters.txt").read_text()

    # cut at a whole row
    lines = text.splitlines(keepends=True)
    (folder / "sparameters.txt").write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(rf.OutputError, match="frequencies"):
        rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    assert run_post("rf_post.py", folder).returncode != 0

    # cut inside a row
    (folder / "sparameters.txt").write_text(text[: len(text) // 2 + 17])
    with pytest.raises(rf.OutputError, match="columns"):
        rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    assert run_post("rf_post.py", folder).returncode != 0


def test_garbled_output_fails(tmp_path):
    folder = simulate("pad.sp", tmp_path, temperature=27, port1="p1", port2="p2")
    lines = (folder / "sparameters.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[3] = "1.2.3e-1"
    lines[10] = " ".join(fields)
    (folder / "sparameters.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.OutputError, match="not a number"):
        rf.read_sparameters(folder / "sparameters.txt", START, STOP, POINTS)
    assert run_post("rf_post.py", folder).returncode != 0

    (folder / "noise.txt").write_text(" frequency inoise_spectrum\n 2.44e9 nan\n")
    with pytest.raises(rf.OutputError):
        rf.read_input_noise(folder / "noise.txt", 2.44e9)


def test_missing_output_fails(tmp_path):
    with pytest.raises(rf.OutputError, match="no such"):
        rf.read_sparameters(tmp_path / "sparameters.txt", START, STOP, POINTS)
    result = run_post("rf_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such" in result.stderr
    assert run_post("tone_post.py", tmp_path).returncode != 0
