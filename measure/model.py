import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from measure.deck import ROOT, environment, include_paths, printed, without_converter
from measure.deck import simulate as deck_simulate
from measure.fit import two_point
from measure.post import SETTLED, operating_points, report
from measure.waveform import MeasureError

WRAPPER = ROOT / "model" / "converter_model.spice"
OSDI = ROOT / "build" / "model" / "converter.osdi"

SWING = 0.5
COMPARE_LEVEL = 0.9
MIRROR_CURRENTS = {"5n": 5e-9, "20n": 20e-9, "200n": 200e-9, "2u": 2e-6}
# the low deck's points, two of them between the mirror's
LOW_CURRENTS = {"5n": 5e-9, "10n": 10e-9, "20n": 20e-9, "60n": 60e-9}
RATIO_CURRENTS = ("200n", "2u")
PIN_CURRENTS = ("20n", "2u")
LEAKAGE_CURRENT = "20n"
OTA_CURRENT = 2e-6

BLOCKS = {
    "capacitor": "benches/blocks/front_cap.sp",
    "comparator": "benches/blocks/timing_comparator.sp",
    "oneshot": "benches/blocks/timing_oneshot.sp",
    "ota": "benches/model/ota.sp",
    "summing": "benches/model/summing.sp",
}
LINE_DECK = "benches/twopoint.sp"
LOW_DECK = "benches/model/low.sp"
CONVERTER_DECKS = (LINE_DECK, LOW_DECK)

MODEL = """.include {wrapper}
.include {parameters}
.subckt converter vdd vss iin itest tm int_ref comp_ref ibias por fout
xmodel vdd vss iin itest tm int_ref comp_ref ibias por fout converter_model_top
.ends
"""

# ngspice does not shorten the step at the end of the model's pulse, so a step longer than the dead
# time lets the ramp run on through it. Steps of 50 ns put 2.6% on the period at 795 nA.
MAXIMUM_STEP = 20e-9


@dataclass
class Parameters:
    cdv: float
    swing: float
    td: float
    delay_fast: float
    delay_slow: float
    excess_5n: float
    excess_20n: float
    excess_200n: float
    excess_2u: float
    switch_draw: float
    width: float
    vpin: float
    rpin: float
    hysteresis: float

    def spice(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self))
        return f".model converter_card converter_model {values}\n"


PARAMETER_NAMES = [field.name for field in fields(Parameters)]


def simulate(folder, text, model=False):
    """Run one deck in its own folder and return the log."""
    # signoff's header does not load the model, so the model runs load it here
    return deck_simulate(folder, text, init=f"osdi '{OSDI}'\n" if model else "")


def phases(log_text, name, source):
    """Values of `NAME at CURRENT swap LEVEL = VALUE` by current label and phase, from the summing deck."""
    values = {}
    for label, swap, value in re.findall(rf"(?m)^{name} at (\S+) swap (\S+) = (\S+)$", log_text):
        phase = 0 if float(swap) == 0 else 1
        if (label, phase) in values:
            raise MeasureError(f"{source}: {name} at {label} in phase {phase} appears twice")
        values[label, phase] = float(value)
    wanted = {(label, phase) for label in MIRROR_CURRENTS for phase in (0, 1)}
    if set(values) != wanted:
        raise MeasureError(f"{source}: {name} points {sorted(values)}, expected {sorted(wanted)}")
    return values


def deck(path, header, netlist, parameters=""):
    """A project deck on signoff's header and netlist, its includes made absolute."""
    lines = (ROOT / path).read_text().splitlines()
    body = include_paths("\n".join(lines[1:])) + "\n"
    if path in CONVERTER_DECKS:
        body = without_converter(body, path)
    return f"{lines[0]}\n{header}\n{parameters}.include {netlist}\n{body}"


def model_deck(title, header, parameters_file, body):
    """The converter model in place of the transistors, on signoff's header."""
    model = MODEL.format(wrapper=WRAPPER, parameters=parameters_file)
    return f"{title}\n{header}\n{model}{body}"


def model_body(path):
    """A transistors' deck without its title and its converter, each tran capped at the model's step."""
    body = without_converter(include_paths("\n".join((ROOT / path).read_text().splitlines()[1:])) + "\n", path)
    body, count = re.subn(r"(?m)^(\s*)tran (\S+) (\S+)$", rf"\1tran \2 \3 0 {MAXIMUM_STEP:.4g}", body)
    if count != 1:
        raise MeasureError(f"{path} has {count} plain tran lines, expected one in its loop over the points")
    return body


def harmonic(outputs, label, draw):
    """Mean current of the two phases as the period sees it, one ramp in each."""
    return 2 / sum(1 / (outputs[label, phase] + draw) for phase in (0, 1))


