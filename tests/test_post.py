import numpy as np
import pytest

from measure import post
from measure.waveform import MeasureError
from synthetic import VDD, square_wave, write_point, write_table

CURRENTS = np.logspace(np.log10(20e-9), np.log10(2e-6), 8)
CHARGE = 1e-12
DEAD_TIME = 40e-9


@pytest.fixture(autouse=True)
def supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")


def write_points(folder, currents, seen=None, leakage=0.0, names=None):
    seen = currents if seen is None else seen
    for index, (pin, inside) in enumerate(zip(currents, seen)):
        name = names[index] if names else f"point_{index}.dat"
        write_point(folder / name, pin, CHARGE / (inside - leakage) + DEAD_TIME)


def test_transfer_of_an_exact_line(tmp_path):
    write_points(tmp_path, CURRENTS)
    figures = post.transfer(tmp_path)
    assert figures["residual_pct"] < 1e-4
    assert figures["gain_hz_per_ua"] == pytest.approx(500e3, rel=1e-6)
    assert figures["td_ns"] == pytest.approx(40, rel=1e-4)


def test_planted_shunt_is_reported(tmp_path):
    write_points(tmp_path, CURRENTS, seen=CURRENTS - 3e-9)
    assert post.transfer(tmp_path)["residual_pct"] > 5


def test_shunt_measured_at_the_pin_is_no_error(tmp_path):
    write_points(tmp_path, CURRENTS - 3e-9)
    assert post.transfer(tmp_path)["residual_pct"] < 1e-4


@pytest.mark.parametrize("order", [[20e-9, 200e-9, 2e-6], [2e-6, 200e-9, 20e-9]])
def test_leakage_judges_the_lowest_current(tmp_path, order):
    write_points(tmp_path, np.array(order), leakage=400e-12)
    upper = np.array([200e-9, 2e-6])
    slope, intercept = np.polyfit(1 / upper, CHARGE / (upper - 400e-12) + DEAD_TIME, 1)
    measured = CHARGE / (20e-9 - 400e-12) + DEAD_TIME
    expected = abs((slope / 20e-9 + intercept) / measured - 1) * 100
    assert expected > 1.5
    assert post.leakage(tmp_path)["error_pct"] == pytest.approx(expected, rel=1e-4)


def test_deadtime_from_two_points(tmp_path):
    write_points(tmp_path, np.array([2e-6, 200e-9]))
    assert post.deadtime(tmp_path)["td_ns"] == pytest.approx(40, rel=1e-4)


@pytest.mark.parametrize("charge", [CHARGE * 1.05, CHARGE / 1.05])
def test_gain_error_is_a_magnitude(tmp_path, charge):
    for index, current in enumerate([200e-9, 2e-6]):
        write_point(tmp_path / f"point_{index}.dat", current, charge / current + DEAD_TIME)
    error = post.gain(tmp_path)["error_pct"]
    assert error == pytest.approx(abs(CHARGE / charge - 1) * 100, rel=1e-4)
    assert error > 0


def test_function_against_nominal_gain(tmp_path):
    write_point(tmp_path / "point_0.dat", 200e-9, CHARGE / 200e-9 * 1.03, periods=8)
    assert post.function(tmp_path)["freq_error_pct"] == pytest.approx(100 - 100 / 1.03, rel=1e-5)


def test_supply_current_over_whole_periods(tmp_path):
    # fout rises at 2, 3, 4, 5 and 6 us, and the current follows fout, 100 uA high and 60 uA low.
    # Start-up draws 500 uA and the tail 40 uA, so only the two whole periods from 3 us read 80 uA.
    times, levels = square_wave([0.5e-6] * 10)
    current = np.where(levels > VDD / 2, 100e-6, 60e-6)
    current[times < 2.5e-6] = 500e-6
    current[times > 6e-6] = 40e-6
    write_table(tmp_path / "supply.dat", {"time": times, "v(fout)": levels, "i(vsupply)": -current})
    assert post.supply(tmp_path)["idd_ua"] == pytest.approx(80, rel=1e-3)


