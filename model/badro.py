"""Period and cycle-jitter model of BADRO, filled from block simulations at one corner.

Each half period is one ramp from the discharged cap to the threshold, plus the comparator and
latch delay that hands the current to the other cap:

    T = 2 (t_ramp + t_leak - t_wake + td_comp + td_latch)
    t_ramp = integral from 0 to Vth of C(v) dv / Iramp(v),   Vth = Rth Ith

with each delay the mean of sides A and B.

C(v) is the ramp node's capacitance at the code (the cap_cmim plates, the array's switches and
plates, the comparator's input), Iramp(v) the mirror's output at the ramp voltage. The charge
that the discharge stack, the off trim plates and the idle side's steering leak over a ramp
lengthens it by t_leak = t_ramp Ileak / Iramp. The charge on the shared iramp net at a swap does
not enter: it is charged to Vth by one ramp and handed on to the next, which then starts that
much higher but must also charge it again. A comparator sleeps while its ramp is discharged; as
it wakes, its tail rises and couples a charge Q_wake into the ramp through the input pair's gate,
so the ramp starts ahead by t_wake = Q_wake / Iramp(0).

Cycle jitter is an estimate from .noise, never a transient result: the noise at the crossing
(the threshold, the ramp's integrated current noise and the comparator's input-referred noise)
over the ramp's slope gives one crossing's timing error, and a period holds two independent
crossings.
"""
import math
from dataclasses import dataclass

import numpy as np


BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    """Block figures that cannot give a period."""


@dataclass
class Corner:
    """Figures of the blocks at one corner, in SI units."""

    levels_v: list                  # ramp voltages, 0 to Vth = Rth Ith at the corner
    iramp_a: list                   # mirror output at each level
    charge_c: list                  # charge into the ramp node up to each level, fast ramp
    plates_f: float                 # cap_cmim plates alone at the code: C0 + k Cu
    leak_a: float                   # ramp node and idle side, mean over a ramp
    delay_comp_s: float             # ramp crossing to comparator output, mean of A and B
    delay_latch_s: float            # comparator output to the other side's dis falling, mean
    wake_c: float                   # charge that a waking comparator couples into its ramp


def _finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a number: {value!r}")


def ramp_time_s(levels_v, charge_c, iramp_a):
    """t_ramp = sum of dQ / Iramp over the steps of the ramp, Iramp taken at each step's middle, in s."""
    levels, charge, current = (np.asarray(values, float) for values in (levels_v, charge_c, iramp_a))
    if not (levels.shape == charge.shape == current.shape) or levels.size < 2:
        raise ModelError("levels, charge and current must be equal lists of two points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charge)) and np.all(np.isfinite(current))):
        raise ModelError("a ramp figure is not finite")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(charge) <= 0) or np.any(current <= 0):
        raise ModelError("levels and charge must rise and the current must be positive")
    middle = (current[1:] + current[:-1]) / 2
    return float(np.sum(np.diff(charge) / middle))


def capacitance_f(levels_v, charge_c):
    """Mean capacitance of the ramp node from 0 to Vth, Q / Vth, in F."""
    return (charge_c[-1] - charge_c[0]) / (levels_v[-1] - levels_v[0])


def leak_time_s(ramp_s, leak_a, iramp_a):
    """t_leak = t_ramp Ileak / Iramp: the leaked charge made up at the ramp current, in s."""
    _finite("ramp time, leakage or current", ramp_s, leak_a, iramp_a)
    if iramp_a <= 0 or leak_a >= iramp_a:
        raise ModelError("the leakage must be below the ramp current")
    return ramp_s * leak_a / (iramp_a - leak_a)


def wake_time_s(wake_c, iramp_a):
    """t_wake = Q_wake / Iramp(0): the ramp time that the waking comparator's charge saves, in s."""
    _finite("wake charge or current", wake_c, iramp_a)
    if iramp_a <= 0:
        raise ModelError("the ramp current must be positive")
    return wake_c / iramp_a


def period_s(corner):
    """T = 2 (t_ramp + t_leak - t_wake + td_comp + td_latch), in s."""
    ramp = ramp_time_s(corner.levels_v, corner.charge_c, corner.iramp_a)
    leak = leak_time_s(ramp, corner.leak_a, float(np.mean(corner.iramp_a)))
    wake = wake_time_s(corner.wake_c, corner.iramp_a[0])
    _finite("delay", corner.delay_comp_s, corner.delay_latch_s)
    return 2 * (ramp + leak - wake + corner.delay_comp_s + corner.delay_latch_s)


