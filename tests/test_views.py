"""Touchstone views of both variants"""

import math

import numpy as np
import pytest
import skrf

from ocarina import model

BOLTZMANN = 1.380649e-23
FREQUENCY = np.array([2.0e9, 2.44e9, 3.0e9])


def passive(y, reference, temperature=290.0):
    """Noisy two-port of a passive network from its Y matrix, Cy = 2 k T (Y + Y^H)."""
    y = np.broadcast_to(np.asarray(y, dtype=complex), (len(FREQUENCY), 2, 2)).copy()
    cy = 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, 1, 2)))
    return model.block("passive", FREQUENCY, skrf.network.y2s(y, reference), cy, z0=reference)


def series_resistor(resistance, reference):
    return passive(np.array([[1, -1], [-1, 1]]) / resistance, reference)


def differential_pad():
    """The differential mode of two matched tees that halve the voltage, at 100 ohm."""
    series, shunt = 100.0 / 6, 200.0 / 3
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]])
    return passive(np.linalg.inv(2 * z), model.DIFFERENTIAL_Z0)


def read_view(path):
    """Reference resistance, S-parameters and noise parameters of a Touchstone 1.1 view, read as text."""
    reference, rows = None, []
    for line in path.read_text().splitlines():
        line = line.split("!", 1)[0].strip()
        if line.startswith("#"):
            fields = line.split()
            assert fields[1:5] == ["Hz", "S", "MA", "R"], f"{path}: option line {line}"
            reference = float(fields[5])
        elif line:
            rows.append([float(field) for field in line.split()])
    assert reference is not None, f"{path}: no option line"
    data = np.array([row for row in rows if len(row) == 9])
    noise = np.array([row for row in rows if len(row) == 5])
    assert len(data) + len(noise) == len(rows), f"{path}: a line with neither 9 nor 5 fields"
    values = data[:, 1::2] * np.exp(1j * np.radians(data[:, 2::2]))
    s = np.stack([values[:, [0, 2]], values[:, [1, 3]]], axis=1)
    return reference, data[:, 0], s, noise


def view_noise_figure_db(path, source_ohm):
    """NF of a view from a resistive source, with the noise parameters' formula of Touchstone 1.1."""
    reference, _, _, noise = read_view(path)
    minimum = 10 ** (noise[:, 1] / 10)
    optimum = noise[:, 2] * np.exp(1j * np.radians(noise[:, 3]))
    source = (source_ohm - reference) / (source_ohm + reference)
    excess = 4 * noise[:, 4] * np.abs(source - optimum) ** 2 / ((1 - abs(source) ** 2) * np.abs(1 + optimum) ** 2)
    return 10 * np.log10(minimum + excess)


def check_view(path, network, reference):
    """A view holds the network's S-parameters and noise figure from 50 and from 100 ohm."""
    read_reference, frequency, s, _ = read_view(path)
    assert read_reference == reference
    assert np.allclose(frequency, network.f)
    assert np.allclose(s, network.s, atol=1e-5)
    for source in (50.0, 100.0):
        assert np.allclose(view_noise_figure_db(path, source), model.noise_figure_db(network, source), atol=2e-3)


@pytest.mark.parametrize("reference", [50.0, 100.0])
def test_series_resistor(tmp_path, reference):
    print(f"checking a view of a 50 ohm series resistor at 290 K referred to {reference:g} ohm, F = 1 + R / Rs")
    network = series_resistor(50.0, reference)
    path = tmp_path / "series.s2p"
    model.write_touchstone(network, path, "50 ohm series resistor")
    check_view(path, network, reference)
    assert view_noise_figure_db(path, 100.0) == pytest.approx(np.full(3, 10 * math.log10(1.5)), abs=1e-3)
    assert view_noise_figure_db(path, 50.0) == pytest.approx(np.full(3, 10 * math.log10(2.0)), abs=1e-3)


def test_differential_pad_read_back(tmp_path):
    print("checking a view of the differential pad, its S-parameters and noise parameters read back with scikit-rf")
    network = differential_pad()
    assert np.allclose(np.abs(network.s[:, 1, 0]), 0.5)
    path = tmp_path / "pad.s2p"
    model.write_touchstone(network, path, "differential pad")
    check_view(path, network, 100.0)

    view = skrf.Network(str(path))
    assert view.noisy
    assert np.allclose(view.z0, 100.0)
    assert np.allclose(view.s, network.s, atol=1e-5)
    assert np.allclose(view.nfmin_db, 20 * math.log10(2), atol=1e-3)
    assert np.allclose(view.g_opt, network.g_opt, atol=1e-4)
    assert np.allclose(view.rn, network.rn, rtol=1e-4)
    assert np.allclose(10 * np.log10(np.real(view.nf(100.0))), 20 * math.log10(2), atol=1e-3)


def rn_on_wrong_reference(network, path):
    """Deliberate test bug: Rn divided by 50 ohm in a file that states 100 ohm."""
    model.write_touchstone(network, path, "known answer")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 5 and not line.startswith("!"):
            fields[4] = f"{float(fields[4]) * 2:.5f}"
            lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def renormalised_twice(network, path):
    """Deliberate test bug: S-parameters moved to 50 ohm once more, the file still stating 100 ohm."""
    moved = network.copy()
    moved.renormalize(50.0)
    wrong = skrf.Network(frequency=network.frequency, s=moved.s, z0=100.0, name="wrong")
    wrong.noise, wrong.noise_freq = network.noise, network.noise_freq
    model.write_touchstone(wrong, path, "known answer")


@pytest.mark.parametrize("damage", [rn_on_wrong_reference, renormalised_twice])
@pytest.mark.parametrize("known", [lambda: series_resistor(50.0, 100.0), differential_pad],
                         ids=["series resistor", "differential pad"])
def test_wrong_view_fails(tmp_path, known, damage):
    print(f"checking that a view with its {damage.__name__.replace('_', ' ')} fails")
    network = known()
    path = tmp_path / "view.s2p"
    damage(network, path)
    with pytest.raises(AssertionError):
        check_view(path, network, 100.0)


def test_pad_alone_misses_a_wrong_rn(tmp_path):
    print("checking that the pad's optimum at 100 ohm hides a wrong Rn from a 100 ohm source")
    network = differential_pad()
    path = tmp_path / "pad.s2p"
    rn_on_wrong_reference(network, path)
    assert np.allclose(view_noise_figure_db(path, 100.0), 20 * math.log10(2), atol=1e-3)
    assert not np.allclose(view_noise_figure_db(path, 50.0), model.noise_figure_db(network, 50.0), atol=0.1)


def test_pad_renormalised_twice_reads_its_mismatch(tmp_path):
    print("checking that the pad renormalised twice reads the S11 of its tee from 50 ohm, -11.80 dB")
    path = tmp_path / "pad.s2p"
    renormalised_twice(differential_pad(), path)
    _, _, s, _ = read_view(path)

    # 33.3 ohm in series, then 133.3 ohm in shunt with 33.3 ohm and the 50 ohm load
    series, shunt = 100.0 / 3, 400.0 / 3
    impedance = series + shunt * (series + 50.0) / (shunt + series + 50.0)
    assert np.allclose(np.abs(s[:, 0, 0]), (impedance - 50.0) / (impedance + 50.0), atol=1e-5)