def test_startup_counts_from_the_end_of_por(tmp_path):
    times = np.array([0, 5e-6, 5.001e-6, 9e-6, 9.001e-6, 20e-6])
    write_table(
        tmp_path / "startup.dat",
        {"time": times, "v(por)": np.array([VDD, VDD, 0, 0, 0, 0]), "v(fout)": np.array([0, 0, 0, 0, VDD, VDD])},
    )
    assert post.startup(tmp_path)["first_edge_us"] == pytest.approx(4.0, abs=1e-3)


def pulses(times, spans):
    levels = np.zeros_like(times)
    for start, width in spans:
        levels += np.interp(times, [start, start + 0.1e-9, start + width, start + width + 0.1e-9], [0, VDD, VDD, 0])
    return levels


def write_retime(folder, direction, phases, runt_at=None, clock="v(xdut.xmux_delayed)"):
    """One table per run: tm steps at its phase from the delayed clock's fall at 1 us, fout carries a 28 ns pulse."""
    times = np.union1d(np.linspace(0, 1.2e-6, 1201), np.arange(0.97e-6, 1.06e-6, 0.05e-9))
    for index, phase in enumerate(phases):
        step = np.interp(times, [1e-6 + phase - 0.1e-9, 1e-6 + phase + 0.1e-9], [0, VDD])
        tm = step if direction == "rise" else VDD - step
        delayed = VDD - np.interp(times, [1e-6 - 0.1e-9, 1e-6 + 0.1e-9], [0, VDD])
        spans = [(0.975e-6, 28e-9)]
        if index == runt_at:
            spans.append((1.05e-6, 0.4e-9))
        write_table(folder / f"retime_{index}.dat",
                    {"time": times, "v(fout)": pulses(times, spans), "v(tm)": tm, clock: delayed})


SWEEP = np.arange(-11, 12) * 0.2e-9


def write_testmode(folder, test_period=1e-6, normal_period=0.5e-6):
    starts = 0.5e-6 + test_period * np.arange(4)
    fine = (starts[:, None] + np.arange(0, 40e-9, 0.05e-9)).ravel()
    times = np.sort(np.concatenate([np.linspace(0, starts[-1] + 0.5e-6, 4001), fine]))
    gate = pulses(times, zip(starts, [15e-9, 15e-9, 16e-9, 15e-9]))
    fout = pulses(times, zip(starts + 1e-9, [28e-9, 16e-9, 19e-9, 15.5e-9]))
    write_table(folder / "testmode.dat", {"time": times, "gate": gate, "v(fout)": fout})
    normal = np.linspace(0, 6 * normal_period, 6001)
    write_table(folder / "normal.dat", {"time": normal, "gate": pulses(normal, [(k * normal_period, 15e-9) for k in range(1, 6)])})
    phase_times, phase_levels = square_wave([1e-6, 1e-6, 3e-9, 1e-6])
    write_table(folder / "phase_0.dat", {"time": phase_times, "v(fout)": phase_levels})


def test_testmode_width_error(tmp_path):
    write_testmode(tmp_path)
    figures = post.testmode(tmp_path)
    assert figures["width_error_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["test_period_ratio"] == pytest.approx(2, rel=1e-4)


def test_mode_change_shortest_pulse(tmp_path):
    write_testmode(tmp_path)
    assert post.mode_change(tmp_path) == {"min_pulse_ns": pytest.approx(3.0, abs=0.01)}


def test_mode_change_without_a_phase_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="phase"):
        post.mode_change(tmp_path)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_retime_phases_and_shortest_pulse(tmp_path, direction):
    write_retime(tmp_path, direction, SWEEP)
    figures = post.retime(tmp_path)
    assert figures["min_pulse_ns"] == pytest.approx(28, abs=0.01)
    assert figures["phase_least_ns"] == pytest.approx(-2.2, abs=0.01)
    assert figures["phase_greatest_ns"] == pytest.approx(2.2, abs=0.01)


