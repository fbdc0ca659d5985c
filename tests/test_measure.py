import numpy as np
import pytest

from measure import (MeasureError, count_until, crossings, duty, first_after, largest_step_pct, periods,
                     read_wrdata, settled_period)

PERIOD = 1 / 32768.0


def square(period, high_fraction, cycles, edge=50e-9, start=1e-6, vdd=1.2):
    """A trapezoid clock: low, then a rising edge at start + n period, high for high_fraction of it."""
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + high_fraction * period
        times += [rise, rise + edge, fall, fall + edge]
        values += [0.0, vdd, vdd, 0.0]
    times.append(start + cycles * period)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_period_of_a_known_clock():
    time, value = square(PERIOD, 0.5, 6)
    found = periods(crossings(time, value, 0.6, "rise"))
    assert found.size == 5
    assert np.allclose(found, PERIOD, rtol=1e-6)


def test_duty_tells_high_from_low():
    time, value = square(PERIOD, 0.3, 5)
    assert np.allclose(duty(time, value, 0.6), 30.0, atol=0.01)
    assert np.allclose(duty(time, 1.2 - value, 0.6), 70.0, atol=0.01)


def test_rising_and_falling_edges_differ():
    time, value = square(PERIOD, 0.25, 3)
    rises = crossings(time, value, 0.6, "rise")
    falls = crossings(time, value, 0.6, "fall")
    assert np.allclose(falls - rises, 0.25 * PERIOD, rtol=1e-6)


def test_crossing_rejects_a_bad_direction():
    time, value = square(PERIOD, 0.5, 2)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6, "up")


def test_count_and_next_edge():
    edges = [1.0, 2.0, 3.0]
    assert count_until(edges, 2.0) == 2
    assert count_until(edges, 2.5) == 2
    assert count_until(edges, 0.5) == 0
    assert first_after(edges, 2.0) == 3.0
    with pytest.raises(MeasureError):
        first_after(edges, 3.0)
    with pytest.raises(MeasureError):
        count_until(edges, float("nan"))


def test_settled_period_takes_the_last_whole_period_in_its_window():
    edges = [0.0, 10.0, 21.0, 33.0, 50.0, 60.0, 70.0]
    assert settled_period(edges, -1, 40.0) == 12.0
    assert settled_period(edges, 40.0, 80.0) == 10.0
    assert settled_period(edges, 5.0, 25.0) == 11.0
    with pytest.raises(MeasureError):
        settled_period(edges, 45.0, 55.0)


def test_largest_step_in_either_order():
    early = {0: 10.4, 1: 10.1, 2: 10.0, 4: 20.0}      # largest step between codes 0 and 1
    late = {0: 10.0, 1: 10.1, 2: 10.4, 4: 20.0}       # largest step between codes 1 and 2
    assert largest_step_pct(early) == pytest.approx((10.4 / 10.1 - 1) * 100, rel=1e-9)
    assert largest_step_pct(late) == pytest.approx((1 - 10.1 / 10.4) * 100, rel=1e-9)
    with pytest.raises(MeasureError):
        largest_step_pct({0: 1.0, 2: 1.0})


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(clk)\n 0 0\n 1e-6 1.2\n 2e-6 0\n")
    data = read_wrdata(good, ["v(clk)"])
    assert list(data["v(clk)"]) == [0, 1.2, 0]
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "missing.dat", ["v(clk)"])
    with pytest.raises(MeasureError):
        read_wrdata(good, ["v(clk_ok)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-6 x\n 2e-6 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["v(clk)"])
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" time v(clk)\n 0 0\n 2e-6 1\n 1e-6 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(backwards, ["v(clk)"])
