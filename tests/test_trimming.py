import pytest

from trimming import frequency_error_pct, trim_code

UNIT_RATIO = 0.0113
DELAY = 0.45e-6
TARGET_PERIOD = 1 / 32768.0


def period(code, rth_cu):
    return 2 * (rth_cu * (1 / UNIT_RATIO + code) + DELAY)


def rth_cu_for(code):
    """The Rth Cu product that puts the target period exactly at this code."""
    return (TARGET_PERIOD / 2 - DELAY) / (1 / UNIT_RATIO + code)


@pytest.mark.parametrize("wanted", [0, 9, 24, 37, 63])
def test_known_oscillator_gives_its_code(wanted):
    measured = period(24, rth_cu_for(wanted))
    assert trim_code(measured, 24, UNIT_RATIO, DELAY) == wanted


def test_a_slow_oscillator_takes_a_lower_code_and_a_fast_one_a_higher():
    slow = period(24, rth_cu_for(24) * 1.1)
    fast = period(24, rth_cu_for(24) * 0.9)
    assert trim_code(slow, 24, UNIT_RATIO, DELAY) < 24 < trim_code(fast, 24, UNIT_RATIO, DELAY)


@pytest.mark.parametrize("wanted", [3, 27, 58])
def test_a_negative_fixed_time_gives_the_known_code(wanted):
    fixed = -0.3e-6  # the waking comparator's charge saves more than the delay costs
    rth_cu = (TARGET_PERIOD / 2 - fixed) / (1 / UNIT_RATIO + wanted)
    measured = 2 * (rth_cu * (1 / UNIT_RATIO + 27) + fixed)
    assert trim_code(measured, 27, UNIT_RATIO, fixed) == wanted
    if wanted != 27:  # at the nominal code itself the fixed time cancels
        assert trim_code(measured, 27, UNIT_RATIO, -fixed) != wanted


def test_half_and_double_periods_are_not_confused():
    measured = period(24, rth_cu_for(30))
    assert trim_code(measured, 24, UNIT_RATIO, DELAY) == 30
    assert trim_code(measured * 2, 24, UNIT_RATIO, DELAY) == 0
    assert trim_code(measured / 2, 24, UNIT_RATIO, DELAY) == 63


def test_codes_are_clamped():
    assert trim_code(period(24, rth_cu_for(-20)), 24, UNIT_RATIO, DELAY) == 0
    assert trim_code(period(24, rth_cu_for(90)), 24, UNIT_RATIO, DELAY) == 63


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, None, "30u"])
def test_garbled_periods_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        trim_code(bad, 24, UNIT_RATIO, DELAY)


def test_bad_constants_fail():
    with pytest.raises(ValueError):
        trim_code(TARGET_PERIOD, 64, UNIT_RATIO, DELAY)
    with pytest.raises(ValueError):
        trim_code(TARGET_PERIOD, 24, 0.0, DELAY)
    with pytest.raises(ValueError):
        trim_code(0.8e-6, 24, UNIT_RATIO, DELAY)


def test_frequency_error_sign():
    assert frequency_error_pct(33096.0) == pytest.approx(1.0009765625, rel=1e-9)
    assert frequency_error_pct(32440.0) < 0
