import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)", re.IGNORECASE)


def instance_lines(cell):
    path = CIRCUITS / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"missing {path}")
    return path, file_lines(path)


# Every size of the budget is read through here, so each file is read once.
@functools.lru_cache(maxsize=None)
def file_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            lines.append(line)
    return tuple(lines)


def element(cell, name, *keys):
    """Parameters of one instance of a cell in SI units, stopping if any of keys is missing."""
    path, lines = instance_lines(cell)
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        sys.exit(f"{path} holds {len(found)} instances named {name}, expected one")
    values = {}
    for field in found[0][1:]:
        if "=" not in field:
            continue
        key, text = field.split("=", 1)
        match = VALUE.fullmatch(text)
        if not match:
            sys.exit(f"{path}: {name} has an unreadable value {field}")
        values[key.lower()] = float(f"{float(match.group(1)) * SCALE[match.group(2).lower()]:.12g}")
    missing = [key for key in keys if key not in values]
    if missing:
        sys.exit(f"{path}: {name} has no {', '.join(missing)}")
    return values


def group(cell, prefix):
    """Names of the instances whose names start with prefix."""
    path, lines = instance_lines(cell)
    names = [line.split()[0] for line in lines if line.split()[0].lower().startswith(prefix.lower())]
    if not names:
        sys.exit(f"{path} has no instance named {prefix}*")
    return names


def microns(value):
    return round(value * 1e6, 6)


# ELEMENTS IN THE UNITS OF THE BUDGET
def sides(cell, name):
    values = element(cell, name, "w", "l")
    return microns(values["w"]), microns(values["l"])


def width(cell, name):
    """Drawn width of a device in um, with its multiplier."""
    values = element(cell, name, "w")
    return microns(values["w"]) * values.get("m", 1.0)


def group_width(cell, prefix):
    return sum(width(cell, name) for name in group(cell, prefix))


def inductance(cell, name):
    return element(cell, name, "l")["l"]


def capacitance(cell, name):
    return element(cell, name, "c")["c"]


def narrow_length(cell, name):
    """Length in um of an rsil that must be w = 1 um, the width of the budget's per-um rsil."""
    wide, length = sides(cell, name)
    if wide != 1.0:
        sys.exit(f"{cell}: {name} is {wide} um wide, and the budget scales only w = 1 um rsil")
    return length


def resistors():
    """rsil geometries that budget/sweep.py tables, in um."""
    geometry = {"r1": sides("cg_stage", "XR1"), "r2": sides("gain_stage", "XR2"),
                "rb": sides("gain_stage", "XRb")}
    return {name: dict(width=wide, length=length) for name, (wide, length) in geometry.items()}


def resistor_column(name, geometry):
    return f"{name}_w{geometry['width']:g}_l{geometry['length']:g}_ohm"
