from dataclasses import dataclass

import numpy as np

from measure.waveform import MeasureError


@dataclass
class LineFit:
    charge: float
    dead_time: float
    residuals: np.ndarray

    @property
    def gain(self):
        """Hz per ampere."""
        return 1.0 / (2.0 * self.charge)

    @property
    def residual_pct(self):
        """Largest residual, as a share of reading."""
        return float(np.max(np.abs(self.residuals)) * 100.0)


def _check(currents, half_periods, least):
    currents = np.asarray(currents, dtype=float)
    half_periods = np.asarray(half_periods, dtype=float)
    if currents.shape != half_periods.shape or currents.ndim != 1:
        raise MeasureError("currents and half periods must be one-dimensional and of equal length")
    if currents.size < least:
        raise MeasureError(f"{currents.size} points, at least {least} needed")
    if np.any(~np.isfinite(currents)) or np.any(~np.isfinite(half_periods)):
        raise MeasureError("a current or half period is not finite")
    if np.any(currents <= 0) or np.any(half_periods <= 0):
        raise MeasureError("currents and half periods must be positive")
    if np.unique(currents).size < 2:
        raise MeasureError("the fit needs two different currents")
    return currents, half_periods


def fit_line(currents, half_periods):
    """Fit T = C dV / I + t_d, minimising the relative error (T - C dV/I - t_d) / T.

    Each row of the least-squares system is divided by its own T, so the 50 us
    half period at 20 nA weighs no more than the 0.5 us one at 2 uA.
    """
    currents, half_periods = _check(currents, half_periods, 2)
    design = np.column_stack((1.0 / (currents * half_periods), 1.0 / half_periods))
    solution, *_ = np.linalg.lstsq(design, np.ones_like(currents), rcond=None)
    charge, dead_time = solution
    residuals = (half_periods - charge / currents - dead_time) / half_periods
    return LineFit(float(charge), float(dead_time), residuals)


def two_point(currents, half_periods):
    """The line through exactly two points."""
    currents, half_periods = _check(currents, half_periods, 2)
    if currents.size != 2:
        raise MeasureError("two_point takes exactly two points")
    return fit_line(currents, half_periods)


def slope_leftover(slopes, delays, half_periods=None):
    """Largest leftover of delay = a + b / slope, fitted to the delays by least squares.

    An offset and a delay that goes as 1/slope are gain to the converter, whose fit removes
    them, so only this leftover bends the transfer. Given the half period at each slope, in the
    delays' unit, each delay is weighed against it as the converter's fit weighs each reading,
    and the leftover is returned as a share of it.
    """
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    scale = np.ones_like(slopes) if half_periods is None else np.asarray(half_periods, dtype=float)
    if slopes.shape != delays.shape or slopes.shape != scale.shape or slopes.ndim != 1:
        raise MeasureError("slopes, delays and half periods must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(scale))):
        raise MeasureError("a slope, delay or half period is not finite")
    if np.any(slopes <= 0) or np.any(scale <= 0):
        raise MeasureError("slopes and half periods must be positive")
    # two slopes always fit exactly
    if np.unique(slopes).size < 3:
        raise MeasureError("the leftover needs three different slopes")
    design = np.column_stack((np.ones_like(slopes), 1.0 / slopes)) / scale[:, None]
    solution, *_ = np.linalg.lstsq(design, delays / scale, rcond=None)
    return float(np.max(np.abs(delays / scale - design @ solution)))
