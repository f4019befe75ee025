import numpy as np
import pytest

from measure import chain
from measure.waveform import MeasureError
from synthetic import write_table

LEVEL = 0.9
GRID = np.arange(0, 3.7e-6, 0.1e-9)


def pulses(edges):
    """1.8 V where time lies inside any (rise, fall) pair."""
    wave = np.zeros_like(GRID)
    for rise, fall in edges:
        wave[(GRID >= rise) & (GRID < fall)] = 1.8
    return wave


def write_folder(folder, late, phase_runt=None, runt_last=False):
    reset = [(1.5e-6 + k * 0.5e-6, 1.515e-6 + k * 0.5e-6) for k in range(4)]
    half = [(1.5e-6, 2.0e-6), (2.5e-6, 3.0e-6)]
    clock = [(1.2e-6 + k * 0.1e-6, 1.205e-6 + k * 0.1e-6) for k in range(20)]
    fast_half = [(clock[k][0], clock[k + 1][0]) for k in range(0, 20, 2)]
    write_table(folder / "chain.dat", {
        "time": GRID,
        "v(pulse)": pulses(reset),
        "v(half)": pulses(half),
        "v(fout)": pulses(half),
        "v(late_pulse)": pulses(late),
        "v(clock)": pulses(clock),
        "v(fast_half)": pulses(fast_half),
    })
    phase = [(1.6e-6, 1.615e-6), (1.8e-6, 1.815e-6)]
    if phase_runt:
        phase.append(phase_runt)
    columns = [pulses(phase), pulses(phase[:2])]
    if runt_last:
        columns.reverse()
    write_table(folder / "phase.dat", {"time": GRID, "v(phase1)": columns[0], "v(phase2)": columns[1]})


def test_known_answer(tmp_path):
    write_folder(tmp_path, late=[(1.2e-6, 1.25e-6), (1.6e-6, 1.615e-6)])
    figures = chain.figures(tmp_path, LEVEL)
    assert figures["late_release_pulses"] == 2
    assert figures["late_release_width_ns"] == pytest.approx(50, abs=0.2)
    assert figures["late_short_width_ns"] == pytest.approx(15, abs=0.2)
    assert figures["divider_misses"] == 0
    assert figures["fast_divider_misses"] == 0
    assert figures["fout_shortest_ns"] == pytest.approx(500, abs=0.2)
    assert figures["phase_shortest_fout_ns"] == pytest.approx(15, abs=0.2)


@pytest.mark.parametrize("runt_last", [False, True])
def test_second_pulse_and_runt_are_seen(tmp_path, runt_last):
    write_folder(tmp_path, late=[(1.2e-6, 1.215e-6), (1.22e-6, 1.25e-6), (1.6e-6, 1.615e-6)],
                 phase_runt=(1.6152e-6, 1.6154e-6), runt_last=runt_last)
    figures = chain.figures(tmp_path, LEVEL)
    assert figures["late_release_pulses"] == 3
    assert figures["late_release_width_ns"] == pytest.approx(15, abs=0.2)
    assert figures["phase_shortest_fout_ns"] == pytest.approx(0.2, abs=0.11)


def test_missing_table_fails(tmp_path):
    write_folder(tmp_path, late=[(1.2e-6, 1.25e-6), (1.6e-6, 1.615e-6)])
    (tmp_path / "phase.dat").unlink()
    with pytest.raises(MeasureError):
        chain.figures(tmp_path, LEVEL)


def test_garbled_table_fails(tmp_path):
    write_folder(tmp_path, late=[(1.2e-6, 1.25e-6), (1.6e-6, 1.615e-6)])
    (tmp_path / "chain.dat").write_text("time v(pulse)\n0 zero\n")
    with pytest.raises(MeasureError):
        chain.figures(tmp_path, LEVEL)


def test_single_late_pulse_fails(tmp_path):
    write_folder(tmp_path, late=[(1.2e-6, 1.25e-6)])
    with pytest.raises(MeasureError):
        chain.figures(tmp_path, LEVEL)
