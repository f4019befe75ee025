from pathlib import Path

from measure.edges import crossings, every_width, pulse_widths
from measure.waveform import MeasureError, load

START = 1.1e-6
# comp_ref steps between 0.9 V and 0.3 V to hold trip high
DIP_LEVEL = 0.6
HELD = 50e-9
# a pulse that rises this long before the dip belongs to the ramp before it
EARLY = 30e-9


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


def held_trip(time, comp_ref, trip, pulse, level):
    """Pulses from the trip held through the dip of comp_ref up to the next trip, and the held trip's width."""
    starts = crossings(time, comp_ref, DIP_LEVEL, "fall")
    ends = crossings(time, comp_ref, DIP_LEVEL, "rise")
    if starts.size != 1 or ends.size != 1 or ends[0] < starts[0]:
        raise MeasureError(f"comp_ref dips {starts.size} times, expected once")
    trip_rises = crossings(time, trip, level, "rise")
    trip_falls = crossings(time, trip, level, "fall")
    held = trip_rises[trip_rises <= ends[0]]
    if not held.size:
        raise MeasureError("no trip while comp_ref dips")
    released = trip_falls[trip_falls > held[-1]]
    following = trip_rises[trip_rises > ends[0]]
    if not released.size or not following.size:
        raise MeasureError("the held trip never ends, or no trip follows it")
    width = released[0] - held[-1]
    # the case needs a trip longer than any timer setting, or it proves nothing
    if width < HELD:
        raise MeasureError(f"trip was held {width * 1e9:.3g} ns, less than {HELD * 1e9:.3g} ns")
    pulses = [(start, span) for start, span in pulse_widths(time, pulse, level)
              if starts[0] - EARLY <= start <= following[0] + 5e-9]
    return pulses, width


def figures(folder, level):
    chain = load(Path(folder) / "chain.dat")
    time = chain.time

    late, held_width = held_trip(time, chain["v(comp_ref)"], chain["v(xdut.trip)"], chain["v(xdut.pulse)"], level)
    results = {"late_release_pulses": len(late), "held_trip_ns": held_width * 1e9}
    if late:
        results["held_pulse_width_ns"] = late[0][1] * 1e9
    if len(late) > 1:
        results["next_pulse_width_ns"] = late[-1][1] * 1e9
    results.update({
        "divider_misses": abs(rises(time, chain["v(xdut.pulse)"], level) - edges(time, chain["v(xdut.half)"], level)),
        "fast_divider_misses": abs(rises(time, chain["v(clock)"], level) - edges(time, chain["v(fast_half)"], level)),
        "fout_shortest_ns": narrowest(time, chain["v(fout)"], level) * 1e9,
    })
    return results
