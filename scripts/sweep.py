"""Compression of the LNA and of each stage"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
WORKERS = 4

# configuration, testbenches with their figures, output folder and extra cases of each amplifier
# an extra case is a corner with a parameter set through signoff's --at
AMPLIFIERS = {
    "lna": ("benches/blocks.toml",
            {"sweep": ["ip1db_dbm", "stage1_ip1db_dbm"], "stage1_sweep": ["stage1_ip1db_dbm"],
             "gain_stage": ["op1db_dbm", "gain_db", "i2_ma"]},
            Path("build/sweep"), []),
    "lna_diff": ("benches/diff/blocks.toml",
                 {"sweep": ["gain_db", "ip1db_dbm", "stage1_ip1db_dbm"]},
                 Path("build/sweep_diff"), [("ss_cold", "return_l=1n")]),
}


def simulate(config, bench, case, output):
    corner, setting = case
    name = corner if setting is None else f"{corner}_{setting.replace('=', '_')}"
    folder = output / f"{bench}.{name}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    label = corner
    if setting is not None:
        command += ["--at", setting]
        label = f"{corner} {setting}"
    print(f"sweep: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    match = re.search(rf"^{bench} {re.escape(label)}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        sys.exit(f"sweep: {bench} at {label} gave no figures\n{result.stdout}{result.stderr}")
    return dict(item.split("=", 1) for item in match.group(1).split(", "))


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "lna"
    if name not in AMPLIFIERS or len(sys.argv) > 2:
        sys.exit(f"sweep: usage: sweep.py [{' | '.join(AMPLIFIERS)}]")
    config, benches, output, extras = AMPLIFIERS[name]
    cases = [(corner, None) for corner in CORNERS] + extras
    jobs = [(bench, case) for bench in benches for case in cases]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(config, *job, output), jobs)))

    # table of the figures, one row a case
    columns = [(bench, figure) for bench, figures in benches.items() for figure in figures]
    lines = ["| corner | " + " | ".join(f"{bench}.{figure}" for bench, figure in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for case in cases:
        values = [results[(bench, case)].get(figure, "missing") for bench, figure in columns]
        label = case[0] if case[1] is None else f"{case[0]}, {case[1]}"
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    table = "\n".join(lines)
    (output / "results.md").write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    main()
