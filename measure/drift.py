import re
import sys
from pathlib import Path

from measure.deck import ROOT, environment, include_paths, simulate, without_converter
from measure.fit import two_point
from measure.post import SETTLED, operating_points
from measure.waveform import MeasureError

DECK = ROOT / "benches" / "twopoint.sp"

def probe(netlist):
    """Threshold shift of the extracted converter's first transistor, by the name that Magic gave it."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ms)^\.subckt converter .*?^(X\S+) (?:\S+ ){4}(sky130_fd_pr__[np]fet_01v8\S*) ", text)
    if not found:
        raise MeasureError(f"{netlist} holds no transistor of the converter")
    return f"@m.xdut.{found.group(1).lower()}.m{found.group(2)}[delvto]"


def deck(header, netlist, temp, vdd, probe_name):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)
    if f".temp {temp}" not in header or f".param vdd={vdd}" not in header:
        raise MeasureError("the header sets no .temp or no vdd")
    body = DECK.read_text().splitlines()
    title, body = body[0], "\n".join(body[1:])
    body = without_converter(include_paths(body) + "\n", DECK.name)
    if body.count("\n.endc") != 1:
        raise MeasureError(f"{DECK.name} has no single .endc for the mismatch probe")
    probe_lines = f"let mismatch_probe = 1000*{probe_name}\necho \"mismatch_probe_mv = $&mismatch_probe\"\n"
    body = body.replace("\n.endc", "\n" + probe_lines + ".endc")
    return f"{title}\n{header}\n.include {netlist}\n{body}\n"


def run(folder, text, vdd):
    log_text = simulate(folder, text)
    probe = re.findall(r"(?m)^mismatch_probe_mv = (\S+)$", log_text)
    if len(probe) != 1:
        raise MeasureError(f"{folder}/run.log holds {len(probe)} mismatch probe lines, expected one")
    line = two_point(*operating_points(folder, expected=2, level=float(vdd) / 2, **SETTLED))
    return line, float(probe[0])


def same_mismatch(reference_probe, point_probe):
    """The two runs of a sample must draw the same mismatch, or the drift compares two parts."""
    if reference_probe != point_probe:
        raise MeasureError(
            f"the mismatch probe reads {reference_probe:g} mV in the reference and {point_probe:g} mV at the point"
        )


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        temp, vdd = environment("SIGNOFF_TEMP"), environment("SIGNOFF_VDD")
        probe_name = probe(netlist)
        reference, reference_probe = run(folder / "reference", deck(header, netlist, 27, 1.8, probe_name), 1.8)
        point, point_probe = run(folder / "point", deck(header, netlist, temp, vdd, probe_name), vdd)
        same_mismatch(reference_probe, point_probe)
    except (MeasureError, OSError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"gain_reference_hz_per_ua = {reference.gain * 1e-6:.6g}")
    print(f"gain_hz_per_ua = {point.gain * 1e-6:.6g}")
    print(f"gain_drift_pct = {abs(point.gain / reference.gain - 1) * 100:.6g}")
    print(f"td_reference_ns = {reference.dead_time * 1e9:.6g}")
    print(f"td_ns = {point.dead_time * 1e9:.6g}")
    print(f"mismatch_probe_reference_mv = {reference_probe:.6g}")
    print(f"mismatch_probe_point_mv = {point_probe:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
