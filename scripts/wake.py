import argparse
import re
import shutil
import sys

from records import (
    ROOT, RecordError, bench_figures, check_deck_corner, config_corner, finish, judge, load_config, number,
    printed_figures, read_figures, read_text, run_all, short, slug, today, tree_state, trim_label, write_csv,
)

sys.path.insert(0, str(ROOT))
from measure import common, power  # noqa: E402

CONFIG = "signoff/lna.toml"
BENCH = "power"
WORK = ROOT / "build" / "wake"
RECORD = ROOT / "runs" / "wake.txt"
TABLE = ROOT / "runs" / "wake.csv"
HELD = ["v(xdut.vb_cas)", "v(xdut.xgain.g_cas)"]  # opened at the supply end, so they keep their charge
OFF_US = 2
LONG_OFF_US = 50
DISCHARGED_WAKE_US = 3
DISCHARGED_LEVEL = 0.01  # V, a shorted line must sit below this when en rises
COLUMNS = ["case", "corner", "status", "off_us", "discharged", "off_current_ua", "on_current_ma", "wake_ns",
           "record_ns", "slowest", "vb_cas_shift_mv", "g_cas_shift_mv"]
CLOSING = "Every run gave its figures."
FIGURES = ["off_current_ua", "on_current_ma", "wake_ns"]
PRINTED_DIGITS = 1e-4  # signoff's own line keeps five figures
LATE = 0.02  # of the record after en rises; a wake time this close to its end is a lower bound


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot", help="corner of the discharged and long-off runs")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one core each")
    return parser


# CASES
def cases(corners, special):
    # The discharged run gets a longer record after en rises, so that a wake past the
    # row's 1 us is still measured rather than failed.
    found = [{"case": name, "corner": name, "off_us": OFF_US, "discharged": 0, "at": {}} for name in corners]
    found.append({"case": f"{special}_discharged", "corner": special, "off_us": OFF_US, "discharged": 1,
                  "at": {"discharged": 1, "wake_us": DISCHARGED_WAKE_US}})
    found.append({"case": f"{special}_off{LONG_OFF_US}", "corner": special, "off_us": LONG_OFF_US, "discharged": 0,
                  "at": {"off_us": LONG_OFF_US}})
    return found


def command(case):
    line = ["signoff", "sim", CONFIG, BENCH, "--corner", case["corner"], "--samples", "0", "-j", "1"]
    for name, value in case["at"].items():
        line += ["--at", f"{name}={value:g}"]
    return line + ["--out", f"build/wake/{case['case']}"]


# READING ONE RUN
def printed_where(output, case):
    # signoff names a run by its corner and the parameters that --at set, "ss_hot discharged=1.0"
    found = re.findall(rf"^{BENCH} ({re.escape(case['corner'])}(?: \w+=\S+)*): ", output, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"signoff printed {len(found)} {BENCH} lines at {case['corner']}, expected 1")
    settings = dict(item.split("=", 1) for item in found[0].split()[1:])
    wanted = case["at"]
    if set(settings) != set(wanted) or any(number(settings[name]) != value for name, value in wanted.items()):
        raise RecordError(f"signoff ran {found[0]!r}, not {case['corner']} with {wanted or 'no parameter'}")
    return found[0]


def read_lines(path):
    found = read_figures(path, ["on_value", "off_value", "wake_ns"], ["signal"])
    signals = [row["signal"] for row in found["rows"]]
    if len(set(signals)) != len(signals):
        raise RecordError(f"{short(path)} repeats a signal")
    return found["rows"]


def slowest(lines):
    # The first of equal times wins, as max() in measure/power.py picks it.
    return max(lines, key=lambda row: row["wake_ns"])


def held_shift(lines, signal):
    found = [row for row in lines if row["signal"] == signal]
    if len(found) != 1:
        raise RecordError(f"power_lines.csv has no row {signal}")
    return 1e3 * (found[0]["off_value"] - found[0]["on_value"])


def post_figures(folder, shown):
    # The post's own figures at full precision, checked against the five figures that signoff printed
    log = read_text(folder / "post.log")
    figures = printed_figures(log)
    for name in FIGURES:
        if name not in figures or name not in shown:
            raise RecordError(f"{short(folder)}: no {name} in post.log and signoff's line")
        if abs(figures[name] - shown[name]) > PRINTED_DIGITS * abs(figures[name]):
            raise RecordError(f"{short(folder)}: post.log gives {name} = {figures[name]:g} but signoff printed "
                              f"{shown[name]:g}, so the folder is not this run's")
    named = re.findall(r"^info: wake_slowest = (\S+)\s*$", log, re.MULTILINE)
    if len(named) != 1:
        raise RecordError(f"{short(folder)}: post.log names {len(named)} slowest signals, expected 1")
    return figures, named[0]


