#!/usr/bin/env python3
"""Off leakage and on resistance of the trim array's bottom-plate switch candidates, from ngspice.

An off switch sees the ramp's top voltage on its drain (0.30 V at tt, 0.18 V at slow, 0.50 V at
fast); an on switch carries a few mV with its gate at the corner's supply.
"""
import argparse
import csv
import re
from pathlib import Path

from spice import CORNERS, header, run

RAMP_TOP_V = {"tt": 0.30, "slow": 0.18, "fast": 0.50}
CANDIDATES = [                                # model, width um, length um, devices in series
    ("sg13_lv_nmos", 0.15, 0.13, 1),
    ("sg13_lv_nmos", 0.15, 0.13, 2),
    ("sg13_hv_nmos", 0.30, 0.45, 1),
    ("sg13_hv_nmos", 0.30, 0.45, 2),
    ("sg13_hv_nmos", 0.60, 0.45, 1),
    ("sg13_hv_nmos", 2.40, 0.45, 1),
    ("sg13_hv_nmos", 9.60, 0.45, 1),
]
DIFFUSION_UM = 0.34
ON_VDS = 0.01
VALUE = re.compile(r"^\s*(ioff|ron)(\d+)\s*=\s*([-+0-9.eE]+)")


def stack(name, drain, gate, model, width, length, count):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    geometry = f"w={width}u l={length}u as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
    nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + ["0"]
    return [f"x{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} 0 {model} {geometry}" for index in range(count)]


def deck(corner):
    lines = [f"trim switch leakage and resistance at {corner}", header(corner), "vg on 0 {vdd}"]
    for index, (model, width, length, count) in enumerate(CANDIDATES):
        lines += [f"voff{index} off{index} 0 {RAMP_TOP_V[corner]}", *stack(f"off{index}", f"off{index}", "0", model, width, length, count),
                  f"von{index} on{index} 0 {ON_VDS}", *stack(f"on{index}", f"on{index}", "on", model, width, length, count)]
    lines += [".control", "op"]
    for index in range(len(CANDIDATES)):
        lines += [f"let ioff{index} = -i(voff{index}) * 1e12", f"let ron{index} = {ON_VDS} / -i(von{index}) * 1e-3",
                  f"print ioff{index} ron{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    args = parser.parse_args()
    rows = []
    for corner in CORNERS:
        log = run(deck(corner), args.work, f"switch_{corner}")
        found = {}
        for line in log.splitlines():
            match = VALUE.match(line)
            if match:
                found[(match[1], int(match[2]))] = float(match[3])
        if len(found) != 2 * len(CANDIDATES):
            raise RuntimeError(f"switch table at {corner}: {len(found)} of {2 * len(CANDIDATES)} values")
        for index, (model, width, length, count) in enumerate(CANDIDATES):
            rows.append([model, width, length, count, corner, RAMP_TOP_V[corner],
                         f"{found['ioff', index]:.4g}", f"{found['ron', index]:.4g}"])
    with open(Path(args.out) / "trim_switch.csv", "w", newline="") as handle:
        handle.write("# written by tables/switch_sweep.py (ngspice; off at Vgs = 0 and the ramp's top voltage, on at Vgs = VDD and 10 mV)\n")
        writer = csv.writer(handle)
        writer.writerow(["model", "w_um", "l_um", "series", "corner", "vds_off_v", "ioff_pa", "ron_kohm"])
        writer.writerows(rows)


if __name__ == "__main__":
    main()
