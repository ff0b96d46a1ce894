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


def simulate(deck, folder):
    """Run one deck in the run folder; a failed run stops the testbench."""
    print(f"model: simulating {deck}", flush=True)
    log = folder / f"{deck}.log"
    environment = dict(os.environ, ROOT=str(ROOT))
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(DECKS / f"{deck}.sp")], cwd=folder, env=environment,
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


def single(path, name):
    """One complex value of a one-point ac run."""
    _, vectors = rf.read_wrdata(path, [name])
    values = np.atleast_1d(vectors[name])
    if len(values) != 1:
        raise rf.OutputError(f"{path}: {len(values)} points where one is expected")
    return complex(values[0])


def quiescent(path):
    """Operating point of both stages: gate, drain voltage and current."""
    names = ["gate1", "source1", "drain1", "stage1", "gate2", "drain2", "stage2"]
    _, vectors = rf.read_wrdata(path, names)
    if len(vectors["gate1"]) != 1:
        raise rf.OutputError(f"{path}: {len(vectors['gate1'])} operating points where one is expected")
    return {name: float(vectors[name][0]) for name in names}


def transfer(path, bias):
    """A stage's DC transfer curve with its quiescent gate voltage."""
    _, vectors = rf.read_wrdata(path, ["gate", "drain"])
    return vectors["gate"], vectors["drain"], bias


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
    blocks = [model.input_block(input_ports, lead_in, temperature)] + rest
    chain = model.packaged(input_ports, model.cascade(rest), lead, lead_in, temperature)
    centre = model.index_at(chain, model.CENTRE)

    # loads of each stage at the band centre
    after_input = model.cascade(blocks[1:])
    after_gain = blocks[3]
    load1 = abs(model.load_impedance(after_input, centre))
    load2 = abs(model.load_impedance(after_gain, centre))

    # drive of each stage per volt of source
    drive1 = abs(single(folder / "input_drive.txt", "vgs"))
    drive2 = abs(model.junction_voltage(model.cascade(blocks[:2]), model.cascade(blocks[2:]), centre)
                 * single(folder / "gain_drive.txt", "gate"))

    # transfer curves about the quiescent point, each drain on its load line
    simulate("quiescent", folder)
    point = quiescent(folder / "quiescent.txt")
    (folder / "load_lines.spice").write_text(
        "* load lines of the model's transfer deck\n"
        f".param load1={load1:.4f} line1={point['drain1'] + point['stage1'] * load1:.6f}\n"
        f".param load2={load2:.4f} line2={point['drain2'] + point['stage2'] * load2:.6f}\n")
    simulate("transfer", folder)
    stage1 = transfer(folder / "stage1_transfer.txt", point["gate1"] - point["source1"])
    stage2 = transfer(folder / "stage2_transfer.txt", point["gate2"])
    points = {"input": model.cascade_compression(stage1, stage2, drive1, drive2),
              "stage1": model.stage_compression(stage1, drive1),
              "stage2": model.stage_compression(stage2, drive2)}

    # the whole amplifier, for the comparison
    simulate("amplifier", folder)
    frequency, amplifier = rf.read_sparameters(folder / "amplifier.txt", 0.5e9, 5e9, 451)
    transistors_db = float(rf.db(rf.at_frequency(frequency, amplifier[:, 1, 0], model.CENTRE)))

    # views for integrators
    gain_db = float(rf.db(chain.s[centre, 1, 0]))
    nf_db = float(model.noise_figure_db(chain)[centre])
    model.write_touchstone(chain, folder / f"ocarina_lna.{corner}.s2p",
                           f"ocarina-lna at the {corner} corner, from the scikit-rf model of its blocks\n"
                           "generated by benches/model.py; S-parameters and noise referred to 50 ohm and 290 K")
    powers = np.arange(-40.0, points["input"] + 3.0, 0.5)
    changes = [20 * np.log10(model.cascade_gain(stage1, stage2, drive1, drive2, power)) for power in powers]
    with open(folder / "compression.txt", "w") as table:
        table.write("power_dbm gain_change_db\n")
        for level, change in zip(powers, changes):
            table.write(f"{level:.2f} {change:.4f}\n")

    print(f"# quiescent: stage 1 {point['stage1'] * 1e3:.3f} mA, stage 2 {point['stage2'] * 1e3:.3f} mA")
    print(f"# loads: d1 {load1:.1f} ohm, d2 {load2:.1f} ohm; drives: {drive1:.3f} and {drive2:.3f} V per V")
    print(f"# transistor-level S21 {transistors_db:.3f} dB")
    print(f"s21_db = {gain_db:.3f}")
    print(f"s21_error_db = {abs(gain_db - transistors_db):.3f}")
    print(f"nf_db = {nf_db:.3f}")
    print(f"stage1_ip1db_dbm = {points['stage1']:.3f}")
    print(f"stage2_op1db_dbm = {points['stage2'] + gain_db - 1:.3f}")
    print(f"ip1db_dbm = {points['input']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except rf.OutputError as error:
        sys.exit(f"model: {error}")
