#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_core import AUX_COUNT, LENGTH, REPLICA_COUNT, UNIT_FINGERS, UNIT_WIDTH  # noqa: E402

NETLIST = Path("build/extracted/lna_core.spice")
DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\s+(.*)$", re.IGNORECASE)


def size(parameters, name):
    match = re.search(rf"\b{name}=([0-9.]+)u\b", parameters)
    if not match:
        raise ValueError(f"device without {name}: {parameters}")
    return float(match.group(1))


def count_fingers(text):
    counts = {"aux": 0, "replica": 0}
    finger = UNIT_WIDTH / UNIT_FINGERS
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        first, gate, second, _bulk, parameters = match.groups()
        if abs(size(parameters, "w") - finger) > 1e-6 or abs(size(parameters, "l") - LENGTH) > 1e-6:
            continue
        channel = {first, second}
        if gate == "g_aux" and channel == {"mid", "vss"}:
            counts["aux"] += 1
        elif gate == "rep" and channel == {"rep", "vss"}:
            counts["replica"] += 1
    return counts


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else NETLIST
    if not path.is_file():
        print(f"{path} is missing, run signoff extract first", file=sys.stderr)
        return 2
    counts = count_fingers(path.read_text(errors="replace"))
    wanted = {"aux": AUX_COUNT * UNIT_FINGERS, "replica": REPLICA_COUNT * UNIT_FINGERS}
    for name in ("aux", "replica"):
        print(f"{name}_fingers = {counts[name]} (drawn {wanted[name]}, {UNIT_WIDTH / UNIT_FINGERS:g} um each)")
    if counts != wanted:
        print("the extracted aux and replica fingers differ from the drawn units", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
