import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import chain
from measure.edges import crossings, every_width, pulse_widths
from measure.fit import fit_line, two_point
from measure.frequency import mean_current, period
from measure.waveform import MeasureError, load

NOMINAL_GAIN = 500e3 / 1e-6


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
    currents, half_periods = operating_points(folder, skip=1, count=2, expected=8)
    line = fit_line(currents, half_periods)
    return {
        "residual_pct": line.residual_pct,
        "gain_hz_per_ua": line.gain * 1e-6,
        "td_ns": line.dead_time * 1e9,
    }


def deadtime(folder):
    line = two_point(*operating_points(folder, skip=1, count=2, expected=2))
    return {"td_ns": line.dead_time * 1e9}


def gain(folder):
    line = two_point(*operating_points(folder, skip=1, count=2, expected=2))
    return {"error_pct": abs(line.gain / NOMINAL_GAIN - 1) * 100, "gain_hz_per_ua": line.gain * 1e-6}


def leakage(folder):
    currents, half_periods = operating_points(folder, skip=1, count=2, expected=3)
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


def testmode(folder):
    """Worst width error against the switch gate, and the shortest fout pulse when tm moves."""
    level = threshold()
    wave = load(Path(folder) / "testmode.dat")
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

    shortest = []
    for path in sorted(Path(folder).glob("phase_*.dat")):
        phase = load(path)
        shortest += every_width(phase.time, phase["v(fout)"], level)
    if shortest:
        figures["min_pulse_ns"] = min(shortest) * 1e9
    return figures


BENCHES = {
    "transfer": transfer,
    "deadtime": deadtime,
    "gain": gain,
    "leakage": leakage,
    "function": function,
    "supply": supply,
    "startup": startup,
    "testmode": testmode,
    "timing_chain": lambda folder: chain.figures(folder, threshold()),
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
        figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
