#!/usr/bin/env python3
# Sizing tables of nfet_01v8

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "tables"
WORK = OUTPUT / "work"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

LENGTH = 0.15
FINGER = 5.0
STRIP = 0.29
FREQUENCY = 2.44e9
Z0 = 50.0

# Drain bias near that of M1 under its cascode
VDS = 0.6

M1_WIDTH = 350.0
M1_CURRENT = 3.5e-3
CHARACTERIZED_FINGERS = 10
NOISE_WIDTHS = [10.0, 20.0, 30.0, 40.0] + [50.0 + 25.0 * index for index in range(23)]
LAYOUTS = ("multi-finger", "split")


def diffusion(fingers, finger_width):
    """Junction geometry of a finger array, drain on the inner strips."""
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    perimeter = 2.0 * (finger_width + STRIP)
    return {
        "ad": drains * STRIP * finger_width,
        "as": sources * STRIP * finger_width,
        "pd": drains * perimeter,
        "ps": sources * perimeter,
    }


def device(name, drain, gate, fingers):
    width = fingers * FINGER
    junction = diffusion(fingers, FINGER)
    return (
        f"x{name} {drain} {gate} 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l={LENGTH} nf={fingers}"
        f" ad={junction['ad']:.4g} as={junction['as']:.4g}"
        f" pd={junction['pd']:.4g} ps={junction['ps']:.4g}"
    )


def run(name, deck):
    WORK.mkdir(parents=True, exist_ok=True)

    # Bin by finger width, as the kit's own spinit does
    (WORK / ".spiceinit").write_text("set ngbehavior=hsa\n")
    path = WORK / f"{name}.sp"
    path.write_text(deck)
    print(f"tables: running {path.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or any(
        word in line.lower() for line in result.stdout.splitlines() for word in ("error", "transient op")
    )
    if failed:
        sys.exit(f"tables: ngspice failed on {name}, see {WORK / (name + '.log')}")
    return result.stdout


def sweep_dc():
    instance = "m.xdut.msky130_fd_pr__nfet_01v8"
    deck = f"""nfet_01v8 dc sweep at L = {LENGTH} um
.lib {LIBRARY} tt
.temp 27
vd d 0 {VDS}
vg g 0 0.5
{device("dut", "d", "g", CHARACTERIZED_FINGERS)}
.save v(g) i(vd) @{instance}[gm] @{instance}[cgg] @{instance}[cgs]
.control
set num_threads=1
set wr_singlescale
dc vg 0.2 1.8 0.01
let drain = -i(vd)
let gm = @{instance}[gm]
let cgg = @{instance}[cgg]
let cgs = -@{instance}[cgs]
wrdata dc.txt v(g) drain gm cgg cgs
.endc
.end
"""
    run("dc", deck)
    data = np.loadtxt(WORK / "dc.txt")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 90:
        sys.exit("tables: dc sweep output is incomplete")
    width = CHARACTERIZED_FINGERS * FINGER
    vgs, current, gm, cgg, cgs = data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]
    return {
        "vgs_v": vgs,
        "density_ua_per_um": current / width * 1e6,
        "gm_id_per_v": gm / current,
        "gm_ms_per_mm": gm / width * 1e6,
        "cgg_ff_per_um": cgg / width * 1e15,
        "cgs_ff_per_um": cgs / width * 1e15,
        "ft_ghz": gm / (2.0 * math.pi * cgg) / 1e9,
    }


def at_density(table, column, density):
    log_density = np.log(table["density_ua_per_um"])
    return float(np.interp(math.log(density), log_density, table[column]))


