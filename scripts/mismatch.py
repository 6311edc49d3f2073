import argparse
import csv
import re
import shutil
import statistics
import sys

from records import (
    NUMBER, ROOT, RecordError, bench_figures, check_core_extracted, check_deck_corner, config_corner, finish,
    load_config, number, printed_figures, read_figures, read_text, read_values, run_all, short, today,
    tree_state, trim_label, verdicts,
)

CONFIGS = ["signoff/lna.toml", "runs/crossings.toml"]  # the first that holds the corner is used
ROW = "iip3_mismatch"
FIGURES = ["iip3_dbm", "gain_db", "cubic_phase_deg"]
TT_TABLE = ROOT / "runs" / "mismatch_tt.csv"


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="a corner of signoff/lna.toml or a crossing of runs/crossings.toml")
    parser.add_argument("--count", type=int, default=30, help="mismatch samples (seeds 1 to COUNT), at least 2")
    parser.add_argument("--jobs", type=int, default=4, help="cores that signoff may use")
    return parser


def paths(corner):
    return f"build/mismatch/{corner}", ROOT / "runs" / f"mismatch_{corner}.csv", ROOT / "runs" / f"mismatch_{corner}.txt"


def holding_config(corner, configs=CONFIGS):
    for config in configs:
        if any(entry.get("name") == corner for entry in load_config(config)["corner"]):
            return config, config_corner(config, corner)
    raise RecordError(f"no corner {corner} in {' or '.join(configs)}")


def mismatch_row(config):
    found = [row for row in load_config(config)["spec"] if row.get("name") == ROW]
    if len(found) != 1 or "min" not in found[0] or "samples" not in found[0]:
        raise RecordError(f"{config} holds no row {ROW} with a min and a sample count")
    return found[0]


def command(config, corner, count, jobs, out):
    return [
        "signoff", "sim", config, "twotone", "--corner", corner, "--samples", str(count),
        "-j", str(jobs), "--out", out,
    ]


# READING THE SAMPLES
def judged_values(folder, corner):
    # signoff judges the samples at whatever corner --corner names and writes each into values.csv
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return {}
    values = {}
    for entry in read_values(path):
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", entry["where"])
        if entry["row"] == ROW and match:
            values[int(match.group(1))] = entry["value"]
    return values


def read_sample(folder, corner, index, judged):
    run = folder / "spec" / "twotone" / f"{corner['name']}_sample_{index}"
    entry = {"sample": index, "seed": "", "status": "ok"}
    try:
        if not (run / "run.sp").is_file():
            raise RecordError(f"no {short(run / 'run.sp')}")
        deck = read_text(run / "run.sp")
        seed = re.search(r"^\.option seed=(\d+)", deck, re.MULTILINE)
        if not seed:
            raise RecordError("run.sp sets no seed")
        entry["seed"] = seed.group(1)

        # The nominal run sets a seed as well, so the kit's mismatch sections are what mark a sample.
        check_deck_corner(run / "run.sp", corner)
        if not re.search(r"^\.lib \S+ mos_\w+_mismatch$", deck, re.MULTILINE):
            raise RecordError("run.sp draws no MOS mismatch")

        log = run / "post.log"
        if not log.exists():
            raise RecordError(f"no {short(log)}")
        figures = printed_figures(log.read_text())
        absent = [name for name in FIGURES if name not in figures]
        if absent:
            raise RecordError(f"post.log lacks {', '.join(absent)}")
        if index not in judged:
            raise RecordError(f"signoff judged no {ROW} value for this sample")
        # The judged value and the post's own print must agree, so a sample is never read from the wrong folder.
        if abs(judged[index] - figures["iip3_dbm"]) > 1e-6:
            raise RecordError(f"values.csv has {judged[index]} but post.log has {figures['iip3_dbm']}")
    except RecordError as error:
        entry["status"] = f"no figure: {error}"
        return entry
    entry.update({name: figures[name] for name in FIGURES})
    return entry


