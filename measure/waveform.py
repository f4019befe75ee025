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
