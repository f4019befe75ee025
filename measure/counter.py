import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.deck import check_fallback
from measure.edges import crossings
from measure.waveform import MeasureError, load_raw

CASES = Path("tests/cases/counter.csv")
DECK = Path("benches/counter/counter.sp")
BENCH = Path("benches/counter/counter_bench.sv")
RESET_TEST = Path("benches/counter/reset_test.sv")
RTL = Path("rtl/counter.sv")
MODEL = Path("build/model/converter.osdi")
CARD = Path("benches/counter/converter_tt.spice")
PARALLEL = 4

# The print step is also ngspice's largest step. The model bounds its own step around each reset,
# and at 100 ns with the default tolerances its frequency at 2 uA stays within 1% of what it gives
# at the model bench's settings; check_step prints that figure.
SETTINGS = ".tran 100n {stop}\n"
BENCH_SETTINGS = ".options reltol=1e-5 trtol=1\n.tran 20n {stop} 0 20n\n"
CHECK = {"name": "step_2u", "iload": "2u", "idle_start": "1", "idle_end": "2", "reset_start": "3", "reset_end": "4",
         "stop": "50u"}
CHECK_PERIODS = 30

FULL_SCALE = 8191
FRAME_BITS = 13
CLOCK_NS = 1000.0
# the load edge is the third fout edge after the window end, as the two-stage synchroniser gives it
LOAD_EDGE = 3
# A fout edge this close to a window end may fall on either side of it, as in a
# real synchroniser, so both readings are accepted.
GUARD_NS = 1.0
# the code reaches the clock domain two to three cycles after its load edge
HANDSHAKE_NS = 3 * CLOCK_NS
FRAME_NS = (FRAME_BITS + 1) * CLOCK_NS
MID_SUPPLY = 0.9


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def compile_bench(folder, top, sources):
    target = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(target), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode:
        raise MeasureError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return target


