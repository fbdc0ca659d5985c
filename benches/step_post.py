#!/usr/bin/env python3
"""Figures of a supply step while running: the period after each step and the dip at the pin."""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

COLUMNS = ["v(src)", "v(vdd)", "v(clk)", "v(clk_ok)"]
FLAT_SLOPE = 1e3              # V/s, 1 mV/us: a source slower than this counts as flat


@dataclass
class Step:
    start: float
    end: float
    before: float
    after: float


def supply_steps(time, source):
    """Every stretch where the source moves, with its levels before and after."""
    time, source = np.asarray(time, float), np.asarray(source, float)
    moving = np.abs(np.diff(source)) > FLAT_SLOPE * np.diff(time)
    edges = np.diff(moving.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if moving[0]:
        starts.insert(0, 0)
    if moving[-1]:
        raise MeasureError("the source is still moving at the end of the run")
    return [Step(float(time[start]), float(time[end]), float(source[start]), float(source[end]))
            for start, end in zip(starts, ends)]


def cycle_periods(rises):
    """Each period, dated at the rising edge that ends it."""
    rises = np.asarray(rises, float)
    if rises.size < 2:
        raise MeasureError("a period needs two edges")
    return rises[1:], np.diff(rises)


def step_figures(data, level):
    time = data["time"]
    ok = crossings(time, data["v(clk_ok)"], level, "rise")
    if ok.size == 0:
        raise MeasureError("clk_ok never rises")
    t_ok = float(ok[0])
    steps = supply_steps(time, data["v(src)"])
    early = [step for step in steps if step.start < t_ok and step.before != 0.0]
    if early:
        raise MeasureError(f"the source steps at {early[0].start:.4g} s, before clk_ok at {t_ok:.4g} s")
    running = [step for step in steps if step.start > t_ok]
    if not running:
        raise MeasureError("no supply step after clk_ok")

    ends, period = cycle_periods(crossings(time, data["v(clk)"], level, "rise"))
    figures = {}
    for number, step in enumerate(running, 1):
        limit = running[number].start if number < len(running) else time[-1]
        settled = (ends - period >= t_ok) & (ends <= step.start)
        if not np.any(settled):
            raise MeasureError(f"no whole period between clk_ok and step {number}")
        reference = period[settled][-1]
        after = (ends > step.start) & (ends <= limit)
        if np.count_nonzero(after) < 3:
            raise MeasureError(f"fewer than 3 periods after step {number}")
        change = (period[after] / reference - 1) * 100
        if number == 1:
            figures["period_us"] = reference * 1e6
        figures[f"step{number}_to_v"] = step.after
        figures[f"step{number}_peak_pct"] = change[np.argmax(np.abs(change))]
        figures[f"step{number}_settled_pct"] = change[-1]

    window = time > t_ok
    figures["pin_dip_mv"] = np.max(data["v(src)"][window] - data["v(vdd)"][window]) * 1e3
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = step_figures(read_wrdata(folder / "step.dat", COLUMNS), vdd / 2)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"step_post: {error}")
