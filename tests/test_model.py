import re
import subprocess

import numpy as np
import pytest

from measure import deck, model
from measure.waveform import MeasureError

CAPACITANCE = 2e-12


def blocks(mirror_error=0.0, leakage=0.0, swap_error=0.0, switch_draw=0.0, input_mv=5.0, low_error=0.0):
    """Block figures of a converter whose parameters are known in closed form."""
    mirror, pin = {}, {}
    for label, current in model.MIRROR_CURRENTS.items():
        error = mirror_error + (low_error if label == "5n" else 0.0)
        for phase, sign in ((0, 1), (1, -1)):
            mirror[label, phase] = current * (1 + error + sign * swap_error) + leakage
            pin[label, phase] = 0.3 + 50e3 * current
    return {
        "capacitor": {"c_pf": CAPACITANCE * 1e12},
        "comparator": {"delay_fast_ns": 10.0, "delay_slow_ns": 17.7, "rising_threshold": 0.902, "hysteresis_mv": 1.2},
        "oneshot": {"width_ns": 16.0, "trip_to_pulse_ns": 1.0},
        "ota": {"input_for_2ua_mv": input_mv, "offset_mv": 1.0},
        "summing": {"switch_draw": switch_draw},
        "mirror": mirror,
        "pin": pin,
    }


def test_a_delay_before_the_threshold_is_an_error():
    figures = blocks()
    figures["comparator"]["delay_slow_ns"] = -0.5
    with pytest.raises(MeasureError):
        model.derive(figures)


def test_the_offset_moves_the_swing_and_not_the_delays():
    figures = blocks()
    figures["comparator"]["rising_threshold"] = 0.897
    parameters, parts = model.derive(figures)
    assert parameters.swing == pytest.approx(0.496, rel=1e-9)
    assert parts["comparator_offset_mv"] == pytest.approx(-3.0, rel=1e-9)
    assert (parameters.delay_fast, parameters.delay_slow) == pytest.approx((10e-9, 17.7e-9))


def test_parameters_of_a_known_converter():
    parameters, parts = model.derive(blocks())
    assert parameters.cdv == pytest.approx(CAPACITANCE * (0.5 + 0.002 - 0.001), rel=1e-9)
    assert parameters.swing == pytest.approx(0.501, rel=1e-9)
    assert parameters.td == pytest.approx((1 + 16 + 2e-12 * 5e-3 / 2e-6 * 1e9) * 1e-9, rel=1e-9)
    assert parameters.td == pytest.approx(22e-9, rel=1e-9)
    # the bench's delays at 1 and 0.1 V/us, already timed from the threshold
    assert (parameters.delay_fast, parameters.delay_slow) == pytest.approx((10e-9, 17.7e-9))
    for label in model.MIRROR_CURRENTS:
        assert getattr(parameters, f"excess_{label}") == pytest.approx(0, abs=1e-18)
    assert parameters.width == pytest.approx(16e-9)
    assert (parameters.vpin, parameters.rpin) == pytest.approx((0.3, 50e3), rel=1e-9)
    assert parameters.hysteresis == pytest.approx(1.2e-3)
    assert parts["ota_share_ns"] == pytest.approx(5.0)


