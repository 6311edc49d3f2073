import functools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
RESISTOR_DEVICES = ("rsil", "rppd")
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


def instance(cell, name):
    path, lines = instance_lines(cell)
    found = [line.split() for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        sys.exit(f"{path} holds {len(found)} instances named {name}, expected one")
    return path, found[0]


def element(cell, name, *keys):
    """Parameters of one instance of a cell in SI units, stopping if any of keys is missing."""
    path, fields = instance(cell, name)
    values = {}
    for field in fields[1:]:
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


def model(cell, name):
    """Kit device or subcircuit of one instance, the last field ahead of its parameters."""
    path, fields = instance(cell, name)
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        sys.exit(f"{path}: {name} names no device")
    return names[-1]


def group(cell, prefix):
    """Names of the unit instances of prefix, numbered (XPO1, XPO2) or lettered (XM5a, XM5b).

    Other names that share the prefix, such as XPOFF beside XPO1 to XPO16, are not units.
    """
    path, lines = instance_lines(cell)
    unit = re.compile(re.escape(prefix) + r"(\d+|[a-z])", re.IGNORECASE)
    names = [line.split()[0] for line in lines if unit.fullmatch(line.split()[0])]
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


RESISTOR_PLACES = {"r1": ("cg_stage", "XR1"), "r2": ("gain_stage", "XR2"), "rb": ("gain_stage", "XRb"),
                   "rlo_cg": ("cg_stage", "XRLO"), "rlo_gain": ("gain_stage", "XRLO")}


def resistors(places=RESISTOR_PLACES):
    """Resistor geometries that budget/sweep.py tables, in um, with their kit device."""
    geometry = {}
    for key, (cell, name) in places.items():
        device = model(cell, name)
        if device not in RESISTOR_DEVICES:
            sys.exit(f"{cell}: {name} is a {device}, and the budget tables only {', '.join(RESISTOR_DEVICES)}")
        wide, length = sides(cell, name)
        geometry[key] = dict(device=device, width=wide, length=length)
    return geometry


def resistor_column(name, geometry):
    return f"{name}_w{geometry['width']:g}_l{geometry['length']:g}_ohm"


def switch(places=(("cg_stage", "XMLO"), ("gain_stage", "XMLO"))):
    """Drawn size of the low-gain switches, which budget/sweep.py tables as one device."""
    sizes = set()
    for cell, name in places:
        values = element(cell, name, "w", "l")
        sizes.add((model(cell, name), microns(values["w"]), microns(values["l"]),
                   int(values.get("ng", 1)), int(values.get("rfmode", 0))))
    if len(sizes) != 1:
        sys.exit(f"the low-gain switches {places} differ ({sorted(sizes)}), and the budget tables one of them")
    device, wide, length, fingers, rfmode = sizes.pop()
    return dict(model=device, width=wide, length=length, fingers=fingers, rfmode=rfmode)
