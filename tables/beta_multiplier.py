#!/usr/bin/env python3
"""Reference current of the beta multiplier by square law, by weak inversion and by the EKV tables."""
import csv
import math
import sys

UT = 8.617333e-5 * 300.15          # kT/q at 27 C
RESISTANCE = 1.37e6                # rhigh under the x8 side, ohm
RATIO = 8                          # K, the x8 side over the diode
WIDTH, LENGTH = 1.0, 8.0           # um, each NMOS unit


def specific(table="tables/mos_specific.csv"):
    rows = [row for row in csv.DictReader(line for line in open(table) if not line.startswith("#"))]
    for row in rows:
        if row["device"] == "nmos" and row["corner"] == "tt" and float(row["l_um"]) == LENGTH:
            return float(row["n"]), float(row["is_square_na"]) * 1e-9
    raise SystemExit(f"{table}: no nmos row at tt, L = {LENGTH} um")


def pinch(ic):
    """(VP - VS) / UT of the EKV model for an inversion coefficient, forward saturation."""
    return 2 * math.log(math.expm1(math.sqrt(ic)))


def main():
    n, is_square = specific(*sys.argv[1:2])
    mu_cox = is_square / (2 * n * UT ** 2)
    beta = mu_cox * WIDTH / LENGTH
    square_law = 2 / (beta * RESISTANCE ** 2) * (1 - 1 / math.sqrt(RATIO)) ** 2
    weak = n * UT * math.log(RATIO) / RESISTANCE
    unit = is_square * WIDTH / LENGTH
    low, high = 1e-12, 1e-5
    for _ in range(200):
        current = math.sqrt(low * high)
        source = UT * (pinch(current / unit) - pinch(current / (RATIO * unit)))
        low, high = (current, high) if source > current * RESISTANCE else (low, current)
    print(f"n = {n:.3f}, IS per square = {is_square * 1e9:.0f} nA, mu Cox = {mu_cox * 1e6:.0f} uA/V^2")
    print(f"square law: {square_law * 1e9:.1f} nA")
    print(f"weak inversion: {weak * 1e9:.1f} nA")
    print(f"EKV with the table's IS: {current * 1e9:.1f} nA (IC of the diode {current / unit:.2f})")


if __name__ == "__main__":
    main()
