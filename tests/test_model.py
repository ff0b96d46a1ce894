"""Model of the LNA"""

import importlib.util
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


def passive(z, temperature):
    """Block of a passive network from its Z matrix, with Cy = 2 k T (Y + Y^H)."""
    y = np.linalg.inv(z)
    cy = 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, 1, 2)))
    s = skrf.network.z2s(z, model.Z0)
    return model.block("passive", FREQUENCY, s, cy)


def pad(loss_db, temperature=290.0):
    """Matched resistive tee pad of a given loss in a 50 ohm system."""
    k = 10 ** (loss_db / 20)
    series = model.Z0 * (k - 1) / (k + 1)
    shunt = 2 * model.Z0 * k / (k * k - 1)
    z = np.empty((len(FREQUENCY), 2, 2), dtype=complex)
    z[:, 0, 0] = z[:, 1, 1] = series + shunt
    z[:, 0, 1] = z[:, 1, 0] = shunt
    return passive(z, temperature)


def amplifier(gain_db, nf_db):
    """Matched unilateral amplifier whose noise is least from 50 ohm."""
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=model.Z0)
    network.set_noise_a(network.frequency, nfmin_db=nf_db, gamma_opt=0, rn=20.0)
    return network


def test_pad_alone_gives_its_loss():
    print("checking a 6 dB pad at 290 K")
    network = pad(6.0)
    assert np.allclose(model.noise_figure_db(network), 6.0, atol=1e-6)
    assert np.allclose(rf.db(network.s[:, 1, 0]), -6.0, atol=1e-9)


def test_pad_at_its_temperature():
    print("checking a 6 dB pad at 358 K, F = 1 + (L - 1) T / 290")
    network = pad(6.0, temperature=358.15)
    loss = 10 ** 0.6
    assert np.allclose(model.noise_figure_db(network), 10 * math.log10(1 + (loss - 1) * 358.15 / 290), atol=1e-6)


@pytest.mark.parametrize("order", ["pad first", "amplifier first"])
def test_cascade_follows_friis(order):
    print(f"checking Friis with the {order}")
    attenuator, gain = pad(3.0), amplifier(20.0, 2.0)
    loss, gain_linear, factor = 10 ** 0.3, 100.0, 10 ** 0.2
    if order == "pad first":
        chain = model.cascade([attenuator, gain])
        expected = loss + (factor - 1) * loss
    else:
        chain = model.cascade([gain, attenuator])
        expected = factor + (loss - 1) / gain_linear
    assert np.allclose(rf.db(chain.s[:, 1, 0]), 17.0, atol=1e-9)
    assert np.allclose(model.noise_figure_db(chain), 10 * math.log10(expected), atol=1e-6)


def test_orders_differ():
    print("checking that the two orders give different NF")
    forward = model.cascade([pad(3.0), amplifier(20.0, 2.0)])
    backward = model.cascade([amplifier(20.0, 2.0), pad(3.0)])
    assert model.noise_figure_db(forward)[0] - model.noise_figure_db(backward)[0] > 2.9


def test_common_lead_of_a_passive_network():
    print("checking a resistive common lead on a pad at 290 K against F = 1 / Ga")
    network = pad(6.0)
    lead = np.full(len(FREQUENCY), 10.0 + 0j)
    z, cz = model.impedance_form(*model.admittance_form(network))
    led = model.two_port(network.frequency, *model.common_lead_impedance(z, cz, lead, 290.0), "led")
    assert np.allclose(led.z, network.z + 10.0, atol=1e-9)

    # available gain from a 50 ohm source, whose output reflection is S22
    s = led.s
    available = np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2)
    assert np.allclose(model.noise_figure_db(led), -10 * np.log10(available), atol=1e-6)


def star(resistors, common=15.0, temperature=290.0):
    """Three resistors from each port to one node, which returns to ground through another, in admittance form."""
    z = common + np.diag(resistors).astype(complex)
    z = np.broadcast_to(z, (len(FREQUENCY), 3, 3)).copy()
    y = np.linalg.inv(z)
    return y, 2 * BOLTZMANN * temperature * (y + np.conj(np.swapaxes(y, 1, 2)))


@pytest.mark.parametrize("order", ["pad first", "amplifier first"])
def test_join_is_a_cascade(order):
    print(f"checking that joining two two-ports node to node gives their cascade, {order}")
    first, second = (pad(3.0), amplifier(20.0, 2.0)) if order == "pad first" else (amplifier(20.0, 2.0), pad(3.0))
    joined = model.join(model.admittance_form(first), model.admittance_form(second), 1, 0)
    network = model.two_port(first.frequency, *model.impedance_form(*joined), "joined")
    chain = model.cascade([first, second])
    assert np.allclose(network.s, chain.s, atol=1e-9)
    assert np.allclose(model.noise_figure_db(network), model.noise_figure_db(chain), atol=1e-6)


