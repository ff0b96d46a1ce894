"""Differential RF code tests"""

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
CENTRE = 2.44e9

# matched T pads into 50 ohm: series and shunt resistors, and S21
PAD_6DB = {"series": 16.667, "shunt": 66.667, "s21": 0.5}
PAD_3DB = {"series": 8.5786, "shunt": 141.42, "s21": 1 / math.sqrt(2)}

# pads on the pins in the testbench's own order, and the same pads seen otherwise
STRAIGHT = {"rf_inp": "a1", "rf_outp": "a2", "rf_inn": "b1", "rf_outn": "b2"}
REVERSED = {"rf_inp": "a2", "rf_outp": "a1", "rf_inn": "b2", "rf_outn": "b1"}
CROSSED = {"rf_inp": "b1", "rf_outp": "b2", "rf_inn": "a1", "rf_outn": "a2"}
OUTPUT_CROSSED = {"rf_inp": "a1", "rf_outp": "b2", "rf_inn": "b1", "rf_outn": "a2"}



def pad_pair(folder, upper=PAD_6DB, lower=PAD_6DB, pins=STRAIGHT, celsius=27, half=0.5, driven=True,
             winding=None):
    """Run the pad pair deck with a pad on each half and read its mixed-mode two-ports.

    winding gives the upper and lower pads of the deck's second sweep, by default the same pads.
    """
    returns = {"return_p": "drive_p", "return_n": "drive_n"} if driven else {"return_p": 0, "return_n": 0}
    winding_upper, winding_lower = winding or (upper, lower)
    simulate("pad_pair.sp", folder, temperature=celsius, half=half,
             series_a=upper["series"], shunt_a=upper["shunt"], series_b=lower["series"], shunt_b=lower["shunt"],
             winding_series_a=winding_upper["series"], winding_shunt_a=winding_upper["shunt"],
             winding_series_b=winding_lower["series"], winding_shunt_b=winding_lower["shunt"],
             **pins, **returns)
    frequency, s = rf.read_four_port(folder / "sparameters.txt", START, STOP, POINTS)
    return frequency, rf.mixed_mode(frequency, s)


def unequal_pair(folder, pins):
    """Run the unequal two-port beside a pad and read its mixed-mode two-ports."""
    simulate("unequal_pair.sp", folder, **pins)
    frequency, s = rf.read_four_port(folder / "sparameters.txt", START, STOP, POINTS)
    return rf.mixed_mode(frequency, s)


def test_identical_pads(tmp_path):
    print("checking that identical 6 dB pads give Sdd21 = Scc21 = 0.5 and no conversion")
    frequency, (sdd, scc, sdc, scd) = pad_pair(tmp_path)
    assert rf.db(rf.at_frequency(frequency, sdd[:, 1, 0], CENTRE)) == pytest.approx(-6.0206, abs=0.002)
    assert np.allclose(sdd[:, 1, 0], 0.5, atol=1e-4)
    assert np.allclose(sdd[:, 0, 1], 0.5, atol=1e-4)
    assert np.allclose(scc[:, 1, 0], 0.5, atol=1e-4)
    assert np.max(np.abs(sdd[:, 0, 0])) < 1e-4
    assert np.max(np.abs(scc[:, 1, 1])) < 1e-4
    assert np.max(np.abs(sdc)) < 1e-9
    assert np.max(np.abs(scd)) < 1e-9


def test_ports_in_series_with_drive(tmp_path):
    print("checking that input ports in series with the noise drive read as ports to ground")
    pad_pair(tmp_path / "driven", PAD_6DB, PAD_3DB)
    pad_pair(tmp_path / "grounded", PAD_6DB, PAD_3DB, driven=False)
    _, driven = rf.read_four_port(tmp_path / "driven" / "sparameters.txt", START, STOP, POINTS)
    _, grounded = rf.read_four_port(tmp_path / "grounded" / "sparameters.txt", START, STOP, POINTS)
    assert np.allclose(driven[:, 3, 2], PAD_3DB["s21"], atol=1e-4)
    assert np.allclose(driven, grounded, atol=1e-12)


