import numpy as np
import pytest

from measure import MeasureError, fit_line, two_point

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
