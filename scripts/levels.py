import argparse
import sys

from records import ROOT, RecordError, read_csv, today, tree_state, trim_label, write_csv
from sweep import sweep

LEVELS = [-35.0, -30.0, -25.0]  # dBm available a tone; the deck scales the 20 mV EMF of -30 dBm
TONES = (3.99e9, 4.01e9)
OUT = "build/levels"
RECORD = ROOT / "runs" / "levels_tt.csv"
COLUMNS = [
    "tone_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_dbc", "im3_side", "gain_db",
    "im3_slope_db_per_db", "im3_tone_slope_db_per_db",
]
SLOPES = ["im3_slope_db_per_db", "im3_tone_slope_db_per_db"]


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one core each")
    return parser


def product(figures, side):
    # Output power of one IM3 product and its level under the tone on the same side
    dbc = figures[f"im3_{side}_dbc"]
    gain = figures["gain_db" if side == "low" else "gain_high_db"]
    return figures["tone_dbm"] + gain + dbc, dbc


def table(results):
    rows = []
    levels = sorted(results)
    for index, level in enumerate(levels):
        figures = results[level]
        side = "low" if figures["im3_low_dbc"] >= figures["im3_high_dbc"] else "high"
        row = {
            "tone_dbm": level,
            **{name: figures[name] for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db")},
            "im3_dbc": figures[f"im3_{side}_dbc"],
            "im3_side": side,
            "im3_slope_db_per_db": "",
            "im3_tone_slope_db_per_db": "",
        }
        if index:
            # Both slopes follow the product that is worse at this level, from the level below.
            below = results[levels[index - 1]]
            step = level - levels[index - 1]
            (out_here, dbc_here), (out_below, dbc_below) = product(figures, side), product(below, side)
            row["im3_slope_db_per_db"] = (out_here - out_below) / step
            row["im3_tone_slope_db_per_db"] = (dbc_here - dbc_below) / step
        rows.append(row)
    return rows


def write_record(comments, rows, extra=None, path=RECORD):
    # extra: {column: [one value a level, lowest level first]}, for a model's figures at the same levels
    write_csv(path, comments, COLUMNS, rows, blank_ok=SLOPES, extra=extra)


def read_record(path=RECORD):
    comments, _, rows = read_csv(path)
    return comments, rows


def main(argv=None):
    args = options().parse_args(argv)
    invocation = " ".join(["scripts/levels.py", *(argv if argv is not None else sys.argv[1:])])
    stamp, state = today(), tree_state()
    code, trim_problem = trim_label()
    expected = {level: {"tone1_hz": TONES[0], "tone2_hz": TONES[1], "tone_dbm": level} for level in LEVELS}
    run, output, results, problems = sweep("tone_dbm", expected, args.jobs, OUT)
    if trim_problem:
        problems.append(trim_problem)
    if problems or len(results) != len(LEVELS):
        print(output[-3000:], file=sys.stderr)
        for problem in problems or ["not every level gave its figures"]:
            print(problem, file=sys.stderr)
        print(f"{RECORD.relative_to(ROOT)} is left as it was", file=sys.stderr)
        return 1

    rows = table(results)
    comments = [
        f"Transistor two-tone at tt against tone level, lna_core extracted, trim code {code}, "
        f"{TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, {stamp}",
        f"Command: {invocation} (make levels) ran: {' '.join(run)}",
        state,
        "tone_dbm is the available power of each tone from 50 ohm, read back from each run's tones.txt.",
        "im3_dbc is the worse IM3 product against the tone on its side (im3_side), which sets iip3_dbm.",
        "Each slope runs from the level below to this one, on the product that is worse at this level:",
        "im3_slope is that product's output power against tone level (cubic: 3), im3_tone_slope is its dBc",
        "against tone level (cubic: 2). The lowest level has no level below it, so its slopes are blank.",
    ]
    try:
        write_record(comments, rows)
    except RecordError as error:
        print(f"{RECORD.relative_to(ROOT)} not written: {error}", file=sys.stderr)
        return 1
    for row in rows:
        slopes = ""
        if row["im3_slope_db_per_db"] != "":
            slopes = f", IM3 slope {row['im3_slope_db_per_db']:.3f}, IM3-to-tone slope {row['im3_tone_slope_db_per_db']:.3f}"
        print(f"{row['tone_dbm']:g} dBm: iip3 {row['iip3_dbm']:.2f} dBm, im3 {row['im3_dbc']:.2f} dBc{slopes}")
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