def test_terminated_star_is_a_tee():
    print("checking a resistive star with its third port on 40 ohm against the network it makes")
    z, cz = model.impedance_form(*star((10.0, 20.0, 30.0)))
    tee, noise = model.terminate(z, cz, 2, np.full(len(FREQUENCY), 40.0 + 0j), 290.0)
    through = 15.0 ** 2 / (15.0 + 30.0 + 40.0)
    assert np.allclose(tee, [[25.0 - through, 15.0 - through], [15.0 - through, 35.0 - through]], atol=1e-9)
    assert np.allclose(noise, 2 * BOLTZMANN * 290.0 * (tee + np.conj(np.swapaxes(tee, 1, 2))), rtol=1e-9)


def test_packaged_returns():
    print("checking both package returns on a star input block and a 3 dB pad")
    y, cy = star((10.0, 20.0, 30.0))
    s = skrf.network.y2s(y, model.Z0)
    ports = (FREQUENCY, s, cy)
    zero = np.zeros(len(FREQUENCY), dtype=complex)
    bare = model.packaged(ports, pad(3.0), zero, zero, 290.0)
    z, cz = model.impedance_form(y, cy)
    shorted = model.two_port(pad(3.0).frequency, *model.terminate(z, cz, 2, zero, 290.0), "input")
    chain = model.cascade([shorted, pad(3.0)])
    assert np.allclose(bare.s, chain.s, atol=1e-9)

    # a lead on the vss_in pin alone is in series with the star's third arm
    led = model.packaged(ports, pad(3.0), zero, np.full(len(FREQUENCY), 5.0 + 0j), 290.0)
    longer = model.packaged(*[(FREQUENCY, skrf.network.y2s(star((10.0, 20.0, 35.0))[0], model.Z0),
                               star((10.0, 20.0, 35.0))[1])], pad(3.0), zero, zero, 290.0)
    assert np.allclose(led.s, longer.s, atol=1e-9)

    # a lead on vss is in series with every port's return, so it shows in S12 too
    common = model.packaged(ports, pad(3.0), np.full(len(FREQUENCY), 5.0 + 0j), zero, 290.0)
    assert not np.allclose(common.s[:, 0, 1], bare.s[:, 0, 1], atol=1e-3)
    assert np.allclose(model.noise_figure_db(led), model.noise_figure_db(longer), atol=1e-6)


def stepped_cubic(amplitudes, c, cycles=10, points=64):
    """Stepped sine x of the given amplitudes, a level each, and y = x - c x^3."""
    levels = len(amplitudes)
    time = np.arange(levels * cycles * points + 1) / (points * model.CENTRE)
    level = np.minimum(np.floor(time * model.CENTRE / cycles + 1e-9).astype(int), levels - 1)
    x = np.asarray(amplitudes)[level] * np.sin(2 * math.pi * model.CENTRE * time)
    return time, x, x - c * x**3


def cubic_stage(c, first, last, step_db=1.0, gain=3.0):
    """Compression of gain (x - c x^3) from its stepped tone, x from first to last amplitude."""
    levels = int(round(20 * math.log10(last / first) / step_db)) + 1
    amplitudes = first * 10 ** (step_db * np.arange(levels) / 20)
    time, x, y = stepped_cubic(amplitudes, c)
    drives = model.stepped_amplitudes(time, x, model.CENTRE, 10, levels, 4)
    outputs = model.stepped_amplitudes(time, gain * y, model.CENTRE, 10, levels, 4)
    return model.tone_compression(drives, outputs)


def cubic_point(c):
    """Drive amplitude where x - c x^3 is 1 dB compressed: the fundamental is x (1 - 3 c A^2 / 4)."""
    return math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * c))


def test_stepped_amplitudes_of_known_levels():
    print("checking the amplitude of each level of a stepped sine")
    amplitudes = 0.01 * 10 ** (2 * np.arange(5) / 20)
    time, x, _ = stepped_cubic(amplitudes, 0.0)
    assert model.stepped_amplitudes(time, x, model.CENTRE, 10, 5, 4) == pytest.approx(amplitudes, rel=1e-3)


def test_stepped_phasors_of_a_known_waveform():
    print("checking the phasors of a tone with a known second harmonic")
    time = np.arange(3 * 10 * 64 + 1) / (64 * model.CENTRE)
    omega = 2 * math.pi * model.CENTRE
    signal = 0.3 * np.cos(omega * time + 0.4) + 0.05 * np.cos(2 * omega * time - 1.1)
    first = model.stepped_phasors(time, signal, model.CENTRE, 10, 3, 4)
    second = model.stepped_phasors(time, signal, model.CENTRE, 10, 3, 4, harmonic=2)
    assert first == pytest.approx(np.full(3, 0.3 * np.exp(0.4j)), abs=1e-4)
    assert second == pytest.approx(np.full(3, 0.05 * np.exp(-1.1j)), abs=1e-4)


