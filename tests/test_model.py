import math
from pathlib import Path

import numpy as np
import pytest

import badro
from model import read_spectrum
from spicerun import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [0, 0.075, 0.15, 0.225, 0.3]


def corner(**changes):
    figures = dict(levels_v=LEVELS, iramp_a=[50e-9] * 5,
                   charge_c=[2.5e-12 * level for level in LEVELS], plates_f=2.4e-12, leak_a=0.5e-9,
                   delay_comp_s=0.4e-6, delay_latch_s=1e-9, wake_c=25e-15)
    figures.update(changes)
    return badro.Corner(**figures)


# PERIOD

def test_ramp_time_of_a_linear_cap_and_a_flat_current():
    charge = [2.5e-12 * level for level in LEVELS]
    assert badro.ramp_time_s(LEVELS, charge, [50e-9] * 5) == pytest.approx(15e-6, rel=1e-9)


def test_ramp_time_follows_a_falling_current():
    levels = np.linspace(0, 0.3, 301)
    current = 50e-9 * (1 - levels)
    exact = 2.5e-12 / 50e-9 * -math.log(1 - 0.3)
    assert badro.ramp_time_s(levels, 2.5e-12 * levels, current) == pytest.approx(exact, rel=1e-4)


@pytest.mark.parametrize("levels, charge, current", [
    (LEVELS[:4], [0, 1, 2, 3, 4], [1] * 5),
    (LEVELS, [0, 2, 1, 3, 4], [1] * 5),
    (LEVELS, [0, 1, 2, 3, 4], [1, 1, 0, 1, 1]),
    (LEVELS, [0, 1, float("nan"), 3, 4], [1] * 5),
    ([0], [0], [1]),
])
def test_ramp_time_refuses_a_garbled_ramp(levels, charge, current):
    with pytest.raises(badro.ModelError):
        badro.ramp_time_s(levels, charge, current)


def test_leak_time_makes_up_the_lost_charge():
    assert badro.leak_time_s(15e-6, 0.5e-9, 50e-9) == pytest.approx(15e-6 * 0.5 / 49.5, rel=1e-12)
    with pytest.raises(badro.ModelError):
        badro.leak_time_s(15e-6, 60e-9, 50e-9)


def test_wake_time_is_the_charge_at_the_ramp_current():
    assert badro.wake_time_s(25e-15, 50e-9) == pytest.approx(0.5e-6, rel=1e-12)
    for charge, current in ((25e-15, 0), (25e-15, -50e-9), (float("nan"), 50e-9), (None, 50e-9)):
        with pytest.raises(badro.ModelError):
            badro.wake_time_s(charge, current)


def test_period_of_a_known_corner():
    leak = 15e-6 * 0.5 / 49.5
    assert badro.period_s(corner()) == pytest.approx(2 * (15e-6 + leak - 0.5e-6 + 0.4e-6 + 1e-9), rel=1e-9)
    # the wake charge shortens the period, it never lengthens it
    assert badro.period_s(corner(wake_c=0)) - badro.period_s(corner()) == pytest.approx(1e-6, rel=1e-9)


def test_terms_add_up_to_the_period():
    terms = badro.terms_s(corner())
    assert sum(terms.values()) == pytest.approx(badro.period_s(corner()), rel=1e-9)
    assert terms["plates"] == pytest.approx(2 * 2.4e-12 * 0.3 / 50e-9, rel=1e-9)
    assert terms["parasitic"] == pytest.approx(2 * 0.1e-12 * 0.3 / 50e-9, rel=1e-9)
    assert terms["comparator"] == pytest.approx(0.8e-6)
    assert terms["wake"] == pytest.approx(-1e-6)


def test_period_error_in_both_orders():
    assert badro.period_error_pct(30.6e-6, 30e-6) == pytest.approx(2.0, rel=1e-9)
    assert badro.period_error_pct(30e-6, 30.6e-6) == pytest.approx(100 * (1 - 30 / 30.6), rel=1e-9)
    with pytest.raises(badro.ModelError):
        badro.period_error_pct(30e-6, 0)


# JITTER ESTIMATE

def test_window_gain_passes_high_and_stops_low_frequencies():
    gain = badro.window_gain([1.0, 1 / 15e-6, 1e9], 15e-6)
    assert gain[0] < 1e-8
    assert gain[1] == pytest.approx(1, rel=1e-9)
    assert gain[2] == pytest.approx(1, rel=1e-3)


def test_ramp_noise_of_a_white_current():
    frequency = np.linspace(0.1, 20e6, 2_000_001)
    psd = np.full(frequency.shape, 2e-26)
    expected = math.sqrt(2e-26 * 15e-6 / 2) / 2.5e-12
    assert badro.ramp_noise_v(frequency, psd, 15e-6, 2.5e-12) == pytest.approx(expected, rel=0.01)


def test_decision_noise_of_a_white_comparator_up_to_its_band():
    frequency = np.linspace(10, 10e6, 100_000)
    white = np.full(frequency.shape, 1e-13)
    sigma = badro.decision_noise_v(frequency, white, white, white, 15e-6, 0.4e-6)
    band = frequency[frequency <= 1 / 0.8e-6]
    assert sigma == pytest.approx(math.sqrt(1e-13 * (band[-1] - band[0])), rel=1e-6)
    louder = badro.decision_noise_v(frequency, white, 2 * white, white, 15e-6, 0.4e-6)
    assert sigma * 1.3 < louder < sigma * math.sqrt(2) * 1.01


def test_decision_noise_refuses_a_garbled_spectrum():
    with pytest.raises(badro.ModelError):
        badro.decision_noise_v([10, 100], [1e-13], [1e-13, 1e-13], [1e-13, 1e-13], 15e-6, 0.4e-6)
    with pytest.raises(badro.ModelError):
        badro.decision_noise_v([100, 10], [1e-13] * 2, [1e-13] * 2, [1e-13] * 2, 15e-6, 0.4e-6)
    with pytest.raises(badro.ModelError):
        badro.decision_noise_v([10, 100], [-1e-13] * 2, [1e-13] * 2, [1e-13] * 2, 15e-6, 0.4e-6)


def test_reset_noise_is_kt_over_c():
    assert badro.reset_noise_v(1e-12, 27) == pytest.approx(64.37e-6, rel=1e-3)


def test_crossing_and_cycle_jitter():
    assert badro.crossing_jitter_s(3e-3, 4e-3, 0, 20e3) == pytest.approx(0.25e-6, rel=1e-12)
    assert badro.cycle_jitter_pct(20e-9, 30e-6) == pytest.approx(math.sqrt(2) * 20 / 30e3 * 100, rel=1e-12)
    with pytest.raises(badro.ModelError):
        badro.crossing_jitter_s(3e-3, 4e-3, 0, 0)


# NOISE FILES

def test_spectrum_file_known_answer():
    frequency, density = read_spectrum(CASES / "noise_spectrum.dat", "onoise_spectrum")
    assert list(frequency) == [10, 100, 1000]
    assert list(density) == [2e-6, 1e-6, 5e-7]


@pytest.mark.parametrize("name, column", [
    ("noise_spectrum_garbled.dat", "onoise_spectrum"),
    ("noise_spectrum_falling.dat", "onoise_spectrum"),
    ("noise_spectrum.dat", "inoise_spectrum"),
    ("no_such_spectrum.dat", "onoise_spectrum"),
])
def test_spectrum_file_refuses_a_bad_input(name, column):
    with pytest.raises(SimulationError):
        read_spectrum(CASES / name, column)
