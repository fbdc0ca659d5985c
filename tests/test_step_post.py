from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from step_post import COLUMNS, step_figures, supply_steps

CASES = Path(__file__).resolve().parent / "cases"


def typed_run():
    """1.2 V to 1.08 V at 60 us and on to 1.32 V at 100 us, with clk_ok at 25.05 us.

    Periods end at 45 and 55 us (10 us), then 11, 10.5, 10.4 and 10.4 us, then 9.4, 9.0, 9.4 and
    9.4 us. The high time is 3 us before the first step and 5 us after it, so falling edges give
    other periods. The pin dips 8 mV before clk_ok, then 2, 5 and 3 mV.
    """
    return read_wrdata(CASES / "step_run.dat", COLUMNS)


def test_steps_of_the_source():
    data = typed_run()
    steps = supply_steps(data["time"], data["v(src)"])
    assert [(step.before, step.after) for step in steps] == [(0.0, 1.2), (1.2, 1.08), (1.08, 1.32)]
    assert [step.start for step in steps] == pytest.approx([0, 60e-6, 100e-6])
    assert [step.end for step in steps] == pytest.approx([1e-6, 61e-6, 101e-6])


def test_known_figures():
    figures = step_figures(typed_run(), 0.6)
    assert figures["period_us"] == pytest.approx(10.0, abs=1e-3)
    assert figures["step1_to_v"] == pytest.approx(1.08)
    assert figures["step1_peak_pct"] == pytest.approx(10.0, abs=0.02)
    assert figures["step1_settled_pct"] == pytest.approx(4.0, abs=0.02)
    assert figures["step2_to_v"] == pytest.approx(1.32)
    assert figures["step2_peak_pct"] == pytest.approx((9.0 / 10.4 - 1) * 100, abs=0.02)
    assert figures["step2_settled_pct"] == pytest.approx((9.4 / 10.4 - 1) * 100, abs=0.02)
    assert figures["pin_dip_mv"] == pytest.approx(5.0, abs=1e-6)


def test_a_step_before_clk_ok_fails():
    data = typed_run()
    data["v(clk_ok)"] = np.where(data["time"] > 62e-6, 1.2, 0.0)
    with pytest.raises(MeasureError):
        step_figures(data, 0.6)


def test_no_clk_ok_fails():
    data = typed_run()
    data["v(clk_ok)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        step_figures(data, 0.6)


def test_too_few_periods_after_a_step_fails():
    data = typed_run()
    short = data["time"] <= 120e-6
    with pytest.raises(MeasureError):
        step_figures({name: values[short] for name, values in data.items()}, 0.6)


def test_a_source_still_moving_fails():
    data = typed_run()
    data["v(src)"][-1] += 0.01
    with pytest.raises(MeasureError):
        supply_steps(data["time"], data["v(src)"])


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "step.dat", COLUMNS)
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "step_garbled.dat", COLUMNS)
