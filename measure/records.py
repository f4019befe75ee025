import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.edges import crossings
from measure.fit import fit_line
from measure.model import MAXIMUM_STEP, MODEL, OSDI, PARAMETER_NAMES, ROOT, WRAPPER, simulate
from measure.post import operating_points
from measure.waveform import MeasureError, load

CURRENTS = np.logspace(np.log10(5e-9), np.log10(2e-6), 14)
FIT_LEAST = 20e-9
STEP = (200e-9, 2e-6, 40e-6, 80e-6)

# the project's [spice] options, which the model needs
HEADER = """.options reltol=1e-5 trtol=1
.temp {temp}
.param vdd={vdd}
{model}.include {fixture}
vtm tm 0 0
vpor por 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
.save v(fout) i(vpin)
"""


def conditions(parameters):
    """Corner, temperature, supply and card values that the model bench wrote in its parameter file."""
    text = Path(parameters).read_text()
    found = re.search(r"(?m)^\* corner (\S+) temp (\S+) vdd (\S+)$", text)
    cards = re.findall(r"(?m)^\.model converter_card converter_model (.*)$", text)
    pairs = re.findall(r"(\w+)=(\S+)", cards[0]) if len(cards) == 1 else []
    values = dict(pairs)
    if not found or len(pairs) != len(values) or set(values) != set(PARAMETER_NAMES):
        raise MeasureError(f"{parameters}: no conditions line, or not one card with each model parameter once")
    return found.group(1), float(found.group(2)), float(found.group(3)), {k: float(v) for k, v in values.items()}


def header(parameters, temp, vdd):
    model = MODEL.format(wrapper=WRAPPER, parameters=parameters)
    return HEADER.format(temp=temp, vdd=vdd, model=model, fixture=ROOT / "benches" / "fixture.spice")


def transfer(folder, parameters):
    corner, temp, vdd, values = conditions(parameters)
    lines = [f"model transfer at {corner}", header(parameters, temp, vdd), ".param iset=5n itest_set=0"]
    lines += [".param supply_start=1 supply_ramp=1n", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, current in enumerate(CURRENTS):
        # por, then seven ramps, which hold the four rising edges that the period needs
        stop = 1e-6 + 7.5 * (values["cdv"] / current + values["td"] + values["delay_slow"])
        step = min(stop / 4000, MAXIMUM_STEP)
        lines += [f"alterparam iset = {current:.6g}", "reset", f"tran {step:.4g} {stop:.4g} 0 {MAXIMUM_STEP:.4g}"]
        lines.append(f"wrdata point_{index:02d}.dat v(fout) i(vpin)")
    lines += [".endc", ".end", ""]
    simulate(folder, "\n".join(lines), model=True)

    currents, halves = operating_points(folder, skip=1, count=2, expected=CURRENTS.size, level=vdd / 2)
    inside = currents >= FIT_LEAST
    line = fit_line(currents[inside], halves[inside])
    predicted = line.charge / currents + line.dead_time
    rows = np.column_stack((currents, 1 / (2 * halves), 1 / (2 * predicted), (predicted / halves - 1) * 100))
    return corner, rows, line


def load_step(folder, parameters):
    corner, temp, vdd, _ = conditions(parameters)
    low, high, at, stop = STEP
    deck = "\n".join(
        [
            f"model load step at {corner}",
            header(parameters, temp, vdd),
            f".param iset={low:.6g} itest_set=0 supply_start=1 supply_ramp=1n",
            f"istep 0 source pwl(0 0 {at:.6g} 0 {at + 1e-9:.6g} {high - low:.6g})",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 3n {stop:.6g}",
            "wrdata step.dat v(fout) i(vpin)",
            ".endc",
            ".end",
            "",
        ]
    )
    simulate(folder, deck, model=True)
    wave = load(folder / "step.dat")
    edges = crossings(wave.time, wave["v(fout)"], vdd / 2, "rise")
    if edges.size < 3:
        raise MeasureError(f"{folder}: {edges.size} rising edges of fout in the load step")
    middles = (edges[1:] + edges[:-1]) / 2
    current = np.abs(np.interp(middles, wave.time, wave["i(vpin)"]))
    return corner, np.column_stack((edges[1:], 1 / np.diff(edges), current))


def write(path, names, rows):
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.9g")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.records")
    parser.add_argument("records", type=Path)
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing, run make model")
        for corner in args.corners:
            parameters = (args.records / f"parameters_{corner}.spice").resolve()
            name, rows, line = transfer(args.records / "runs" / f"transfer_{corner}", parameters)
            path = args.records / f"transfer_{corner}.csv"
            write(path, ["current_a", "frequency_hz", "line_hz", "residual_pct"], rows)
            print(f"{path}: model at {name}, parameters from {parameters.name}; line from 20 nA up:"
                  f" gain {line.gain * 1e-6:.6g} Hz/uA, t_d {line.dead_time * 1e9:.4g} ns,"
                  f" residual at 5 nA {rows[0, 3]:.3g} %")
        parameters = (args.records / f"parameters_{args.corners[0]}.spice").resolve()
        name, rows = load_step(args.records / "runs" / "step", parameters)
        path = args.records / "load_step.csv"
        write(path, ["edge_s", "frequency_hz", "current_a"], rows)
        print(f"{path}: model at {name}, 200 nA to 2 uA at 40 us, parameters from {parameters.name}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
