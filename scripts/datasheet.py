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
DIFF_RUN = ROOT / "build/datasheet_diff/run/spec"
DIFF_SWEEP = ROOT / "build/sweep_diff"
DIFF_INTEGRATION = ROOT / "build/integration_diff"
SINGLE_IMMUNITY = ROOT / "build/datasheet_diff/immunity/spec/immunity"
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
DIFF_SOURCES = {bench: "extracted core (C only), networks schematic"
                for bench in ["rf", "tone", "startup", "package", "powerdown", "threshold", "immunity"]}
DIFF_SOURCES["model"] = "model, from block pairs on the extracted core"


def rows(config):
    """Every row of the locked limits and of a variant's configuration, in order."""
    specs = []
    for name in ["signoff/lna.limits.toml", config]:
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return specs


def corners(config):
    """Every corner that the sign-off of a variant judges, the locked corners first."""
    names = []
    for name in ["signoff/lna.limits.toml", config]:
        names += [corner["name"] for corner in tomllib.loads((ROOT / name).read_text()).get("corner", [])]
    return names


def values(run):
    """Figures of a datasheet run, by row and place."""
    path = run / "values.csv"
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


def row_table(specs, table, sources, judged):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Typical (tt)", "     - Worst", "     - Source",
             "     - Status"]
    for spec in specs:
        # keep the row's own corners, and mismatch at the typical corner alone, as the sign-off judges them
        kept = spec.get("corners", ["tt"] if "samples" in spec else judged)
        found = {where: value for where, value in table.get(spec["name"], {}).items()
                 if where.split(" ")[0] in kept}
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
                  f"     - {typical}", f"     - {worst:.4g} at {worst_where}", f"     - {sources[bench]}",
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


def list_table(header, rows):
    """An RST list-table from a header and rows of text."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def model_table(table, judged, run=RUN, sweep_folder=SWEEP, mode=""):
    """The model against the transistors at every corner; mode is "dd" for the variant's differential mode."""
    rows = []
    for corner in judged:
        model = printed(run / "model" / corner / "command.log")
        if corner in SWEEP_CORNERS:
            sweep = f"{printed(sweep_folder / f'sweep.{corner}' / 'spec' / 'sweep' / corner / 'post.log')['ip1db_dbm']:.1f}"
        else:
            sweep = "not run"
        rows.append([corner, f"{model['s21_db']:.2f}", f"{table['s21'][corner]:.2f}", f"{model['nf_db']:.2f}",
                     f"{table['nf'][corner]:.2f}", f"{model['stage1_ip1db_dbm']:.1f}",
                     f"{model['stage2_op1db_dbm']:+.1f}", f"{model['ip1db_dbm']:.1f}", sweep,
                     f"{model['s11_vector_error']:.3f}", f"{model['s22_vector_error']:.3f}"])
    return list_table(["Corner", f"Model S{mode}21 (dB)", f"Transistor S{mode}21 (dB)", "Model NF (dB)",
                       "Transistor NF (dB)", "Model stage 1 input P1dB (dBm)", "Model gain stage output P1dB (dBm)",
                       "Model input P1dB (dBm)", "Sweep input P1dB (dBm)", f"S{mode}11 difference in band",
                       f"S{mode}22 difference in band"], rows)


def sparameters(corner):
    return rf.read_sparameters(RUN / "rf" / corner / "sparameters.txt", 0.1e9, 20e9, 1991)


def mixed(corner, name="sparameters.txt"):
    """Sdd, Scc, Sdc and Scd of the variant's rf testbench at a corner."""
    frequency, s = rf.read_four_port(DIFF_RUN / "rf" / corner / name, 0.1e9, 20e9, 1991)
    return frequency, rf.mixed_mode(frequency, s)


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


