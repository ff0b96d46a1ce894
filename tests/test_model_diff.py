"""Model of the differential LNA"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from ocarina import model, rf

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
FREQUENCY = np.array([2.0e9, 2.44e9, 3.0e9])

# a pad that halves the voltage, 6.02 dB
HALF_DB = 20 * math.log10(2)


def passive_pair(z):
    """S at 50 ohm and Cy at 290 K of a passive four-port from its Z matrix, the same at each frequency."""
    z = np.broadcast_to(np.asarray(z, dtype=complex), (len(FREQUENCY), 4, 4)).copy()
    y = np.linalg.inv(z)
    cy = 2 * BOLTZMANN * 290.0 * (y + np.conj(np.swapaxes(y, 1, 2)))
    return skrf.network.z2s(z, model.Z0), cy


def tee(series_in, series_out, shunt):
    """Z matrix of a resistive tee."""
    return np.array([[series_in + shunt, shunt], [shunt, series_out + shunt]])


def halves(first, second, common=0.0):
    """Four-port of two tees in the testbenches' port order (p input, p output, n input, n output).

    The shunt arms of both tees meet at one node, which returns to ground through common ohms.
    """
    z = np.zeros((4, 4))
    z[np.ix_([0, 1], [0, 1])] = first
    z[np.ix_([2, 3], [2, 3])] = second
    z += common * np.outer([1, 1, 1, 1], [1, 1, 1, 1])
    return z


def matched_pad():
    """Tee that halves the voltage in a 50 ohm system."""
    k = 2.0
    return tee(model.Z0 * (k - 1) / (k + 1), model.Z0 * (k - 1) / (k + 1), 2 * model.Z0 * k / (k * k - 1))


def pair_text(s, cy):
    """A pair's sp output as ngspice's wrdata writes it, every column a real and an imaginary part."""
    names = [f"{kind}_{row + 1}_{column + 1}" for kind in ["S", "Cy"] for column in range(4) for row in range(4)]
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCY):
        values = [matrix[index, row, column] for matrix in (s, cy) for column in range(4) for row in range(4)]
        lines.append(f"{frequency:.9e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values))
    return "\n".join(lines) + "\n"


def read(tmp_path, s, cy, name="pair.txt"):
    path = tmp_path / name
    path.write_text(pair_text(s, cy))
    return model.read_pair(path, "pair")


def test_differential_pad(tmp_path):
    print("checking two matched 6.02 dB pads as the halves of a differential pad")
    network = read(tmp_path, *passive_pair(halves(matched_pad(), matched_pad())))
    assert np.allclose(network.z0, model.DIFFERENTIAL_Z0)
    assert np.allclose(rf.db(network.s[:, 1, 0]), -HALF_DB, atol=1e-6)
    assert np.allclose(np.abs(network.s[:, 0, 0]), 0, atol=1e-9)
    assert np.allclose(model.noise_figure_db(network, model.DIFFERENTIAL_Z0), HALF_DB, atol=1e-6)


def test_common_return_leaves_the_differential_mode(tmp_path):
    print("checking that a resistor from the halves' common node to ground leaves the differential mode as it was")
    bare = read(tmp_path, *passive_pair(halves(matched_pad(), matched_pad())), "bare.txt")
    returned = read(tmp_path, *passive_pair(halves(matched_pad(), matched_pad(), common=30.0)), "returned.txt")
    assert np.allclose(returned.s, bare.s, atol=1e-9)
    assert np.allclose(model.noise_figure_db(returned, 100.0), model.noise_figure_db(bare, 100.0), atol=1e-6)


def test_differential_half_circuit(tmp_path):
    print("checking an unmatched tee pair against its half circuit, whose impedances double in the differential mode")
    half = tee(10.0, 40.0, 75.0)
    network = read(tmp_path, *passive_pair(halves(half, half)))
    assert np.allclose(network.z, 2 * np.broadcast_to(half, (len(FREQUENCY), 2, 2)), atol=1e-9)

    # the half circuit from 50 ohm has the noise figure of the pair from 100 ohm
    z = np.broadcast_to(half.astype(complex), (len(FREQUENCY), 2, 2))
    y = np.linalg.inv(z)
    cy = 2 * BOLTZMANN * 290.0 * (y + np.conj(np.swapaxes(y, 1, 2)))
    alone = model.block("half", FREQUENCY, skrf.network.z2s(z, model.Z0), cy)
    assert np.allclose(model.noise_figure_db(network, 100.0), model.noise_figure_db(alone, 50.0), atol=1e-6)


def test_swapped_ports(tmp_path):
    print("checking that a pair written with its inputs and outputs exchanged reads as the same pair reversed")
    half = tee(10.0, 40.0, 75.0)
    forward = read(tmp_path, *passive_pair(halves(half, half)), "forward.txt")
    reverse = read(tmp_path, *passive_pair(halves(half[::-1, ::-1], half[::-1, ::-1])), "reverse.txt")
    assert np.allclose(reverse.s, rf.swap_ports(forward.s), atol=1e-9)
    assert not np.allclose(reverse.s[:, 0, 0], forward.s[:, 0, 0], atol=1e-3)
    assert not np.allclose(model.noise_figure_db(reverse, 100.0), model.noise_figure_db(forward, 100.0), atol=1e-2)


def test_pad_cascade(tmp_path):
    print("checking two differential pads in a chain at 12.04 dB of loss and noise figure")
    pad = read(tmp_path, *passive_pair(halves(matched_pad(), matched_pad())))
    chain = model.cascade([pad, pad])
    assert np.allclose(rf.db(chain.s[:, 1, 0]), -2 * HALF_DB, atol=1e-6)
    assert np.allclose(model.noise_figure_db(chain, 100.0), 2 * HALF_DB, atol=1e-6)


def test_truncated_pair_output_fails(tmp_path):
    print("checking that a pair output cut short, or with a column missing, fails")
    text = pair_text(*passive_pair(halves(matched_pad(), matched_pad())))
    path = tmp_path / "short.txt"
    path.write_text(text[: len(text) - 100])
    with pytest.raises(rf.OutputError):
        model.read_pair(path, "pair")
    header, *rows = text.splitlines()
    path.write_text("\n".join([header.replace(" Cy_4_4 Cy_4_4", "")] + [row.rsplit(" ", 2)[0] for row in rows]))
    with pytest.raises(rf.OutputError):
        model.read_pair(path, "pair")


def test_two_port_output_is_not_a_pair(tmp_path):
    print("checking that a two-port block output is refused as a pair")
    lines = ["frequency " + " ".join(f"{name} {name}" for name in
                                     ["S_1_1", "S_2_1", "S_1_2", "S_2_2", "Cy_1_1", "Cy_2_1", "Cy_1_2", "Cy_2_2"])]
    lines += [f"{frequency:.6e} " + " ".join(["1e-3"] * 16) for frequency in FREQUENCY]
    path = tmp_path / "two_port.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rf.OutputError):
        model.read_pair(path, "pair")


def test_differential_source_amplitude():
    print("checking the peak EMF of -10 dBm available from 100 ohm")
    assert model.source_amplitude(-10.0, 100.0) == pytest.approx(math.sqrt(8 * 100 * 1e-4))
    assert model.source_amplitude(-10.0) == pytest.approx(math.sqrt(8 * 50 * 1e-4))


def test_bench_stops_on_a_failed_simulation(tmp_path):
    print("checking that the variant's model testbench exits non-zero when its first deck cannot run")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "diff" / "model.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "model: input" in result.stderr