def test_cubic_compression_point():
    print("checking the 1 dB point of a cubic stage from its stepped tone")
    c = 0.5
    stage = cubic_stage(c, 0.01, 2.0)
    assert 20 * math.log10(stage(cubic_point(c))) == pytest.approx(-1.0, abs=0.03)
    assert stage(0.005) == pytest.approx(1.0)


def test_cubic_input_point_through_a_drive():
    print("checking the input 1 dB point of one cubic stage behind a known drive")
    c, drive = 0.5, 2.0
    power = 10 * math.log10((cubic_point(c) / drive) ** 2 / (8 * model.Z0) / 1e-3)
    stage = cubic_stage(c, 0.01, 2.0)
    linear = cubic_stage(0.0, 0.01, 10.0)
    assert model.stage_compression(stage, drive) == pytest.approx(power, abs=0.05)
    alone = model.stage_compression(stage, 1.0)
    assert model.cascade_compression(stage, linear, 1.0) == pytest.approx(alone, abs=0.01)


def test_cubic_input_point_from_100_ohm():
    print("checking the input 1 dB point of a cubic stage driven from a 100 ohm differential source")
    c = 0.5
    stage = cubic_stage(c, 0.01, 2.0)
    power = 10 * math.log10(cubic_point(c) ** 2 / (8 * 100.0) / 1e-3)
    assert model.stage_compression(stage, 1.0, 100.0) == pytest.approx(power, abs=0.05)
    assert model.stage_compression(stage, 1.0) - model.stage_compression(stage, 1.0, 100.0) == pytest.approx(
        10 * math.log10(2), abs=0.01)


def test_second_stage_sees_the_first_stage_gain():
    print("checking that stage 2 is driven by stage 1's output")
    c = 0.5
    linear = cubic_stage(0.0, 0.001, 10.0)
    weak = model.cascade_compression(linear, cubic_stage(c, 0.01, 2.0), 1.0)
    strong = model.cascade_compression(linear, cubic_stage(c, 0.01, 2.0), 2.0)
    assert weak - strong == pytest.approx(20 * math.log10(2), abs=0.05)


def test_compressed_first_stage_spares_the_second():
    print("checking two cubic stages in a chain against their fundamentals worked by hand")
    c = 0.5

    def fundamental(a):
        return 1 - 0.75 * c * a * a

    low, high = 0.0, cubic_point(c)
    for _ in range(60):
        middle = (low + high) / 2
        if fundamental(middle) * fundamental(middle * fundamental(middle)) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    power = 10 * math.log10(low**2 / (8 * model.Z0) / 1e-3)
    chained = model.cascade_compression(cubic_stage(c, 0.01, 2.0), cubic_stage(c, 0.01, 2.0), 1.0)
    assert chained == pytest.approx(power, abs=0.05)


def test_drive_above_the_last_level_fails():
    print("checking that a drive past the stepped tone's last level is refused")
    stage = cubic_stage(0.0, 0.01, 1.0)
    with pytest.raises(rf.OutputError):
        stage(2.0)
    with pytest.raises(rf.OutputError):
        model.stage_compression(stage, 1.0)


@pytest.mark.parametrize("drives, outputs", [([0.1, 0.05], [0.1, 0.05]), ([0.1, 0.2], [0.1, 0.0]),
                                             ([0.1, 0.2], [0.1, float("nan")]), ([0.1], [0.1]),
                                             ([0.1, 0.2, 0.4], [0.1, 0.2])])
def test_garbled_stepped_tone_fails(drives, outputs):
    print(f"checking that drives {drives} with outputs {outputs} are refused")
    with pytest.raises(rf.OutputError):
        model.tone_compression(drives, outputs)


