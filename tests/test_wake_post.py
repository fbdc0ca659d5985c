import numpy as np
import pytest

from measure import MeasureError
from wake_post import edge_count, wake_figures

VDD = 1.2
PERIOD = 30e-6


def run(first_period=PERIOD, ok_after=8, cycles=13, release=5e-6, settle=60e-6):
    """pd falls at release; clk rises first after settle plus half a period; clk_ok rises 2 ns after edge ok_after."""
    time = np.linspace(0, release + settle + (cycles + 1) * PERIOD + first_period, 400001)
    rises = [release + settle + PERIOD / 2 + n * PERIOD for n in range(cycles)]
    rises = [edge if n < ok_after else edge + first_period - PERIOD for n, edge in enumerate(rises)]
    clk = np.zeros_like(time)
    for edge in rises:
        clk[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
    pd = np.where(time < release, VDD, 0.0)
    ok = np.where(time > rises[ok_after - 1] + 2e-9, VDD, 0.0)
    return {"time": time, "v(pd)": pd, "v(clk)": clk, "v(clk_ok)": ok}, rises


def test_eight_edges_and_the_time_to_clk_ok():
    data, rises = run()
    figures = wake_figures(data, VDD)
    assert figures["edges"] == 8
    assert figures["t_ok_us"] == pytest.approx((rises[7] - 5e-6) * 1e6, abs=0.01)
    assert figures["first_err_pct"] < 0.1


def test_a_long_first_period_shows():
    data, _ = run(first_period=PERIOD * 1.03)
    assert wake_figures(data, VDD)["first_err_pct"] == pytest.approx(3.0, abs=0.1)


def test_seven_or_nine_edges_are_counted_as_such():
    for count in (7, 9):
        data, _ = run(ok_after=count)
        assert wake_figures(data, VDD)["edges"] == count


def test_count_from_the_start():
    data, _ = run()
    edges, _ = edge_count(data, VDD, 0.0)
    assert edges == 8


def test_missing_clk_ok_fails():
    data, _ = run()
    data["v(clk_ok)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        wake_figures(data, VDD)


def test_too_short_a_run_fails():
    data, _ = run(cycles=10)
    with pytest.raises(MeasureError):
        wake_figures(data, VDD)
