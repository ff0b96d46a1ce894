"""Compression of the LNA and of each stage"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
WORKERS = 4

# configuration, testbenches with their figures, and output folder of each amplifier
AMPLIFIERS = {
    "lna": ("benches/blocks.toml",
            {"sweep": ["ip1db_dbm", "stage1_ip1db_dbm"], "stage1_sweep": ["stage1_ip1db_dbm"],
             "gain_stage": ["op1db_dbm", "gain_db", "i2_ma"]},
            Path("build/sweep")),
    "lna_diff": ("benches/diff/blocks.toml",
                 {"sweep": ["gain_db", "ip1db_dbm", "stage1_ip1db_dbm"]},
                 Path("build/sweep_diff")),
}


def simulate(config, bench, corner, output):
    folder = output / f"{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    print(f"sweep: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    match = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        sys.exit(f"sweep: {bench} at {corner} gave no figures\n{result.stdout}{result.stderr}")
    return dict(item.split("=", 1) for item in match.group(1).split(", "))


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "lna"
    if name not in AMPLIFIERS or len(sys.argv) > 2:
        sys.exit(f"sweep: usage: sweep.py [{' | '.join(AMPLIFIERS)}]")
    config, benches, output = AMPLIFIERS[name]
    jobs = [(bench, corner) for bench in benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(config, *job, output), jobs)))

    # table of the figures, one row a corner
    columns = [(bench, figure) for bench, figures in benches.items() for figure in figures]
    lines = ["| corner | " + " | ".join(f"{bench}.{figure}" for bench, figure in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        values = [results[(bench, corner)].get(figure, "missing") for bench, figure in columns]
        lines.append(f"| {corner} | " + " | ".join(values) + " |")
    table = "\n".join(lines)
    (output / "results.md").write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    main()