def simulate(folder, case, model, settings=SETTINGS, measures=""):
    """Run the model alone in ngspice and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {model}\n")
    shutil.copy(DECK, folder / "run.sp")
    shutil.copy(CARD, folder / CARD.name)
    parameters = " ".join(f"{key}={case[key]}" for key in ("iload", "idle_start", "idle_end", "reset_start", "reset_end"))
    (folder / "case.sp").write_text(f".param {parameters}\n" + settings.format(stop=case["stop"]) + measures)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode:
        raise MeasureError(f"ngspice failed in {folder} with status {result.returncode}")
    for line in text.splitlines():
        if re.search(r"(?i)\berror\b", line):
            raise MeasureError(f"ngspice reported an error in {folder}/run.log: {line[:200]}")
    check_fallback(text, f"{folder}/run.log")
    return text


def stimulus(wave):
    """Lines of time in ns, fout and por, at zero and at each crossing of mid supply."""
    fout, por = wave["v(fout)"], wave["v(por)"]
    events = [(0.0, int(fout[0] > MID_SUPPLY), int(por[0] > MID_SUPPLY))]
    changes = [(time, "fout", 1) for time in crossings(wave.time, fout, MID_SUPPLY, "rise")]
    changes += [(time, "fout", 0) for time in crossings(wave.time, fout, MID_SUPPLY, "fall")]
    changes += [(time, "por", 1) for time in crossings(wave.time, por, MID_SUPPLY, "rise")]
    changes += [(time, "por", 0) for time in crossings(wave.time, por, MID_SUPPLY, "fall")]
    levels = {"fout": events[0][1], "por": events[0][2]}
    for time, name, level in sorted(changes):
        levels[name] = level
        events.append((time * 1e9, levels["fout"], levels["por"]))
    return "".join(f"{time:.3f} {fout_level} {por_level}\n" for time, fout_level, por_level in events)


def replay(folder, case, bench):
    """Replay the model's fout and por into the counter in Icarus; the events log and the analog count."""
    text = (folder / "run.log").read_text()
    found = re.findall(r"(?m)^analog_edges (\S+)$", text)
    if len(found) != 1:
        raise MeasureError(f"no count of analog edges in {folder}/run.log")
    # the record is large at 5 uA, so it goes once its crossings are out
    record = folder / "analog.raw"
    (folder / "stimulus.txt").write_text(stimulus(load_raw(record)))
    record.unlink()
    stop_ns = seconds(case["stop"]) * 1e9
    result = subprocess.run(["vvp", "-n", str(bench), f"+stop_ns={stop_ns:.3f}"], cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode or f"replay ended at {stop_ns:.3f}" not in result.stdout:
        raise MeasureError(f"the replay did not finish, see {folder}/icarus.log")
    return folder / "counter_events.txt", round(float(found[0]))


def read_events(path):
    events = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        kind = fields[0] if fields else ""
        if kind in ("edge", "window", "unknown") and len(fields) == 2:
            events.append((kind, float(fields[1])))
        elif kind == "por" and len(fields) == 3 and fields[2] in ("0", "1"):
            events.append((kind, float(fields[1]), int(fields[2])))
        elif kind == "frame" and len(fields) == 4 and re.fullmatch(r"[0-9xXzZ]+", fields[2]):
            # a code with unknown bits matches no expected code
            code = int(fields[2]) if fields[2].isdigit() else -1
            events.append((kind, float(fields[1]), code, int(fields[3])))
        else:
            raise MeasureError(f"{path}:{number} cannot be read: {line!r}")
    return events


def segments(events, stop_ns):
    # one part from each release of por to the next assertion or the end
    parts = []
    current = None
    for event in events:
        if event[0] == "por":
            if event[2] == 0:
                current = {"start": event[1], "end": stop_ns, "edges": [], "windows": [], "frames": [], "unknown": 0}
                parts.append(current)
            elif current is not None:
                current["end"] = event[1]
                current = None
        elif current is None:
            if event[0] in ("frame", "unknown"):
                raise MeasureError(f"{event[0]} at {event[1]} ns while por is high")
        elif event[0] == "edge":
            current["edges"].append(event[1])
        elif event[0] == "window":
            current["windows"].append(event[1])
        elif event[0] == "frame":
            current["frames"].append(event[2:])
        else:
            current["unknown"] += 1
    if not parts:
        raise MeasureError("por was never released")
    return parts


def expected_sequences(edges, windows, end):
    # every frame sequence that the handshake may give, as lists of (code, optional)
    results = []

    def optional(due):
        return due + FRAME_NS > end

    def code(first, load):
        return min(load + 1 - first, FULL_SCALE)

    def walk(k, first, load, frames):
        if k == len(windows):
            frames = list(frames)
            if load is not None and load < len(edges):
                frames.append((code(first, load), optional(edges[load] + HANDSHAKE_NS)))
            results.append(frames)
            return
        window = windows[k]
        if load is not None:
            served = edges[load] if load < len(edges) else float("inf")
            if served < window - HANDSHAKE_NS:
                choices = [True]
            elif served >= window:
                choices = [False]
            else:
                choices = [True, False]
            for arrived in choices:
                if arrived:
                    issue(k, load + 1, frames + [(code(first, load), optional(window))])
                else:
                    walk(k + 1, first, load, frames + [(0, optional(window))])
        else:
            issue(k, first, frames)

    def issue(k, first, frames):
        window = windows[k]
        before = sum(1 for edge in edges if edge <= window - GUARD_NS)
        around = sum(1 for edge in edges if edge <= window + GUARD_NS)
        for seen in range(before, around + 1):
            walk(k + 1, first, seen + LOAD_EDGE - 1, frames)

    walk(0, 0, None, [])
    return results


def mismatches(expected, observed):
    count = 0
    for index, (code, optional) in enumerate(expected):
        if index < len(observed):
            count += observed[index] != code
        elif not optional:
            count += 1
    return count + max(0, len(observed) - len(expected))


def check_case(name, events_path, analog_edges, stop_ns):
    parts = segments(read_events(events_path), stop_ns)
    # An fout pulse lost between the analog side and Icarus would vanish from both the
    # counter and the bench's own count, so the two counts of edges are compared.
    logged_edges = sum(len(part["edges"]) for part in parts)
    failures = abs(analog_edges - logged_edges)
    observed_all, expected_all = [], []
    for part in parts:
        frames = part["frames"]
        failures += part["unknown"] + sum(1 for frame in frames if frame[1] != FRAME_BITS)
        observed = [frame[0] for frame in frames]
        choices = expected_sequences(part["edges"], part["windows"], part["end"])
        best = min(choices, key=lambda sequence: mismatches(sequence, observed))
        failures += mismatches(best, observed)
        observed_all.append(observed)
        expected_all.append([code for code, optional in best])
    print(f"{name} codes " + " / ".join(" ".join(map(str, codes)) for codes in observed_all))
    print(f"{name} expected " + " / ".join(" ".join(map(str, codes)) for codes in expected_all))
    print(f"{name} edges {logged_edges} in Icarus, {analog_edges} in ngspice")
    print(f"{name} failures {failures}")
    return failures


def run_bench(folder, cases):
    model = MODEL.resolve()
    if not model.is_file():
        raise MeasureError(f"{MODEL} is not built")
    bench = compile_bench(folder, "counter_bench", [BENCH, RTL])

    def one(case):
        simulate(folder / case["name"], case, model)
        events, analog_edges = replay(folder / case["name"], case, bench)
        return case["name"], events, analog_edges, seconds(case["stop"]) * 1e9

    # heaviest first, as the resets go with the current times the run's length
    order = sorted(cases, key=lambda case: seconds(case["iload"]) * seconds(case["stop"]), reverse=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = list(pool.map(one, order))
    return sum(check_case(*run) for run in runs)


def check_step(folder):
    """Model frequency at 2 uA with the bench's step and tolerances against the model bench's, in percent."""
    model = MODEL.resolve()
    measures = f".meas tran first_rise when v(fout)=0.9 rise=3\n.meas tran check_rise when v(fout)=0.9 rise={3 + CHECK_PERIODS}\n"
    frequencies = []
    for name, settings in (("step_counter", SETTINGS), ("step_model_bench", BENCH_SETTINGS)):
        text = simulate(folder / name, CHECK, model, settings, measures)
        # ngspice prints each measure of the netlist twice in batch mode
        values = [set(re.findall(rf"(?m)^{edge}\s+=\s+(\S+)", text)) for edge in ("first_rise", "check_rise")]
        if any(len(found) != 1 for found in values):
            raise MeasureError(f"no single period of fout in {folder / name}/run.log")
        first, last = (float(found.pop()) for found in values)
        frequencies.append(CHECK_PERIODS / (last - first))
    return abs(frequencies[0] / frequencies[1] - 1) * 100


def run_reset_test(folder):
    test = compile_bench(folder, "reset_test", [RESET_TEST, RTL])
    result = subprocess.run(["vvp", "-n", str(test)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", result.stdout)
    if result.returncode or len(found) != 1:
        raise MeasureError(f"the reset test did not finish, see {folder}/reset_test.log")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/counter/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(CASES) as table:
        cases = list(csv.DictReader(table))
    chosen = sys.argv[1:]
    if chosen:
        cases = [case for case in cases if case["name"] in chosen]
        if len(cases) != len(chosen):
            raise MeasureError(f"unknown case among {chosen}")
    unknown = run_reset_test(folder)
    step_error = check_step(folder)
    failures = run_bench(folder, cases)
    print(f"model_step_error_pct = {step_error:.4g}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"counter: {error}", file=sys.stderr)
        sys.exit(1)
