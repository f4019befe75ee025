import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

CAPACITANCE = 2e-12


def blocks(mirror_error=0.0, leakage=0.0, swap_error=0.0, switch_draw=0.0, input_mv=5.0):
    """Block figures of a converter whose parameters are known in closed form."""
    mirror = {}
    for label, current in model.MIRROR_CURRENTS.items():
        for phase, sign in ((0, 1), (1, -1)):
            mirror[label, phase] = current * (1 + mirror_error + sign * swap_error) + leakage
    return {
        "capacitor": {"c_pf": CAPACITANCE * 1e12},
        "comparator": {"delay_fast_ns": 10.0, "rising_threshold": 0.902},
        "oneshot": {"width_ns": 16.0, "trip_to_pulse_ns": 1.0},
        "ota": {"input_for_2ua_mv": input_mv, "offset_mv": 1.0},
        "summing": {"switch_draw": switch_draw},
        "mirror": mirror,
    }


def test_parameters_of_a_known_converter():
    parameters, parts = model.derive(blocks())
    assert parameters.cdv == pytest.approx(CAPACITANCE * (0.5 + 0.002 - 0.001), rel=1e-9)
    assert parameters.td == pytest.approx((10 + 1 + 16 + 2e-12 * 5e-3 / 2e-6 * 1e9) * 1e-9, rel=1e-9)
    assert parameters.td == pytest.approx(32e-9, rel=1e-9)
    assert parameters.leakage == pytest.approx(0, abs=1e-18)
    assert parameters.width == pytest.approx(16e-9)
    assert parts["ota_share_ns"] == pytest.approx(5.0)


def test_a_stronger_mirror_lowers_the_charge():
    parameters, parts = model.derive(blocks(mirror_error=0.01))
    assert parameters.cdv == pytest.approx(CAPACITANCE * 0.501 / 1.01, rel=1e-9)
    assert parts["mirror_error_pct"] == pytest.approx(1.0, rel=1e-9)


def test_swapped_phases_take_the_harmonic_mean():
    _, parts = model.derive(blocks(swap_error=0.04))
    assert parts["mirror_error_pct"] == pytest.approx((1 - 0.04**2 - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("leakage", [40e-12, -40e-12])
def test_leakage_keeps_its_sign(leakage):
    parameters, _ = model.derive(blocks(leakage=leakage))
    assert parameters.leakage == pytest.approx(leakage, rel=1e-6)


def test_switch_draw_adds_to_the_mirror_leakage():
    parameters, _ = model.derive(blocks(leakage=30e-12, switch_draw=-10e-12))
    assert parameters.leakage == pytest.approx(20e-12, rel=1e-6)


def points(charge, dead_time, currents):
    currents = np.asarray(currents, dtype=float)
    return currents, charge / currents + dead_time


@pytest.mark.parametrize("scale", [(1.01, 1.0), (1.0, 1.01)])
def test_agreement_takes_the_worse_point(scale):
    transistors = points(1e-12, 30e-9, [200e-9, 2e-6])
    currents, halves = transistors
    model_points = (currents, halves * np.array(scale))
    assert model.compare(model_points, transistors) == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-9)


def test_agreement_of_identical_points_is_zero():
    transistors = points(1e-12, 30e-9, [200e-9, 2e-6])
    assert model.compare(transistors, transistors) == pytest.approx(0, abs=1e-12)


def test_agreement_reads_frequency_per_ampere():
    transistors = points(1e-12, 30e-9, [200e-9, 2e-6])
    currents, halves = transistors
    # the same gain at a pin current 1% higher is no error
    shifted = (currents * 1.01, halves / 1.01)
    assert model.compare(shifted, transistors) == pytest.approx(0, abs=1e-9)


def test_low_end_of_an_exact_line_is_zero():
    line = points(1e-12, 30e-9, [200e-9, 2e-6])
    low = points(1e-12, 30e-9, [5e-9])
    assert model.low_end(line, low) == pytest.approx(0, abs=1e-9)


def test_low_end_sees_leakage():
    leakage = 50e-12
    currents = np.array([200e-9, 2e-6])
    line = (currents, 1e-12 / (currents + leakage) + 30e-9)
    low = (np.array([5e-9]), np.array([1e-12 / (5e-9 + leakage) + 30e-9]))
    error = model.low_end(line, low)
    assert error == pytest.approx(100 * leakage / 5e-9, rel=0.05)


def test_figures_reads_each_name_once():
    log = "c_pf = 2.0001\nother = 3\n  width_ns =  16.5\n"
    assert model.figures(log, ["c_pf", "width_ns"], "log") == {"c_pf": 2.0001, "width_ns": 16.5}


@pytest.mark.parametrize("log", ["c_pf = 2\n", "c_pf = 2\nwidth_ns = 1\nwidth_ns = 2\n", "c_pf = 2\nwidth_ns = nan?\n"])
def test_figures_refuses_a_missing_repeated_or_garbled_value(log):
    with pytest.raises(MeasureError):
        model.figures(log, ["c_pf", "width_ns"], "log")


def mirror_log(skip=None, repeat=None):
    lines = []
    for label in model.MIRROR_CURRENTS:
        for swap in ("0", "1.8"):
            if (label, swap) == skip:
                continue
            lines.append(f"mirror at {label} swap {swap} = 1e-9")
            if (label, swap) == repeat:
                lines.append(lines[-1])
    return "\n".join(lines) + "\n"


def test_mirror_outputs_by_current_and_phase():
    outputs = model.mirror_outputs(mirror_log(), "log")
    assert set(outputs) == {(label, phase) for label in model.MIRROR_CURRENTS for phase in (0, 1)}


@pytest.mark.parametrize("log", [mirror_log(skip=("2u", "1.8")), mirror_log(repeat=("5n", "0"))])
def test_mirror_outputs_refuse_a_missing_or_repeated_point(log):
    with pytest.raises(MeasureError):
        model.mirror_outputs(log, "log")


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_low_end_refuses_a_leakage_that_cancels_the_input():
    with pytest.raises(MeasureError):
        model.low_body(model.Parameters(cdv=1e-12, td=30e-9, leakage=-3e-9, width=16e-9))


def test_model_runs_the_transistors_deck_without_its_converter():
    body = model.line_body()
    assert "converter.spice" not in body
    assert "fixture.spice" in body
    assert body.count(" 0 2e-08\n") == 2