def printed_range(output, corner, name="iip3_dbm"):
    # "twotone ss_hot mismatch: iip3_dbm=-4.0446..-3.9737(sigma 0.0501), ..."
    lines = [line for line in output.splitlines() if line.startswith(f"twotone {corner} mismatch: ")]
    if len(lines) != 1:
        raise RecordError(f"signoff printed {len(lines)} mismatch lines for twotone at {corner}, expected 1")
    match = re.search(rf"\b{name}=({NUMBER})\.\.({NUMBER})\(sigma ", lines[0])
    if not match:
        raise RecordError(f"signoff's mismatch line holds no range of {name}: {lines[0]!r}")
    return number(match.group(1)), number(match.group(2))


def check_range(samples, printed):
    # signoff prints five figures, so the samples' extremes must agree with its range to that precision
    values = [entry["iip3_dbm"] for entry in samples]
    for found, shown in zip((min(values), max(values)), printed):
        if abs(found - shown) > 1e-4 * max(1.0, abs(shown)):
            raise RecordError(f"signoff's range of iip3_dbm is {printed[0]:g} to {printed[1]:g}, "
                              f"but the run folders give {min(values):g} to {max(values):g}")


# STATISTICS
def spread(samples):
    if len(samples) < 2:
        raise RecordError("fewer than two samples gave a figure, so there are no statistics")
    values = [entry["iip3_dbm"] for entry in samples]
    least = min(samples, key=lambda entry: entry["iip3_dbm"])
    return {"least": least["iip3_dbm"], "sample": least["sample"], "mean": statistics.mean(values),
            "sigma": statistics.stdev(values), "count": len(samples)}


def aim(samples, limit):
    under = [entry["sample"] for entry in samples if entry["iip3_dbm"] < limit]
    return ("missed" if under else "met"), len(under)


def tt_reference(path=TT_TABLE):
    found = read_figures(path, ["sample", "iip3_dbm"], ["status", "seed"])
    if found["skipped"]:
        raise RecordError(f"{path.name} holds {len(found['skipped'])} samples without a figure")
    reference = spread(found["rows"])
    reference["sample"] = int(reference["sample"])
    reference["seeds"] = [row["seed"] for row in found["rows"]]
    return reference


# RECORD
def statistic_cells(found):
    return {
        "least iip3_dbm": f"{found['least']:.2f} dBm (sample {found['sample']})",
        "mean iip3_dbm": f"{found['mean']:.2f} dBm",
        "standard deviation of iip3_dbm": f"{found['sigma']:.3f} dB (n - 1)",
    }


def summary_table(corner, count, good, seeds, nominal, verdict, limit, reference):
    # reference: the tt record's statistics, set beside the corner's; None at tt itself
    rows = [["samples with a figure", f"{len(good)} of {count}"]]
    if seeds:
        rows.append(["seeds", f"{seeds[0]} to {seeds[-1]}, fixed, one a sample, read from each run's deck"])
    if len(good) > 1:
        rows += [[name, cell] for name, cell in statistic_cells(spread(good)).items()]
    if nominal is not None:
        rows.append(["iip3_dbm without mismatch", f"{nominal:.2f} dBm"])
    if verdict:
        rows.append([f"every sample at least {limit:g} dBm", f"{verdict[0]}, {verdict[1]} of {len(good)} under"])
    if reference is None:
        return ["| Figure | Value |", "|---|---|", *[f"| {name} | {value} |" for name, value in rows]]

    beside = statistic_cells(reference)
    beside["samples with a figure"] = f"{reference['count']} of {reference['count']}"
    beside["seeds"] = f"{reference['seeds'][0]} to {reference['seeds'][-1]}"
    lines = [f"| Figure | {corner} | tt ({TT_TABLE.relative_to(ROOT)}) |", "|---|---|---|"]
    return lines + [f"| {name} | {value} | {beside.get(name, '')} |" for name, value in rows]


