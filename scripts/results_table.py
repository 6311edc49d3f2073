import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/lna.limits.toml", "signoff/lna.toml"]


def entries(key):
    found = []
    for name in CONFIGS:
        with open(ROOT / name, "rb") as handle:
            found += tomllib.load(handle).get(key, [])
    return found


CORNERS = [corner["name"] for corner in entries("corner")]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    text = " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")
    return text + (" (stretch)" if spec.get("stretch") else "")


def main(folder=ROOT / "build/signoff/lna/spec"):
    values = {}
    with open(Path(folder) / "values.csv") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            values.setdefault((row["row"], corner), []).append(float(row["value"]))

    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for spec in entries("spec"):
        cells = []
        for corner in CORNERS:
            found = values.get((spec["name"], corner))
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.2f}")
            else:
                cells.append(f"{min(found):.2f} to {max(found):.2f}")
        print(f"| `{spec['name']}` | {limit(spec)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
