import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasureError(f"no column {name!r}, have {sorted(self.columns)}") from None


def load(path):
    """Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveform(time, {name: table[:, index] for index, name in enumerate(names) if index})


def load_raw(path):
    """Read a real binary rawfile that ngspice's write wrote with filetype=binary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise MeasureError(f"{path}: not a binary rawfile")
    header = data[:start].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise MeasureError(f"{path}: cannot read variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no count of variables or points") from None
    if fields.get("Flags", "").split() != ["real"] or len(names) != count or not names or names[0] != "time":
        raise MeasureError(f"{path}: expected real variables starting with time, found {names}")
    body = data[start + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: fewer than two samples or a value not finite")
    time = np.abs(table[:, 0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveform(time, {name: table[:, index] for index, name in enumerate(names) if index})