def derive(blocks):
    """Model parameters and their parts from the block figures."""
    capacitance = blocks["capacitor"]["c_pf"] * 1e-12
    comparator = blocks["comparator"]
    comparator_offset = comparator["rising_threshold"] - COMPARE_LEVEL
    ota_offset = blocks["ota"]["offset_mv"] * 1e-3

    # The mirror output and the open switch's draw both act on sum. The line's ratio is the mean of
    # 200 nA and 2 uA, and the excess at each current is what the input would need beyond the line.
    # The draw, referred to the input as the excess is, is a parameter of its own, since the model
    # holds it at every current and interpolates only the mirror's part.
    draw = blocks["summing"]["switch_draw"]
    mirror = blocks["mirror"]
    ratio = sum(harmonic(mirror, label, draw) / MIRROR_CURRENTS[label] for label in RATIO_CURRENTS) / len(RATIO_CURRENTS)
    excess = {label: harmonic(mirror, label, draw) / ratio - current for label, current in MIRROR_CURRENTS.items()}

    # the pin as a voltage behind a resistance, through its levels at 20 nA and 2 uA
    pin = {label: sum(blocks["pin"][label, phase] for phase in (0, 1)) / 2 for label in PIN_CURRENTS}
    low, high = (MIRROR_CURRENTS[label] for label in PIN_CURRENTS)
    rpin = (pin[PIN_CURRENTS[1]] - pin[PIN_CURRENTS[0]]) / (high - low)
    if rpin <= 0:
        raise MeasureError(f"the input pin falls from {low:.3g} A to {high:.3g} A")

    # sum sits I/Gm below int_ref while the ramp runs to comp_ref, which acts as C/Gm of dead time
    ota_share = capacitance * blocks["ota"]["input_for_2ua_mv"] * 1e-3 / OTA_CURRENT
    oneshot_delay = blocks["oneshot"]["trip_to_pulse_ns"] * 1e-9
    oneshot_width = blocks["oneshot"]["width_ns"] * 1e-9

    # The model trips at its own threshold, which holds the comparator's offset in the swing. The
    # bench times its delays from that threshold too, so they carry no share of the offset.
    delay_fast = comparator["delay_fast_ns"] * 1e-9
    delay_slow = comparator["delay_slow_ns"] * 1e-9
    if delay_fast <= 0 or delay_slow <= 0:
        raise MeasureError(f"the comparator's delays from its threshold are {delay_fast:.3g} and {delay_slow:.3g} s")

    swing = SWING + comparator_offset - ota_offset
    parameters = Parameters(
        cdv=capacitance * swing / ratio,
        swing=swing,
        td=oneshot_delay + oneshot_width + ota_share,
        delay_fast=delay_fast,
        delay_slow=delay_slow,
        excess_5n=excess["5n"],
        excess_20n=excess["20n"],
        excess_200n=excess["200n"],
        excess_2u=excess["2u"],
        switch_draw=draw / ratio,
        width=oneshot_width,
        vpin=pin[PIN_CURRENTS[0]] - rpin * low,
        rpin=rpin,
        hysteresis=comparator["hysteresis_mv"] * 1e-3,
    )
    parts = {
        "capacitance_pf": capacitance * 1e12,
        "comparator_offset_mv": comparator_offset * 1e3,
        "ota_offset_mv": ota_offset * 1e3,
        "mirror_error_pct": (ratio - 1) * 100,
        **{f"mirror_error_{label}_pct": (harmonic(mirror, label, draw) / current - 1) * 100
           for label, current in MIRROR_CURRENTS.items()},
        **{f"excess_{label}_pa": value * 1e12 for label, value in excess.items()},
        "switch_draw_pa": draw * 1e12,
        "oneshot_delay_ns": oneshot_delay * 1e9,
        "oneshot_width_ns": oneshot_width * 1e9,
        "ota_share_ns": ota_share * 1e9,
    }
    return parameters, parts


BLOCK_FIGURES = {
    "capacitor": ["c_pf"],
    "comparator": ["delay_fast_ns", "delay_slow_ns", "rising_threshold", "hysteresis_mv"],
    "oneshot": ["width_ns", "trip_to_pulse_ns"],
    "ota": ["input_for_2ua_mv", "offset_mv"],
    "summing": ["switch_draw"],
}


def compare(model_points, transistor_points):
    """Worse frequency error of the model at the transistors' points, in percent of reading."""
    errors = []
    for (model_current, model_half), (current, half) in zip(zip(*model_points), zip(*transistor_points)):
        model_gain = 1 / (2 * model_half * model_current)
        gain = 1 / (2 * half * current)
        errors.append(abs(model_gain / gain - 1) * 100)
    return max(errors)