def read_case(case, folder, shown):
    # folder: the run folder of the case; shown: the figures of signoff's line for it
    check_deck_corner(folder / "run.sp", config_corner(CONFIG, case["corner"]))
    figures, named = post_figures(folder, shown)
    try:
        steps = common.read_values(folder / "steps.txt", power.STEP_KEYS)
        time, _ = common.read_table(folder / "power.dat", "time", real=[power.SUPPLY])
    except common.MeasureError as error:
        raise RecordError(f"{short(folder)}: {error}") from None
    off_us = 1e6 * (steps["t_on"] - steps["t_off"])
    if abs(off_us - case["off_us"]) > 1e-6 * case["off_us"]:
        raise RecordError(f"{short(folder / 'steps.txt')} gives {off_us:g} us off, not {case['off_us']:g} us")

    lines = read_lines(folder / "power_lines.csv")
    last = slowest(lines)
    if abs(last["wake_ns"] - figures["wake_ns"]) > 1e-3 or last["signal"] != named:
        raise RecordError(f"power_lines.csv gives {last['wake_ns']:g} ns at most ({last['signal']}), but the post "
                          f"printed wake_ns = {figures['wake_ns']:g} ({named})")
    if case["discharged"]:
        charged = [row["signal"] for row in lines if row["signal"] in HELD and abs(row["off_value"]) > DISCHARGED_LEVEL]
        if charged:
            raise RecordError(f"{', '.join(charged)} still held charge when en rose, so the discharge did not take")
    entry = {**{key: case[key] for key in ("case", "corner", "off_us", "discharged")}, "status": "ok",
             "off_current_ua": figures["off_current_ua"], "on_current_ma": figures["on_current_ma"],
             "wake_ns": figures["wake_ns"], "record_ns": 1e9 * (time[-1] - steps["t_on"]), "slowest": last["signal"],
             "vb_cas_shift_mv": held_shift(lines, HELD[0]), "g_cas_shift_mv": held_shift(lines, HELD[1])}
    return entry, lines


def read_run(case, code, output, work=WORK):
    # Returns the record's row, the per-signal table and the problems of one run
    try:
        where = printed_where(output, case)
    except RecordError as error:
        return failed_row(case, error), [], [f"{case['case']}: {error}"]
    rows, problems = judge(where, BENCH, code, output)
    if problems:
        return failed_row(case, problems[0]), [], problems
    try:
        figures = bench_figures(output, BENCH, where)
        entry, lines = read_case(case, work / case["case"] / "spec" / BENCH / slug(where), figures)
    except RecordError as error:
        return failed_row(case, error), [], [f"{case['case']}: {error}"]
    return entry, lines, []


def failed_row(case, reason):
    blank = {name: "" for name in COLUMNS}
    text = re.sub(r"[,\n]", ";", str(reason))
    return {**blank, **{key: case[key] for key in ("case", "corner", "off_us", "discharged")},
            "status": f"no figure: {text}"}


# RECORD
def limits(config=CONFIG):
    specs = {spec["name"]: spec for spec in load_config(config)["spec"]}
    try:
        return {"wake": specs["wake_time"]["max"], "off": specs["off_current"]["max"],
                "off_tt": specs["off_current_tt"]["max"]}
    except KeyError as error:
        raise RecordError(f"{config} has no limit for {error}") from None


