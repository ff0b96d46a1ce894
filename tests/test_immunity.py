"""Reduction of the immunity testbenches"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from reduction import figures, run_post, simulate  # noqa: E402

POST = "immunity_post.py"
GRID = "lin 81 2.40g 2.48g"
RUNS = ["signal", "bounce", "supply"]

# the known network: 100 ohm from the EMF, 400 ohm from the bounce node, 0.1 pF from the supply, 50 ohm load
SIGNAL_OHM, BOUNCE_OHM, SUPPLY_FARAD, LOAD_OHM = 100.0, 400.0, 0.1e-12, 50.0


def supply_ohm(frequency):
    return 1 / (2 * math.pi * frequency * SUPPLY_FARAD)


def known(folder, sweep=GRID):
    return simulate("immunity_known.sp", folder, sweep=sweep)


def read_table(path):
    lines = path.read_text().splitlines()
    return lines[0], np.array([[float(field) for field in line.split()] for line in lines[1:]])


def write_table(path, header, table):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in table))


def test_known_rejections(tmp_path):
    print("checking both rejections and the signal gain of the known network")
    result = run_post(POST, known(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["bounce_rejection_db", "supply_rejection_db", "signal_gain_db"]

    # every path drives the same node, so each rejection is the ratio of its path's impedance to the EMF's
    assert printed["bounce_rejection_db"] == pytest.approx(12.0412, abs=1e-3)
    assert 20 * math.log10(BOUNCE_OHM / SIGNAL_OHM) == pytest.approx(12.0412, abs=1e-4)

    # the capacitor's path is weakest at the top of the band
    assert printed["supply_rejection_db"] == pytest.approx(16.1474, abs=1e-3)
    assert 20 * math.log10(supply_ohm(2.48e9) / SIGNAL_OHM) == pytest.approx(16.1474, abs=1e-4)
    assert 20 * math.log10(supply_ohm(2.44e9) / SIGNAL_OHM) > 16.28

    # divider of the EMF's 100 ohm against the other three paths at 2.44 GHz
    admittance = 1 / SIGNAL_OHM + 1 / BOUNCE_OHM + 1 / LOAD_OHM + 1j * 2 * math.pi * 2.44e9 * SUPPLY_FARAD
    gain = 20 * math.log10(abs((1 / SIGNAL_OHM) / admittance))
    assert gain == pytest.approx(-10.2473, abs=1e-4)
    assert printed["signal_gain_db"] == pytest.approx(gain, abs=1e-3)


def test_balanced_output_is_capped(tmp_path):
    print("checking that a bounce that never reaches the output prints the 200 dB cap")
    known(tmp_path)
    header, table = read_table(tmp_path / "bounce.txt")
    table[:, 1:3] = 0
    write_table(tmp_path / "bounce.txt", header, table)
    result = run_post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["bounce_rejection_db"] == 200.0
    assert printed["supply_rejection_db"] == pytest.approx(16.1474, abs=1e-3)


@pytest.mark.parametrize("run", RUNS)
def test_missing_run_fails(tmp_path, run):
    print(f"checking that an output without its {run} run stops the reduction")
    known(tmp_path)
    (tmp_path / f"{run}.txt").unlink()
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert f"{run}.txt: no such" in result.stderr
    assert result.stdout == ""


def test_truncated_or_garbled_run_fails(tmp_path):
    print("checking that a cut, short or garbled run stops the reduction")
    known(tmp_path)
    path = tmp_path / "supply.txt"
    text = path.read_text()
    lines = text.splitlines(keepends=True)

    # cut inside a row
    path.write_text(text[: len(text) // 2 + 13])
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr
    assert result.stdout == ""

    # whole rows, the last ten left out
    path.write_text("".join(lines[:-10]))
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert "71 points" in result.stderr

    # a number that does not parse
    fields = lines[20].split()
    fields[3] = "1.2.3e-1"
    path.write_text("".join(lines[:20]) + " ".join(fields) + "\n" + "".join(lines[21:]))
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""

    # header alone
    path.write_text(lines[0])
    assert run_post(POST, tmp_path).returncode != 0


@pytest.mark.parametrize("sweep", ["lin 41 2.40g 2.48g", "lin 81 2.39g 2.47g", "dec 81 2.40g 2.48g"])
def test_other_grid_fails(tmp_path, sweep):
    print(f"checking that a sweep of {sweep} is refused")
    result = run_post(POST, known(tmp_path, sweep))
    assert result.returncode != 0
    assert "sweep of" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("run, source", [("bounce", 3), ("supply", 5), ("signal", 7)])
def test_source_left_on_fails(tmp_path, run, source):
    print(f"checking that a second source left on in the {run} run stops the reduction")
    known(tmp_path)
    header, table = read_table(tmp_path / f"{run}.txt")
    table[:, source] = 1
    write_table(tmp_path / f"{run}.txt", header, table)
    result = run_post(POST, tmp_path)
    assert result.returncode != 0
    assert "is not 0 V" in result.stderr
    assert result.stdout == ""
