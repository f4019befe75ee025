import re
import sys
from pathlib import Path

import numpy as np

from measure.deck import environment
from measure.waveform import MeasureError

GAIN = 500e3 / 1e-6
WINDOW = 4096e-6
BLOCKS = ("xmirror", "xota")
# each device's parts, which its own vector already sums
COMPONENTS = re.compile(r"[._](1overf|thermal|shot|flicker|id|ig[sdb]?|r[dgs]|rbp[sdb]|rb[sd]b|corl)$")


def read_raw(path):
    """Vectors of an ASCII raw file of real values, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def window_weight(frequency, window=WINDOW):
    """Power gain of an average over the window, its sinc squared, by its envelope past the first null."""
    x = np.pi * frequency * window
    return np.where(x < np.pi, np.sinc(x / np.pi) ** 2, 1 / (2 * np.maximum(x, np.pi) ** 2))


def count_sigma(frequency, density, gain=GAIN, window=WINDOW):
    """Standard deviation of one window's count for a one-sided input current noise density."""
    variance = np.trapezoid(density**2 * window_weight(frequency, window), frequency)
    return gain * window * np.sqrt(variance)


def block_density(vectors, block):
    """Output noise density of one block's devices, summed in power."""
    names = [name for name in vectors if name.startswith("onoise") and f".{block}." in name and not COMPONENTS.search(name)]
    if not names:
        raise MeasureError(f"no noise contribution of {block} in the noise plot")
    return np.sqrt(sum(vectors[name] ** 2 for name in names))


def figures(path):
    vectors = read_raw(path)
    frequency = vectors["frequency"]
    total_in = vectors["inoise_spectrum"]
    transfer = vectors["onoise_spectrum"] / total_in
    at_khz = np.argmin(abs(np.log(frequency / 1e3)))
    result = {"count_sigma": count_sigma(frequency, total_in), "total_fa": total_in[at_khz] * 1e15}
    for block in BLOCKS:
        density = block_density(vectors, block) / transfer
        result[f"{block[1:]}_fa"] = density[at_khz] * 1e15
        result[f"{block[1:]}_count_sigma"] = count_sigma(frequency, density)
    return result


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        for label in ("20n", "200n", "2u"):
            for name, value in figures(folder / f"noise_{label}.raw").items():
                print(f"{name}_{label} = {value:.6g}")
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