def test_a_stronger_mirror_lowers_the_charge():
    parameters, parts = model.derive(blocks(mirror_error=0.01))
    assert parameters.cdv == pytest.approx(CAPACITANCE * 0.501 / 1.01, rel=1e-9)
    assert parts["mirror_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert parameters.excess_20n == pytest.approx(0, abs=1e-18)


def test_swapped_phases_take_the_harmonic_mean():
    _, parts = model.derive(blocks(swap_error=0.04))
    assert parts["mirror_error_pct"] == pytest.approx((1 - 0.04**2 - 1) * 100, rel=1e-6)


def test_the_excess_follows_the_mirror_at_each_current():
    parameters, parts = model.derive(blocks(low_error=0.1))
    assert parameters.excess_5n == pytest.approx(0.5e-9, rel=1e-9)
    assert parameters.excess_20n == pytest.approx(0, abs=1e-18)
    assert parts["mirror_error_5n_pct"] == pytest.approx(10, rel=1e-9)
    assert parts["mirror_error_20n_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("leakage", [40e-12, -40e-12])
def test_leakage_is_the_excess_at_20_na_and_keeps_its_sign(leakage):
    parameters, _ = model.derive(blocks(leakage=leakage))
    ratio = ((200e-9 + leakage) / 200e-9 + (2e-6 + leakage) / 2e-6) / 2
    assert parameters.excess_20n == pytest.approx((20e-9 + leakage) / ratio - 20e-9, rel=1e-9)
    assert parameters.excess_20n * leakage > 0


def test_switch_draw_adds_to_the_mirror_excess():
    with_draw, _ = model.derive(blocks(leakage=30e-12, switch_draw=-10e-12))
    alone, _ = model.derive(blocks(leakage=20e-12))
    assert with_draw.excess_20n == pytest.approx(alone.excess_20n, rel=1e-9)
    assert with_draw.excess_5n == pytest.approx(alone.excess_5n, rel=1e-9)


def test_switch_draw_is_a_parameter_of_its_own_referred_to_the_input():
    parameters, _ = model.derive(blocks(mirror_error=0.01, leakage=30e-12, switch_draw=-10e-12))
    ratio = ((200e-9 * 1.01 + 20e-12) / 200e-9 + (2e-6 * 1.01 + 20e-12) / 2e-6) / 2
    assert parameters.switch_draw == pytest.approx(-10e-12 / ratio, rel=1e-9)
    for label, current in model.MIRROR_CURRENTS.items():
        mirror = getattr(parameters, f"excess_{label}") - parameters.switch_draw
        assert mirror == pytest.approx((current * 1.01 + 30e-12) / ratio - current, rel=1e-6)


def test_a_falling_pin_is_refused():
    figures = blocks()
    for phase in (0, 1):
        figures["pin"]["2u", phase] = 0.2
    with pytest.raises(MeasureError):
        model.derive(figures)


def test_the_card_gives_every_parameter_once():
    parameters, _ = model.derive(blocks())
    card = parameters.spice()
    assert card.startswith(".model converter_card converter_model ")
    for name in model.PARAMETER_NAMES:
        assert card.count(f" {name}=") == 1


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


def test_low_points_by_the_current_each_ran_at():
    currents = np.array([5.01e-9, 10.02e-9, 19.98e-9, 60.1e-9])
    found = model.labelled((currents, 1e-12 / currents), model.LOW_CURRENTS, "log")
    assert set(found) == set(model.LOW_CURRENTS)
    assert found["10n"][0] == pytest.approx([10.02e-9])
    assert found["60n"][1] == pytest.approx([1e-12 / 60.1e-9])


@pytest.mark.parametrize("currents", [[5e-9, 10e-9, 20e-9], [5e-9, 20e-9, 20e-9, 60e-9], [5e-9, 10e-9, 20e-9, 120e-9]])
def test_low_points_refuse_a_missing_or_misplaced_point(currents):
    currents = np.array(currents)
    with pytest.raises(MeasureError):
        model.labelled((currents, 1e-12 / currents), model.LOW_CURRENTS, "log")


def phase_log(name, skip=None, repeat=None):
    lines = []
    for label in model.MIRROR_CURRENTS:
        for swap in ("0", "1.8"):
            if (label, swap) == skip:
                continue
            lines.append(f"{name} at {label} swap {swap} = 1e-9")
            if (label, swap) == repeat:
                lines.append(lines[-1])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["mirror", "pin"])
def test_phases_by_current_and_phase(name):
    values = model.phases(phase_log(name) + phase_log("other"), name, "log")
    assert set(values) == {(label, phase) for label in model.MIRROR_CURRENTS for phase in (0, 1)}


@pytest.mark.parametrize("log", [phase_log("mirror", skip=("2u", "1.8")), phase_log("mirror", repeat=("5n", "0"))])
def test_phases_refuse_a_missing_or_repeated_point(log):
    with pytest.raises(MeasureError):
        model.phases(log, "mirror", "log")


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("path", [model.LINE_DECK, model.LOW_DECK])
def test_model_runs_the_transistors_decks_without_their_converter(path):
    body = model.model_body(path)
    assert "converter.spice" not in body
    assert "fixture.spice" in body
    assert body.count(" 0 2e-08\n") == 1


@pytest.mark.parametrize("lines", ["", "  tran $steps[$i] $stops[$i]\n  tran 1u 2u\n"])
def test_a_deck_without_its_one_tran_line_is_refused(tmp_path, lines):
    deck = tmp_path / "two.sp"
    text = (model.ROOT / model.LOW_DECK).read_text()
    deck.write_text(text.replace("  tran $steps[$i] $stops[$i]\n", lines))
    with pytest.raises(MeasureError, match="tran lines"):
        model.model_body(deck)


KNOWN_CARD = {
    "cdv": 1e-12, "swing": 0.5, "td": 20e-9, "delay_fast": 10e-9, "delay_slow": 17.7e-9, "excess_5n": 0,
    "excess_20n": 0, "excess_200n": 0, "excess_2u": 0, "switch_draw": 0, "width": 16e-9, "vpin": 0.3, "rpin": 50e3,
    "hysteresis": 1.2e-3,
}

MODEL_DECK = """model at one input current
.options reltol=1e-5 trtol=1
.model converter_card converter_model {card}
vsupply vdd 0 1.8
vint int_ref 0 0.4
vcomp comp_ref 0 0.9
vtm tm 0 0
ibias 0 ibias dc 2u
vtest itest 0 0
iin 0 iin dc {current}
cin iin 0 1p
vpor por 0 pwl(0 1.8 1u 1.8 1.001u 0)
nconverter vdd 0 iin itest tm int_ref comp_ref ibias por fout converter_card
cload fout 0 1p
.control
tran 20n {stop} 0 20n
meas tran first when v(fout)=0.9 rise=2
meas tran last when v(fout)=0.9 rise={last_rise}
let half = (last - first) / {halves}
echo "half_period = $&half"
.endc
.end
"""


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(model.ROOT / "model" / "converter.va"), "-o", str(folder / "converter.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'converter.osdi'}\n")
    return folder


def run_card(folder, card, current=2e-6, stop=8e-6, periods=3):
    text = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    deck = MODEL_DECK.format(card=text, current=f"{current:.9g}", stop=f"{stop:.6g}", last_rise=2 + periods, halves=2 * periods)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("left_out", [list(KNOWN_CARD), ["hysteresis"], ["excess_5n"], ["switch_draw"]])
def test_an_instance_without_its_parameters_does_not_run(compiled, left_out):
    status, log = run_card(compiled, {name: value for name, value in KNOWN_CARD.items() if name not in left_out})
    assert status != 0
    assert re.search(r"is out of bounds|every parameter must be given", log)
    assert not re.search(r"(?m)^half_period = \S", log)


def test_a_full_card_gives_the_half_period_of_its_equation(compiled):
    status, log = run_card(compiled, KNOWN_CARD)
    assert status == 0, log
    # at 2 uA the ramp rises at 1 V/us, where the comparator takes delay_fast
    half = deck.printed(log, ["half_period"], "log")["half_period"]
    assert half == pytest.approx(1e-12 / 2e-6 + 20e-9 + 10e-9, rel=2e-3)


# The switch draws 100 pA, and the mirror's part changes sign from 2 nA at 20 nA to -2 nA at 200 nA.
# With delay_slow at delay_fast the comparator's delay is delay_fast at any slope.
BENDING_CARD = {
    **KNOWN_CARD, "delay_slow": KNOWN_CARD["delay_fast"], "excess_5n": 900e-12, "excess_20n": 2.1e-9,
    "excess_200n": -1.9e-9, "excess_2u": 100e-12, "switch_draw": 100e-12,
}


@pytest.mark.parametrize(
    "current, low, mirror",
    [
        # a power law through 800 and 50 pA, where a straight line in log current gives 425 pA
        (10e-9, {"excess_5n": 900e-12, "excess_20n": 150e-12}, 200e-12),
        # straight in log current where the sign changes, so zero midway
        (np.sqrt(20e-9 * 200e-9), {}, 0.0),
    ],
)
def test_the_mirror_excess_bends_between_its_points_and_the_draw_does_not(compiled, current, low, mirror):
    # The model trips a little below its swing, by its hysteresis, so the excess is read from the
    # ramp's time against the same card without any.
    without = {name: 0 for name in ("excess_5n", "excess_20n", "excess_200n", "excess_2u", "switch_draw")}
    ramps = []
    for card in ({**BENDING_CARD, **low}, {**BENDING_CARD, **without}):
        status, log = run_card(compiled, card, current=current, stop=1e-6 + 7 * 1e-12 / current, periods=1)
        assert status == 0, log
        ramps.append(deck.printed(log, ["half_period"], "log")["half_period"] - 30e-9)
    assert current * (ramps[1] / ramps[0] - 1) == pytest.approx(100e-12 + mirror, rel=0.02)
