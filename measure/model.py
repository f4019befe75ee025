import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.deck import ROOT, SPICEINIT, environment, include_paths
from measure.fit import two_point
from measure.post import operating_points, report
from measure.waveform import MeasureError

WRAPPER = ROOT / "model" / "converter_model.spice"
OSDI = ROOT / "build" / "model" / "converter.osdi"

SWING = 0.5
COMPARE_LEVEL = 0.9
MIRROR_CURRENTS = {"5n": 5e-9, "20n": 20e-9, "200n": 200e-9, "2u": 2e-6}
RATIO_CURRENTS = ("200n", "2u")
LEAKAGE_CURRENTS = ("5n", "20n")
OTA_CURRENT = 2e-6

BLOCKS = {
    "capacitor": "benches/blocks/front_cap.sp",
    "comparator": "benches/blocks/timing_comparator.sp",
    "oneshot": "benches/blocks/timing_oneshot.sp",
    "ota": "benches/model/ota.sp",
    "summing": "benches/model/summing.sp",
}

MODEL = """.include {wrapper}
.include {parameters}
.subckt converter vdd vss iin itest tm int_ref comp_ref ibias por fout
xmodel vdd vss iin itest tm int_ref comp_ref ibias por fout converter_model_top
+ cdv={{model_cdv}} td={{model_td}} leakage={{model_leakage}} width={{model_width}}
.ends
"""

LOW = """.include {fixture}
.param iset={current} itest_set=0 supply_start=1 supply_ramp=1n
vtm tm 0 0
vpor por 0 pwl(0 {{vdd}} 1u {{vdd}} 1.001u 0)
.save v(fout) i(vpin)
.control
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {maximum:.4g}
wrdata point_0.dat v(fout) i(vpin)
.endc
.end
"""
LOW_CURRENT = 5e-9

# ngspice does not shorten the step at the end of the model's pulse, so a step longer than the dead
# time lets the ramp run on through it. Steps of 50 ns put 2.6% on the period at 795 nA.
MAXIMUM_STEP = 20e-9


@dataclass
class Parameters:
    cdv: float
    td: float
    leakage: float
    width: float

    def spice(self):
        return (
            f".param model_cdv={self.cdv:.9g} model_td={self.td:.9g}"
            f" model_leakage={self.leakage:.9g} model_width={self.width:.9g}\n"
        )


def simulate(folder, text, model=False):
    """Run one deck in its own folder and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    # signoff's header does not load the model, so the model runs load it here
    (folder / ".spiceinit").write_text(SPICEINIT + (f"osdi '{OSDI}'\n" if model else ""))
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if result.returncode:
        raise MeasureError(f"ngspice failed in {folder} with status {result.returncode}")
    if re.search(r"(?mi)^\s*error", log_text):
        raise MeasureError(f"ngspice reported an error in {folder}/run.log")
    return log_text


def figures(log_text, names, source):
    """Values of `name = number` lines; each name must appear once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log_text)
        if len(found) != 1:
            raise MeasureError(f"{source}: {len(found)} values of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{source}: {name} is not a number") from None
    return values


def mirror_outputs(log_text, source):
    """Mirror output current by current label and phase, from the summing deck's echo lines."""
    outputs = {}
    for label, swap, value in re.findall(r"(?m)^mirror at (\S+) swap (\S+) = (\S+)$", log_text):
        phase = 0 if float(swap) == 0 else 1
        if (label, phase) in outputs:
            raise MeasureError(f"{source}: mirror at {label} in phase {phase} appears twice")
        outputs[label, phase] = float(value)
    wanted = {(label, phase) for label in MIRROR_CURRENTS for phase in (0, 1)}
    if set(outputs) != wanted:
        raise MeasureError(f"{source}: mirror outputs {sorted(outputs)}, expected {sorted(wanted)}")
    return outputs


def deck(path, header, netlist):
    """A project deck on signoff's header and netlist, its includes made absolute."""
    lines = (ROOT / path).read_text().splitlines()
    return f"{lines[0]}\n{header}\n.include {netlist}\n{include_paths(chr(10).join(lines[1:]))}\n"


def model_deck(title, header, parameters_file, body):
    """The converter model in place of the transistors, on signoff's header."""
    model = MODEL.format(wrapper=WRAPPER, parameters=parameters_file)
    return f"{title}\n{header}\n{model}{body}"


def line_body():
    """The transistors' two-point deck without its title and its converter."""
    converter = f".include {ROOT / 'cells' / 'converter.spice'}\n"
    body = include_paths("\n".join((ROOT / "benches" / "twopoint.sp").read_text().splitlines()[1:])) + "\n"
    if body.count(converter) != 1:
        raise MeasureError("benches/twopoint.sp does not include cells/converter.spice once")
    body, count = re.subn(r"(?m)^tran (\S+) (\S+)$", rf"tran \1 \2 0 {MAXIMUM_STEP:.4g}", body.replace(converter, ""))
    if count != 2:
        raise MeasureError(f"benches/twopoint.sp has {count} plain tran lines, expected two")
    return body


def low_body(parameters):
    if LOW_CURRENT + parameters.leakage < LOW_CURRENT / 2:
        raise MeasureError(f"a leakage of {parameters.leakage:.3g} A takes half the {LOW_CURRENT:.3g} A input")
    # por, then seven ramps, which hold the four rising edges that the period needs
    stop = 1e-6 + 7.5 * (parameters.cdv / (LOW_CURRENT + parameters.leakage) + parameters.td)
    return LOW.format(
        fixture=ROOT / "benches" / "fixture.spice", current=LOW_CURRENT, step=stop / 4000, stop=stop, maximum=MAXIMUM_STEP
    )