def plot_noise(run=RUN, view="ocarina_lna.tt.s2p", source=50.0, name="plot_noise.png"):
    """NF from .noise at every corner, referred to a source of the given resistance, with the model's at tt."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, vectors = rf.read_wrdata(run / "rf" / corner / "noise.txt", ["inoise_spectrum"])
        nf = [rf.noise_figure_db(density, source) for density in np.real(vectors["inoise_spectrum"])]
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    model = skrf.Network(str(run / "model" / "tt" / view))
    keep = (model.f >= 2.0e9) & (model.f <= 2.8e9)
    axes.plot(model.f[keep] / 1e9, 10 * np.log10(np.real(model.nf(source)))[keep], "--", color="black",
              label="tt, model")
    axes.axhline(4.5, color="0.4", linewidth=0.8)
    shade(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"NF from {source:g} ohm (dB)")
    finish(figure, axes, name)


def sweep_curve(corner, folder=SWEEP):
    """Gain change against available input power from the transistor-level power sweep."""
    path = folder / f"sweep.{corner}" / "spec" / "sweep" / corner / "post.log"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make sweep and make sweep_diff")
    power, gain = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 10 and fields[0] == "#" and fields[2] == "dBm" and fields[3] == "gain":
            power.append(float(fields[1]))
            gain.append(float(fields[4]))
    if len(power) < 10:
        sys.exit(f"datasheet: {path} holds no sweep")
    return np.array(power), np.array(gain) - gain[0]


def plot_compression(run=RUN, sweep=SWEEP, name="plot_compression.png"):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in SWEEP_CORNERS:
        power, change = sweep_curve(corner, sweep)
        axes.plot(power, change, color=COLOURS[corner], label=f"{corner}, transistors")
        table = np.loadtxt(run / "model" / corner / "compression.txt", skiprows=1, ndmin=2)
        axes.plot(table[:, 0], table[:, 1], "--", color=COLOURS[corner], label=f"{corner}, model")
    axes.axhline(-1, color="0.4", linewidth=0.8)
    axes.set_xlim(-40, -5)
    axes.set_ylim(-4, 1)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain change (dB)")
    finish(figure, axes, name)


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


def immunity_table(table):
    """Rejections of the variant over its seeds at tt against the single-ended IP without mismatch."""
    single = {corner: printed(SINGLE_IMMUNITY / corner / "post.log") for corner in ["tt", "ff_cold"]}
    rows = []
    for label, row, figure in [("bounce on the vss return", "bounce", "bounce_rejection_db"),
                               ("ripple on the board supply", "supply", "supply_rejection_db")]:
        seeds = [value for where, value in table[row].items() if where.split(" ")[0] == "tt"]
        rows.append([label, f"{single['tt'][figure]:.2f} dB", f"{single['ff_cold'][figure]:.2f} dB",
                     f"{min(seeds):.1f} dB over {len(seeds)} seeds"])
    return list_table(["Rejection, lowest in band", "Single-ended, tt", "Single-ended, ff_cold",
                       "Variant, worst seed at tt"], rows)


def read_csv(path):
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make datasheet")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def balun_table():
    rows = [[record["corner"], record["balun_db"], record["balun_deg"]]
            + [f"{float(record[name]):.2f}" for name in ["gain_db", "nf_db", "s11_db"]]
            + [f"{float(record['common_db']):.1f}"] for record in read_csv(DIFF_INTEGRATION / "balun.csv")]
    return list_table(["Corner", "Amplitude imbalance (dB)", "Phase imbalance (deg)", "Gain from 50 ohm (dB)",
                       "NF from 50 ohm (dB)", "Worst S11 at the balun in band (dB)",
                       "Output common mode under differential (dB)"], rows)


def returns_table():
    rows = [[record["corner"], record["return_nh"]]
            + [f"{float(record[name]):.2f}" for name in ["s11_db", "s21_db", "nf_db", "s12_db"]]
            + [f"{float(record['k_wide_min']):.0f}", f"{float(record['cm_k_min']):.3f}"]
            for record in read_csv(DIFF_INTEGRATION / "returns.csv")]
    return list_table(["Corner", "Each return (nH)", "Worst Sdd11 in band (dB)", "Sdd21 (dB)", "NF (dB)",
                       "Worst Sdd12 in band (dB)", "Differential K to 20 GHz", "Common-mode K to 20 GHz"], rows)


def plot_diff_sparameters():
    figure, grid = plt.subplots(1, 3, figsize=(8, 2.8), sharex=True)
    for corner in CORNERS:
        frequency, (sdd, _, _, _) = mixed(corner)
        keep = (frequency >= 1e9) & (frequency <= 4e9)
        for axes, (row, column) in zip(grid, [(1, 0), (0, 0), (1, 1)]):
            axes.plot(frequency[keep] / 1e9, rf.db(sdd[keep, row, column]), color=COLOURS[corner], label=corner)
            axes.set_title(f"Sdd{row + 1}{column + 1} (dB)", fontsize=9)
    for axes in grid:
        shade(axes)
        axes.set_xlabel("frequency (GHz)")
    finish(figure, grid, "plot_diff_sparameters.png")


def plot_diff_common():
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, (_, scc, _, _) = mixed(corner, "sparameters_winding.txt")
        keep = frequency <= 6e9
        axes.plot(frequency[keep] / 1e9, rf.db(scc[keep, 1, 0]), color=COLOURS[corner], label=corner)
    axes.axhline(0, color="0.4", linewidth=0.8)
    shade(axes)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Scc21 (dB)")
    finish(figure, axes, "plot_diff_common.png")


def plot_diff_noise():
    plot_noise(DIFF_RUN, "ocarina_lna_diff.tt.s2p", rf.DIFFERENTIAL_OHM, "plot_diff_noise.png")


def plot_diff_compression():
    plot_compression(DIFF_RUN, DIFF_SWEEP, "plot_diff_compression.png")


def write(name, lines):
    header = [".. generated by scripts/datasheet.py from the runs of make datasheet; do not edit", ""]
    print(f"datasheet: writing doc/{name}")
    (DOC / name).write_text("\n".join(header + lines) + "\n")


def main():
    specs, table, judged = rows("signoff/lna.toml"), values(RUN), corners("signoff/lna.toml")
    write("datasheet_rows.rst", row_table(specs, table, SOURCES, judged))
    write("datasheet_model.rst", model_table(table, judged))
    write("datasheet_integration.rst", integration_table())
    specs, table, judged = rows("signoff/lna_diff.toml"), values(DIFF_RUN), corners("signoff/lna_diff.toml")
    write("datasheet_diff_rows.rst", row_table(specs, table, DIFF_SOURCES, judged))
    write("datasheet_diff_model.rst", model_table(table, judged, DIFF_RUN, DIFF_SWEEP, "dd"))
    write("datasheet_diff_immunity.rst", immunity_table(table))
    write("datasheet_diff_balun.rst", balun_table())
    write("datasheet_diff_returns.rst", returns_table())
    for plot in [plot_sparameters, plot_noise, plot_compression, plot_stability, plot_diff_sparameters,
                 plot_diff_common, plot_diff_noise, plot_diff_compression]:
        print(f"datasheet: {plot.__name__}")
        plot()


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"datasheet: {error}")
