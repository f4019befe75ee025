import numpy as np
import pytest

from measure import chain
from measure.waveform import MeasureError
from synthetic import write_table

LEVEL = 0.9
GRID = np.arange(0, 5.4e-6, 0.1e-9)
DIP = (1.2e-6, 1.26e-6)


def pulses(edges, high=1.8):
    """high where time lies inside any (rise, fall) pair, else 0."""
    wave = np.zeros_like(GRID)
    for rise, fall in edges:
        wave[(GRID >= rise) & (GRID < fall)] = high
    return wave


def write_folder(folder, held=DIP, extra_pulse=None, skip_held_pulse=False, skip_fast_toggle=False):
    comp_ref = np.full_like(GRID, 0.9)
    comp_ref[(GRID >= DIP[0]) & (GRID < DIP[1])] = 0.3
    trips = [held] + [(1.75e-6 + k * 0.5e-6, 1.752e-6 + k * 0.5e-6) for k in range(7)]
    reset = [(rise + 0.7e-9, rise + 15.7e-9) for rise, _ in trips]
    if skip_held_pulse:
        reset = reset[1:]
    if extra_pulse:
        reset = sorted(reset + [extra_pulse])
    half = [(reset[k][0], reset[k + 1][0]) for k in range(0, len(reset) - 1, 2)]
    clock = [(1.2e-6 + k * 0.1e-6, 1.205e-6 + k * 0.1e-6) for k in range(42)]
    toggles = [rise for rise, _ in clock]
    if skip_fast_toggle:
        toggles = toggles[:5] + toggles[6:]
    write_table(folder / "chain.dat", {
        "time": GRID,
        "v(comp_ref)": comp_ref,
        "v(xdut.trip)": pulses(trips),
        "v(xdut.pulse)": pulses(reset),
        "v(xdut.half)": pulses(half),
        "v(fout)": pulses(half),
        "v(clock)": pulses(clock),
        "v(fast_half)": 1.8 * (np.searchsorted(toggles, GRID, side="right") % 2),
    })


def test_known_answer(tmp_path):
    write_folder(tmp_path)
    figures = chain.figures(tmp_path, LEVEL)
    assert figures["late_release_pulses"] == 2
    assert figures["held_trip_ns"] == pytest.approx(60, abs=0.2)
    assert figures["held_pulse_width_ns"] == pytest.approx(15, abs=0.2)
    assert figures["next_pulse_width_ns"] == pytest.approx(15, abs=0.2)
    assert figures["divider_misses"] == 0
    assert figures["fast_divider_misses"] == 0


def test_a_second_pulse_on_the_held_trip_is_counted(tmp_path):
    write_folder(tmp_path, extra_pulse=(1.225e-6, 1.24e-6))
    assert chain.figures(tmp_path, LEVEL)["late_release_pulses"] == 3


def test_a_held_trip_without_a_pulse_is_counted(tmp_path):
    write_folder(tmp_path, skip_held_pulse=True)
    assert chain.figures(tmp_path, LEVEL)["late_release_pulses"] == 1


def test_a_missed_fast_toggle_is_counted(tmp_path):
    write_folder(tmp_path, skip_fast_toggle=True)
    assert chain.figures(tmp_path, LEVEL)["fast_divider_misses"] == 1


def test_a_trip_released_early_fails(tmp_path):
    write_folder(tmp_path, held=(1.2e-6, 1.24e-6))
    with pytest.raises(MeasureError, match="held"):
        chain.figures(tmp_path, LEVEL)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain.figures(tmp_path, LEVEL)


def test_garbled_table_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "chain.dat").write_text("time v(xdut.pulse)\n0 zero\n")
    with pytest.raises(MeasureError):
        chain.figures(tmp_path, LEVEL)