def test_short_stepped_tone_fails():
    print("checking that a stepped tone cut before its last level is refused")
    time, x, _ = stepped_cubic([0.1, 0.2, 0.4], 0.0)
    with pytest.raises(rf.OutputError):
        model.stepped_amplitudes(time[: len(time) // 2], x[: len(time) // 2], model.CENTRE, 10, 3, 4)
    with pytest.raises(rf.OutputError):
        model.stepped_amplitudes(time, x, model.CENTRE, 10, 3, 10)
    with pytest.raises(rf.OutputError):
        model.stepped_phasors(time[::-1], x, model.CENTRE, 10, 3, 4)


def block_text(rows):
    header = "frequency " + " ".join(f"{name} {name}" for name in
                                     ["S_1_1", "S_2_1", "S_1_2", "S_2_2", "Cy_1_1", "Cy_2_1", "Cy_1_2", "Cy_2_2"])
    lines = [header]
    for frequency in rows:
        values = [0.1, 0, 3.0, 0, 0.01, 0, 0.2, 0, 1e-22, 0, 1e-23, 0, 1e-23, 0, 2e-22, 0]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def test_block_output_is_read(tmp_path):
    print("reading a block output")
    path = tmp_path / "block.txt"
    path.write_text(block_text([2.0e9, 2.44e9]))
    network = model.read_block(path, "test")
    assert network.s[1, 1, 0] == pytest.approx(3.0)
    assert model.index_at(network, 2.44e9) == 1


def test_missing_block_output_fails(tmp_path):
    print("checking that a missing block output fails")
    with pytest.raises(rf.OutputError):
        model.read_block(tmp_path / "absent.txt", "test")


def cut_short(text):
    return text[: len(text) - 40]


def garbled(text):
    return text.replace("3.000000e+00", "3.0O0000e+00")


def negative_noise(text):
    return text.replace("2.000000e-22", "-2.000000e-22")


@pytest.mark.parametrize("damage", [cut_short, garbled, negative_noise])
def test_damaged_block_output_fails(tmp_path, damage):
    print(f"checking that a block output {damage.__name__.replace('_', ' ')} fails")
    path = tmp_path / "block.txt"
    path.write_text(damage(block_text([2.0e9, 2.44e9])))
    with pytest.raises(rf.OutputError):
        model.read_block(path, "test")


def test_touchstone_round_trip(tmp_path):
    print("writing a Touchstone file with noise and reading it back")
    chain = model.cascade([pad(3.0), amplifier(20.0, 2.0)])
    path = tmp_path / "chain.s2p"
    model.write_touchstone(chain, path, "test chain")
    back = skrf.Network(str(path))
    assert np.allclose(back.s, chain.s, rtol=1e-5, atol=1e-6)
    assert back.noisy
    assert np.allclose(back.nfmin_db, 10 * np.log10(np.real(chain.nfmin)), atol=1e-3)


def test_view_holds_the_model_at_the_centre(tmp_path):
    print("reading a view back with scikit-rf and finding the model's S-parameters and noise parameters at 2.44 GHz")
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.2j, 6.0 * np.exp(-2.0j), 0.01, -0.3
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=s, z0=model.Z0)
    gamma = 0.35 * np.exp(0.7j)
    network.set_noise_a(network.frequency, nfmin_db=1.7, gamma_opt=gamma, rn=23.0)

    path = tmp_path / "ocarina_lna.tt.s2p"
    model.write_touchstone(network, path, "view of a known two-port")
    view = skrf.Network(str(path))
    centre = model.index_at(view, model.CENTRE)
    assert view.f[centre] == pytest.approx(2.44e9)
    assert view.s[centre] == pytest.approx(s[1], rel=1e-4, abs=1e-5)
    assert view.noisy
    assert view.nfmin_db[centre] == pytest.approx(1.7, abs=1e-3)
    assert view.g_opt[centre] == pytest.approx(gamma, abs=1e-4)
    assert view.rn[centre] == pytest.approx(23.0, rel=1e-4)
    assert model.noise_figure_db(view)[centre] == pytest.approx(model.noise_figure_db(network)[1], abs=1e-3)


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replayed_drive_follows_its_phasors():
    print("evaluating the gain stage's drive source against the phasors it replays")
    bench = bench_module()
    levels = np.arange(bench.LEVELS)
    phasors = [0.01 * 10 ** (levels / 10) * np.exp(0.3j * levels), 0.002 * levels * np.exp(-1j * levels)]
    text = bench.replay(phasors)
    expression = " ".join(line[1:] if line.startswith("+") else line for line in text.splitlines())
    expression = expression.split("v = ", 1)[1].replace("2.44g", "2.44e9")

    def pwl(x, *corners):
        return np.interp(x, corners[0::2], corners[1::2])

    period = bench.CYCLES / model.CENTRE
    time = (bench.LEVELS - 1) * period + np.linspace(0.2, 0.9, 50) * period
    value = eval(expression, {"pwl": pwl, "min": np.minimum, "cos": np.cos, "sin": np.sin, "pi": math.pi,
                              "time": time})
    omega = 2 * math.pi * model.CENTRE
    expected = sum(np.real(row[-1] * np.exp(1j * harmonic * omega * time))
                   for harmonic, row in enumerate(phasors, start=1))
    assert value == pytest.approx(expected, abs=1e-6)


def test_bench_stops_on_a_failed_simulation(tmp_path):
    print("checking that the model testbench exits non-zero when its first deck cannot run")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "model: input" in result.stderr