def test_retime_reads_the_schematic_name_of_the_delayed_clock(tmp_path):
    write_retime(tmp_path, "fall", SWEEP, clock="v(xdut.xmux.delayed)")
    assert post.retime(tmp_path)["min_pulse_ns"] == pytest.approx(28, abs=0.1)


def test_runt_near_the_retiming_edge_is_reported(tmp_path):
    write_retime(tmp_path, "rise", SWEEP, runt_at=9)
    assert post.retime(tmp_path)["min_pulse_ns"] == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize(
    "test_period, normal_period, ratio",
    [
        (1.035e-6, 0.535e-6, 1.935),
        # select inverted: test mode integrates iin, normal mode itest
        (0.535e-6, 1.035e-6, 0.517),
        # both inputs on in either mode
        (0.368e-6, 0.368e-6, 1.0),
    ],
)
def test_period_ratio_follows_the_selected_input(tmp_path, test_period, normal_period, ratio):
    write_testmode(tmp_path, test_period=test_period, normal_period=normal_period)
    assert post.testmode(tmp_path)["test_period_ratio"] == pytest.approx(ratio, rel=1e-3)


def test_sweep_that_misses_the_retiming_edge_fails(tmp_path):
    write_retime(tmp_path, "fall", SWEEP / 2)
    with pytest.raises(MeasureError, match="span"):
        post.retime(tmp_path)


def test_missing_sweep_run_fails(tmp_path):
    write_retime(tmp_path, "fall", SWEEP)
    (tmp_path / "retime_20.dat").unlink()
    with pytest.raises(MeasureError, match="22 runs"):
        post.retime(tmp_path)


def test_sweep_in_both_directions_fails(tmp_path):
    write_retime(tmp_path, "fall", SWEEP)
    rising = tmp_path / "rising"
    rising.mkdir()
    write_retime(rising, "rise", SWEEP)
    (rising / "retime_20.dat").replace(tmp_path / "retime_20.dat")
    with pytest.raises(MeasureError, match="both up and down"):
        post.retime(tmp_path)


@pytest.mark.parametrize(
    "content",
    [
        "",
        "t v(fout) i(vpin)\n0 0 0\n1 1 1\n",
        "time v(fout) i(vpin)\n0 0\n",
        "time v(fout) i(vpin)\n0 0 0\n1e-6 x 0\n",
        "time v(fout) i(vpin)\n0 0 0\n1e-6 nan 0\n",
        "time v(fout) i(vpin)\n1e-6 0 0\n0 1 0\n",
    ],
)
def test_garbled_tables_fail(tmp_path, capsys, content):
    (tmp_path / "point_0.dat").write_text(content)
    assert post.main(["function", str(tmp_path)]) == 1
    assert "function:" in capsys.readouterr().err


def test_missing_tables_fail(tmp_path):
    assert post.main(["transfer", str(tmp_path)]) == 1
    write_points(tmp_path, CURRENTS[:7])
    assert post.main(["transfer", str(tmp_path)]) == 1


def test_missing_supply_level_fails(tmp_path, monkeypatch):
    write_points(tmp_path, CURRENTS)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["transfer", str(tmp_path)]) == 1


def test_figures_are_printed(tmp_path, capsys):
    write_points(tmp_path, CURRENTS)
    assert post.main(["transfer", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["residual_pct", "gain_hz_per_ua", "td_ns"]


def test_comparator_leftover_from_the_printed_delays(tmp_path, capsys):
    # 6 + 0.3 / slope bent by 0.01 of (90, -99, 9), which the fit leaves whole
    (tmp_path / "run.log").write_text(
        "cross_fast = 7e-06\ndelay_fast_ns = 7.2\ndelay_slow_ns = 8.01\ndelay_slowest_ns = 36.09\ndelay_change_ns = 0.81\n"
    )
    assert post.main(["comparator", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "delay_leftover_ns = 0.99"
    assert lines[1].startswith("delay_leftover_pct = ")


def test_comparator_without_the_slowest_delay_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("delay_fast_ns = 7.2\ndelay_slow_ns = 8.01\n")
    assert post.main(["comparator", str(tmp_path)]) == 1
    assert "delay_slowest_ns" in capsys.readouterr().err