@pytest.mark.parametrize("sides", ["6 dB on p", "6 dB on n"])
def test_unequal_pads(tmp_path, sides):
    print(f"checking Sdd21 and Sdc21 of a 6 dB and a 3 dB pad, {sides}")
    upper, lower = (PAD_6DB, PAD_3DB) if sides == "6 dB on p" else (PAD_3DB, PAD_6DB)
    frequency, (sdd, scc, sdc, scd) = pad_pair(tmp_path, upper, lower)

    # se2gmm takes d = (p - n) / sqrt(2), so Sdc21 = (S21p - S21n) / 2
    through = (upper["s21"] + lower["s21"]) / 2
    conversion = (upper["s21"] - lower["s21"]) / 2
    assert abs(conversion) == pytest.approx(0.1036, abs=1e-4)
    assert rf.at_frequency(frequency, sdd[:, 1, 0], CENTRE) == pytest.approx(through, abs=1e-4)
    assert rf.at_frequency(frequency, sdc[:, 1, 0], CENTRE) == pytest.approx(conversion, abs=1e-4)
    assert rf.at_frequency(frequency, scd[:, 1, 0], CENTRE) == pytest.approx(conversion, abs=1e-4)
    assert rf.at_frequency(frequency, scc[:, 1, 0], CENTRE) == pytest.approx(through, abs=1e-4)


def test_halves_alone(tmp_path):
    print("checking the mixed-mode two-ports against each half measured alone")
    sdd, scc, sdc, scd = unequal_pair(tmp_path / "pair", STRAIGHT)

    # each half as a two-port, read by the tested single-ended code
    simulate("unequal.sp", tmp_path / "upper", port1="p1", port2="p2")
    _, upper = rf.read_sparameters(tmp_path / "upper" / "sparameters.txt", START, STOP, POINTS)
    lower = np.array([[0.0, 0.5], [0.5, 0.0]])
    assert abs(upper[0, 1, 0]) > 3 * abs(upper[0, 0, 1])

    assert np.allclose(sdd, (upper + lower) / 2, atol=1e-4)
    assert np.allclose(scc, (upper + lower) / 2, atol=1e-4)
    assert np.allclose(sdc, (upper - lower) / 2, atol=1e-4)
    assert np.allclose(scd, (upper - lower) / 2, atol=1e-4)


def test_swapped_pairs(tmp_path):
    print("checking the mixed-mode two-ports with the port pairs exchanged")
    straight = unequal_pair(tmp_path / "straight", STRAIGHT)
    reversed_pairs = unequal_pair(tmp_path / "reversed", REVERSED)
    crossed = unequal_pair(tmp_path / "crossed", CROSSED)
    output_crossed = unequal_pair(tmp_path / "output_crossed", OUTPUT_CROSSED)
    sdd, scc, sdc, scd = straight
    assert abs(sdd[0, 1, 0]) > 2 * abs(sdd[0, 0, 1])
    assert np.min(np.abs(sdc[:, 1, 0])) > 0.1

    # input and output pairs exchanged: every two-port reversed
    for forward, backward in zip(straight, reversed_pairs):
        assert np.allclose(backward, rf.swap_ports(forward), atol=1e-9)

    # p and n exchanged at both ends: d changes sign at both ports, c does not
    assert np.allclose(crossed[0], sdd, atol=1e-9)
    assert np.allclose(crossed[1], scc, atol=1e-9)
    assert np.allclose(crossed[2], -sdc, atol=1e-9)
    assert np.allclose(crossed[3], -scd, atol=1e-9)

    # p and n exchanged at the output alone: the differential transfer turns by 180 degrees
    sign = np.diag([1.0, -1.0])
    assert np.allclose(output_crossed[0], sign @ sdd @ sign, atol=1e-9)
    assert np.allclose(output_crossed[0][:, 1, 0], -sdd[:, 1, 0], atol=1e-9)
    assert np.allclose(output_crossed[0][:, 0, 0], sdd[:, 0, 0], atol=1e-9)
    assert np.allclose(output_crossed[1], scc, atol=1e-9)
    assert np.allclose(output_crossed[2], sign @ sdc, atol=1e-9)
    assert np.allclose(output_crossed[3], scd @ sign, atol=1e-9)


