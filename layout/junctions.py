import re
import sys
from pathlib import Path

# Magic gives a transistor whose source and drain are one net, a dummy or a MOS capacitor, the
# whole net's diffusion as its source area, while the net's other transistors keep their own. On
# sum that counts the mirror's drains twice, 56 um2 more junction at 125 C. Such a source, where
# it exceeds its drain, takes the drain's area and perimeter here, so each junction counts once.
DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")


def counted_once(line):
    found = DEVICE.match(line)
    if not found or found.group(2) != found.group(4):
        return line
    values = dict(field.split("=", 1) for field in found.group(7).split())
    if not {"ad", "pd", "as", "ps"} <= set(values):
        raise SystemExit(f"junctions: {found.group(1)} has no drain or source area and perimeter")
    if float(values["as"]) <= float(values["ad"]):
        return line
    values["as"], values["ps"] = values["ad"], values["pd"]
    fields = " ".join(f"{key}={value}" for key, value in values.items())
    return " ".join(found.group(i) for i in range(1, 7)) + " " + fields


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt converter ") for line in lines):
        sys.exit(f"junctions: {source} holds no converter")
    Path(target).write_text("\n".join(counted_once(line) for line in lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: junctions.py EXTRACTED TARGET")
    main(*sys.argv[1:])
