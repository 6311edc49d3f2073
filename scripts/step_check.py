import argparse
import re
import shutil
import subprocess
import sys

from ci_cost import run_seconds
from records import ROOT, RecordError, bench_figures, check_core_extracted, finish, printed_figures, run_all, slug, today, tree_state, trim_label

CONFIG = "signoff/lna.toml"
WORK = ROOT / "build" / "step_check"
RECORD = ROOT / "runs" / "step_check.txt"
CORNERS = ["tt", "ss_hot"]
RIPPLES = [30, 50, 200]
IIP3_LIMIT = 0.05  # dB that the committed settings may move IIP3 from the ones they replaced
SIDEBAND_LIMIT = 0.2  # dB, the same for the largest ripple sideband

# Settings that the committed decks replaced, and a finer reference
PRESENT = (".option reltol=1e-5 method=gear trtol=100", "4p")
REFERENCE = (".option reltol=1e-5 method=trap trtol=1e7 klu", "2p")
OPTION = re.compile(r"^\.option reltol=.*$", re.MULTILINE)
TRAN = re.compile(r"^tran 8p (\d+)n 0 8p$", re.MULTILINE)


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one core each")
    return parser


# VARIANTS OF THE COMPOSED DECKS
def variant(source, target, settings, ripple_mhz=None):
    option, step = settings
    text = (source / "run.sp").read_text()
    text, options_found = OPTION.subn(option, text)
    text, steps_found = TRAN.subn(rf"tran {step} \1n 0 {step}", text)
    if options_found != 1 or steps_found != 1:
        raise RecordError(f"{source.relative_to(ROOT)}/run.sp has {options_found} .option and {steps_found} tran lines to change")
    if ripple_mhz is not None:
        # One ripple tone a run, as the deck had it before the pairs
        text, count = re.subn(r"^\.param ripple_mhz=\S+$", f".param ripple_mhz={ripple_mhz}", text, flags=re.MULTILINE)
        text, quiet = re.subn(r"^VRIP2 vrip 0 .*$", "VRIP2 vrip 0 dc 0", text, flags=re.MULTILINE)
        text = text.replace('echo "ripple_hz $&ripple2_hz" >> ripples.txt\n', "")
        if not count or quiet != 1:
            raise RecordError(f"{source.relative_to(ROOT)}/run.sp has no ripple_mhz or VRIP2 line to change")
    target.mkdir(parents=True)
    (target / "run.sp").write_text(text)
    shutil.copy2(source / "cells.spice", target)
    return target


