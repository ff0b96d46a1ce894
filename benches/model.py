"""Model testbench of the LNA"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ocarina import model, rf  # noqa: E402

DECKS = ROOT / "benches" / "model"
BLOCKS = [("input", "input_block.txt"), ("interstage", "interstage_block.txt"),
          ("gain", "gain_block.txt"), ("output", "output_block.txt")]

# stepped tone: cycles a level, cycles measured at its end, levels, first level and step (dBm),
# harmonics of stage 1's output replayed into the gain stage, cycles of the drive's ramp
CYCLES, WINDOW, LEVELS, START, STEP = 10, 4, 16, -30.0, 2.0
HARMONICS, RAMP = 3, 2

BAND = (2.40e9, 2.48e9)


def simulate(deck, folder, decks=DECKS):
    """Run one deck in the run folder; a failed run stops the testbench."""
    print(f"model: simulating {deck}", flush=True)
    log = folder / f"{deck}.log"
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(decks / f"{deck}.sp")], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    trouble = [line for line in text.splitlines()
               if line.lower().startswith("error") or "simulation(s) aborted" in line or "singular matrix" in line]
    if result.returncode != 0 or trouble:
        sys.exit(f"model: {deck} failed (exit {result.returncode}), see {log}\n" + "\n".join(trouble[:5]))


def return_impedance(path, frequency):
    """A package return's impedance on the blocks' frequency grid."""
    scale, vectors = rf.read_wrdata(path, ["impedance"])
    if not np.allclose(scale, frequency, rtol=1e-9):
        raise rf.OutputError(f"{path}: not on the blocks' frequency grid")
    return vectors["impedance"]


def quiescent(path):
    """Operating point of both stages: gate, drain voltage and current."""
    names = ["gate1", "source1", "drain1", "stage1", "gate2", "drain2", "stage2"]
    _, vectors = rf.read_wrdata(path, names)
    if len(vectors["gate1"]) != 1:
        raise rf.OutputError(f"{path}: {len(vectors['gate1'])} operating points where one is expected")
    return {name: float(vectors[name][0]) for name in names}


def replay(phasors, node="tone"):
    """B source that replays a stepped tone level by level from its phasors, one row a harmonic.

    The drive ramps in over its first cycles, because a step at the start would
    leave its initial value on the 1 nF coupling capacitor as a shift of the gate's bias.
    """
    period = CYCLES / model.CENTRE
    lines = [f"b{node} {node} 0 v = min(time*2.44g/{RAMP}, 1)*(0"]
    for harmonic, row in enumerate(phasors, start=1):
        for values, sign, function in [(np.real(row), "+", "cos"), (np.imag(row), "-", "sin")]:
            lines.append(f"+ {sign} {function}({2 * harmonic}*pi*2.44g*time)*pwl(time")
            for level, value in enumerate(values):
                lines.append(f"+ , {level * period:.6e}, {value:.6e}, {(level + 1) * period - 1e-12:.6e}, {value:.6e}")
            lines.append("+ )")
    return "\n".join(lines + ["+ )"])


def tone(path, node, harmonic=1):
    """Phasors of one harmonic of the stepped tone at a node, a level at a time."""
    time, vectors = rf.read_wrdata(path, [node])
    return model.stepped_phasors(time, vectors[node], model.CENTRE, CYCLES, LEVELS, WINDOW, harmonic)


def write_compression(path, stage1, stage2, drive2, point, impedance=model.Z0):
    """Gain change of the cascade against available input power, to 3 dB past its 1 dB point."""
    powers = np.arange(-40.0, point + 3.0, 0.5)
    changes = [20 * np.log10(model.cascade_gain(stage1, stage2, drive2, power, impedance)) for power in powers]
    with open(path, "w") as table:
        table.write("power_dbm gain_change_db\n")
        for level, change in zip(powers, changes):
            table.write(f"{level:.2f} {change:.4f}\n")


def print_figures(gain_db, transistors_db, vector_errors, nf_db, points):
    """The model's figures, as signoff reads them."""
    print(f"s21_db = {gain_db:.3f}")
    print(f"s21_error_db = {abs(gain_db - transistors_db):.3f}")
    for name, error in vector_errors.items():
        print(f"{name}_vector_error = {error:.4f}")
    print(f"nf_db = {nf_db:.3f}")
    print(f"stage1_ip1db_dbm = {points['stage1']:.3f}")
    print(f"stage2_op1db_dbm = {points['stage2'] + gain_db - 1:.3f}")
    print(f"ip1db_dbm = {points['input']:.3f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ["SIGNOFF_CORNER"]

    # small-signal blocks and the amplifier they make
    for deck, _ in BLOCKS:
        simulate(deck, folder)
    simulate("return", folder)
    temperature = 273.15 + float(os.environ["SIGNOFF_TEMP"])
    input_ports = model.read_ports(folder / "input_block.txt", 3)
    lead = return_impedance(folder / "return.txt", input_ports[0])
    lead_in = return_impedance(folder / "return_in.txt", input_ports[0])
    rest = [model.read_block(folder / output, deck) for deck, output in BLOCKS[1:]]
    chain = model.packaged(input_ports, model.cascade(rest), lead, lead_in, temperature)
    centre = model.index_at(chain, model.CENTRE)

    # input stage in place under a stepped tone from the source, its output at g2
    (folder / "input_tone.spice").write_text(
        "* stepped tone of the model's input stage deck\n"
        f".param cycles={CYCLES} levels={LEVELS} pstart={START} pstep={STEP}\n")
    simulate("input_tone", folder)
    emf = [model.source_amplitude(START + STEP * level) for level in range(LEVELS)]
    output1 = [tone(folder / "input_tone.txt", "v(g2)", harmonic) for harmonic in range(1, HARMONICS + 1)]
    stage1 = model.tone_compression(emf, np.abs(output1[0]))
    drive2_in_place = abs(output1[0][0]) / emf[0]

    # gain stage in place, its gate driven level by level with stage 1's output, harmonics included
    (folder / "gain_tone.spice").write_text(
        "* drive of the model's gain stage deck, stage 1's output at g2\n"
        f".param cycles={CYCLES} levels={LEVELS}\n" + replay(output1) + "\n")
    simulate("gain_tone", folder)
    stage2 = model.tone_compression(np.abs(tone(folder / "gain_tone.txt", "v(g2)")),
                                    np.abs(tone(folder / "gain_tone.txt", "v(rf_out)")))
    simulate("quiescent", folder)
    point = quiescent(folder / "quiescent.txt")
    points = {"input": model.cascade_compression(stage1, stage2, drive2_in_place),
              "stage1": model.stage_compression(stage1, 1.0),
              "stage2": model.stage_compression(stage2, drive2_in_place)}

    # the whole amplifier, for the comparison of all four S-parameters in band
    simulate("amplifier", folder)
    frequency, amplifier = rf.read_sparameters(folder / "amplifier.txt", 0.5e9, 5e9, 451)
    if not np.allclose(frequency, chain.f, rtol=1e-9):
        raise rf.OutputError("the amplifier and the blocks are not on one frequency grid")
    transistors_db = float(rf.db(rf.at_frequency(frequency, amplifier[:, 1, 0], model.CENTRE)))
    vector_errors = {name: rf.largest_difference(frequency, chain.s[:, row, column], amplifier[:, row, column], *BAND)
                     for name, row, column in [("s11", 0, 0), ("s21", 1, 0), ("s12", 0, 1), ("s22", 1, 1)]}

    # views for integrators
    gain_db = float(rf.db(chain.s[centre, 1, 0]))
    nf_db = float(model.noise_figure_db(chain)[centre])
    model.write_touchstone(chain, folder / f"ocarina_lna.{corner}.s2p",
                           f"ocarina-lna at the {corner} corner, from the scikit-rf model of its blocks\n"
                           "generated by benches/model.py; S-parameters and noise referred to 50 ohm and 290 K")
    write_compression(folder / "compression.txt", stage1, stage2, drive2_in_place, points["input"])

    print(f"# quiescent: stage 1 {point['stage1'] * 1e3:.3f} mA, stage 2 {point['stage2'] * 1e3:.3f} mA")
    print(f"# drive: {drive2_in_place:.3f} V at g2 per V of source EMF")
    print(f"# transistor-level S21 {transistors_db:.3f} dB")
    print_figures(gain_db, transistors_db, vector_errors, nf_db, points)


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"model: {error}")
