import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plot
import numpy as np
from PIL import Image

from measure.fit import fit_line, two_point
from measure.post import NOMINAL_GAIN, SETTLED, operating_points
from measure.waveform import MeasureError

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
TRANSFER_TEMPERATURES = {-40: "--", 85: "-"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BLOCKS = ["input_select", "input_mirror", "integrator_ota", "integrator_cap", "reset_switch", "comparator", "oneshot", "divider", "output_mux", "bias"]
SIZE = (4.8, 3.2)


def figure():
    fig, axes = plot.subplots(figsize=SIZE, dpi=100, layout="constrained")
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def save(fig, path):
    fig.savefig(path)
    plot.close(fig)
    print(f"wrote {path}")


def transfer_points(spec):
    points = {}
    for corner, vdd in CORNERS.items():
        for temperature in TRANSFER_TEMPERATURES:
            folder = spec / "transfer" / f"{corner}_temp_{temperature}"
            currents, half_periods = operating_points(folder, expected=8, level=vdd / 2, **SETTLED)
            points[corner, temperature] = (currents, half_periods, fit_line(currents, half_periods))
    return points


def transfer(points, target):
    fig, axes = figure()
    line_currents = np.geomspace(15e-9, 2.5e-6, 200)
    for (corner, temperature), (currents, half_periods, line) in points.items():
        axes.loglog(currents * 1e9, 1e-3 / (2 * half_periods), "o", color=COLOURS[corner], markersize=3,
                    fillstyle="full" if temperature > 0 else "none", label=f"{corner}, {temperature} C")
        fitted = 1 / (2 * (line.charge / line_currents + line.dead_time))
        axes.loglog(line_currents * 1e9, fitted * 1e-3, TRANSFER_TEMPERATURES[temperature], color=COLOURS[corner], linewidth=0.8)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("fout (kHz)")
    axes.legend(fontsize=7)
    save(fig, target / "transfer.png")


def residual(points, target):
    fig, axes = figure()
    for (corner, temperature), (currents, _, line) in points.items():
        axes.semilogx(currents * 1e9, line.residuals * 100, "o" + TRANSFER_TEMPERATURES[temperature], color=COLOURS[corner],
                      markersize=3, label=f"{corner}, {temperature} C")
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("residual of reading (%)")
    axes.legend(fontsize=7)
    save(fig, target / "residual.png")


def dead_time(spec, points, target):
    fig, axes = figure()
    for corner, vdd in CORNERS.items():
        temperatures, values = [], []
        for temperature in (-40, 125):
            folder = spec / "deadtime" / f"{corner}_temp_{temperature}"
            line = two_point(*operating_points(folder, expected=2, level=vdd / 2, **SETTLED))
            temperatures.append(temperature)
            values.append(line.dead_time * 1e9)
        change = values[-1] - values[0]
        axes.plot(temperatures, values, "o-", color=COLOURS[corner], markersize=4,
                  label=f"{corner} at {vdd} V, two-point, {change:+.1f} ns from -40 to 125 C")
        fitted = [points[corner, temperature][2].dead_time * 1e9 for temperature in TRANSFER_TEMPERATURES]
        axes.plot(list(TRANSFER_TEMPERATURES), fitted, "s", color=COLOURS[corner], markersize=5, fillstyle="none",
                  label=f"{corner}, eight-point fit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("t_d (ns)")
    axes.legend(fontsize=7)
    save(fig, target / "dead_time.png")


def gain_mismatch(spec, target):
    errors = []
    for folder in sorted(spec.glob("gain/tt_sample_*")):
        text = (folder / "post.log").read_text()
        found = re.findall(r"(?m)^gain_hz_per_ua = (\S+)$", text)
        if len(found) != 1:
            raise MeasureError(f"{folder}/post.log holds no single gain")
        errors.append((float(found[0]) * 1e6 / NOMINAL_GAIN - 1) * 100)
    if len(errors) < 2:
        raise MeasureError(f"{len(errors)} gain samples, too few for a histogram")
    fig, axes = figure()
    axes.hist(errors, bins=12, color="tab:blue")
    axes.set_xlabel(f"gain against 500 kHz/uA (%), {len(errors)} samples at tt")
    axes.set_ylabel("samples")
    save(fig, target / "gain_mismatch.png")


def core(layouts, target):
    fig, grid = plot.subplots(2, 5, figsize=(8.0, 3.6), dpi=100, layout="constrained")
    for axes, block in zip(grid.flat, BLOCKS):
        axes.imshow(image.imread(layouts / f"{block}.png"))
        axes.set_title(block, fontsize=8)
        axes.axis("off")
    save(fig, target / "core.png")
    # the layout pictures hold a few flat colours, so a palette keeps the file small
    Image.open(target / "core.png").convert("RGB").quantize(colors=64).save(target / "core.png", optimize=True)


def table(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise MeasureError(f"{path} is empty")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def model_transfer(records, target):
    fig, axes = figure()
    for corner in CORNERS:
        values = table(records / f"transfer_{corner}.csv")
        axes.semilogx(values["current_a"] * 1e9, values["residual_pct"], "o-", color=COLOURS[corner], markersize=3, label=corner)
    axes.axvline(20, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("model against its line (%)")
    axes.legend()
    save(fig, target / "model_transfer.png")


def load_step(records, target):
    values = table(records / "load_step.csv")
    fig, axes = figure()
    axes.plot(values["edge_s"] * 1e6, values["frequency_hz"] * 1e-3, ".-", markersize=3)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("fout of each period (kHz)")
    save(fig, target / "load_step.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures.py")
    parser.add_argument("--spec", default="build/signoff/converter/spec", type=Path)
    parser.add_argument("--records", default="build/records", type=Path)
    parser.add_argument("--layouts", default="doc/layout", type=Path)
    parser.add_argument("--target", default="doc/figures", type=Path)
    args = parser.parse_args(argv)
    args.target.mkdir(parents=True, exist_ok=True)
    try:
        points = transfer_points(args.spec)
        transfer(points, args.target)
        residual(points, args.target)
        dead_time(args.spec, points, args.target)
        gain_mismatch(args.spec, args.target)
        core(args.layouts, args.target)
        model_transfer(args.records, args.target)
        load_step(args.records, args.target)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
