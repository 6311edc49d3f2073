import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "runs" / "trim_tt.csv"
SCHEMATIC_RECORD = ROOT / "runs" / "trim_tt_schematic.csv"
TRIM = ROOT / "benches" / "trim.inc"
CODES = range(16)
FIGURES = ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db", "cubic_sign", "cubic_phase_deg"]


def run(schematic, cores):
    out = "build/trim_schematic" if schematic else "build/trim"
    command = [
        "signoff", "sim", "signoff/lna.toml", "twotone", "--corner", "tt", "--samples", "0",
        "--at", "trim_code=" + ",".join(str(code) for code in CODES),
        "--at", "gain_lo=0", "--at", "tone_dbm=-30",
        "-j", str(cores), "--out", out,
        *(["--schematic"] if schematic else []),
    ]
    shutil.rmtree(ROOT / out, ignore_errors=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return [" ".join(command)], done.stdout + done.stderr


def parse(output):
    results = {code: {"status": "no line"} for code in CODES}
    for line in output.splitlines():
        match = re.match(r"twotone tt (?:gain_lo=0(?:\.0)? tone_dbm=-30(?:\.0)? )?trim_code=(\d+)(?:\.0)?: (.*)$", line)
        if not match:
            continue
        code, rest = int(match.group(1)), match.group(2)
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", rest))
        if all(name in values for name in FIGURES):
            results[code] = {"status": "ok", **{name: float(values[name]) for name in FIGURES}}
        else:
            results[code] = {"status": rest.strip()[:200]}
    return results


def write_record(path, command, results, netlist):
    path.parent.mkdir(exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by scripts/trim.py on {datetime.date.today()}, {netlist}, from:\n")
        for line in command:
            handle.write(f"#   {line}\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "status", *FIGURES])
        for code in CODES:
            row = results[code]
            writer.writerow([code, row["status"], *[row.get(name, "") for name in FIGURES]])


def write_trim(code, iip3):
    TRIM.write_text(
        "* Committed trim code, written by scripts/trim.py (make trim) from the record in runs/trim_tt.csv\n"
        f"* Code {code} gave the best transistor two-tone IIP3 at tt with the core extracted, {iip3:.2f} dBm.\n"
        f".param trim_code={code}\n"
        "VT0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}\n"
        "VT1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}\n"
        "VT2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}\n"
        "VT3 trim3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}\n"
    )


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="every block on its schematic; trim.inc is left alone")
    parser.add_argument("--cores", type=int, default=6)
    args = parser.parse_args()
    schematic = args.schematic
    command, output = run(schematic, args.cores)
    results = parse(output)
    if schematic:
        write_record(SCHEMATIC_RECORD, command, results, "every block on its schematic")
    else:
        write_record(RECORD, command, results, "lna_core extracted, the other blocks on their schematics")
    good = {code: row["iip3_dbm"] for code, row in results.items() if row["status"] == "ok"}
    for code in CODES:
        row = results[code]
        print(f"code {code:2d}: " + (f"iip3 {row['iip3_dbm']:.2f} dBm" if row["status"] == "ok" else row["status"]))
    if len(good) != len(CODES):
        print(output[-2000:], file=sys.stderr)
        print(f"{len(CODES) - len(good)} codes gave no figure; trim.inc is left as it was", file=sys.stderr)
        return 1
    best = max(good, key=good.get)
    if schematic:
        print(f"best code on the schematic is {best}; trim.inc is left as it was")
        return 0
    write_trim(best, good[best])
    print(f"committed code {best} to {TRIM.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
