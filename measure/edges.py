import numpy as np

from measure.waveform import MeasureError


def crossings(time, value, level, direction):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise" or "fall". A sample exactly on the level counts once, on
    the side it leaves towards.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of equal length")

    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, value, level, polarity="high"):
    """Widths of every whole pulse, high or low, between interpolated crossings."""
    if polarity == "high":
        starts = crossings(time, value, level, "rise")
        ends = crossings(time, value, level, "fall")
    elif polarity == "low":
        starts = crossings(time, value, level, "fall")
        ends = crossings(time, value, level, "rise")
    else:
        raise MeasureError(f"polarity must be high or low, not {polarity!r}")

    widths = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            widths.append((start, later[0] - start))
    return widths


def every_width(time, value, level):
    """Widths of every whole pulse, high and low."""
    return [width for polarity in ("high", "low") for _, width in pulse_widths(time, value, level, polarity)]
