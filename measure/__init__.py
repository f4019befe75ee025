from measure.edges import crossings, pulse_widths
from measure.fit import LineFit, fit_line, two_point
from measure.frequency import mean_current, period
from measure.waveform import MeasureError, Waveform, load

__all__ = [
    "LineFit",
    "MeasureError",
    "Waveform",
    "crossings",
    "fit_line",
    "load",
    "mean_current",
    "period",
    "pulse_widths",
    "two_point",
]
