"""Enable threshold testbench on a stand-in amplifier"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["rise_v", "fall_v", "low_margin_mv", "high_margin_mv"]


def run_threshold(folder, threshold1, threshold2, vdd=1.8):
    """Run benches/threshold.sp with the amplifier replaced by stages that switch at the given fractions of vdd."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "threshold.sp").read_text()
    stand_in = ROOT / "tests" / "cases" / "enable_switch.spice"
    parameters = f".param vdd={vdd} threshold1={threshold1} threshold2={threshold2} current1=3.4m current2=4.2m"

    # swap the amplifier's netlists for the stand-in, keep the board
    deck = deck.replace(".include $ROOT/ip/lna_core.spice\n", parameters + "\n")
    deck = deck.replace(".include $ROOT/ip/lna.spice\n", f".include {stand_in}\n")
    deck = deck.replace("$ROOT", str(ROOT))
    assert stand_in.name in deck and parameters in deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    print(f"running the threshold testbench with stages at {threshold1} and {threshold2} vdd")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)

    # keep only the figures printed with a number
    printed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in NAMES:
            printed[match.group(1)] = float(match.group(2))
    return printed


def test_threshold_known_answer(tmp_path):
    printed = run_threshold(tmp_path, 0.38, 0.46)

    # the later stage rising, the earlier one falling, against 0.63 V and 0.9 V
    assert printed["rise_v"] == pytest.approx(0.46 * 1.8, abs=1e-3)
    assert printed["fall_v"] == pytest.approx(0.38 * 1.8, abs=1e-3)
    assert printed["low_margin_mv"] == pytest.approx(1000 * (0.38 - 0.35) * 1.8, abs=1.0)
    assert printed["high_margin_mv"] == pytest.approx(1000 * (0.5 - 0.46) * 1.8, abs=1.0)


def test_threshold_stages_swapped(tmp_path):
    printed = run_threshold(tmp_path, 0.47, 0.36, vdd=1.98)
    assert printed["rise_v"] == pytest.approx(0.47 * 1.98, abs=1e-3)
    assert printed["fall_v"] == pytest.approx(0.36 * 1.98, abs=1e-3)
    assert printed["low_margin_mv"] == pytest.approx(1000 * 0.01 * 1.98, abs=1.0)
    assert printed["high_margin_mv"] == pytest.approx(1000 * 0.03 * 1.98, abs=1.0)


def test_threshold_outside_margin_is_negative(tmp_path):
    printed = run_threshold(tmp_path, 0.30, 0.52)
    assert printed["low_margin_mv"] == pytest.approx(-90, abs=1.0)
    assert printed["high_margin_mv"] == pytest.approx(-36, abs=1.0)


def test_threshold_missing_crossing_prints_nothing(tmp_path):
    # the output stage never reaches half its current within the ramp
    printed = run_threshold(tmp_path, 0.40, 0.70)
    assert not printed
