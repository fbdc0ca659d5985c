#!/usr/bin/env python3
"""Sweep sg13_lv nmos and pmos in ngspice and write the sizing tables.

The specific current follows the EKV definition IS = 2 n UT^2 mu Cox W/L. It is taken from the
simulated gm/ID curve: n from the weak-inversion plateau, gm/ID = 1/(n UT), and IS as the drain
current where gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) reaches its value at IC = 1. This is the
gm/ID extraction of the inversion coefficient (see the analog-sizing dissertation abstract in the
references, section on the gm/ID and inversion-coefficient methodology).
"""
import argparse
import csv
from pathlib import Path

import numpy as np

from spice import CORNERS, columns, header, run

LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]          # um
WIDTH = 2.0                                   # um, every device
VGS_STEP, VGS_MAX = 0.005, 1.3
VDS_STEP, VDS_MAX = 0.005, 0.6
BOLTZMANN_OVER_Q = 8.617333e-5


def deck(corner, polarity):
    sign = 1 if polarity == "nmos" else -1
    lines = [f"sg13_lv_{polarity} sweep at {corner}", header(corner), "vg g 0 0", "vd d 0 0"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 0 sg13_lv_{polarity} w={WIDTH}u l={length}u")
    probes = " ".join(f"({sign}*i(vm{index}))" for index in range(len(LENGTHS)))
    lines += [
        ".control",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP} vd 0 {sign * VDS_MAX} {sign * VDS_STEP}",
        f"wrdata {polarity}_{corner}.dat {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def extract(vgs, current, temp_c, length):
    """n, IS per square, and for every Vgs: ID, gm/ID, IC. current is ID at |VDS| = 0.6 V."""
    ut = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    gm = np.gradient(current, vgs)
    valid = current > 1e-13
    gm_id = np.where(valid, gm / np.maximum(current, 1e-30), 0.0)
    peak = int(np.argmax(np.where(valid, gm_id, 0.0)))
    n = 1.0 / (ut * gm_id[peak])
    normalised = gm_id * n * ut
    target = 2.0 / (1.0 + np.sqrt(5.0))
    above = np.nonzero(valid & (normalised < target) & (np.arange(len(vgs)) > peak))[0]
    first = above[0]
    fraction = (normalised[first - 1] - target) / (normalised[first - 1] - normalised[first])
    log_is = np.log(current[first - 1]) + fraction * (np.log(current[first]) - np.log(current[first - 1]))
    specific = np.exp(log_is)
    return n, specific * length / WIDTH, gm_id, current / specific


def vdsat(vds, family, fraction=0.95):
    """Drain voltage where ID reaches fraction of its value at the largest |VDS|."""
    final = family[-1]
    above = np.nonzero(family >= fraction * final)[0]
    return abs(vds[above[0]]) if final > 0 and above.size else float("nan")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    gmid_rows, summary_rows = [], []
    vgs_points = int(round(VGS_MAX / VGS_STEP)) + 1
    vds_points = int(round(VDS_MAX / VDS_STEP)) + 1
    for corner, settings in CORNERS.items():
        for polarity in ("nmos", "pmos"):
            run(deck(corner, polarity), args.work, f"{polarity}_{corner}")
            x, currents = columns(Path(args.work) / f"{polarity}_{corner}.dat", len(LENGTHS))
            for length, current in zip(LENGTHS, currents):
                grid = current.reshape(vds_points, vgs_points)    # outer sweep is vds
                vgs = np.abs(x[:vgs_points])
                vds = np.arange(vds_points) * VDS_STEP
                n, is_sq, gm_id, ic = extract(vgs, grid[-1], settings["temp"], length)
                vt_index = int(np.argmin(np.abs(ic - 1.0)))
                summary_rows.append([polarity, corner, length, f"{n:.3f}", f"{is_sq * 1e9:.2f}", f"{vgs[vt_index]:.3f}"])
                for index in range(0, vgs_points, 4):
                    if grid[-1][index] < 1e-12 or ic[index] > 300:
                        continue
                    saturation = vdsat(vds, grid[:, index])
                    gmid_rows.append([polarity, corner, length, f"{vgs[index]:.3f}", f"{grid[-1][index]:.4e}",
                                      f"{gm_id[index]:.3f}", f"{ic[index]:.4g}", f"{saturation:.3f}"])
    out.mkdir(parents=True, exist_ok=True)
    stamp = "# written by tables/mos_sweep.py (ngspice, sg13_lv, W = 2 um, |VDS| = 0.6 V; vdsat at 95% of that ID)"
    with open(out / "mos_gmid.csv", "w", newline="") as handle:
        handle.write(stamp + "\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "l_um", "vgs_v", "id_a", "gm_id_per_v", "ic", "vdsat_v"])
        writer.writerows(gmid_rows)
    with open(out / "mos_specific.csv", "w", newline="") as handle:
        handle.write(stamp + "\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "l_um", "n", "is_square_na", "vgs_at_ic1_v"])
        writer.writerows(summary_rows)


if __name__ == "__main__":
    main()
