"""Tables and plots of the datasheet"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ocarina import rf  # noqa: E402

RUN = ROOT / "build/datasheet/run/spec"
SWEEP = ROOT / "build/sweep"
INTEGRATION = ROOT / "build/integration/integration.csv"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SWEEP_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:purple", "tab:orange", "tab:red"]))
BAND = (2.40, 2.48)

# where each testbench's figures come from
SOURCES = {
    "rf": "extracted core (C only), networks schematic",
    "tone": "extracted core (C only), networks schematic",
    "startup": "extracted core (C only), networks schematic",
    "output": "schematic (passive network alone)",
    "package": "extracted core (C only), networks schematic",
    "powerdown": "extracted core (C only), networks schematic",
    "threshold": "extracted core (C only), networks schematic",
    "model": "model, from blocks on the extracted core",
}


def rows():
    """Every row of the locked limits and of the project's configuration, in order."""
    specs = []
    for name in ["signoff/lna.limits.toml", "signoff/lna.toml"]:
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return specs


def values():
    """Figures of the datasheet run, by row and place."""
    path = RUN / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make datasheet")
    table = defaultdict(dict)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            table[record["row"]][record["where"]] = float(record["value"])
    return table


def margin(spec, value):
    """Distance from a value to the nearer limit, positive when met."""
    room = []
    if "min" in spec:
        room.append(value - spec["min"])
    if "max" in spec:
        room.append(spec["max"] - value)
    return min(room)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


def row_table(specs, table):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Typical (tt)", "     - Worst", "     - Source",
             "     - Status"]
    for spec in specs:
        # keep the row's own corners, and mismatch at the typical corner alone, as the sign-off judges them
        corners = spec.get("corners", ["tt"] if "samples" in spec else CORNERS)
        found = {where: value for where, value in table.get(spec["name"], {}).items()
                 if where.split(" ")[0] in corners}
        if not found:
            sys.exit(f"datasheet: row {spec['name']} has no figure in the run")
        worst_where = min(found, key=lambda where: margin(spec, found[where]))
        worst = found[worst_where]
        if "samples" in spec:
            typical = f"{min(found.values()):.2f} to {max(found.values()):.2f} over {len(found)} seeds"
        else:
            typical = f"{found['tt']:.4g}" if "tt" in found else "not run"
        status = "met" if all(margin(spec, value) >= 0 for value in found.values()) else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        bench = spec["figure"].split(".")[0]
        lines += [f"   * - {spec['name']}", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}",
                  f"     - {typical}", f"     - {worst:.4g} at {worst_where}", f"     - {SOURCES[bench]}",
                  f"     - {status}"]
    return lines


def integration_table():
    if not INTEGRATION.is_file():
        sys.exit(f"datasheet: {INTEGRATION} is missing; run make datasheet")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Pad at rf_in (fF)", "     - vss return (nH)", "     - Worst S11 in band (dB)",
             "     - S21 (dB)", "     - NF (dB)", "     - Worst S12 in band (dB)", "     - K to 10 GHz",
             "     - K to 20 GHz"]
    with open(INTEGRATION, newline="") as handle:
        for record in csv.DictReader(handle):
            lines += [f"   * - {record['corner']}", f"     - {record['pad_ff']}", f"     - {record['return_nh']}"]
            lines += [f"     - {float(record[name]):.2f}" for name in
                      ["s11_db", "s21_db", "nf_db", "s12_db", "k_min", "k_wide_min"]]
    return lines


def printed(path):
    """Figures that a testbench printed as name = value."""
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make datasheet and make sweep")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#") and " " not in name.strip():
            figures[name.strip()] = float(value)
    return figures


def model_table(table):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Model S21 (dB)", "     - Transistor S21 (dB)", "     - Model NF (dB)",
             "     - Transistor NF (dB)", "     - Model stage 1 input P1dB (dBm)",
             "     - Model gain stage output P1dB (dBm)", "     - Model input P1dB (dBm)",
             "     - Sweep input P1dB (dBm)", "     - S11 difference in band", "     - S22 difference in band"]
    for corner in CORNERS:
        model = printed(RUN / "model" / corner / "command.log")
        if corner in SWEEP_CORNERS:
            sweep = f"{printed(SWEEP / f'sweep.{corner}' / 'spec' / 'sweep' / corner / 'post.log')['ip1db_dbm']:.1f}"
        else:
            sweep = "not run"
        lines += [f"   * - {corner}", f"     - {model['s21_db']:.2f}", f"     - {table['s21'][corner]:.2f}",
                  f"     - {model['nf_db']:.2f}", f"     - {table['nf'][corner]:.2f}",
                  f"     - {model['stage1_ip1db_dbm']:.1f}", f"     - {model['stage2_op1db_dbm']:+.1f}",
                  f"     - {model['ip1db_dbm']:.1f}", f"     - {sweep}",
                  f"     - {model['s11_vector_error']:.3f}", f"     - {model['s22_vector_error']:.3f}"]
    return lines