def summary_table(entries):
    lines = ["| Run | Corner | Off time (us) | Discharged | Off current (uA) | Wake (ns) | Slowest signal "
             "| vb_cas shift (mV) | g_cas shift (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        if entry["status"] != "ok":
            lines.append(f"| {entry['case']} | {entry['corner']} | {entry['off_us']:g} | {entry['discharged']} "
                         "| no figure | no figure |  |  |  |")
            continue
        lines.append(f"| {entry['case']} | {entry['corner']} | {entry['off_us']:g} | {entry['discharged']} "
                     f"| {entry['off_current_ua']:.3f} | {entry['wake_ns']:.1f} | {entry['slowest']} "
                     f"| {entry['vb_cas_shift_mv']:+.2f} | {entry['g_cas_shift_mv']:+.2f} |")
    return lines


def line_table(lines):
    table = ["| Signal | On value | Off value | Wake (ns) |", "|---|---|---|---|"]
    return table + [f"| {row['signal']} | {row['on_value']:.6g} | {row['off_value']:.6g} | {row['wake_ns']:.1f} |"
                    for row in lines]


def findings(entries, bounds):
    # Plain sentences on the corner runs, the discharged run and the long off time
    sentences = []
    corners = [entry for entry in entries if entry["status"] == "ok" and entry["case"] == entry["corner"]]
    if corners:
        worst_wake = max(corners, key=lambda entry: entry["wake_ns"])
        worst_off = max(corners, key=lambda entry: entry["off_current_ua"])
        sentences.append(
            f"At the corners the longest wake time is {worst_wake['wake_ns']:.1f} ns at {worst_wake['corner']} "
            f"({worst_wake['slowest']} last), against {bounds['wake']:g} ns, and the largest off current is "
            f"{worst_off['off_current_ua']:.3f} uA at {worst_off['corner']}, against {bounds['off']:g} uA.")
    for entry in entries:
        if entry["status"] != "ok":
            continue
        if entry["discharged"]:
            margin = bounds["wake"] - entry["wake_ns"]
            verdict = (f"holds the {bounds['wake']:g} ns limit with {margin:.1f} ns to spare" if margin >= 0
                       else f"misses the {bounds['wake']:g} ns limit by {-margin:.1f} ns")
            sentences.append(
                f"From fully discharged lines at {entry['corner']} the wake time is {entry['wake_ns']:.1f} ns, "
                f"so it {verdict}. The slowest signal is {entry['slowest']}.")
        elif entry["case"] != entry["corner"]:
            sentences.append(
                f"After {entry['off_us']:g} us off at {entry['corner']} the off current is "
                f"{entry['off_current_ua']:.3f} uA and the wake time {entry['wake_ns']:.1f} ns "
                f"({entry['slowest']} last). When en rises, vb_cas is {entry['vb_cas_shift_mv']:+.2f} mV and g_cas "
                f"{entry['g_cas_shift_mv']:+.2f} mV from their on values.")
        if entry["record_ns"] - entry["wake_ns"] < LATE * entry["record_ns"]:
            sentences.append(
                f"In the {entry['case']} run the last signal enters its band {entry['record_ns'] - entry['wake_ns']:.1f} "
                f"ns before the record ends at {entry['record_ns']:.0f} ns after en rises, so its wake time is a "
                "lower bound.")
    return sentences


def main(argv=None):
    args = options().parse_args(argv)
    invocation = " ".join(["scripts/wake.py", *(argv if argv is not None else sys.argv[1:])])
    code_in_use, trim_problem = trim_label()
    try:
        names = [corner["name"] for corner in load_config(CONFIG)["corner"]]
        config_corner(CONFIG, args.corner)
        bounds = limits()
    except RecordError as error:
        sys.exit(f"nothing was run: {error}")
    entries_to_run = cases(names, args.corner)

    # HEADER
    header = [
        f"# Power-down and wake-up at every corner, from discharged lines and after {LONG_OFF_US} us off at "
        f"{args.corner}, lna_core extracted, trim code {code_in_use}, {today()}",
        f"# Command: {invocation} (make wake)",
        f"# {tree_state()}",
        "# Each run: signoff sim " + " ".join(command({"case": "CASE", "corner": "NAME", "at": {}})[2:])
        + " [--at discharged=1 or off_us=50]",
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics.",
        f"# The corner runs repeat the rows off_current, off_current_tt and wake_time of {CONFIG}. The discharged and "
        "long-off runs are records and gate nothing, and the shifts are the held lines' values when en rises less "
        "their on values.",
    ]

    # RUNS
    # Longest first, since the long off time simulates 25 times as much.
    order = sorted(entries_to_run, key=lambda case: -case["off_us"])
    for case in order:
        shutil.rmtree(WORK / case["case"], ignore_errors=True)
    results = dict(zip((case["case"] for case in order), run_all([command(case) for case in order], args.jobs)))

    # RECORD
    problems = [trim_problem] if trim_problem else []
    entries, tables, printed = [], [], []
    for case in entries_to_run:
        code, output = results[case["case"]]
        entry, lines, trouble = read_run(case, code, output)
        entries.append(entry)
        problems += trouble
        if lines:
            tables += ["", f"### {case['case']}", "", *line_table(lines)]
        printed += ["", "$ " + " ".join(command(case)), *[line for line in output.splitlines() if line.strip()]]
        print(f"{case['case']}: {entry['status']}")

    write_csv(TABLE, [line.removeprefix("# ") for line in header[:3]], COLUMNS, entries,
              blank_ok=COLUMNS[3:])
    summary = summary_table(entries)
    body = ["", "## Summary", "", *summary, "", *findings(entries, bounds), "", "## Signals of each run",
            "", "Wake is the time from en rising until the signal stays within 1 % of its value at the operating "
            "point. The off value is the last sample before en rises.", *tables, "", "## What signoff printed",
            *printed, ""]
    body += [f"FAILED: {problem}" for problem in problems] or [CLOSING]
    RECORD.write_text("\n".join(header + body) + "\n")

    print("\n".join(summary))
    return finish(problems, RECORD, TABLE)


if __name__ == "__main__":
    sys.exit(main())
