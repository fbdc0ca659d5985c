"""One-shot trim: the code that brings the period to its target, from one period measured at the nominal code.

The period is linear in the code, T(k) = 2 (Rth Cu (1/x + k) + td), with x = Cu / (C0 + Cpar) and
td the part of each half period that does not scale with the capacitance: the comparator and latch
delay less the time that the waking comparator's charge saves, which can make td negative. One
measured period at the nominal code gives Rth Cu, and the code follows from the target. x and td are
design constants taken at the typical corner.
"""
import math

TARGET_HZ = 32768.0
CODES = 64


def trim_code(period_s, nominal_code, unit_ratio, delay_s, target_hz=TARGET_HZ):
    """The code, 0 to 63, nearest to the target frequency."""
    for name, value in (("period", period_s), ("unit ratio", unit_ratio), ("delay", delay_s), ("target", target_hz)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a number: {value!r}")
    if not (isinstance(nominal_code, int) and 0 <= nominal_code < CODES):
        raise ValueError(f"nominal code {nominal_code!r} is not a code")
    if period_s <= 0 or unit_ratio <= 0 or target_hz <= 0:
        raise ValueError("period, unit ratio and target must be positive")
    half_ramp = period_s / 2 - delay_s
    if half_ramp <= 0 or 1 / (2 * target_hz) - delay_s <= 0:
        raise ValueError("the delay is longer than half the period")
    rth_cu = half_ramp / (1 / unit_ratio + nominal_code)
    exact = (1 / (2 * target_hz) - delay_s) / rth_cu - 1 / unit_ratio
    return min(CODES - 1, max(0, round(exact)))


def frequency_error_pct(frequency_hz, target_hz=TARGET_HZ):
    """Signed error of a frequency from the target, in percent."""
    return (frequency_hz / target_hz - 1) * 100
