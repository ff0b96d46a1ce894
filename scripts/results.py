"""Results table of the benches at one corner"""

import re
import sys
from pathlib import Path

UNITS = {"db": "dB", "ma": "mA", "ua": "uA", "ohm": "ohm", "pct": "%", "dbm": "dBm", "ff": "fF", "mv": "mV", "v": "V"}


def read_figures(path, bench, corner):
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            pairs = [item.split("=", 1) for item in match.group(1).split(", ")]
            return [(name.strip(), value.strip()) for name, value in pairs]
    sys.exit(f"results: no figures of {bench} at {corner} in {path}")


def main():
    folder, title, corner, benches = Path(sys.argv[1]), sys.argv[2], sys.argv[3], sys.argv[4:]
    print(f"\n{title} at {corner}, core extracted with C only; the model bench cascades blocks simulated on it\n")
    print("| bench | figure | value | unit |")
    print("|---|---|---|---|")
    for bench in benches:
        for name, value in read_figures(folder / f"{bench}.{corner}.txt", bench, corner):
            unit = UNITS.get(name.rsplit("_", 1)[-1], "")
            print(f"| {bench} | {name} | {value} | {unit} |")


if __name__ == "__main__":
    main()
