import argparse
import shutil
import sys

from records import (
    ROOT, RecordError, bench_figures, check_deck_corner, corner_table, finish, judge, run_all, short, today,
    tree_state, trim_label, validated,
)

TEMPERATURES = [-20.0, 27.0, 50.0, 85.0]
BENCHES = ["twotone", "op"]  # longest first
COLUMNS = [
    ("twotone", "iip3_dbm"), ("twotone", "gain_db"), ("twotone", "cubic_phase_deg"),
    ("op", "aux_gm_id"), ("op", "aux_unit_ua"),
]
WORK = ROOT / "build" / "temperature"


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", default="ff", help="device corner (tt, ss or ff)")
    parser.add_argument("--vdd", type=float, default=1.08, help="supply in V")
    parser.add_argument("--res", default="wcs", help="resistor corner")
    parser.add_argument("--cap", default="wcs", help="capacitor corner")
    parser.add_argument("--hbt", default="wcs", help="HBT corner")
    parser.add_argument("--temps", type=float, nargs="+", default=TEMPERATURES, help="temperatures in C")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one core each")
    return parser


# NAMES
def stem(process, vdd, passives):
    # ff, 1.08, (wcs, wcs, wcs) -> temperature_ff_1v08_wcs; passives that differ are all named
    kinds = passives[0] if len(set(passives)) == 1 else "_".join(passives)
    return f"temperature_{process}_{vdd:.2f}_{kinds}".replace(".", "v")


def corners(process, vdd, passives, temps):
    res, cap, hbt = passives
    prefix = stem(process, vdd, passives).removeprefix("temperature_")
    temps = [int(temp) if float(temp).is_integer() else temp for temp in temps]
    return [
        {"name": f"{prefix}_{temp:g}c".replace("-", "m").replace(".", "p"), "process": process, "vdd": vdd,
         "temp": temp, "res": res, "cap": cap, "hbt": hbt}
        for temp in temps
    ]


def config_text(entries):
    lines = ['include = "signoff/lna.toml"', "", "# TEMPERATURE SWEEP"]
    for entry in entries:
        lines += ["[[corner]]", f'name = "{entry["name"]}"', f'process = "{entry["process"]}"', f"vdd = {entry['vdd']:g}",
                  f"temp = {entry['temp']:g}"]
        lines += [f'{key} = "{entry[key]}"' for key in ("res", "cap", "hbt")] + [""]
    return "\n".join(lines)


def command(config, name, bench):
    return [
        "signoff", "sim", config, bench, "--corner", name, "--samples", "0",
        "-j", "1", "--out", f"build/temperature/{name}_{bench}",
    ]


# READING THE RUNS
def read_bench(entry, bench, code, output):
    # Figures of one bench at one temperature, and what is wrong with them
    name = entry["name"]
    rows, problems = judge(name, bench, code, output)
    try:
        figures = bench_figures(output, bench, name)
    except RecordError:
        return rows, {}, problems  # judge has recorded why
    try:
        check_deck_corner(WORK / f"{name}_{bench}" / "spec" / bench / name / "run.sp", entry)
    except RecordError as error:
        return rows, {}, problems + [f"{bench} at {name}: {error}"]
    return rows, figures, problems


def figure_table(entries, figures):
    # figures: {(corner name, bench): {figure: value}}
    lines = ["| Temp (C) | " + " | ".join(figure for _, figure in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for entry in entries:
        cells = []
        for bench, figure in COLUMNS:
            value = figures.get((entry["name"], bench), {}).get(figure)
            cells.append("missing" if value is None else f"{value:.4g}")
        lines.append(f"| {entry['temp']:g} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    args = options().parse_args(argv)
    passives = (args.res, args.cap, args.hbt)
    entries = corners(args.process, args.vdd, passives, args.temps)
    name = stem(args.process, args.vdd, passives)
    record = ROOT / "runs" / f"{name}.txt"
    config = WORK / f"{name}.toml"
    WORK.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text(entries))
    config = str(short(config))

    # HEADER
    code_in_use, trim_problem = trim_label()
    invocation = " ".join(["scripts/temperature.py", *(argv if argv is not None else sys.argv[1:])])
    header = [
        f"# Temperature sweep at {args.process}, {args.vdd:g} V, res {args.res}, cap {args.cap}, hbt {args.hbt}, "
        f"lna_core extracted, trim code {code_in_use}, {today()}",
        f"# Command: {invocation} (make temperature runs it at -20, 27, 50 and 85 C)",
        f"# Configuration: {config}, written by the command, which includes signoff/lna.toml and adds one corner a temperature.",
        f"# {tree_state()}",
        "# Each bench ran as: signoff sim " + " ".join(command(config, "NAME", "BENCH")[2:]),
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics, "
        "and each run's deck is checked to hold its corner's temperature.",
        "# CI judges no row at these corners, so the verdicts below are records.",
    ]
    if sorted(args.temps) != TEMPERATURES:
        header.append(f"# Partial run: only {', '.join(f'{temp:g}' for temp in args.temps)} C.")
    header += ["", *corner_table(entries)]

    if not validated(config, record, header):
        return 1

    # RUNS
    runs = [(entry, bench) for bench in BENCHES for entry in entries]
    for entry, bench in runs:
        shutil.rmtree(WORK / f"{entry['name']}_{bench}", ignore_errors=True)
    results = run_all([command(config, entry["name"], bench) for entry, bench in runs], args.jobs)

    # RECORD
    body, problems, figures = [], [trim_problem] if trim_problem else [], {}
    for (entry, bench), (code, output) in zip(runs, results):
        rows, found, trouble = read_bench(entry, bench, code, output)
        if found:
            figures[entry["name"], bench] = found
        body += ["", "$ " + " ".join(command(config, entry["name"], bench))]
        body += [line for line in output.splitlines() if line.strip()]
        body += trouble
        problems += trouble
        print(f"{entry['name']} {bench}: {len(rows)} rows" + (f", {len(trouble)} problems" if trouble else ""))

    table = figure_table(entries, figures)
    for entry in entries:
        for bench, figure in COLUMNS:
            if figure not in figures.get((entry["name"], bench), {}):
                problems.append(f"no {figure} at {entry['temp']:g} C")
    footer = ["", "## Figures against temperature", "", *table, "", "## What signoff printed", *body, ""]
    footer += [f"FAILED: {problem}" for problem in problems] or ["Every bench gave its figures."]
    record.write_text("\n".join(header + footer) + "\n")

    print("\n".join(table))
    return finish(problems, record)


if __name__ == "__main__":
    sys.exit(main())
