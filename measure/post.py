import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import chain
from measure.deck import check_fallback, printed
from measure.edges import crossings, every_width, pulse_widths
from measure.fit import fit_line, slope_leftover, two_point
from measure.frequency import mean_current, period
from measure.waveform import MeasureError, load

NOMINAL_GAIN = 500e3 / 1e-6

# The first period of fout after por, from its first rising edge to its second, matches the
# later ones within 20 ppm at every corner, so it alone is read. The decks stop at its end.
SETTLED = {"skip": 0, "count": 1}

# the comparator bench's delays by the slope of their ramps, in V/us
COMPARATOR_SLOPES = {"delay_fast_ns": 1.0, "delay_slow_ns": 0.1, "delay_slowest_ns": 0.01}
RAMP_SWING = 0.5


def threshold():
    try:
        return float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def operating_points(folder, skip, count, expected=None, level=None):
    """(current, half period) of every point_*.dat, ordered by current."""
    files = sorted(Path(folder).glob("point_*.dat"))
    if not files or (expected is not None and len(files) != expected):
        raise MeasureError(f"{folder}: {len(files)} point tables, expected {expected or 'some'}")
    level = threshold() if level is None else level
    points = []
    for path in files:
        wave = load(path)
        fout_period, first, last = period(wave.time, wave["v(fout)"], level, skip=skip, count=count)
        current = abs(mean_current(wave.time, wave["i(vpin)"], first, last))
        points.append((current, fout_period / 2))
    points.sort()
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def transfer(folder):
    currents, half_periods = operating_points(folder, expected=8, **SETTLED)
    line = fit_line(currents, half_periods)
    return {
        "residual_pct": line.residual_pct,
        "gain_hz_per_ua": line.gain * 1e-6,
        "td_ns": line.dead_time * 1e9,
    }


def deadtime(folder):
    line = two_point(*operating_points(folder, expected=2, **SETTLED))
    return {"td_ns": line.dead_time * 1e9}


def gain(folder):
    line = two_point(*operating_points(folder, expected=2, **SETTLED))
    return {"error_pct": abs(line.gain / NOMINAL_GAIN - 1) * 100, "gain_hz_per_ua": line.gain * 1e-6}


def leakage(folder):
    currents, half_periods = operating_points(folder, expected=3, **SETTLED)
    line = two_point(currents[1:], half_periods[1:])
    predicted = line.charge / currents[0] + line.dead_time
    return {"error_pct": abs(predicted / half_periods[0] - 1) * 100}


def function(folder):
    currents, half_periods = operating_points(folder, skip=2, count=5, expected=1)
    frequency = 1 / (2 * half_periods[0])
    return {"freq_error_pct": abs(frequency / (NOMINAL_GAIN * currents[0]) - 1) * 100}


def supply(folder):
    wave = load(Path(folder) / "supply.dat")
    _, first, last = period(wave.time, wave["v(fout)"], threshold(), skip=1, count=2)
    return {"idd_ua": abs(mean_current(wave.time, wave["i(vsupply)"], first, last)) * 1e6}


def startup(folder):
    wave = load(Path(folder) / "startup.dat")
    level = threshold()
    por_ends = crossings(wave.time, wave["v(por)"], level, "fall")
    if por_ends.size != 1:
        raise MeasureError(f"{por_ends.size} falling edges of por, expected one")
    edges = crossings(wave.time, wave["v(fout)"], level, "rise")
    edges = edges[edges > por_ends[0]]
    if not edges.size:
        raise MeasureError("no rising edge of fout after por")
    return {"first_edge_us": (edges[0] - por_ends[0]) * 1e6}


def reset_period(path, column, level):
    """Mean reset period over two whole periods after the first pulse."""
    wave = load(path)
    return period(wave.time, wave[column], level, skip=1, count=2)[0]


def delayed_clock(wave):
    """The mux's delayed clock, named xmux_delayed in the extracted whole and xmux.delayed in the schematic."""
    for name in ("v(xdut.xmux_delayed)", "v(xdut.xmux.delayed)"):
        if name in wave.columns:
            return wave[name]
    return wave["v(xdut.xmux_delayed)"]


