import argparse
import sys

from records import ROOT, RecordError, read_csv, today, tree_state, trim_label, write_csv
from sweep import sweep

CENTRES_MHZ = [3100.0, 4000.0, 4800.0]  # band edges and middle; the tones sit 10 MHz either side
SPACING_MHZ = 20.0
TONE_DBM = -30.0
OUT = "build/spot"
RECORD = ROOT / "runs" / "spot_tt.csv"
COLUMNS = ["freq_ghz", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db"]


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one core each")
    return parser


def write_record(comments, rows, extra=None, path=RECORD):
    # extra: {column: [one value a frequency, lowest first]}, for a model's figures at the same points
    write_csv(path, comments, COLUMNS, rows, extra=extra)


def read_record(path=RECORD):
    comments, _, rows = read_csv(path)
    return comments, rows


def main(argv=None):
    args = options().parse_args(argv)
    invocation = " ".join(["scripts/spot.py", *(argv if argv is not None else sys.argv[1:])])
    stamp, state = today(), tree_state()
    code, trim_problem = trim_label()
    expected = {
        centre: {
            "tone1_hz": (centre - SPACING_MHZ / 2) * 1e6,
            "tone2_hz": (centre + SPACING_MHZ / 2) * 1e6,
            "tone_dbm": TONE_DBM,
        }
        for centre in CENTRES_MHZ
    }
    run, output, results, problems = sweep("centre_mhz", expected, args.jobs, OUT)
    if trim_problem:
        problems.append(trim_problem)
    if problems or len(results) != len(CENTRES_MHZ):
        print(output[-3000:], file=sys.stderr)
        for problem in problems or ["not every frequency gave its figures"]:
            print(problem, file=sys.stderr)
        print(f"{RECORD.relative_to(ROOT)} is left as it was", file=sys.stderr)
        return 1

    rows = [
        {"freq_ghz": centre / 1e3, **{name: results[centre][name] for name in COLUMNS[1:]}}
        for centre in sorted(results)
    ]
    comments = [
        f"Transistor two-tone at tt across the band, lna_core extracted, trim code {code}, "
        f"{TONE_DBM:g} dBm available a tone, {stamp}",
        f"Command: {invocation} (make spot) ran: {' '.join(run)}",
        state,
        f"freq_ghz is the centre; the tones sit {SPACING_MHZ / 2:g} MHz below and above it, as each run's tones.txt shows.",
        "iip3_dbm is the worse of the two IM3 products; gain_db is taken at the lower tone.",
    ]
    try:
        write_record(comments, rows)
    except RecordError as error:
        print(f"{RECORD.relative_to(ROOT)} not written: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['freq_ghz']:g} GHz: iip3 {row['iip3_dbm']:.2f} dBm, gain {row['gain_db']:.2f} dB")
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
