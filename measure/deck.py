import os
import re
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def include_paths(body):
    """A deck's includes made absolute, so that it runs in any folder."""
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {ROOT / match.group(1)}", body)
