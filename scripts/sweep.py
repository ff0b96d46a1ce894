"""Compression of the LNA and of each stage"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/blocks.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
BENCHES = {"sweep": ["ip1db_dbm", "stage1_ip1db_dbm"], "stage1_sweep": ["stage1_ip1db_dbm"],
           "gain_stage": ["op1db_dbm", "gain_db", "i2_ma"]}
WORKERS = 4


def simulate(bench, corner):
    folder = Path("build/sweep") / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    print(f"sweep: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    match = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        sys.exit(f"sweep: {bench} at {corner} gave no figures\n{result.stdout}{result.stderr}")
    return dict(item.split("=", 1) for item in match.group(1).split(", "))


def main():
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))

    # table of the figures, one row a corner
    columns = [(bench, name) for bench, names in BENCHES.items() for name in names]
    lines = ["| corner | " + " | ".join(f"{bench}.{name}" for bench, name in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        values = [results[(bench, corner)].get(name, "missing") for bench, name in columns]
        lines.append(f"| {corner} | " + " | ".join(values) + " |")
    table = "\n".join(lines)
    Path("build/sweep/results.md").write_text(table + "\n")
    print(table)


if __name__ == "__main__":
    main()