def low_end(line_points, low_point):
    """The one point of low_point against the line through the two points of line_points, in percent."""
    line = two_point(*line_points)
    current, half = low_point[0][0], low_point[1][0]
    return abs((line.charge / current + line.dead_time) / half - 1) * 100


def labelled(points, currents, source):
    """Each operating point of a pair of arrays, kept as a pair of arrays, by the label of the current it ran at."""
    measured, halves = points
    if len(measured) != len(currents):
        raise MeasureError(f"{source}: {len(measured)} points, expected {len(currents)}")
    found = {}
    for index, (label, current) in enumerate(sorted(currents.items(), key=lambda item: item[1])):
        # the pin's mean current is the source's to well within this
        if abs(measured[index] / current - 1) > 0.1:
            raise MeasureError(f"{source}: a point at {measured[index]:.4g} A where {label} was run")
        found[label] = measured[index : index + 1], halves[index : index + 1]
    return found


def run(folder, header, netlist, corner, temp, vdd):
    level = float(vdd) / 2
    blocks = {}
    for name, path in BLOCKS.items():
        offset = f".param ota_offset={blocks['ota']['offset_mv'] * 1e-3:.6g}\n" if name == "summing" else ""
        log_text = simulate(folder / name, deck(path, header, netlist, offset))
        blocks[name] = printed(log_text, BLOCK_FIGURES[name], f"{folder / name}/run.log")
        if name == "summing":
            blocks["mirror"] = phases(log_text, "mirror", f"{folder / name}/run.log")
            blocks["pin"] = phases(log_text, "pin", f"{folder / name}/run.log")
    parameters, parts = derive(blocks)
    parameters_file = folder / "parameters.spice"
    parameters_file.write_text(f"* corner {corner} temp {temp} vdd {vdd}\n" + parameters.spice())

    line_body, low_body = model_body(LINE_DECK), model_body(LOW_DECK)
    simulate(folder / "model_line", model_deck("model at 200 nA and 2 uA", header, parameters_file, line_body), model=True)
    simulate(folder / "model_low", model_deck("model at 60, 20, 10 and 5 nA", header, parameters_file, low_body), model=True)
    simulate(folder / "transistors", deck(LINE_DECK, header, netlist))
    simulate(folder / "transistors_low", deck(LOW_DECK, header, netlist))

    line = operating_points(folder / "model_line", expected=2, level=level, **SETTLED)
    low = operating_points(folder / "model_low", skip=0, count=1, expected=len(LOW_CURRENTS), level=level)
    transistors = operating_points(folder / "transistors", expected=2, level=level, **SETTLED)
    transistors_low = operating_points(folder / "transistors_low", skip=0, count=1, expected=len(LOW_CURRENTS), level=level)
    measured = two_point(*transistors)
    low = labelled(low, LOW_CURRENTS, folder / "model_low")
    transistors_low = labelled(transistors_low, LOW_CURRENTS, folder / "transistors_low")

    results = {
        "cdv_fc": parameters.cdv * 1e15,
        "swing_mv": parameters.swing * 1e3,
        "td_ns": parameters.td * 1e9,
        "delay_fast_ns": parameters.delay_fast * 1e9,
        "delay_slow_ns": parameters.delay_slow * 1e9,
        "leakage_pa": parameters.excess_20n * 1e12,
        "width_ns": parameters.width * 1e9,
        "vpin_mv": parameters.vpin * 1e3,
        "rpin_kohm": parameters.rpin * 1e-3,
        "hysteresis_mv": parameters.hysteresis * 1e3,
        **parts,
        "transistor_cdv_fc": measured.charge * 1e15,
        "transistor_td_ns": measured.dead_time * 1e9,
        "error_pct": compare(line, transistors),
        "error_20n_pct": compare(low["20n"], transistors_low["20n"]),
        "error_5n_pct": compare(low["5n"], transistors_low["5n"]),
        "error_10n_pct": compare(low["10n"], transistors_low["10n"]),
        "error_60n_pct": compare(low["60n"], transistors_low["60n"]),
        "low_end_error_pct": low_end(line, low["5n"]),
        "transistor_low_end_pct": low_end(transistors, transistors_low["5n"]),
    }
    return results


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        corner, temp, vdd = (environment(f"SIGNOFF_{name}") for name in ("CORNER", "TEMP", "VDD"))
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing, run make model")
        results = run(folder, header, netlist, corner, temp, vdd)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return report(results)


if __name__ == "__main__":
    sys.exit(main())
