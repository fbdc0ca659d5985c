#!/usr/bin/env python3
"""Delay of a two-stage comparator against its tail current, at the ramp slope, from ngspice.

The first stage is a PMOS pair (W/L = 4/2 um) with an NMOS mirror load (1/4 um); the second an
NMOS (0.5/2 um, narrow so that its leakage at fast and 85 C stays below the load) with half the tail current as its load and 5 fF on its output, the next gate.
Tail and load are PMOS (1/8 um a unit) mirrored from one diode. One input sits at 0.30 V; the other ramps through it at
20 mV/us, the slope of the ramp capacitor at 50 nA. The delay runs from the crossing to the
output's crossing of half the supply (the second stage inverts). The mirror's reference is an ideal source here: this is a
table of the device physics, not a block of the macro.
"""
import argparse
import csv
from pathlib import Path

from spice import CORNERS, header, run

CURRENTS_NA = [10, 20, 40, 80, 160]
SLOPE_V_PER_US = 0.02
THRESHOLD = 0.30


def deck(corner):
    start = THRESHOLD - 0.05
    cross_us = 0.05 / SLOPE_V_PER_US
    lines = [f"comparator stage delay at {corner}", header(corner),
             "vdd vdd 0 {vdd}", f"vinn inn 0 {THRESHOLD}",
             f"vinp inp 0 pwl(0 {start} 10u {start + 10 * SLOPE_V_PER_US})",
             "iref pb 0 5n",
             "xpb pb pb vdd vdd sg13_lv_pmos w=1u l=8u",
             "xpt tail pb vdd vdd sg13_lv_pmos w=2u l=8u",
             "xp1 d1 inp tail vdd sg13_lv_pmos w=4u l=2u",
             "xp2 out inn tail vdd sg13_lv_pmos w=4u l=2u",
             "xn1 d1 d1 0 0 sg13_lv_nmos w=1u l=4u",
             "xn2 out d1 0 0 sg13_lv_nmos w=1u l=4u",
             "xn3 out2 out 0 0 sg13_lv_nmos w=0.5u l=2u",
             "xps out2 pb vdd vdd sg13_lv_pmos w=1u l=8u",
             "cload out2 0 5f",
             ".control",
             "set wr_singlescale", "echo corner current_na delay_us > delay.txt"]
    for current in CURRENTS_NA:
        lines += [f"alter iref dc = {current / 2}n",
                  "tran 2n 8u 0 5n",
                  f"meas tran tout when v(out2)={CORNERS[corner]['vdd'] / 2} fall=1",
                  f"let delay = (tout - {cross_us}u) * 1e6",
                  f"echo {corner} {current} $&delay >> delay.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    args = parser.parse_args()
    rows = []
    for corner in CORNERS:
        run(deck(corner), args.work, f"delay_{corner}")
        lines = (Path(args.work) / "delay.txt").read_text().split("\n")[1:]
        found = [line.split() for line in lines if line.strip()]
        if len(found) != len(CURRENTS_NA):
            raise RuntimeError(f"delay table at {corner}: {len(found)} of {len(CURRENTS_NA)} points")
        rows += [[corner, current, f"{float(delay):.4f}"] for corner, current, delay in found]
    with open(Path(args.out) / "stage_delay.csv", "w", newline="") as handle:
        handle.write("# written by tables/stage_delay.py (ngspice, PMOS pair 4/2, NMOS load 1/4, second stage 0.5/2 at tail/2, 5 fF, 20 mV/us)\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "tail_na", "delay_us"])
        writer.writerows(rows)


if __name__ == "__main__":
    main()
