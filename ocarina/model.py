"""Gain, noise and compression of the LNA from its blocks"""

import math

import numpy as np
import skrf
from skrf.constants import K_BOLTZMANN

from ocarina import rf

Z0 = 50.0
DIFFERENTIAL_Z0 = 100.0
CENTRE = 2.44e9


def block(name, frequency, s, cy, z0=Z0):
    """A two-port with its noise, from its S-parameters and its short-circuit noise current correlation.

    ngspice's sp gives Cy at the circuit's own temperature, so the noise is the
    block's physical noise, and a noise figure taken from it is referred to 290 K
    as every noise figure here is.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=name)

    # move the noise currents at both ports to a voltage and a current at the input
    abcd = network.a
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    network.noise = transform @ cy @ hermitian(transform)
    network.noise_freq = network.frequency
    return network


def hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def admittance_form(network):
    """Y matrix and short-circuit noise current correlation of a noisy two-port."""
    y = network.y
    to_admittance = np.zeros_like(y)
    to_admittance[:, 0, 0] = -y[:, 0, 0]
    to_admittance[:, 0, 1] = 1
    to_admittance[:, 1, 0] = -y[:, 1, 0]
    return y, to_admittance @ network.noise @ hermitian(to_admittance)


def impedance_form(y, cy):
    """Z matrix and open-circuit noise voltage correlation from the admittance form."""
    z = np.linalg.inv(y)
    return z, z @ cy @ hermitian(z)


def two_port(frequency, z, cz, name):
    """A noisy two-port from its Z matrix and open-circuit noise voltage correlation."""
    network = skrf.Network(frequency=frequency, z=z, z0=Z0, name=name)
    abcd = network.a
    to_chain = np.zeros_like(abcd)
    to_chain[:, 0, 0] = 1
    to_chain[:, 0, 1] = -abcd[:, 0, 0]
    to_chain[:, 1, 1] = -abcd[:, 1, 0]
    network.noise = to_chain @ cz @ hermitian(to_chain)
    network.noise_freq = network.frequency
    return network


def join(first, second, port_first, port_second):
    """Two networks in admittance form, each a (Y, Cy) pair, joined at one port of each.

    The joined node is removed by Kron reduction, which also shares its noise
    current out to the other ports. The result's ports are the first network's
    in order without the joined one, then the second's.
    """
    y_first, cy_first = first
    y_second, cy_second = second
    count_first, count_second = y_first.shape[-1], y_second.shape[-1]
    size = count_first + count_second - 1
    others = list(range(count_first, size))
    nodes_second = others[:port_second] + [port_first] + others[port_second:]

    # stamp both networks on the shared nodes
    y = np.zeros((len(y_first), size, size), dtype=complex)
    cy = np.zeros_like(y)
    y[:, :count_first, :count_first] += y_first
    cy[:, :count_first, :count_first] += cy_first
    rows, columns = np.ix_(nodes_second, nodes_second)
    y[:, rows, columns] += y_second
    cy[:, rows, columns] += cy_second

    # remove the joined node
    keep = [node for node in range(size) if node != port_first]
    reduction = np.zeros((len(y), size - 1, size), dtype=complex)
    reduction[:, :, keep] = np.eye(size - 1)
    reduction[:, :, port_first] = -y[:, keep, port_first] / y[:, port_first, port_first][:, None]
    reduced = y[:, keep][:, :, keep] + reduction[:, :, port_first][:, :, None] * y[:, port_first, keep][:, None, :]
    return reduced, reduction @ cy @ hermitian(reduction)


def common_lead_impedance(z, cz, impedance, temperature):
    """Z and Cz of a network whose reference returns to the ports' ground through a lead.

    In Z form the lead adds Z_lead to every entry, and its thermal noise
    4 k T Re(Z_lead) to every entry of the noise correlation.
    """
    lead = impedance[:, None, None] * np.ones(z.shape[-2:])
    return z + lead, cz + 4 * K_BOLTZMANN * temperature * np.real(lead)


def terminate(z, cz, port, impedance, temperature):
    """Z and Cz of a network with one port closed by a noisy impedance, that port removed."""
    keep = [other for other in range(z.shape[-1]) if other != port]
    loop = z[:, port, port] + impedance
    reduction = np.zeros((len(z), len(keep), z.shape[-1]), dtype=complex)
    reduction[:, :, keep] = np.eye(len(keep))
    reduction[:, :, port] = -z[:, keep, port] / loop[:, None]
    reduced = z[:, keep][:, :, keep] + reduction[:, :, port][:, :, None] * z[:, port, keep][:, None, :]
    noise = cz.copy()
    noise[:, port, port] += 4 * K_BOLTZMANN * temperature * np.real(impedance)
    return reduced, reduction @ noise @ hermitian(reduction)


def packaged(input_ports, rest, lead, lead_in, temperature):
    """The amplifier between its ports and the board's ground, through both package returns.

    input_ports is the input block as a three-port (rf_in, d1 and its vss_in
    pin), referred to vss like every block, and rest is the chain from d1 to
    rf_out. vss returns to the board through lead and the vss_in pin through
    lead_in, so the current of M1 that leaves by vss_in comes back through vss.
    """
    _, s, cy = input_ports
    ports = join((skrf.network.s2y(s, Z0), cy), admittance_form(rest), 1, 0)
    z, cz = impedance_form(*ports)
    z, cz = common_lead_impedance(z, cz, lead, temperature)
    z, cz = terminate(z, cz, 1, lead_in, temperature)
    return two_port(rest.frequency, z, cz, "amplifier")


def read_ports(path, count):
    """S-parameters and Cy of an sp run with count ports."""
    pairs = [(row, column) for column in range(count) for row in range(count)]
    names = [f"S_{row + 1}_{column + 1}" for row, column in pairs]
    names += [f"Cy_{row + 1}_{column + 1}" for row, column in pairs]
    frequency, vectors = rf.read_wrdata(path, names)
    s = np.empty((len(frequency), count, count), dtype=complex)
    cy = np.empty_like(s)
    for row, column in pairs:
        s[:, row, column] = vectors[f"S_{row + 1}_{column + 1}"]
        cy[:, row, column] = vectors[f"Cy_{row + 1}_{column + 1}"]
    if np.any(np.real(np.diagonal(cy, axis1=1, axis2=2)) < 0):
        raise rf.OutputError(f"{path}: a noise power is negative")
    return frequency, s, cy


def read_block(path, name):
    """One block's sp output: S-parameters and Cy over the model's grid."""
    return block(name, *read_ports(path, 2))


def differential_mode(s, cy):
    """S-parameters at 100 ohm and Cy of the differential mode of a pair of halves.

    s and cy are a four-port's, its ports in the testbenches' order (p input,
    p output, n input, n output) at 50 ohm. With vd = vp - vn, vc = (vp + vn) / 2,
    id = (ip - in) / 2 and ic = ip + in, both voltages and currents move by one real
    matrix A (v = A vm, im = A^T i), so Ym = A^T Y A and Cym = A^T Cy A. The
    differential-mode two-port is the corner of both that the common mode does not
    enter, exact for matched halves, whose Y has no mode-conversion terms.
    """
    transform = np.zeros((4, 4))
    for mode, (positive, negative) in enumerate([(0, 2), (1, 3)]):
        transform[positive, mode], transform[negative, mode] = 0.5, -0.5
        transform[positive, mode + 2], transform[negative, mode + 2] = 1.0, 1.0
    y = transform.T @ skrf.network.s2y(s, Z0) @ transform
    noise = transform.T @ cy @ transform
    return skrf.network.y2s(y[:, :2, :2], DIFFERENTIAL_Z0), noise[:, :2, :2]


def read_pair(path, name):
    """One pair of halves' sp output, reduced to its differential-mode two-port with noise at 100 ohm."""
    frequency, s, cy = read_ports(path, 4)
    return block(name, frequency, *differential_mode(s, cy), z0=DIFFERENTIAL_Z0)


