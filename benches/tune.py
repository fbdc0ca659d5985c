#!/usr/bin/env python3
"""Tune bench: the period at codes around every binary carry, at 0, 63 and the nominal code, in one run.

The code steps through a schedule while the oscillator runs. Each window lasts 2.2 periods at
the slow corner, so it ends with a whole period that began after the code changed, and that
period is measured.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
from measure import MeasureError, crossings, largest_step_pct, read_wrdata, settled_period  # noqa: E402
from spicerun import SimulationError, simulate  # noqa: E402

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, design.NOMINAL_CODE]
TYPICAL_PERIOD_S = 1 / 32768.0
SLOW_MARGIN = 1.3             # longest period at a corner over the typical one (1.23 at slow)
SETTLE_S = 80e-6              # bias and first periods


def longest_period(code):
    scale = (1 + code * design.UNIT_RATIO) / (1 + design.NOMINAL_CODE * design.UNIT_RATIO)
    return SLOW_MARGIN * TYPICAL_PERIOD_S * scale


def schedule():
    """(code, start, end) of each window."""
    windows, start = [], SETTLE_S
    for code in CODES:
        end = start + 2.2 * longest_period(code)
        windows.append((code, start, end))
        start = end
    return windows


def trim_sources(windows, vdd):
    """PWL levels for tin0 to tin5 that step through the windows' codes, with 1 ns edges."""
    lines = []
    for bit in range(6):
        level = [vdd * ((code >> bit) & 1) for code, _, _ in windows]
        points = [f"0 {level[0]}"]
        for index in range(1, len(windows)):
            start = windows[index][1]
            points += [f"{start - 1e-9:.9g} {level[index - 1]}", f"{start:.9g} {level[index]}"]
        lines.append(f"vt{bit} tin{bit} 0 pwl(" + " ".join(points) + ")")
    return lines


def deck(windows, vdd):
    stop = windows[-1][2] + 1e-6
    here = Path(__file__).resolve().parent
    body = [f'.include "{here.parent}/spice/badro.spice"', f'.include "{here}/fixture.inc"', *trim_sources(windows, vdd),
            ".save v(clk)", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10n {stop:.6g} 0 100n", "wrdata tune.dat v(clk)", ".endc"]
    return "\n".join(body)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    windows = schedule()
    simulate("tune", "BADRO trim codes in one run", deck(windows, vdd), [])
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tune.dat", ["v(clk)"])
    rises = crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    period = {code: settled_period(rises, start, end) for code, start, end in windows}
    print(f"span_ratio = {period[63] / period[0]:.5g}")
    print(f"step_max_pct = {largest_step_pct(period):.4g}")
    print(f"reach_up = {period[63] / period[design.NOMINAL_CODE]:.5g}")
    print(f"reach_down = {period[design.NOMINAL_CODE] / period[0]:.5g}")
    print(f"f_code0_khz = {1e-3 / period[0]:.6g}")
    print(f"f_code63_khz = {1e-3 / period[63]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError, KeyError) as error:
        sys.exit(f"tune: {error}")