def sparameters(corner):
    return rf.read_sparameters(RUN / "rf" / corner / "sparameters.txt", 0.1e9, 20e9, 1991)


def shade(axes):
    axes.axvspan(*BAND, color="0.9", zorder=0)


def finish(figure, axes, name):
    """Grid every panel, put the legend on the first and write the PNG into doc/."""
    for panel in np.atleast_1d(axes).flat:
        panel.grid(alpha=0.3)
    np.atleast_1d(axes).flat[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)


def plot_sparameters():
    figure, grid = plt.subplots(2, 2, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        frequency, s = sparameters(corner)
        keep = (frequency >= 1e9) & (frequency <= 4e9)
        for axes, (row, column) in zip(grid.flat, [(0, 0), (1, 0), (0, 1), (1, 1)]):
            axes.plot(frequency[keep] / 1e9, rf.db(s[keep, row, column]), color=COLOURS[corner], label=corner)
            axes.set_title(f"S{row + 1}{column + 1} (dB)", fontsize=9)
    for axes in grid.flat:
        shade(axes)
    for axes in grid[1]:
        axes.set_xlabel("frequency (GHz)")
    finish(figure, grid, "plot_sparameters.png")


def plot_noise():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, vectors = rf.read_wrdata(RUN / "rf" / corner / "noise.txt", ["inoise_spectrum"])
        nf = [rf.noise_figure_db(density) for density in np.real(vectors["inoise_spectrum"])]
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    model = skrf.Network(str(RUN / "model" / "tt" / "ocarina_lna.tt.s2p"))
    keep = (model.f >= 2.0e9) & (model.f <= 2.8e9)
    axes.plot(model.f[keep] / 1e9, 10 * np.log10(np.real(model.nf(50.0)))[keep], "--", color="black",
              label="tt, model")
    axes.axhline(4.5, color="0.4", linewidth=0.8)
    shade(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    finish(figure, axes, "plot_noise.png")


def sweep_curve(corner):
    """Gain change against available input power from the transistor-level power sweep."""
    path = SWEEP / f"sweep.{corner}" / "spec" / "sweep" / corner / "post.log"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make sweep")
    power, gain = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 10 and fields[0] == "#" and fields[2] == "dBm" and fields[3] == "gain":
            power.append(float(fields[1]))
            gain.append(float(fields[4]))
    if len(power) < 10:
        sys.exit(f"datasheet: {path} holds no sweep")
    return np.array(power), np.array(gain) - gain[0]


def plot_compression():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in SWEEP_CORNERS:
        power, change = sweep_curve(corner)
        axes.plot(power, change, color=COLOURS[corner], label=f"{corner}, transistors")
        table = np.loadtxt(RUN / "model" / corner / "compression.txt", skiprows=1, ndmin=2)
        axes.plot(table[:, 0], table[:, 1], "--", color=COLOURS[corner], label=f"{corner}, model")
    axes.axhline(-1, color="0.4", linewidth=0.8)
    axes.set_xlim(-40, -5)
    axes.set_ylim(-4, 1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain change (dB)")
    finish(figure, axes, "plot_compression.png")


def plot_stability():
    figure, grid = plt.subplots(1, 2, figsize=(7, 3.0), sharex=True)
    for corner in CORNERS:
        frequency, s = sparameters(corner)
        k, _ = rf.rollett(s)
        grid[0].semilogy(frequency / 1e9, k, color=COLOURS[corner], label=corner)
        grid[1].plot(frequency / 1e9, rf.edwards_sinsky(s), color=COLOURS[corner], label=corner)
    grid[0].set_title("Rollett K", fontsize=9)
    grid[1].set_title("mu", fontsize=9)
    for axes in grid:
        axes.axhline(1, color="0.4", linewidth=0.8)
        axes.set_xlabel("frequency (GHz)")
    finish(figure, grid, "plot_stability.png")


def main():
    specs, table = rows(), values()
    header = [".. generated by scripts/datasheet.py from the runs of make datasheet; do not edit", ""]
    for name, lines in [("datasheet_rows.rst", row_table(specs, table)),
                        ("datasheet_model.rst", model_table(table)),
                        ("datasheet_integration.rst", integration_table())]:
        print(f"datasheet: writing doc/{name}")
        (DOC / name).write_text("\n".join(header + lines) + "\n")
    for plot in [plot_sparameters, plot_noise, plot_compression, plot_stability]:
        print(f"datasheet: {plot.__name__}")
        plot()


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"datasheet: {error}")