def test_conversion_only(tmp_path):
    print("checking that common mode turned into differential mode reads as Sdc21 = 1 and nothing else")
    simulate("conversion.sp", tmp_path)
    frequency, s = rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)

    # an open input doubles the incident wave, so 5 mS into 50 ohm gives 0.5
    assert np.allclose(s[:, 1, 0], 0.5, atol=1e-9)
    assert np.allclose(s[:, 3, 2], -0.5, atol=1e-9)
    assert np.allclose(s[:, 0, 1], 0, atol=1e-9)

    sdd, scc, sdc, scd = rf.mixed_mode(frequency, s)
    assert np.allclose(sdc[:, 1, 0], 1, atol=1e-9)
    assert np.allclose(sdc[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(scd, 0, atol=1e-9)
    assert np.allclose(sdd[:, 1, 0], 0, atol=1e-9)
    assert np.allclose(scc[:, 1, 0], 0, atol=1e-9)
    assert np.allclose(sdd[:, 0, 0], 1, atol=1e-9)
    assert np.allclose(scc[:, 1, 1], 1, atol=1e-9)


@pytest.mark.parametrize("celsius", [-40, 16.85, 27, 85])
def test_differential_noise_figure(tmp_path, celsius):
    print(f"checking the differential NF of the 6 dB pad pair at {celsius} C")
    pad_pair(tmp_path, celsius=celsius)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + 3 * kelvin / 290)
    noise = rf.read_input_noise(tmp_path / "noise.txt", CENTRE)
    assert rf.differential_noise_figure_db(noise) == pytest.approx(expected, abs=0.02)
    if celsius == 16.85:
        assert rf.differential_noise_figure_db(noise) == pytest.approx(6.02, abs=0.005)


def test_full_drive_understates_noise(tmp_path):
    print("checking that a drive of plus and minus one reads F - 1 four times too small")
    pad_pair(tmp_path, celsius=16.85, half=1)
    noise = rf.read_input_noise(tmp_path / "noise.txt", CENTRE)
    assert rf.differential_noise_figure_db(noise) == pytest.approx(10 * math.log10(1 + 3 / 4), abs=0.02)


def test_post_on_identical_pads(tmp_path):
    print("checking every figure of the reduction on the 6 dB pad pair at 290 K")
    pad_pair(tmp_path, celsius=16.85)
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["s21_db", "s11_db", "s12_db", "s22_db", "k_min", "delta_max", "k_wide_min",
                             "delta_wide_max", "nf_db", "cm_k_min", "cm_delta_max", "scc21_db", "conversion_db",
                             "balance_db", "winding_s21_db"]
    assert printed["s21_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["s12_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["s11_db"] < -80
    assert printed["s22_db"] < -80
    assert printed["k_min"] == pytest.approx(2.125, abs=1e-3)
    assert printed["delta_max"] == pytest.approx(0.25, abs=1e-3)
    assert printed["k_wide_min"] == pytest.approx(2.125, abs=1e-3)
    assert printed["delta_wide_max"] == pytest.approx(0.25, abs=1e-3)
    assert printed["cm_k_min"] == pytest.approx(2.125, abs=1e-3)
    assert printed["cm_delta_max"] == pytest.approx(0.25, abs=1e-3)
    assert printed["conversion_db"] == 200.0
    assert printed["balance_db"] == 200.0
    assert printed["scc21_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["winding_s21_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["nf_db"] == pytest.approx(6.02, abs=0.005)


def test_post_on_unequal_pads(tmp_path):
    print("checking the reduction's conversion, gain and NF on a 6 dB and a 3 dB pad at 290 K")
    pad_pair(tmp_path, PAD_6DB, PAD_3DB, celsius=16.85)
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    through = (PAD_6DB["s21"] + PAD_3DB["s21"]) / 2
    conversion = (PAD_3DB["s21"] - PAD_6DB["s21"]) / 2
    assert printed["s21_db"] == pytest.approx(rf.db(through), abs=0.002)
    assert printed["conversion_db"] == pytest.approx(rf.db(through / conversion), abs=0.01)
    assert printed["conversion_db"] == pytest.approx(15.31, abs=0.01)
    assert printed["balance_db"] == pytest.approx(15.31, abs=0.01)

    # each pad puts k T (1 - S21^2) into its 50 ohm load, and the EMF reaches the loads as (S21p + S21n) / 4
    gain = (PAD_6DB["s21"] + PAD_3DB["s21"]) / 4
    output_noise = 50 * (2 - PAD_6DB["s21"] ** 2 - PAD_3DB["s21"] ** 2)
    expected = 10 * math.log10(1 + output_noise / gain**2 / (4 * 100))
    assert expected == pytest.approx(4.339, abs=0.001)
    assert printed["nf_db"] == pytest.approx(expected, abs=0.01)


def test_common_mode_from_winding_sweep(tmp_path):
    print("checking that the common-mode, conversion and balance figures come from the second sweep alone")
    pad_pair(tmp_path, PAD_6DB, PAD_6DB, celsius=16.85, winding=(PAD_3DB, PAD_6DB))
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    through = (PAD_3DB["s21"] + PAD_6DB["s21"]) / 2
    conversion = (PAD_3DB["s21"] - PAD_6DB["s21"]) / 2

    # identical pads in the first sweep, a 3 dB pad on p in the second
    assert printed["s21_db"] == pytest.approx(-6.0206, abs=0.002)
    assert printed["nf_db"] == pytest.approx(6.02, abs=0.005)
    assert printed["winding_s21_db"] == pytest.approx(rf.db(through), abs=0.002)
    assert printed["scc21_db"] == pytest.approx(rf.db(through), abs=0.002)
    assert printed["conversion_db"] == pytest.approx(15.31, abs=0.01)
    assert printed["balance_db"] == pytest.approx(rf.db(through / conversion), abs=0.01)


def test_balance_and_conversion_apart(tmp_path):
    print("checking Sdd21 over Scd21 and over Sdc21 on an amplifier whose four mixed-mode gains all differ")
    simulate("balance_pair.sp", tmp_path)
    frequency, s = rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    sdd, scc, sdc, scd = rf.mixed_mode(frequency, s)
    assert np.allclose(sdd[:, 1, 0], 1, atol=1e-3)
    assert np.allclose(scd[:, 1, 0], 0.1, atol=1e-3)
    assert np.allclose(sdc[:, 1, 0], 0.01, atol=1e-3)
    assert np.allclose(scc[:, 1, 0], 0.2, atol=1e-3)

    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["balance_db"] == pytest.approx(20.0, abs=0.02)
    assert printed["conversion_db"] == pytest.approx(40.0, abs=0.2)
    assert printed["scc21_db"] == pytest.approx(-13.98, abs=0.01)
    assert printed["winding_s21_db"] == pytest.approx(0.0, abs=0.01)


def test_missing_winding_sweep_fails(tmp_path):
    print("checking that a folder without the second sweep stops the reduction")
    pad_pair(tmp_path)
    (tmp_path / "sparameters_winding.txt").unlink()
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert "sparameters_winding.txt" in result.stderr
    assert result.stdout == ""


def test_truncated_output_fails(tmp_path):
    print("checking that a short or shifted sweep or a missing vector stops the reduction")
    pad_pair(tmp_path)
    text = (tmp_path / "sparameters.txt").read_text()
    lines = text.splitlines(keepends=True)

    # fewer frequencies
    (tmp_path / "sparameters.txt").write_text("".join(lines[:-10]))
    with pytest.raises(rf.OutputError, match="frequencies"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    assert run_post("diff/rf_post.py", tmp_path).returncode != 0

    # whole count, first frequency moved
    first = lines[1].split()
    first[0] = "1.05e8"
    (tmp_path / "sparameters.txt").write_text(lines[0] + " ".join(first) + "\n" + "".join(lines[2:]))
    with pytest.raises(rf.OutputError, match="sweep runs from"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    assert run_post("diff/rf_post.py", tmp_path).returncode != 0

    # cut inside a row
    (tmp_path / "sparameters.txt").write_text(text[: len(text) // 2 + 17])
    with pytest.raises(rf.OutputError, match="columns"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    assert run_post("diff/rf_post.py", tmp_path).returncode != 0

    # fifteen vectors, S_4_4 left out
    rows = [line.split()[:-2] for line in lines]
    (tmp_path / "sparameters.txt").write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(rf.OutputError, match="S_4_4"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert "S_4_4" in result.stderr
    assert result.stdout == ""


def test_single_ended_sweep_fails(tmp_path):
    print("checking that a two-port sweep is refused as a four-port")
    simulate("pad.sp", tmp_path, temperature=27, port1="p1", port2="p2")
    with pytest.raises(rf.OutputError, match="S_1_3"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    assert run_post("diff/rf_post.py", tmp_path).returncode != 0


def test_garbled_output_fails(tmp_path):
    print("checking that a garbled number stops the reduction")
    pad_pair(tmp_path)
    lines = (tmp_path / "sparameters.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[20] = "1.2.3e-1"
    lines[10] = " ".join(fields)
    (tmp_path / "sparameters.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.OutputError, match="not a number"):
        rf.read_four_port(tmp_path / "sparameters.txt", START, STOP, POINTS)
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_noise_fails(tmp_path):
    print("checking that a missing or empty noise run stops the reduction")
    pad_pair(tmp_path)
    (tmp_path / "noise.txt").unlink()
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such" in result.stderr
    assert result.stdout == ""

    (tmp_path / "noise.txt").write_text(" frequency inoise_spectrum\n")
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_sweep_fails(tmp_path):
    print("checking that a folder without output stops the reduction")
    result = run_post("diff/rf_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such" in result.stderr
    assert result.stdout == ""