def main(argv=None):
    args = options().parse_args(argv)
    invocation = " ".join(["scripts/mismatch.py", *(argv if argv is not None else sys.argv[1:])])
    stamp, state = today(), tree_state()
    code_in_use, trim_problem = trim_label()
    problems = [trim_problem] if trim_problem else []
    name = args.corner
    out, table_path, summary_path = paths(name)
    if args.count < 2:
        sys.exit("signoff draws 2 or more samples, so --count must be at least 2")
    try:
        config, corner = holding_config(name)
        row = mismatch_row(config)
        reference = None if name == "tt" else tt_reference()
    except RecordError as error:
        sys.exit(f"nothing was run: {error}")
    run = command(config, name, args.count, args.jobs, out)

    # Clear the folder here as well, so that a run that fails early leaves no old sample behind.
    folder = ROOT / out
    shutil.rmtree(folder, ignore_errors=True)
    [(code, output)] = run_all([run], 1)
    try:
        judged = judged_values(folder, name)
    except RecordError as error:
        judged = {}
        problems.append(str(error))
    samples = [read_sample(folder, corner, index, judged) for index in range(1, args.count + 1)]
    good = [entry for entry in samples if entry["status"] == "ok"]
    problems += [f"sample {entry['sample']}, {entry['status']}" for entry in samples if entry["status"] != "ok"]
    seeds = [entry["seed"] for entry in samples if entry["seed"]]
    if len(set(seeds)) != len(seeds):
        problems.append(f"the samples' decks repeat a seed: {', '.join(seeds)}")

    # TABLE
    with open(table_path, "w", newline="") as handle:
        handle.write(f"# Two-tone at {name} over mismatch, lna_core extracted, trim code {code_in_use}, {stamp}\n")
        handle.write(f"# {invocation} ran: {' '.join(run)}\n")
        handle.write(f"# {state}\n")
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", "status", *FIGURES])
        for entry in samples:
            writer.writerow([entry["sample"], entry["seed"], entry["status"], *[entry.get(figure, "") for figure in FIGURES]])

    # SUMMARY
    if len(good) < 2:
        problems.append("fewer than two samples gave a figure, so there are no statistics")
    elif len(good) == args.count:
        try:
            check_range(good, printed_range(output, name))
        except RecordError as error:
            problems.append(str(error))
    nominal = None
    try:
        nominal = bench_figures(output, "twotone", name)["iip3_dbm"]
    except (RecordError, KeyError) as error:
        problems.append(f"no figure without mismatch: {error}")
    try:
        verdicts(output)
        check_core_extracted(output)
    except RecordError as error:
        problems.append(str(error))
    verdict = None
    if reference is not None:
        verdict = aim(good, row["min"]) if good else None
        if len(good) < args.count:
            problems.append(f"the aim is judged on {len(good)} of {args.count} samples")
    table = summary_table(name, args.count, good, seeds, nominal, verdict, row["min"], reference)

    if reference is None:
        judged_by = f"# CI judges the locked row {ROW} on its own {row['samples']} samples. This record is wider and gates nothing."
    else:
        judged_by = (f"# CI judges the locked row {ROW} at tt alone, so at {name} the aim of {row['min']:g} dBm in every "
                     "sample is a record and gates nothing. The tt column is read from the tt record, not rerun.")
    lines = [
        f"# Two-tone IIP3 at {name} over mismatch, lna_core extracted, trim code {code_in_use}, {stamp}",
        f"# Command: {invocation} (make mismatch runs it with 30 samples at tt)",
        f"# It ran: {' '.join(run)}",
        f"# {state}",
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics.",
        judged_by,
        "",
        *table,
        "",
        f"Per-sample figures are in {table_path.relative_to(ROOT)}. What signoff printed:",
        "",
        *[line for line in output.splitlines() if line.strip()],
        "",
    ]
    lines += [f"FAILED: {problem}" for problem in problems] or [f"Every sample gave its figures (signoff exit {code})."]
    summary_path.write_text("\n".join(lines) + "\n")

    print("\n".join(table))
    return finish(problems, table_path, summary_path)


if __name__ == "__main__":
    sys.exit(main())