def terms_s(corner):
    """The period split into its terms, each in s, summing to period_s.

    rc: C(k) Rth Ith / Iramp(Vth), the ideal ramp. mirror: what the mirror's output conductance
    and C(v) add over the ramp. leak, wake (negative), comparator, latch: as in period_s. parasitic: the part of
    rc that is not the cap_cmim plates (switches, array wiring, comparator input).
    """
    vth = corner.levels_v[-1]
    capacitance = capacitance_f(corner.levels_v, corner.charge_c)
    ideal = capacitance * vth / corner.iramp_a[-1]
    ramp = ramp_time_s(corner.levels_v, corner.charge_c, corner.iramp_a)
    leak = leak_time_s(ramp, corner.leak_a, float(np.mean(corner.iramp_a)))
    plates = corner.plates_f * vth / corner.iramp_a[-1]
    return {"plates": 2 * plates,
            "parasitic": 2 * (ideal - plates),
            "mirror": 2 * (ramp - ideal),
            "leak": 2 * leak,
            "wake": -2 * wake_time_s(corner.wake_c, corner.iramp_a[0]),
            "comparator": 2 * corner.delay_comp_s,
            "latch": 2 * corner.delay_latch_s}


def period_error_pct(model_s, circuit_s):
    """|T_model / T_circuit - 1| in percent."""
    _finite("period", model_s, circuit_s)
    if model_s <= 0 or circuit_s <= 0:
        raise ModelError("periods must be positive")
    return abs(model_s / circuit_s - 1) * 100


# JITTER ESTIMATE

def _spectrum(frequency_hz, *densities):
    frequency = np.asarray(frequency_hz, float)
    arrays = [np.asarray(density, float) for density in densities]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(frequency)):
        raise ModelError("a noise spectrum needs two or more rising frequencies")
    for array in arrays:
        if array.shape != frequency.shape or not np.all(np.isfinite(array)) or np.any(array < 0):
            raise ModelError("a noise density is missing, negative or not finite")
    return frequency, arrays


def _integral(frequency, density):
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def window_gain(frequency_hz, ramp_s):
    """|1 - W|^2 for a current common to Ith and Iramp: the threshold sees it at the crossing,
    the ramp its mean over the ramp, W = (1 - exp(-j w t)) / (j w t). 0 at low frequency, 1 high."""
    phase = 2j * np.pi * np.asarray(frequency_hz, float) * ramp_s
    return np.abs(1 - (1 - np.exp(-phase)) / phase) ** 2


def decision_noise_v(frequency_hz, comparator_quiet, threshold_noisy, threshold_quiet, ramp_s, delay_s):
    """rms noise at the comparator's decision, in V.

    The comparator's input-referred density with a quiet reference (its own noise, the mirror's
    and Rth's at vth) plus the reference's share at vth, weighted by window_gain, integrated up
    to 1 / (2 td): the comparator decides within about its delay.
    """
    frequency, (comparator, noisy, quiet) = _spectrum(frequency_hz, comparator_quiet, threshold_noisy, threshold_quiet)
    _finite("ramp time or delay", ramp_s, delay_s)
    if ramp_s <= 0 or delay_s <= 0:
        raise ModelError("the ramp time and the delay must be positive")
    reference = np.clip(noisy - quiet, 0, None) * window_gain(frequency, ramp_s)
    band = frequency <= 1 / (2 * delay_s)
    if np.count_nonzero(band) < 2:
        raise ModelError("the spectrum holds too few points below 1 / (2 td)")
    return math.sqrt(_integral(frequency[band], (comparator + reference)[band]))


def ramp_noise_v(frequency_hz, current_psd_a2_hz, ramp_s, capacitance):
    """rms voltage that the ramp current's own noise leaves on the cap at the crossing, in V.

    The cap integrates its current over the ramp: sigma_Q^2 = integral of S_I(f) (sin(pi f t) /
    (pi f))^2 df, and sigma_V = sigma_Q / C.
    """
    frequency, (psd,) = _spectrum(frequency_hz, current_psd_a2_hz)
    _finite("ramp time or capacitance", ramp_s, capacitance)
    if ramp_s <= 0 or capacitance <= 0:
        raise ModelError("the ramp time and the capacitance must be positive")
    window = (np.sin(np.pi * frequency * ramp_s) / (np.pi * frequency)) ** 2
    return math.sqrt(_integral(frequency, psd * window)) / capacitance


def reset_noise_v(capacitance, temp_c):
    """kT/C left on the cap when its discharge switch opens, in V."""
    _finite("capacitance or temperature", capacitance, temp_c)
    if capacitance <= 0 or temp_c <= -273.15:
        raise ModelError("the capacitance and the absolute temperature must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def crossing_jitter_s(decision_v, ramp_v, reset_v, slope_v_s):
    """One crossing's timing error: the uncorrelated noise voltages over the ramp slope, in s."""
    _finite("noise or slope", decision_v, ramp_v, reset_v, slope_v_s)
    if slope_v_s <= 0 or min(decision_v, ramp_v, reset_v) < 0:
        raise ModelError("the slope must be positive and the noise not negative")
    return math.sqrt(decision_v ** 2 + ramp_v ** 2 + reset_v ** 2) / slope_v_s


def cycle_jitter_pct(crossing_s, period):
    """A period holds two independent crossings: sigma_T = sqrt(2) sigma_crossing, as % of T."""
    _finite("crossing jitter or period", crossing_s, period)
    if period <= 0 or crossing_s < 0:
        raise ModelError("the period must be positive and the jitter not negative")
    return math.sqrt(2) * crossing_s / period * 100
