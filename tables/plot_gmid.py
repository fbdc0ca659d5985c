#!/usr/bin/env python3
"""Plot gm/ID against the inversion coefficient from tables/mos_gmid.csv."""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(table="tables/mos_gmid.csv", picture="doc/gmid_ic.png"):
    rows = [row for row in csv.DictReader(line for line in open(table) if not line.startswith("#"))]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for length in ("0.5", "2.0", "8.0"):
            points = [(float(r["ic"]), float(r["gm_id_per_v"])) for r in rows
                      if r["device"] == device and r["corner"] == "tt" and r["l_um"] == length and float(r["ic"]) > 1e-3]
            if not points:
                raise SystemExit(f"{table}: no {device} rows at L = {length} um")
            axis.semilogx(*zip(*points), style, label=f"{device} L = {length} um")
    axis.set_xlabel("inversion coefficient IC = ID / IS")
    axis.set_ylabel("gm/ID (1/V)")
    axis.set_title("sg13_lv at tt, 27 C, |VDS| = 0.6 V (ngspice)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:])
