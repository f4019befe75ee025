import numpy as np

from measure.edges import crossings
from measure.waveform import MeasureError


def period(time, value, level, after=0.0, skip=0, count=1):
    """Mean period over count whole periods of rising edges.

    Edges before `after` and the first `skip` edges after it are left out, so
    that the mirror and the first ramp have settled. Returns the period and the
    times of the first and last edge used.
    """
    if count < 1:
        raise MeasureError("count must be at least one period")
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= after][skip:]
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} rising edges after settling, {count + 1} needed")
    first, last = edges[0], edges[count]
    return (last - first) / count, first, last


def mean_current(time, current, start, stop):
    """Average of a current over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return float(np.trapezoid(samples, grid) / (stop - start))