def post(bench, folder):
    done = subprocess.run([sys.executable, "-m", f"measure.{bench}", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{folder.relative_to(ROOT)}: {done.stderr.strip()}")
    return printed_figures(done.stdout)


def ripple_where(output, corner, low):
    lines = re.findall(rf"^ripple ({corner} \S+ \S+):", output, re.MULTILINE)
    found = [where for where in lines if f"ripple_mhz={low}" in where.split()]
    if len(found) != 1:
        raise RecordError(f"signoff printed {len(found)} ripple lines at {corner} for {low} MHz")
    return found[0]


def main(argv=None):
    args = options().parse_args(argv)
    stamp, state = today(), tree_state()
    code, trim_problem = trim_label()
    problems = [trim_problem] if trim_problem else []

    # COMMITTED SETTINGS
    shutil.rmtree(WORK, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "twotone", "ripple", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(args.jobs), "--out", str((WORK / "committed").relative_to(ROOT))]
    (status, output), = run_all([command], 1)
    try:
        if status != 0:
            raise RecordError(f"signoff sim exited with {status}")
        check_core_extracted(output)
        spec = WORK / "committed" / "spec"
        committed = {}
        for corner in CORNERS:
            committed[("twotone", corner)] = bench_figures(output, "twotone", corner)
            committed[("twotone", corner)]["seconds"] = run_seconds(spec / "twotone" / corner)
            for low in (30, 50):
                where = ripple_where(output, corner, low)
                folder = spec / "ripple" / slug(where)
                committed[("ripple", corner, low)] = {**bench_figures(output, "ripple", where), "seconds": run_seconds(folder)}

        # PRESENT AND REFERENCE SETTINGS
        jobs = {}
        for corner in CORNERS:
            source = spec / "twotone" / corner
            jobs[("twotone", corner, "present")] = variant(source, WORK / "present" / f"twotone_{corner}", PRESENT)
            jobs[("twotone", corner, "reference")] = variant(source, WORK / "reference" / f"twotone_{corner}", REFERENCE)
            source = spec / "ripple" / slug(ripple_where(output, corner, 30))
            for ripple in RIPPLES:
                jobs[("ripple", corner, ripple)] = variant(source, WORK / "present" / f"ripple_{corner}_{ripple}",
                                                           PRESENT, ripple)
    except RecordError as error:
        return finish([*problems, str(error)], RECORD)

    environment = {"SPICE_USERINIT_DIR": str(WORK / "committed" / "spice")}
    runs = run_all([(["env", *(f"{key}={value}" for key, value in environment.items()), "sh", "-c",
                      "ngspice -b run.sp > run.log 2>&1"], folder) for folder in jobs.values()], args.jobs)
    results = {}
    for (key, folder), (status, _) in zip(jobs.items(), runs):
        try:
            if status != 0:
                raise RecordError(f"ngspice exited with {status} in {folder.relative_to(ROOT)}")
            results[key] = {**post(key[0], folder), "seconds": run_seconds(folder)}
        except RecordError as error:
            problems.append(str(error))
    if problems:
        return finish(problems, RECORD)

    # RECORD
    lines = [
        f"# Two-tone and ripple runs at tt and ss_hot with the committed step and integration beside the ones they replaced, "
        f"lna_core extracted, trim code {code}, {stamp}",
        f"# Command: scripts/step_check.py (make step-check) ran: {' '.join(command)}",
        f"# {state}",
        "# The committed decks run the trapezoidal rule at a fixed 8 ps step with KLU, and each ripple run carries two ripple tones.",
        "# The other runs are copies of the composed decks with only the .option and tran lines changed: the replaced settings",
        "# (Gear, 4 ps, trtol 100, no KLU, one ripple tone a run) and a 2 ps trapezoidal reference. Seconds are each run's",
        f"# elapsed time from rusage, with up to {args.jobs} runs at once.",
        "",
        "| Corner | Settings | iip3_dbm | iip3_low_dbm | iip3_high_dbm | gain_db | Seconds |",
        "|---|---|---|---|---|---|---|",
    ]
    worst_iip3 = 0.0
    for corner in CORNERS:
        for label, figures in (("committed: trap, 8 ps", committed[("twotone", corner)]),
                               ("replaced: Gear, 4 ps", results[("twotone", corner, "present")]),
                               ("reference: trap, 2 ps", results[("twotone", corner, "reference")])):
            lines.append(f"| {corner} | {label} | {figures['iip3_dbm']:.3f} | {figures['iip3_low_dbm']:.3f} | "
                         f"{figures['iip3_high_dbm']:.3f} | {figures['gain_db']:.3f} | {figures['seconds']:.0f} |")
        worst_iip3 = max(worst_iip3, abs(committed[("twotone", corner)]["iip3_dbm"]
                                         - results[("twotone", corner, "present")]["iip3_dbm"]))

    lines += ["", "| Corner | Ripple (MHz) | Sideband replaced (dBc) | Sideband committed (dBc) | IIP3 replaced (dBm) |"
              " IIP3 committed (dBm) | Committed run |", "|---|---|---|---|---|---|---|"]
    worst_sideband = 0.0
    for corner in CORNERS:
        for ripple in RIPPLES:
            present = results[("ripple", corner, ripple)]
            pairs = [low for low in (30, 50) if ripple in (low, 200)]
            sideband = max(committed[("ripple", corner, low)][f"sideband_{ripple}mhz_dbc"] for low in pairs)
            iip3 = min(committed[("ripple", corner, low)]["iip3_dbm"] for low in pairs)
            runs = " and ".join(f"{low} + 200 MHz" for low in pairs)
            lines.append(f"| {corner} | {ripple} | {present['sideband_dbc']:.3f} | {sideband:.3f} | "
                         f"{present['iip3_dbm']:.3f} | {iip3:.3f} | {runs} |")
            worst_sideband = max(worst_sideband, abs(sideband - present["sideband_dbc"]))

    lines += [
        "",
        f"Largest change of IIP3: {worst_iip3:.3f} dB (at most {IIP3_LIMIT} dB: "
        f"{'held' if worst_iip3 <= IIP3_LIMIT else 'missed'})",
        f"Largest change of a ripple sideband: {worst_sideband:.3f} dB (at most {SIDEBAND_LIMIT} dB: "
        f"{'held' if worst_sideband <= SIDEBAND_LIMIT else 'missed'})",
        "",
        "$ " + " ".join(command),
        output.rstrip(),
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    return finish([], RECORD)


if __name__ == "__main__":
    sys.exit(main())
