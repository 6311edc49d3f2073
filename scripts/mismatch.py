import argparse
import csv
import re
import shutil
import statistics
import sys

from records import ROOT, RecordError, bench_figures, check_core_extracted, finish, number, printed_figures, run_all, today, tree_state, trim_label, verdicts

OUT = "build/mismatch/tt"
TABLE = ROOT / "runs" / "mismatch_tt.csv"
SUMMARY = ROOT / "runs" / "mismatch_tt.txt"
FIGURES = ["iip3_dbm", "gain_db", "cubic_phase_deg"]


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=30, help="mismatch samples (seeds 1 to COUNT)")
    parser.add_argument("--jobs", type=int, default=4, help="cores that signoff may use")
    return parser


def command(count, jobs):
    return [
        "signoff", "sim", "signoff/lna.toml", "twotone", "--corner", "tt", "--samples", str(count),
        "-j", str(jobs), "--out", OUT,
    ]


def judged_values(folder):
    values = {}
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return values
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            match = re.fullmatch(r"tt sample (\d+)", entry.get("where", ""))
            if entry.get("row") == "iip3_mismatch" and match:
                values[int(match.group(1))] = entry["value"]
    return values


def read_sample(folder, index, judged):
    run = folder / "spec" / "twotone" / f"tt_sample_{index}"
    entry = {"sample": index, "seed": "", "status": "ok"}
    deck = run / "run.sp"
    if deck.exists():
        seed = re.search(r"^\.option seed=(\d+)", deck.read_text(), re.MULTILINE)
        entry["seed"] = seed.group(1) if seed else ""
    try:
        log = run / "post.log"
        if not log.exists():
            raise RecordError(f"no {log.relative_to(ROOT)}")
        figures = printed_figures(log.read_text())
        absent = [name for name in FIGURES if name not in figures]
        if absent:
            raise RecordError(f"post.log lacks {', '.join(absent)}")
        if index not in judged:
            raise RecordError("signoff judged no iip3_mismatch value for this sample")
        # The value that signoff judged and the post's own print must agree, so a sample is never read from the wrong folder.
        if abs(number(judged[index]) - figures["iip3_dbm"]) > 1e-6:
            raise RecordError(f"values.csv has {judged[index]} but post.log has {figures['iip3_dbm']}")
    except RecordError as error:
        entry["status"] = f"no figure: {error}"
        return entry
    entry.update({name: figures[name] for name in FIGURES})
    return entry


def main(argv=None):
    args = options().parse_args(argv)
    run = command(args.count, args.jobs)
    invocation = " ".join(["scripts/mismatch.py", *(argv if argv is not None else sys.argv[1:])])
    stamp, state = today(), tree_state()
    code_in_use, trim_problem = trim_label()
    problems = [trim_problem] if trim_problem else []

    # Clear the folder here as well, so that a run that fails early leaves no old sample behind.
    folder = ROOT / OUT
    shutil.rmtree(folder, ignore_errors=True)
    [(code, output)] = run_all([run], 1)
    judged = judged_values(folder)
    samples = [read_sample(folder, index, judged) for index in range(1, args.count + 1)]
    good = [entry for entry in samples if entry["status"] == "ok"]
    problems += [f"sample {entry['sample']}, {entry['status']}" for entry in samples if entry["status"] != "ok"]

    # TABLE
    with open(TABLE, "w", newline="") as handle:
        handle.write(f"# Two-tone at tt over mismatch, lna_core extracted, trim code {code_in_use}, {stamp}\n")
        handle.write(f"# {invocation} ran: {' '.join(run)}\n")
        handle.write(f"# {state}\n")
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "status", *FIGURES])
        for entry in samples:
            writer.writerow([entry["sample"], entry["seed"], entry["status"], *[entry.get(name, "") for name in FIGURES]])

    # SUMMARY
    iip3 = [entry["iip3_dbm"] for entry in good]
    table = ["| Figure | Value |", "|---|---|", f"| samples with a figure | {len(good)} of {args.count} |"]
    seeds = [entry["seed"] for entry in samples if entry["seed"]]
    if seeds:
        table.append(f"| seeds | {seeds[0]} to {seeds[-1]}, one a sample, read from each run's deck |")
    if len(iip3) > 1:
        least = min(good, key=lambda entry: entry["iip3_dbm"])
        table.append(f"| least iip3_dbm | {least['iip3_dbm']:.2f} dBm (sample {least['sample']}) |")
        table.append(f"| mean iip3_dbm | {statistics.mean(iip3):.2f} dBm |")
        table.append(f"| standard deviation of iip3_dbm | {statistics.stdev(iip3):.3f} dB (n - 1) |")
    else:
        problems.append("fewer than two samples gave a figure, so there are no statistics")
    try:
        nominal = bench_figures(output, "twotone", "tt")["iip3_dbm"]
        table.append(f"| iip3_dbm without mismatch | {nominal:.2f} dBm |")
    except (RecordError, KeyError) as error:
        problems.append(f"no figure without mismatch: {error}")
    try:
        verdicts(output)
        check_core_extracted(output)
    except RecordError as error:
        problems.append(str(error))

    lines = [
        f"# Two-tone IIP3 at tt over mismatch, lna_core extracted, trim code {code_in_use}, {stamp}",
        f"# Command: {invocation} (make mismatch runs it with 30 samples)",
        f"# It ran: {' '.join(run)}",
        f"# {state}",
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics.",
        "# CI judges the locked row iip3_mismatch on its own 8 samples. This record is wider and gates nothing.",
        "",
        *table,
        "",
        "Per-sample figures are in runs/mismatch_tt.csv. What signoff printed:",
        "",
        *[line for line in output.splitlines() if line.strip()],
        "",
    ]
    lines += [f"FAILED: {problem}" for problem in problems] or [f"Every sample gave its figures (signoff exit {code})."]
    SUMMARY.write_text("\n".join(lines) + "\n")

    print("\n".join(table))
    return finish(problems, TABLE, SUMMARY)


if __name__ == "__main__":
    sys.exit(main())
