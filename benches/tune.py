#!/usr/bin/env python3
"""Tune bench: the period at codes around every binary carry, at 0, 63 and the nominal code, in one run.

The code steps while the oscillator runs. It changes 40 ns after a rising edge of clk, when both
caps sit at 0 V, and the period between the next two rising edges, which began after the change,
is measured; the next change follows the second of them.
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


def levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(6)]


def deck(vdd):
    """The run pauses at each rising edge, sets the next code 40 ns later and echoes the time."""
    bound = SETTLE_S + sum(2.2 * longest_period(code) for code in CODES)
    here = Path(__file__).resolve().parent
    body = [f'.include "{here.parent}/spice/badro.spice"', f'.include "{here}/fixture.inc"']
    body += [f"vt{bit} tin{bit} 0 dc {level:g}" for bit, level in enumerate(levels(CODES[0], vdd))]
    body += [".save v(clk)", ".control", "set wr_singlescale", "set wr_vecnames", "stop when v(clk) > 0.8",
             f"tran 10n {bound:.6g} 0 100n"]
    rise = ["delete all", "stop when v(clk) < 0.2", "resume", "delete all", "stop when v(clk) > 0.8", "resume"]
    # code 0 runs for a period more: the first period after release is 0.03% short at slow
    body += rise + rise
    for index, code in enumerate(CODES[1:], 1):
        body += ["let change = time[length(time) - 1] + 40n", "delete all", "stop when time > $&change", "resume",
                 *(f"alter vt{bit} dc = {level:g}" for bit, level in enumerate(levels(code, vdd))),
                 f'echo "change{index} = $&change"', *rise, *rise]
    body += ["wrdata tune.dat v(clk)", ".endc"]
    return "\n".join(body)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    changes = [f"change{index}" for index in range(1, len(CODES))]
    found = simulate("tune", "BADRO trim codes in one run", deck(vdd), changes)
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tune.dat", ["v(clk)"])
    rises = crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    starts = [0.0] + [found[name] for name in changes]
    ends = starts[1:] + [float(data["time"][-1]) + 1e-9]
    period = {code: settled_period(rises, start, end) for code, start, end in zip(CODES, starts, ends)}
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
