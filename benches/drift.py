#!/usr/bin/env python3
"""Drift bench: the one-shot trim at 27 C and 1.2 V, then the same code at the corner's temperature and supply."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import SimulationError  # noqa: E402
from trim import period, trimmed  # noqa: E402


def main():
    code, _, reference = trimmed()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    moved = period("corner", code, temp=temp, vdd=vdd)
    print(f"code = {code}")
    print(f"f_trimmed_khz = {1e-3 / reference:.6g}")
    print(f"f_khz = {1e-3 / moved:.6g}")
    print(f"dev_pct = {abs(reference / moved - 1) * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        sys.exit(f"drift: {error}")
