"""RF figures from ngspice output"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
DIFFERENTIAL_OHM = 100.0
COMMON_OHM = 25.0

# The testbench numbers its ports rf_inp, rf_outp, rf_inn, rf_outn, but se2gmm pairs
# single-ended ports 1 and 2 into the first mixed-mode port and 3 and 4 into the second.
SE2GMM_ORDER = [0, 2, 1, 3]


class OutputError(RuntimeError):
    """An ngspice output file that is missing, cut short or unreadable."""


def read_wrdata(path, names):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns the scale and a dict of the named vectors, complex where the file
    holds a real and an imaginary column for a name.
    """
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such ngspice output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise OutputError(f"{path}: no data rows")

    header = lines[0]
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise OutputError(f"{path}:{number}: {len(fields)} columns where the header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise OutputError(f"{path}:{number}: not a number ({error})") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise OutputError(f"{path}: a value is not finite")

    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise OutputError(f"{path}: the scale does not rise monotonically")

    vectors = {}
    for name in names:
        columns = [index for index, column in enumerate(header) if column.lower() == name.lower()]
        if len(columns) == 1:
            vectors[name] = table[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise OutputError(f"{path}: vector {name} not found once or as a complex pair")
    return scale, vectors


def read_ports(path, ports, start, stop, points):
    """Read S_1_1 .. S_N_N of an sp sweep of N ports and check that the sweep is whole."""
    names = [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    frequency, vectors = read_wrdata(path, names)
    if len(frequency) != points:
        raise OutputError(f"{path}: {len(frequency)} frequencies where the sweep has {points}")
    if not (math.isclose(frequency[0], start, rel_tol=1e-6) and math.isclose(frequency[-1], stop, rel_tol=1e-6)):
        raise OutputError(f"{path}: sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = vectors[f"S_{row + 1}_{column + 1}"]
    return frequency, s


def read_sparameters(path, start, stop, points):
    """Read S_1_1 .. S_2_2 of a two-port sp sweep and check that the sweep is whole."""
    return read_ports(path, 2, start, stop, points)


def read_four_port(path, start, stop, points):
    """Read S_1_1 .. S_4_4 of a four-port sp sweep and check that the sweep is whole."""
    return read_ports(path, 4, start, stop, points)


def mixed_mode(frequency, s):
    """Sdd, Scc, Sdc and Scd two-ports of a four-port in the testbench's port order."""
    ordered = s[:, SE2GMM_ORDER][:, :, SE2GMM_ORDER]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=ordered, z0=50.0)
    network.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_OHM, DIFFERENTIAL_OHM, COMMON_OHM, COMMON_OHM]))
    mixed = network.s
    return mixed[:, :2, :2], mixed[:, 2:, 2:], mixed[:, :2, 2:], mixed[:, 2:, :2]


def read_input_noise(path, frequency):
    """Input-referred noise density (V/sqrt(Hz)) at one frequency of a .noise run."""
    scale, vectors = read_wrdata(path, ["inoise_spectrum"])
    match = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
    if len(match) != 1:
        raise OutputError(f"{path}: no noise point at {frequency:g} Hz")
    density = float(np.real(vectors["inoise_spectrum"][match[0]]))
    if density <= 0:
        raise OutputError(f"{path}: input noise {density:g} is not positive")
    return density


def noise_figure_db(input_noise, source_ohm=50.0):
    """NF referred to a 290 K source, from the input-referred noise of a noiseless source."""
    source_noise = 4 * BOLTZMANN * T_REFERENCE * source_ohm
    return 10 * math.log10(1 + input_noise**2 / source_noise)


def differential_noise_figure_db(input_noise):
    """NF referred to a 100 ohm source at 290 K, from the input noise of the differential EMF."""
    return noise_figure_db(input_noise, source_ohm=DIFFERENTIAL_OHM)


def db(value):
    """Magnitude in dB of a voltage ratio."""
    return 20 * np.log10(np.abs(value))


def swap_ports(s):
    """The same two-port seen with its ports exchanged."""
    return s[..., ::-1, ::-1]


def rollett(s):
    """Rollett K and |Delta| at each frequency."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def edwards_sinsky(s):
    """Edwards-Sinsky mu at each frequency, seen from the input; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def in_band(frequency, values, low, high, pick):
    """Worst value in a band, with pick = max or min; the band must hold a point."""
    frequency = np.asarray(frequency)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise OutputError(f"no frequency between {low:g} and {high:g} Hz")
    return float(pick(np.asarray(values)[inside]))


def largest_difference(frequency, first, second, low, high):
    """Largest magnitude of the vector difference of two complex sweeps on one grid, within a band."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != np.shape(frequency) or second.shape != np.shape(frequency):
        raise OutputError(f"sweeps of {first.size} and {second.size} points on a grid of {np.size(frequency)}")
    difference = np.abs(first - second)
    if not np.all(np.isfinite(difference)):
        raise OutputError("a sweep holds a value that is not finite")
    return in_band(frequency, difference, low, high, max)


def at_frequency(frequency, values, target):
    """Value on the sweep point at the target frequency."""
    match = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
    if len(match) != 1:
        raise OutputError(f"no sweep point at {target:g} Hz")
    return values[match[0]]


def tone_amplitude(time, signal, frequency, cycles):
    """Peak amplitude of one tone over the last whole cycles of a transient.

    The waveform is resampled on a uniform grid of 64 points a cycle, so the
    simulator's varying time step does not weight the sum.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise OutputError("transient has no usable samples")
    if np.any(np.diff(time) < 0):
        raise OutputError("transient time does not rise")
    span = cycles / frequency
    end = time[-1]
    if end - span < time[0]:
        raise OutputError(f"transient is {end - time[0]:g} s long, shorter than {cycles} cycles")
    points = 64 * cycles
    grid = end - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    return float(2 * np.abs(np.sum(samples * np.exp(-1j * phase))) / points)


def print_figures(figures):
    """Print each figure as "name = value", the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {float(value):.4f}")


def run_reduction(name, main):
    """Run a testbench reduction, and stop with its name where an ngspice output is unreadable."""
    try:
        main()
    except OutputError as error:
        sys.exit(f"{name}: {error}")
