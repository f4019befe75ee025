import os
import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

ERROR = re.compile(r"(?mi)^\s*error.*$")
# When gmin and source stepping fail, ngspice starts the transient from a short transient of
# its own, says so only in these notes and exits 0. Latches may then start metastable.
FALLBACK = re.compile(r"(?mi)^.*(source stepping failed|transient op started).*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def include_paths(body):
    """A deck's includes made absolute, so that it runs in any folder."""
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {ROOT / match.group(1)}", body)


def without_converter(body, source):
    """A deck's body without its own converter, since signoff's netlist holds the extracted whole."""
    line = f".include {ROOT / 'cells' / 'converter.spice'}\n"
    if body.count(line) != 1:
        raise MeasureError(f"{source} does not include cells/converter.spice once")
    return body.replace(line, "")


def printed(log_text, names, source):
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


def check_fallback(text, source):
    found = FALLBACK.search(text)
    if found:
        raise MeasureError(f"{source}: the operating point fell back to a transient start: {found.group(0).strip()}")


def check_log(text, source):
    """Fail on an error line or on the fallback to a transient operating point."""
    found = ERROR.search(text)
    if found:
        raise MeasureError(f"{source}: ngspice reported an error: {found.group(0).strip()[:200]}")
    check_fallback(text, source)


def simulate(folder, text, init=""):
    """Run one deck in its own folder, check its log and return it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + init)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if result.returncode:
        raise MeasureError(f"ngspice failed in {folder} with status {result.returncode}")
    check_log(log_text, f"{folder}/run.log")
    return log_text