def cascade(blocks):
    """The blocks in a chain, port 2 of each on port 1 of the next."""
    chain = blocks[0]
    for following in blocks[1:]:
        chain = chain ** following
    return chain


def index_at(network, frequency):
    """Index of one frequency on a network's grid."""
    match = np.flatnonzero(np.isclose(network.f, frequency, rtol=1e-6))
    if len(match) != 1:
        raise rf.OutputError(f"{network.name}: no point at {frequency:g} Hz")
    return match[0]


def noise_figure_db(network, source=Z0):
    """NF of a noisy two-port from a source impedance, referred to 290 K."""
    return 10 * np.log10(np.real(network.nf(source)))


def source_amplitude(power_dbm, impedance=Z0):
    """Peak EMF of a source of this resistance with this available power."""
    return math.sqrt(8 * impedance * 1e-3 * 10 ** (power_dbm / 10))


def first_drop(gain, start=-60.0, stop=30.0, step=0.01, drop=1.0):
    """Input power (dBm) where gain(power), a voltage ratio, first falls a given amount below its start."""
    previous_power, previous_db = start, 20 * math.log10(gain(start))
    target = previous_db - drop
    for power in np.arange(start + step, stop + step / 2, step):
        level_db = 20 * math.log10(gain(power))
        if level_db <= target:
            share = (previous_db - target) / (previous_db - level_db)
            return previous_power + share * step
        previous_power, previous_db = power, level_db
    raise rf.OutputError(f"the gain does not fall {drop} dB up to {stop} dBm")