def derive(blocks):
    """Model parameters and their parts from the block figures."""
    capacitance = blocks["capacitor"]["c_pf"] * 1e-12
    comparator_offset = blocks["comparator"]["rising_threshold"] - COMPARE_LEVEL
    ota_offset = blocks["ota"]["offset_mv"] * 1e-3

    # The swapped mirror spends one ramp in each phase, so its ratio is the harmonic mean of the two.
    mirror = blocks["mirror"]
    ratios = []
    for label in RATIO_CURRENTS:
        phases = [mirror[label, phase] / MIRROR_CURRENTS[label] for phase in (0, 1)]
        ratios.append(2 / (1 / phases[0] + 1 / phases[1]))
    ratio = sum(ratios) / len(ratios)

    # leakage as the intercept of the mirror output at zero input, plus what the open switch draws
    low, high = (MIRROR_CURRENTS[label] for label in LEAKAGE_CURRENTS)
    low_out, high_out = (sum(mirror[label, phase] for phase in (0, 1)) / 2 for label in LEAKAGE_CURRENTS)
    intercept = low_out - low * (high_out - low_out) / (high - low)
    leakage = intercept + blocks["summing"]["switch_draw"]

    # sum sits I/Gm below int_ref while the ramp runs to comp_ref, which acts as C/Gm of dead time
    ota_share = capacitance * blocks["ota"]["input_for_2ua_mv"] * 1e-3 / OTA_CURRENT
    comparator_delay = blocks["comparator"]["delay_fast_ns"] * 1e-9
    oneshot_delay = blocks["oneshot"]["trip_to_pulse_ns"] * 1e-9
    oneshot_width = blocks["oneshot"]["width_ns"] * 1e-9

    swing = SWING + comparator_offset - ota_offset
    parameters = Parameters(
        cdv=capacitance * swing / ratio,
        td=comparator_delay + oneshot_delay + oneshot_width + ota_share,
        leakage=leakage,
        width=oneshot_width,
    )
    parts = {
        "capacitance_pf": capacitance * 1e12,
        "comparator_offset_mv": comparator_offset * 1e3,
        "ota_offset_mv": ota_offset * 1e3,
        "mirror_error_pct": (ratio - 1) * 100,
        "comparator_delay_ns": comparator_delay * 1e9,
        "oneshot_delay_ns": oneshot_delay * 1e9,
        "oneshot_width_ns": oneshot_width * 1e9,
        "ota_share_ns": ota_share * 1e9,
    }
    return parameters, parts


BLOCK_FIGURES = {
    "capacitor": ["c_pf"],
    "comparator": ["delay_fast_ns", "rising_threshold"],
    "oneshot": ["width_ns", "trip_to_pulse_ns"],
    "ota": ["input_for_2ua_mv", "offset_mv"],
    "summing": ["switch_draw"],
}


def compare(model_points, transistor_points):
    """Worse frequency error of the model at the transistors' two points, in percent of reading."""
    errors = []
    for (model_current, model_half), (current, half) in zip(zip(*model_points), zip(*transistor_points)):
        model_gain = 1 / (2 * model_half * model_current)
        gain = 1 / (2 * half * current)
        errors.append(abs(model_gain / gain - 1) * 100)
    return max(errors)


def low_end(line_points, low_points):
    """Model at its lowest current against the line through its own upper two points, in percent."""
    line = two_point(*line_points)
    current, half = low_points[0][0], low_points[1][0]
    return abs((line.charge / current + line.dead_time) / half - 1) * 100


def run(folder, header, netlist, corner, temp, vdd):
    level = float(vdd) / 2
    blocks = {}
    for name, path in BLOCKS.items():
        log_text = simulate(folder / name, deck(path, header, netlist))
        blocks[name] = figures(log_text, BLOCK_FIGURES[name], f"{folder / name}/run.log")
        if name == "summing":
            blocks["mirror"] = mirror_outputs(log_text, f"{folder / name}/run.log")
    parameters, parts = derive(blocks)
    parameters_file = folder / "parameters.spice"
    parameters_file.write_text(f"* corner {corner} temp {temp} vdd {vdd}\n" + parameters.spice())

    simulate(folder / "model_line", model_deck("model at 200 nA and 2 uA", header, parameters_file, line_body()), model=True)
    simulate(folder / "model_low", model_deck("model at 5 nA", header, parameters_file, low_body(parameters)), model=True)
    simulate(folder / "transistors", deck("benches/twopoint.sp", header, netlist))

    line = operating_points(folder / "model_line", skip=1, count=2, expected=2, level=level)
    low = operating_points(folder / "model_low", skip=1, count=2, expected=1, level=level)
    transistors = operating_points(folder / "transistors", skip=1, count=2, expected=2, level=level)
    measured = two_point(*transistors)

    results = {
        "cdv_fc": parameters.cdv * 1e15,
        "td_ns": parameters.td * 1e9,
        "leakage_pa": parameters.leakage * 1e12,
        **parts,
        "transistor_cdv_fc": measured.charge * 1e15,
        "transistor_td_ns": measured.dead_time * 1e9,
        "error_pct": compare(line, transistors),
        "low_end_error_pct": low_end(line, low),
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
