#!/usr/bin/env python3
"""Trim bench: one period at the nominal code, 27 C and 1.2 V, the code computed from it, and a rerun."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import design  # noqa: E402
from spicerun import ROOT, SimulationError, simulate  # noqa: E402
from trimming import frequency_error_pct, trim_code  # noqa: E402

PERIOD_DECK = """.include "{root}/spice/badro.spice"
.include "{root}/benches/fixture.inc"
.include "{root}/benches/code.inc"
.param code={code}
.save v(VDD) v(clk)
.tran 10n {stop}u 0 100n
.control
* The run pauses at each edge of clk up to the second rising one; the stop time only bounds a
* run that never gets there.
stop when v(clk) > 0.9
run
delete all
stop when v(clk) < 0.2
resume
delete all
stop when v(clk) > 0.9
resume
meas tran vsup find v(VDD) at=5u
let half = vsup / 2
meas tran t1 when v(clk)=$&half rise=1
meas tran t2 when v(clk)=$&half rise=2
echo "t1 = $&t1"
echo "t2 = $&t2"
.endc
"""


def period(name, code, temp=None, vdd=None, stop=110):
    """One period of clk, from the first rising edge to the second, which is already a settled one.
    The same deck runs once for all the benches of a signoff call: the drift runs of a corner
    and its trim run all start from the same two periods at 27 C and 1.2 V."""
    found = simulate(name, f"BADRO period at code {code}", PERIOD_DECK.format(code=code, root=ROOT, stop=stop),
                     ["t1", "t2"], temp, vdd, share=True)
    return found["t2"] - found["t1"]


def trimmed():
    """The one-shot code at 27 C and 1.2 V, and the period it gives there."""
    measured = period("nominal", design.NOMINAL_CODE, temp=27, vdd=1.2)
    code = trim_code(measured, design.NOMINAL_CODE, design.UNIT_RATIO, design.DELAY_S)
    return code, measured, period("trimmed", code, temp=27, vdd=1.2)


def main():
    code, measured, result = trimmed()
    print(f"f_nominal_khz = {1e-3 / measured:.6g}")
    print(f"code = {code}")
    print(f"f_trimmed_khz = {1e-3 / result:.6g}")
    print(f"ferr_pct = {abs(frequency_error_pct(1 / result)):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")