def stepped_phasors(time, signal, frequency, cycles, levels, window, harmonic=1):
    """Complex amplitude of one harmonic of a stepped tone at the end of each level, over its last whole cycles.

    Over that window the harmonic is Re(P exp(j harmonic 2 pi frequency t)), with t
    the transient's own time. The waveform is resampled on 64 points a cycle, so the
    simulator's varying time step does not weight the sum.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal) or np.any(np.diff(time) < 0):
        raise rf.OutputError("the stepped tone has no usable samples")
    if window >= cycles:
        raise rf.OutputError(f"a window of {window} cycles does not fit in a level of {cycles}")
    if time[-1] < levels * cycles / frequency * (1 - 1e-6):
        raise rf.OutputError("the stepped tone ends before its last level")
    points = 64 * window
    phasors = []
    for level in range(levels):
        end = (level + 1) * cycles / frequency
        grid = end - window / frequency + np.arange(points) * (window / frequency / points)
        samples = np.interp(grid, time, signal)
        phasors.append(2 * np.mean(samples * np.exp(-2j * math.pi * harmonic * frequency * grid)))
    return np.array(phasors)


def stepped_amplitudes(time, signal, frequency, cycles, levels, window):
    """Peak amplitude of a stepped tone at the end of each level, over its last whole cycles."""
    return np.abs(stepped_phasors(time, signal, frequency, cycles, levels, window))


def tone_compression(drives, outputs):
    """A stage's fundamental gain against drive amplitude, over its gain at the lowest level of a stepped tone.

    drives and outputs are the tone's amplitudes at the stage's input and
    output, one a level. Below the lowest drive the stage is taken as linear.
    Above the highest it is not known, and asking for it fails.
    """
    drives = np.asarray(drives, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(drives) < 2 or len(drives) != len(outputs):
        raise rf.OutputError("a stepped tone needs at least two levels, each with a drive and an output")
    if np.any(~np.isfinite(drives)) or np.any(~np.isfinite(outputs)) or np.any(drives <= 0) or np.any(outputs <= 0):
        raise rf.OutputError("the stepped tone has a level with no drive or no output")
    if np.any(np.diff(drives) <= 0):
        raise rf.OutputError("the stepped tone's drive does not rise")
    drive_db = 20 * np.log10(drives)
    gain_db = 20 * np.log10(outputs / drives)
    gain_db -= gain_db[0]

    def compression(amplitude):
        if amplitude > drives[-1] * (1 + 1e-9):
            raise rf.OutputError(f"a drive of {amplitude:.4g} is above the stepped tone's last one, {drives[-1]:.4g}")
        return 10 ** (np.interp(20 * math.log10(amplitude), drive_db, gain_db) / 20)

    return compression


def stage_compression(stage, drive, impedance=Z0):
    """Input 1 dB point (dBm) of one stage alone.

    stage is its compression against drive amplitude, and drive the stage's
    input amplitude per volt of source EMF, small-signal.
    """
    return first_drop(lambda power: stage(drive * source_amplitude(power, impedance)))


def cascade_gain(stage1, stage2, drive2, power, impedance=Z0):
    """Fundamental gain of two stages in a chain over its small-signal value, at an input power (dBm).

    stage1 is driven by the source EMF, and stage2 by stage 1's compressed
    fundamental with drive2 its small-signal gate amplitude per volt of EMF, so
    expansion in one stage and compression in the other are both kept.
    """
    emf = source_amplitude(power, impedance)
    first = stage1(emf)
    return first * stage2(drive2 * emf * first)


def cascade_compression(stage1, stage2, drive2, impedance=Z0):
    """Input 1 dB point (dBm) of two stages in a chain."""
    return first_drop(lambda power: cascade_gain(stage1, stage2, drive2, power, impedance))


def reference_resistance(network):
    """The one real reference resistance of every port of a network, which a Touchstone 1.1 file can state."""
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, z0.flat[0]) or abs(np.imag(z0.flat[0])) > 0:
        raise rf.OutputError(f"{network.name}: its ports are not referred to one real resistance")
    return float(np.real(z0.flat[0]))


def write_touchstone(network, path, comment):
    """Touchstone 1.1 file of a two-port, MA format, with its noise parameters at each frequency.

    The S-parameters, Gamma_opt and Rn are referred to the network's own reference
    resistance, which the option line states.
    """
    reference = reference_resistance(network)
    lines = [f"! {line}" for line in comment.splitlines()]
    lines.append(f"# Hz S MA R {reference:g}")
    for index, frequency in enumerate(network.f):
        s = network.s[index]
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        fields = " ".join(f"{abs(value):.6e} {math.degrees(np.angle(value)):.3f}" for value in values)
        lines.append(f"{frequency:.6e} {fields}")
    lines.append("! noise parameters: frequency, NFmin (dB), |Gamma_opt|, angle (deg), Rn over the reference resistance")
    nfmin = 10 * np.log10(np.real(network.nfmin))

    # take Gamma_opt from Y_opt, because an open-circuit optimum (a series resistor's) has no finite Z_opt
    admittance = network.y_opt * reference
    gamma = (1 - admittance) / (1 + admittance)
    resistance = network.rn / reference
    for index, frequency in enumerate(network.f):
        lines.append(f"{frequency:.6e} {nfmin[index]:.4f} {abs(gamma[index]):.5f} "
                     f"{math.degrees(np.angle(gamma[index])):.3f} {resistance[index]:.5f}")
    path.write_text("\n".join(lines) + "\n")
