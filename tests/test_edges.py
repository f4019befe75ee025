import numpy as np
import pytest

from measure import MeasureError, crossings, mean_current, period, pulse_widths
from synthetic import EDGE, VDD, square_wave

FREQUENCY = 99.3e3


def test_rising_and_falling_edges_are_told_apart():
    times, levels = square_wave([1 / (2 * FREQUENCY)] * 8, start=2e-6, duty=0.3)
    rises = crossings(times, levels, VDD / 2, "rise")
    falls = crossings(times, levels, VDD / 2, "fall")
    whole = 1 / FREQUENCY
    expected_rises = 2e-6 + EDGE / 2 + whole * np.arange(4)
    np.testing.assert_allclose(rises, expected_rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls - rises, 0.3 * whole, rtol=1e-9)


def test_period_of_a_known_square_wave():
    times, levels = square_wave([1 / (2 * FREQUENCY)] * 16)
    measured, first, last = period(times, levels, VDD / 2, skip=2, count=5)
    assert measured * FREQUENCY == pytest.approx(1, abs=1e-9)
    assert last - first == pytest.approx(5 / FREQUENCY, rel=1e-9)


def test_period_leaves_out_the_settling_edges():
    halves = [7e-6, 7e-6] + [1 / (2 * FREQUENCY)] * 10
    times, levels = square_wave(halves)
    measured, _, _ = period(times, levels, VDD / 2, skip=1, count=4)
    assert measured * FREQUENCY == pytest.approx(1, abs=1e-9)


def test_too_few_edges_fail():
    times, levels = square_wave([1 / (2 * FREQUENCY)] * 6)
    with pytest.raises(MeasureError):
        period(times, levels, VDD / 2, skip=2, count=5)


def test_pulse_widths_of_both_polarities():
    times = np.array([0, 1, 1.001, 3, 3.001, 10, 10.001, 11, 11.001, 12]) * 1e-6
    levels = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    high = [width for _, width in pulse_widths(times, levels, VDD / 2, "high")]
    low = [width for _, width in pulse_widths(times, levels, VDD / 2, "low")]
    np.testing.assert_allclose(high, [2e-6, 1e-6], rtol=1e-9)
    np.testing.assert_allclose(low, [7e-6], rtol=1e-9)


def test_bad_direction_fails():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_mean_current_over_a_window():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean_current(times, current, 1.0, 2.0) == pytest.approx(2.0)
    assert mean_current(times, current, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        mean_current(times, current, 2.0, 4.0)
