from pathlib import Path

from measure.edges import crossings, every_width, pulse_widths
from measure.waveform import MeasureError, load

START = 1.1e-6


def window(time, value, start=START):
    keep = time >= start
    return time[keep], value[keep]


def rises(time, value, level):
    return len(crossings(*window(time, value), level, "rise"))


def edges(time, value, level):
    time, value = window(time, value)
    return len(crossings(time, value, level, "rise")) + len(crossings(time, value, level, "fall"))


def narrowest(time, value, level):
    time, value = window(time, value)
    widths = every_width(time, value, level)
    if not widths:
        raise MeasureError("no whole pulse to measure")
    return min(widths)


def figures(folder, level):
    chain = load(Path(folder) / "chain.dat")
    phase = load(Path(folder) / "phase.dat")
    time = chain.time

    late = pulse_widths(*window(time, chain["v(late_pulse)"]), level)
    if len(late) < 2:
        raise MeasureError(f"{len(late)} whole pulses from the late-release trips, two expected")

    phases = [name for name in phase.columns if name.startswith("v(phase")]
    if not phases:
        raise MeasureError("phase.dat has no fout column")

    return {
        "late_release_pulses": rises(time, chain["v(late_pulse)"], level),
        "late_release_width_ns": late[0][1] * 1e9,
        "late_short_width_ns": late[1][1] * 1e9,
        "divider_misses": abs(rises(time, chain["v(pulse)"], level) - edges(time, chain["v(half)"], level)),
        "fast_divider_misses": abs(rises(time, chain["v(clock)"], level) - edges(time, chain["v(fast_half)"], level)),
        "fout_shortest_ns": narrowest(time, chain["v(fout)"], level) * 1e9,
        "phase_shortest_fout_ns": min(narrowest(phase.time, phase[name], level) for name in phases) * 1e9,
    }

