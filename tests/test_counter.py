import numpy as np
import pytest

from measure import MeasureError
from measure.counter import check_case, stimulus
from measure.waveform import Waveform, load_raw

RELEASE = 10000.0
WINDOWS = [4105500.0, 8201500.0, 12297500.0, 16393500.0]
PERIOD = 10000.0


def steady_edges(start, stop):
    edges = []
    time = start
    while time < stop:
        edges.append(time)
        time += PERIOD
    return edges


def write_log(path, edges, windows, frames, extra=()):
    lines = ["por 1.000 1", f"por {RELEASE:.3f} 0"]
    events = [(time, f"edge {time:.3f}") for time in edges]
    events += [(time, f"window {time:.3f}") for time in windows]
    events += [(time, f"frame {time:.3f} {code} {cycles}") for time, code, cycles in frames]
    events += list(extra)
    lines += [text for _, text in sorted(events)]
    path.write_text("\n".join(lines) + "\n")
    return path


def frames_of(codes, windows=WINDOWS):
    return [(window + 20000.0, code, 13) for window, code in zip(windows, codes)]


def failures(tmp_path, edges, frames, windows=WINDOWS[:2], stop=8300000.0, analog=None, extra=()):
    log = write_log(tmp_path / "events.txt", edges, windows, frames, extra)
    return check_case("case", log, len(edges) if analog is None else analog, stop)


# edges at 15 us and every 10 us after: 410 up to the first window end, and the load edge is the third after it
STEADY = steady_edges(RELEASE + 5000.0, 8300000.0)
STEADY_CODES = [413, 409]


def test_steady_codes_pass(tmp_path):
    assert failures(tmp_path, STEADY, frames_of(STEADY_CODES)) == 0


def test_a_code_one_edge_off_fails(tmp_path):
    assert failures(tmp_path, STEADY, frames_of([412, 409])) == 1


def test_a_missing_frame_fails(tmp_path):
    assert failures(tmp_path, STEADY, frames_of(STEADY_CODES[:1])) == 1


def test_an_extra_frame_fails(tmp_path):
    frames = frames_of(STEADY_CODES) + [(8250000.0, 0, 13)]
    assert failures(tmp_path, STEADY, frames) == 1


def test_a_short_frame_fails(tmp_path):
    frames = [(WINDOWS[0] + 20000.0, 413, 12), (WINDOWS[1] + 20000.0, 409, 13)]
    assert failures(tmp_path, STEADY, frames) == 1


def test_an_unknown_frame_level_fails(tmp_path):
    assert failures(tmp_path, STEADY, frames_of(STEADY_CODES), extra=[(5000000.0, "unknown 5000000.000")]) == 1


def test_a_frame_due_at_the_end_may_be_missing(tmp_path):
    assert failures(tmp_path, STEADY, frames_of(STEADY_CODES[:1]), stop=WINDOWS[1] + 6000.0) == 0


def test_an_edge_at_a_window_end_may_fall_either_way(tmp_path):
    edges = sorted(STEADY + [WINDOWS[0] + 0.5])
    assert failures(tmp_path, edges, frames_of([414, 409])) == 0
    assert failures(tmp_path, edges, frames_of([413, 410])) == 0
    assert failures(tmp_path, edges, frames_of([413, 409])) == 1


# fout stops at 6 ms and runs again at 14 ms, so the request of the second window end is served
# late and the third window end gives a zero
IDLE = [edge for edge in steady_edges(RELEASE + 5000.0, 16500000.0) if edge < 6000000.0 or edge > 14000000.0]


def idle_codes():
    before = [edge for edge in IDLE if edge < 6000000.0]
    after = [edge for edge in IDLE if edge > 14000000.0]
    fourth = sum(1 for edge in after if edge <= WINDOWS[3])
    return [413, len(before) - 413 + 3, fourth + 3 - 3]


def test_an_idle_window_gives_a_zero_and_a_late_code(tmp_path):
    first, late, fourth = idle_codes()
    frames = [(WINDOWS[0] + 20000.0, first, 13), (WINDOWS[2] + 20000.0, 0, 13),
              (14040000.0, late, 13), (WINDOWS[3] + 20000.0, fourth, 13)]
    assert failures(tmp_path, IDLE, frames, windows=WINDOWS, stop=16500000.0) == 0


def test_merged_windows_fail(tmp_path):
    first, late, fourth = idle_codes()
    frames = [(WINDOWS[0] + 20000.0, first, 13), (WINDOWS[2] + 20000.0, 0, 13),
              (WINDOWS[3] + 20000.0, late + fourth, 13)]
    assert failures(tmp_path, IDLE, frames, windows=WINDOWS, stop=16500000.0) == 2


def test_an_edge_lost_before_icarus_fails(tmp_path):
    assert failures(tmp_path, STEADY, frames_of(STEADY_CODES), analog=len(STEADY) + 1) == 1


def test_an_unreadable_line_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        failures(tmp_path, STEADY, frames_of(STEADY_CODES), extra=[(100000.0, "edge")])


def test_the_stimulus_holds_both_levels_at_each_crossing():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    fout = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    por = np.array([1.8, 0.0, 0.0, 0.0, 0.0, 0.0])
    lines = stimulus(Waveform(time, {"v(fout)": fout, "v(por)": por})).splitlines()
    assert lines == ["0.000 0 1", "500.000 0 0", "1500.000 1 0", "3500.000 0 0"]


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())
    return path


def test_a_binary_record_is_read(tmp_path):
    table = [[0.0, 0.0, 1.8], [1e-6, 1.8, 0.0]]
    wave = load_raw(write_raw(tmp_path / "a.raw", ["time", "v(fout)", "v(por)"], table))
    assert list(wave.time) == [0.0, 1e-6]
    assert list(wave["v(por)"]) == [1.8, 0.0]


def test_a_short_binary_record_is_an_error(tmp_path):
    table = [[0.0, 0.0, 1.8], [1e-6, 1.8, 0.0]]
    with pytest.raises(MeasureError):
        load_raw(write_raw(tmp_path / "a.raw", ["time", "v(fout)", "v(por)"], table, points=3))
