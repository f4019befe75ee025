import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from measure.waveform import MeasureError

RUN = re.compile(r"^(?P<point>.+)_sample_(?P<sample>\d+)$")


def read(folder, figure):
    """{point: {sample: value}} from every sample folder below folder."""
    pattern = re.compile(rf"(?m)^{re.escape(figure)} = (\S+)$")
    points = {}
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if not match or not run.is_dir():
            continue
        logs = [run / name for name in ("command.log", "run.log") if (run / name).is_file()]
        if not logs:
            raise MeasureError(f"{run}: no command.log or run.log")
        values = pattern.findall(logs[0].read_text())
        if len(values) != 1:
            raise MeasureError(f"{logs[0]}: {len(values)} lines of {figure}, expected one")
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{logs[0]}: {figure} is not a finite number")
        points.setdefault(match["point"], {})[int(match["sample"])] = value
    if not points:
        raise MeasureError(f"{folder}: no sample folders")
    return points


def table(points, limit):
    rows = [("Point", "Samples", "Least", "Greatest", "Mean", "Sigma", f"Over {limit:g}")]
    for point, samples in sorted(points.items()):
        values = list(samples.values())
        rows.append((
            point.replace("_", " "),
            str(len(values)),
            f"{min(values):.3f}",
            f"{max(values):.3f}",
            f"{statistics.fmean(values):.3f}",
            f"{statistics.stdev(values):.3f}" if len(values) > 1 else "",
            str(sum(value > limit for value in values)),
        ))
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sweep")
    parser.add_argument("folder")
    parser.add_argument("figure")
    parser.add_argument("limit", type=float)
    args = parser.parse_args(argv)
    try:
        print(table(read(args.folder, args.figure), args.limit))
    except (MeasureError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
