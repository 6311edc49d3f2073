import argparse
import sys
import tomllib

from records import ROOT, corner_table, finish, judge, run_all, today, tree_state, trim_label, validated

CONFIG = "runs/crossings.toml"
RECORD = ROOT / "runs" / "crossings.txt"
BENCHES = ["sparam", "noise", "supply", "function", "op", "bias_dc", "twotone"]
LONGEST_FIRST = ["twotone", "function", "sparam", "noise", "supply", "op", "bias_dc"]
BINDING = ["s21", "iip3", "nf", "s11", "psr", "headroom", "aux_weak", "stability_k", "stability_b1", "function"]
AIMS = ["iip3_aim", "s22", "psr_aim"]


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="crossing names, with commas between them (default: every crossing)")
    parser.add_argument("--jobs", type=int, default=4, help="signoff runs at once, one core each")
    return parser


def command(name, bench):
    return [
        "signoff", "sim", CONFIG, bench, "--corner", name, "--samples", "0",
        "-j", "1", "--out", f"build/crossings/{name}_{bench}",
    ]


def worst_table(names, rows):
    lines = ["| Row | Limit | Worst | Crossing | Verdict |", "|---|---|---|---|---|"]
    problems = []
    for row in BINDING + AIMS:
        found = {name: rows[name].get(row) for name in names}
        missing = [name for name, entry in found.items() if entry is None or "value" not in entry]
        if missing:
            lines.append(f"| {row} |  | no figure at {', '.join(missing)} |  |  |")
            problems.append(f"row {row} has no figure at {', '.join(missing)}")
            continue
        entries = list(found.items())
        least = entries[0][1]["bound"] == "least"
        name, entry = (min if least else max)(entries, key=lambda item: item[1]["value"])
        limit = f"{'>=' if least else '<='} {entry['limit']:g} {entry['unit']}".strip()
        lines.append(f"| {row} | {limit} | {entry['value']:.4g} | {name} | {entry['verdict']} |")
    return lines, problems


def main(argv=None):
    args = options().parse_args(argv)
    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if args.only:
        wanted = args.only.split(",")
        unknown = sorted(set(wanted) - {corner["name"] for corner in corners})
        if unknown:
            sys.exit(f"no crossing named {', '.join(unknown)} in {CONFIG}")
        corners = [corner for corner in corners if corner["name"] in wanted]
    names = [corner["name"] for corner in corners]

    # HEADER
    code_in_use, trim_problem = trim_label()
    invocation = " ".join(["scripts/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    header = [
        f"# Crossings with lna_core extracted, trim code {code_in_use}, {today()}",
        f"# Command: {invocation} (make crossings runs it with every crossing)",
        f"# Configuration: {CONFIG}, which includes signoff/lna.toml and adds the crossings as corners.",
        f"# {tree_state()}",
        "# Each bench ran as: signoff sim " + " ".join(command("NAME", "BENCH")[2:]),
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics. signoff prints 'on the schematic' in its row lines while any block of a bench is, so each run is checked to have lna_core extracted.",
        "# CI judges the rows at its four locked corners and at ss_hot_bcs (ss devices, bcs passives, 85 C, 1.08 V), which signoff/lna.toml keeps as a fifth corner, so the verdicts here are records.",
    ]
    if args.only:
        header.append(f"# Partial run: only {', '.join(names)}.")
    header += ["", *corner_table(corners, "Crossing")]

    # VALIDATE
    if not validated(CONFIG, RECORD, header):
        return 1

    # RUNS
    runs = [(name, bench) for bench in LONGEST_FIRST for name in names]
    results = dict(zip(runs, run_all([command(name, bench) for name, bench in runs], args.jobs)))

    # RECORD
    body = []
    problems = [trim_problem] if trim_problem else []
    rows = {name: {} for name in names}
    for corner in corners:
        name = corner["name"]
        body += ["", f"## {name}"]
        for bench in BENCHES:
            code, output = results[name, bench]
            found, trouble = judge(name, bench, code, output)
            rows[name].update({row["row"]: row for row in found})
            body += ["", "$ " + " ".join(command(name, bench))]
            body += [line for line in output.splitlines() if line.strip()]
            body += trouble
            problems += trouble
            met = sum(row["verdict"] == "met" for row in found)
            print(f"{name} {bench}: {len(found)} rows, {met} met" + (f", {len(trouble)} problems" if trouble else ""))

    table, missing = worst_table(names, rows)
    problems += missing
    footer = ["", "## Worst binding rows and aims over the crossings", "", *table, ""]
    footer += [f"FAILED: {problem}" for problem in problems] or ["Every bench gave its figures."]
    RECORD.write_text("\n".join(header + body + footer) + "\n")

    print("\n".join(table))
    return finish(problems, RECORD)


if __name__ == "__main__":
    sys.exit(main())
