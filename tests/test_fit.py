import numpy as np
import pytest

from measure import MeasureError, fit_line, two_point
from measure.fit import slope_leftover

CURRENTS = np.logspace(np.log10(20e-9), np.log10(2e-6), 8)
CHARGE = 2e-12 * 0.5


def test_exact_line_is_returned():
    half_periods = CHARGE / CURRENTS + 40e-9
    line = fit_line(CURRENTS, half_periods)
    assert line.charge == pytest.approx(CHARGE, rel=1e-9)
    assert line.dead_time == pytest.approx(40e-9, rel=1e-7)
    assert line.residual_pct < 0.001
    assert line.gain == pytest.approx(500e3 / 1e-6, rel=1e-9)


def test_low_end_leakage_reads_as_share_of_reading():
    half_periods = CHARGE / (CURRENTS - 40e-12) + 35e-9
    assert fit_line(CURRENTS, half_periods).residual_pct == pytest.approx(0.12, abs=0.02)


def test_two_point_line():
    currents = np.array([2e-6, 200e-9])
    line = two_point(currents, CHARGE / currents + 30e-9)
    assert line.dead_time == pytest.approx(30e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        two_point(CURRENTS, CHARGE / CURRENTS)


@pytest.mark.parametrize(
    "currents, half_periods",
    [
        ([1e-6], [1e-6]),
        ([1e-6, 2e-6], [1e-6]),
        ([1e-6, 1e-6], [1e-6, 1e-6]),
        ([1e-6, -2e-6], [1e-6, 1e-6]),
        ([1e-6, 2e-6], [1e-6, float("nan")]),
    ],
)
def test_bad_points_fail(currents, half_periods):
    with pytest.raises(MeasureError):
        fit_line(currents, half_periods)


SLOPES = np.array([1.0, 0.1, 0.01])
# orthogonal to both a and b / slope at these slopes, so the fit leaves all of it
BEND = np.array([90.0, -99.0, 9.0])


def test_offset_and_inverse_slope_leave_nothing():
    assert slope_leftover(SLOPES, 6.0 + 0.3 / SLOPES) == pytest.approx(0, abs=1e-9)


def test_leftover_of_a_known_bend():
    assert slope_leftover(SLOPES, 6.0 + 0.3 / SLOPES + 0.01 * BEND) == pytest.approx(0.99, rel=1e-9)


# With each delay weighed against its half period, 500 ns at 1 V/us, the fit sees delay / T, whose
# columns are slope / 500 and 1 / 500 ns, and this bend is orthogonal to both.
HALF_PERIODS = 500.0 / SLOPES
WEIGHTED_BEND = np.array([-0.09, 0.99, -0.9])


def test_weighted_leftover_of_a_known_bend_as_a_share_of_the_half_period():
    delays = 6.0 + 0.3 / SLOPES + 1e-3 * WEIGHTED_BEND * HALF_PERIODS
    assert slope_leftover(SLOPES, delays, HALF_PERIODS) == pytest.approx(0.99e-3, rel=1e-9)


def test_weighted_leftover_counts_a_fast_delay_more_than_a_slow_one():
    # the same 1 ns weighs ten times more against the 500 ns half period at 1 V/us than at 0.01 V/us
    fast = slope_leftover(SLOPES, 6.0 + 0.3 / SLOPES + np.array([1.0, 0.0, 0.0]), HALF_PERIODS)
    slow = slope_leftover(SLOPES, 6.0 + 0.3 / SLOPES + np.array([0.0, 0.0, 1.0]), HALF_PERIODS)
    assert fast == pytest.approx(10 * slow, rel=1e-6)
    assert fast < 1.0 / 500.0


def test_weighted_leftover_refuses_a_missing_half_period():
    with pytest.raises(MeasureError):
        slope_leftover(SLOPES, 6.0 + 0.3 / SLOPES, HALF_PERIODS[:2])


@pytest.mark.parametrize(
    "slopes, delays",
    [
        ([1.0, 0.1], [6.0, 7.0]),
        ([1.0, 0.1, 0.1], [6.0, 7.0, 7.5]),
        ([1.0, 0.1, 0.0], [6.0, 7.0, 7.5]),
        ([1.0, 0.1, 0.01], [6.0, 7.0]),
        ([1.0, 0.1, 0.01], [6.0, float("nan"), 7.5]),
    ],
)
def test_leftover_refuses_bad_input(slopes, delays):
    with pytest.raises(MeasureError):
        slope_leftover(slopes, delays)
