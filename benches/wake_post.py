#!/usr/bin/env python3
"""Figures of a wake-up run: enable to clk_ok, rising clk edges up to it, and the first period after it."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, count_until, crossings, first_after, periods, read_wrdata  # noqa: E402


def edge_count(data, vdd, release):
    """Rising clk edges after release up to the one that raises clk_ok, and the time of clk_ok."""
    level = vdd / 2
    ok = crossings(data["time"], data["v(clk_ok)"], level, "rise")
    ok = ok[ok > release]
    if ok.size == 0:
        raise MeasureError("clk_ok never rises after pd is released")
    rises = crossings(data["time"], data["v(clk)"], level, "rise")
    return count_until(rises[rises > release], float(ok[0])), float(ok[0])


def wake_figures(data, vdd, release=None):
    """release: the time pd was last released; by default its last falling crossing."""
    level = vdd / 2
    if release is None:
        falls = crossings(data["time"], data["v(pd)"], level, "fall")
        if falls.size == 0:
            raise MeasureError("pd never falls")
        release = float(falls[-1])
    edges, t_ok = edge_count(data, vdd, release)
    if edges == 0:
        raise MeasureError("clk_ok rose before any clk edge")
    rises = crossings(data["time"], data["v(clk)"], level, "rise")
    rises = rises[rises > release]
    following = first_after(rises, t_ok)
    later = rises[rises > following]
    if later.size < 3:
        raise MeasureError("too few edges after clk_ok for a settled period")
    settled = float(np.mean(periods(later[-3:])))
    first = following - float(rises[edges - 1])
    return {"t_ok_us": (t_ok - release) * 1e6, "edges": edges,
            "first_err_pct": abs(first - settled) / settled * 100, "settled_us": settled * 1e6}


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "wake.dat", ["v(pd)", "v(clk)", "v(clk_ok)"])
    if arguments == ["--from-start"]:
        edges, t_ok = edge_count(data, vdd, 0.0)
        figures = {"edges": edges, "t_ok_us": t_ok * 1e6}
    elif not arguments:
        figures = wake_figures(data, vdd)
    else:
        raise MeasureError(f"unknown arguments {arguments}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError) as error:
        sys.exit(f"wake_post: {error}")
