import numpy as np

VDD = 1.8
EDGE = 1e-9


def square_wave(half_periods, start=2e-6, duty=None):
    """A square wave that starts low and rises at start, sampled at each corner of every 1 ns edge.

    half_periods are consecutive pairs (high, low) of one ramp each, as the
    divider makes them; a duty, where given, moves the falling edge inside each pair.
    """
    if len(half_periods) % 2:
        raise ValueError("half periods come in pairs")
    times, levels = [0.0], [0.0]
    now = start
    for high, low in zip(half_periods[::2], half_periods[1::2]):
        whole = high + low
        fall = now + (high if duty is None else duty * whole)
        times += [now, now + EDGE, fall, fall + EDGE]
        levels += [0.0, VDD, VDD, 0.0]
        now += whole
    times.append(now)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>20}" for name in names)]
    lines += [" ".join(f"{value:20.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_point(path, pin_current, half_period, periods=6):
    times, levels = square_wave([half_period] * (2 * periods))
    write_table(path, {"time": times, "v(fout)": levels, "i(vpin)": np.full(times.size, -pin_current)})
