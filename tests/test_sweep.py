import pytest

from measure import sweep
from measure.waveform import MeasureError


def write_run(folder, name, text, log="command.log"):
    run = folder / name
    run.mkdir()
    (run / log).write_text(text)


def test_points_are_grouped_with_their_samples(tmp_path):
    write_run(tmp_path, "tt_temp_125_sample_1", "gain_drift_pct = 1.2\nother = 9\n")
    write_run(tmp_path, "tt_temp_125_sample_2", "gain_drift_pct = 0.8\n")
    write_run(tmp_path, "tt_temp_-40_sample_1", "gain_drift_pct = 0.3\n", log="run.log")
    write_run(tmp_path, "tt_temp_125", "gain_drift_pct = 5\n")
    points = sweep.read(tmp_path, "gain_drift_pct")
    assert points == {"tt_temp_125": {1: 1.2, 2: 0.8}, "tt_temp_-40": {1: 0.3}}


def test_table_counts_the_misses_in_either_order(tmp_path):
    for order in ([1.6, 0.4], [0.4, 1.6]):
        text = sweep.table({"tt": {1: order[0], 2: order[1]}}, 1.5)
        assert "     - 0.400\n     - 1.600" in text
        assert text.rstrip().endswith("- 1")


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt_sample_1", "gain_pct = 1\n")
    with pytest.raises(MeasureError):
        sweep.read(tmp_path, "gain_drift_pct")


@pytest.mark.parametrize("text", ["nan%", "nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, text):
    write_run(tmp_path, "tt_sample_1", f"gain_drift_pct = {text}\n")
    with pytest.raises(MeasureError):
        sweep.read(tmp_path, "gain_drift_pct")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweep.read(tmp_path, "gain_drift_pct")