def sweep_noise(vgs):
    lines = [
        f"nfet_01v8 noise parameters against width at L = {LENGTH} um",
        f".lib {LIBRARY} tt",
        ".temp 27",
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "cin p1 gates 1u",
        "vp2 p2 0 dc 0 portnum 2 z0 50",
        "cout p2 drains 1u",
        f"vg gatebias 0 {vgs:.5f}",
    ]

    # Bank of widths, one switched onto the ports at a time
    lines.append("* switches are noiseless resistors so that only the selected device is seen")
    cases = [(layout, width) for layout in LAYOUTS for width in NOISE_WIDTHS]
    for index, (layout, width) in enumerate(cases):
        fingers = round(width / FINGER)
        lines += [
            f"rgs{index} gates g{index} 1e12 noisy=0",
            f"rds{index} drains d{index} 1e12 noisy=0",
            f"lg{index} g{index} gatebias 1u",
            f"ld{index} d{index} db{index} 1u",
            f"vd{index} db{index} 0 {VDS}",
        ]

        # Split devices repeat one finger, each with its own body network
        if layout == "split":
            lines += [device(f"dut{index}_{finger}", f"d{index}", f"g{index}", 1) for finger in range(fingers)]
        else:
            lines.append(device(f"dut{index}", f"d{index}", f"g{index}", fingers))

    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(cases)):
        lines.append(f"let current{index} = -i(vd{index})")
        lines.append(f'echo "current {index} $&current{index}"')
    for index in range(len(cases)):
        lines += [
            f"alter rgs{index} 1e-3",
            f"alter rds{index} 1e-3",
            f"sp lin 3 {FREQUENCY - 10e6:g} {FREQUENCY + 10e6:g} 1",
            "let gamma = sopt[1]",
            "let gamma_re = real(gamma)",
            "let gamma_im = imag(gamma)",
            "let nfmin_db = real(nfmin[1])",
            "let rn_ohm = real(rn[1])",
            f'echo "noise {index} $&nfmin_db $&rn_ohm $&gamma_re $&gamma_im"',
            f"alter rgs{index} 1e12",
            f"alter rds{index} 1e12",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    output = run("noise", "\n".join(lines))

    currents = {}
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "current":
            currents[int(fields[1])] = float(fields[2])
        if len(fields) == 6 and fields[0] == "noise":
            rows[int(fields[1])] = [float(value) for value in fields[2:]]
    if len(rows) != len(cases) or len(currents) != len(cases):
        sys.exit("tables: noise sweep output is incomplete")

    table = []
    for index, (layout, width) in enumerate(cases):
        nfmin_db, rn_ohm, gamma_re, gamma_im = rows[index]
        gamma = complex(gamma_re, gamma_im)
        zopt = Z0 * (1 + gamma) / (1 - gamma)
        table.append({
            "layout": layout,
            "width_um": width,
            "fingers": round(width / FINGER),
            "id_ma": currents[index] * 1e3,
            "nfmin_db": nfmin_db,
            "rn_ohm": rn_ohm,
            "zopt_re_ohm": zopt.real,
            "zopt_im_ohm": zopt.imag,
        })
    return table


def zopt_width(table, layout):
    rows = [row for row in table if row["layout"] == layout]
    widths = np.array([row["width_um"] for row in rows])
    resistances = np.array([row["zopt_re_ohm"] for row in rows])
    if not (resistances.min() < Z0 < resistances.max()):
        sys.exit(f"tables: Re(Zopt) = 50 ohm lies outside the width sweep ({layout})")
    order = np.argsort(resistances)
    return float(np.interp(Z0, resistances[order], widths[order]))


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] if isinstance(row[column], str) else f"{row[column]:.6g}"
                             for column in columns])
    print(f"tables: wrote {path.relative_to(ROOT)}", flush=True)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Sweep VGS on a 10-finger device
    dc = sweep_dc()
    columns = list(dc)
    write_csv(OUTPUT / "nfet_01v8_l0p15_dc.csv", columns,
              [{column: dc[column][index] for column in columns} for index in range(len(dc["vgs_v"]))])

    # Take M1's bias and the peak-fT density
    m1_density = M1_CURRENT / M1_WIDTH * 1e6
    m1_vgs = at_density(dc, "vgs_v", m1_density)
    m1_gm_id = at_density(dc, "gm_id_per_v", m1_density)
    m1_ft = at_density(dc, "ft_ghz", m1_density)
    peak = int(np.argmax(dc["ft_ghz"]))
    if peak == len(dc["ft_ghz"]) - 1:
        sys.exit("tables: fT still rises at the end of the VGS sweep")

    # Sweep width at M1's density
    noise = sweep_noise(m1_vgs)
    write_csv(OUTPUT / "nfet_01v8_l0p15_noise.csv", list(noise[0]), noise)

    # Find the width for Re(Zopt) = 50 ohm
    widths = {layout: zopt_width(noise, layout) for layout in LAYOUTS}

    for layout in LAYOUTS:
        at_m1 = next(row for row in noise if row["layout"] == layout and row["width_um"] == M1_WIDTH)
        print(f"M1 width for Re(Zopt) = 50 ohm at {m1_density:.1f} uA/um ({layout}): {widths[layout]:.0f} um")
        print(f"M1 noise at {M1_WIDTH:.0f} um ({layout}): NFmin {at_m1['nfmin_db']:.2f} dB,"
              f" Rn {at_m1['rn_ohm']:.1f} ohm, Zopt {at_m1['zopt_re_ohm']:.1f} {at_m1['zopt_im_ohm']:+.1f}j ohm")
    print(f"M1 at {M1_CURRENT * 1e3:.1f} mA on {M1_WIDTH:.0f} um: {m1_density:.1f} uA/um, VGS {m1_vgs:.3f} V,"
          f" gm/ID {m1_gm_id:.1f} /V, fT {m1_ft:.1f} GHz")
    print(f"peak fT: {dc['ft_ghz'][peak]:.1f} GHz at {dc['density_ua_per_um'][peak]:.0f} uA/um"
          f" (VGS {dc['vgs_v'][peak]:.2f} V, gm/ID {dc['gm_id_per_v'][peak]:.1f} /V)")


if __name__ == "__main__":
    main()