def retime(folder, count=23):
    """Phase of each run's tm step from the nearest fall of the delayed clock, and the shortest fout pulse of all runs."""
    level = threshold()
    files = sorted(Path(folder).glob("retime_*.dat"))
    if len(files) != count:
        raise MeasureError(f"{len(files)} runs with tm stepping around the delayed clock, expected {count}")
    phases, widths, directions = [], [], set()
    for path in files:
        wave = load(path)
        direction = "fall" if wave["v(tm)"][0] > level else "rise"
        directions.add(direction)
        steps = crossings(wave.time, wave["v(tm)"], level, direction)
        clock = crossings(wave.time, delayed_clock(wave), level, "fall")
        if steps.size != 1 or not clock.size:
            raise MeasureError(f"{path}: {steps.size} tm edges and {clock.size} falls of the delayed clock")
        phases.append(steps[0] - clock[np.argmin(abs(clock - steps[0]))])
        widths += every_width(wave.time, wave["v(fout)"], level)
    if len(directions) != 1:
        raise MeasureError("the runs step tm both up and down, expected one direction")
    phases = np.array(phases)
    # the runs must put tm on both sides of the retiming edge, or the sweep missed the flip-flop
    if phases.min() > -1.9e-9 or phases.max() < 1.9e-9:
        raise MeasureError(f"tm {directions.pop()} steps span {phases.min() * 1e9:.3g} to {phases.max() * 1e9:.3g} ns of the delayed clock")
    if not widths:
        raise MeasureError("no run around the delayed clock holds a whole fout pulse")
    return {"phase_least_ns": phases.min() * 1e9, "phase_greatest_ns": phases.max() * 1e9, "min_pulse_ns": min(widths) * 1e9}


def testmode(folder):
    """Width error against the switch gate and the test-mode period against the normal one."""
    level = threshold()
    folder = Path(folder)
    wave = load(folder / "testmode.dat")
    # the first pulse after por enters test mode, and fout holds the divider's level until the select is retimed
    gate = pulse_widths(wave.time, wave["gate"], level)[1:]
    output = pulse_widths(wave.time, wave["v(fout)"], level)
    if len(gate) < 2 or len(output) < 3:
        raise MeasureError(f"{len(gate)} switch pulses after the first and {len(output)} fout pulses, too few")
    errors = []
    for start, width in gate:
        following = [w for s, w in output if start <= s < start + max(width, 20e-9)]
        if not following:
            raise MeasureError(f"no fout pulse follows the switch pulse at {start:g} s")
        errors.append(abs(following[0] - width))
    figures = {"width_error_ns": max(errors) * 1e9}

    # itest is half of iin, so a select that feeds the wrong input, or both, moves this ratio far from 2
    test_period = reset_period(folder / "testmode.dat", "gate", level)
    normal_period = reset_period(folder / "normal.dat", "gate", level)
    figures["test_period_us"] = test_period * 1e6
    figures["normal_period_us"] = normal_period * 1e6
    figures["test_period_ratio"] = test_period / normal_period
    return figures


def mode_change(folder):
    """The shortest fout pulse, high or low, over the runs in which tm moves."""
    level = threshold()
    folder = Path(folder)
    shortest = []
    for path in sorted(folder.glob("phase_*.dat")):
        phase = load(path)
        shortest += every_width(phase.time, phase["v(fout)"], level)
    if not shortest:
        raise MeasureError("no phase table holds a whole fout pulse")
    return {"min_pulse_ns": min(shortest) * 1e9}


def comparator(folder):
    run_log = Path(folder) / "run.log"
    delays = printed(run_log.read_text(errors="replace"), list(COMPARATOR_SLOPES), str(run_log))
    slopes = list(COMPARATOR_SLOPES.values())
    values = [delays[name] for name in COMPARATOR_SLOPES]
    # the ramp's half period at each slope, 0.5 V over the slope, in ns
    half_periods = [RAMP_SWING / slope * 1e3 for slope in slopes]
    return {
        "delay_leftover_ns": slope_leftover(slopes, values),
        "delay_leftover_pct": 100 * slope_leftover(slopes, values, half_periods),
    }


def log(folder):
    """Nothing beyond the check of the simulator's log, for decks that print their own figures."""
    return {}


BENCHES = {
    "transfer": transfer,
    "deadtime": deadtime,
    "gain": gain,
    "leakage": leakage,
    "function": function,
    "supply": supply,
    "startup": startup,
    "testmode": testmode,
    "mode_change": mode_change,
    "retime": retime,
    "timing_chain": lambda folder: chain.figures(folder, threshold()),
    "comparator": comparator,
    "log": log,
}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")
    try:
        run_log = Path(args.folder) / "run.log"
        if not run_log.is_file():
            raise MeasureError(f"{run_log}: missing")
        check_fallback(run_log.read_text(errors="replace"), str(run_log))
        figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
