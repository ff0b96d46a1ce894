"""Group the noise contributions of the LNA"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ocarina import rf  # noqa: E402

# first matching pattern names the group of a device
GROUPS = [
    ("lg", r"\.xlna\.xinput\.xlg\."),
    ("ls", r"\.xlna\.xinput\.xls\."),
    ("gate_resistance_1", r"\.xlna\.xinput\.rgate1$"),
    ("gate_resistance_2", r"\.xlna\.rgate2$"),
    ("m1", r"\.xinput\.xm1\."),
    ("m3", r"\.xinput\.xm3\."),
    ("m2", r"\.xgain\.xm2\."),
    ("m4", r"\.xgain\.xm4\."),
    ("degeneration_2", r"\.xgain\.xrs2"),
    ("interstage_load", r"\.xmatching\.xr1"),
    ("interstage_coil", r"\.xmatching\.xl1\."),
    ("output_coil", r"\.xmatching\.xl2\."),
    ("output_load", r"\.xmatching\.xload2\."),
    ("coil_feeds", r"\.xmatching\.xfeed[12]\."),
    ("gate_feed_1", r"\.xdistribution\.xrfeed1\."),
    ("gate_feed_2", r"\.xdistribution\.xrfeed2\."),
    ("bias", r"\.xcore\.x(reference|distribution)\."),
    ("supply", r"^r(supply|return)$|\.xdamping\."),
]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "contributions.txt"
    if not path.is_file():
        raise rf.OutputError(f"{path}: no such ngspice output")

    # device totals only, not their parts
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([io]noise)[._](\S+)\s*=\s*(\S+)", line)
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    inoise = values.pop(("inoise", "spectrum"), None)
    total = values.pop(("onoise", "spectrum"), None)
    if not inoise or not total:
        raise rf.OutputError(f"{path}: no total input or output noise")
    names = {name for kind, name in values if kind == "onoise"}
    devices = {name: values[("onoise", name)] for name in names
               if not any(name.startswith(other) and name[len(other)] in "._" for other in names if other != name)}

    shares = {group: 0.0 for group, _ in GROUPS}
    shares["other"] = 0.0
    for name, value in devices.items():
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        shares[group] += value**2 / total**2

    # noise factor of a noiseless source, so every share is part of F - 1
    factor = 10 ** (rf.noise_figure_db(inoise) / 10)
    print(f"noise_factor = {factor:.4f}")
    for group, share in shares.items():
        print(f"f_{group} = {share * (factor - 1):.6f}")


if __name__ == "__main__":
    rf.run_reduction("noise_post", main)
