import difflib
import glob
import re
import shutil
import subprocess
import sys
import tomllib

from records import ROOT, RecordError, bench_figures, check_core_extracted, finish, run_all, today, tree_state, trim_label, verdicts

CONFIG = "signoff/lna.toml"
WORK = ROOT / "build" / "aux_off"
PATCH = ROOT / "runs" / "aux_off.patch"
RECORD = ROOT / "runs" / "aux_off_tt.txt"
TARGET = "circuits/gain_stage.spice"
FOLDERS = ["circuits", "benches", "measure", "signoff", "tests/faults"]
PATH_KEYS = {"include", "deck", "schematic", "patch", "layout", "osdi"}
FIGURES = ["iip3_dbm", "gain_db", "cubic_phase_deg"]
XRA_BIASED = re.compile(r"^(XRa\s+\S+\s+)rep(\s[^;\n]*)(;.*)?$", re.MULTILINE)
XRA_LINE = re.compile(r"^XRa\s.*$", re.MULTILINE)
COMMAND = ["signoff", "sim", CONFIG, "twotone", "--corner", "tt", "--samples", "0", "-j", "1",
           "--out", "build/twotone"]


def named_paths(path, cells=None):
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    cells = cells or config.get("library", {}).get("cells", [])
    found = []

    def walk(value, key=None):
        if isinstance(value, dict):
            for name, item in value.items():
                walk(item, name)
        elif isinstance(value, list):
            for item in value:
                walk(item, key)
        elif isinstance(value, str) and key in PATH_KEYS and value:
            for cell in cells or [""]:
                found.extend(glob.glob(value.replace("{cell}", cell), root_dir=ROOT))

    walk(config)
    if "include" in config:
        found += named_paths(config["include"], cells)
    return sorted(set(found))


def copy_tree(destination):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in named_paths(CONFIG):
        target = destination / name
        if target.exists():
            continue
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, target)
        else:
            shutil.copy2(ROOT / name, target)


def turn_aux_off(copy, source):
    done = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "--reject-file=-", "-i", str(PATCH)],
        cwd=copy, capture_output=True, text=True,
    )
    if done.returncode == 0:
        return f"{PATCH.relative_to(ROOT)} applied with patch -p1"

    # The XRa line was edited since the patch was written, so rewrite it by pattern.
    target = copy / TARGET
    shutil.copy2(source / TARGET, target)
    text, count = XRA_BIASED.subn(r"\1vss\2; aux gate held at vss so the aux is off", target.read_text())
    if count != 1:
        raise RecordError(f"{PATCH.relative_to(ROOT)} does not apply and {TARGET} has {count} XRa lines returned to rep")
    target.write_text(text)
    said = " ".join(done.stdout.split())
    return f"{PATCH.relative_to(ROOT)} did not apply ({said}), so the XRa line was rewritten by pattern"


def xra_line(text, source):
    lines = XRA_LINE.findall(text)
    if len(lines) != 1:
        raise RecordError(f"{source} has {len(lines)} XRa lines")
    return " ".join(lines[0].split(";")[0].split())


def measure(copy, code, output):
    figures = bench_figures(output, "twotone", "tt")
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        raise RecordError(f"the two-tone printed no {', '.join(absent)}")
    rows = verdicts(output)
    if any(row["verdict"] == "not measured" for row in rows):
        raise RecordError("a row was not measured")
    check_core_extracted(output)

    # Both copies hold the same file names, so check that signoff simulated this copy's XRa.
    deck = copy / "build" / "twotone" / "spec" / "twotone" / "tt" / "run.sp"
    simulated = xra_line(deck.read_text(), deck.relative_to(ROOT))
    expected = xra_line((copy / TARGET).read_text(), (copy / TARGET).relative_to(ROOT))
    if simulated != expected:
        raise RecordError(f"the deck simulated '{simulated}', not '{expected}'")
    return figures


def main():
    stamp, state = today(), tree_state()
    code_in_use, trim_problem = trim_label()
    biased, off = WORK / "biased", WORK / "off"
    problems = [trim_problem] if trim_problem else []
    figures, outputs, applied, change = {}, {}, "", []

    # COPIES
    shutil.rmtree(WORK, ignore_errors=True)
    try:
        copy_tree(biased)
        shutil.copytree(biased, off)
        applied = turn_aux_off(off, biased)
        before = (biased / TARGET).read_text().splitlines(keepends=True)
        after = (off / TARGET).read_text().splitlines(keepends=True)
        change = list(difflib.unified_diff(before, after, f"a/{TARGET}", f"b/{TARGET}"))
        edited = [line for line in change[2:] if line[:1] in "+-"]
        if not edited or any(not line[1:].startswith("XRa") for line in edited):
            raise RecordError(f"the change to {TARGET} is not the XRa line alone")
        if not re.search(r"^XRa\s+\S+\s+rep\s", "".join(before), re.MULTILINE):
            raise RecordError(f"{TARGET} no longer returns XRa to rep, so the biased run is not the committed bias")
        copied = True
    except (RecordError, OSError) as error:
        problems.append(f"copy: {error}")
        copied = False

    # RUNS
    if copied:
        results = run_all([(COMMAND, biased), (COMMAND, off)], 2)
        for label, copy, (code, output) in zip(["biased", "off"], [biased, off], results):
            outputs[label] = output
            try:
                figures[label] = measure(copy, code, output)
            except (RecordError, OSError) as error:
                problems.append(f"NO FIGURE with the aux {label} (signoff exit {code}): {error}")

    # RECORD
    lines = [
        f"# Two-tone at tt with the aux device biased and off, lna_core extracted, trim code {code_in_use}, {stamp}",
        "# Command: scripts/aux_off.py (make aux-off)",
        f"# {state}",
        f"# Both runs are in {WORK.relative_to(ROOT)}/. The biased copy is the working tree as it stands, and the off copy",
        "# is the biased one with the aux gate resistor XRa returned to vss, which turns the aux device off and keeps its loading.",
        "# Every figure is from lna_core extracted by Magic (C only) and the other blocks on their schematics.",
        "",
        "| Aux device | iip3_dbm | gain_db | cubic_phase_deg |",
        "|---|---|---|---|",
    ]
    for label, title in [("biased", f"biased at code {code_in_use}"), ("off", "off (XRa to vss)")]:
        if label in figures:
            values = figures[label]
            lines.append(f"| {title} | {values['iip3_dbm']:.2f} | {values['gain_db']:.2f} | {values['cubic_phase_deg']:.1f} |")
        else:
            lines.append(f"| {title} | no figure |  |  |")
    if len(figures) == 2:
        lines += ["", f"IIP3 with the aux off minus IIP3 with it biased: {figures['off']['iip3_dbm'] - figures['biased']['iip3_dbm']:+.2f} dB"]
    for label, copy in [("biased", biased), ("off", off)]:
        lines += ["", f"## Aux {label}, in {copy.relative_to(ROOT)}"]
        if label == "off" and applied:
            lines.append(applied)
        lines += ["", "$ " + " ".join(COMMAND)]
        lines += [line for line in outputs.get(label, "not run").splitlines() if line.strip()]
    lines += ["", "## Change in the off copy", ""]
    lines += [line.rstrip("\n") for line in change] or ["none"]
    lines.append("")
    lines += [f"FAILED: {problem}" for problem in problems] or ["Both runs gave their figures."]
    RECORD.write_text("\n".join(lines) + "\n")

    print("\n".join(line for line in lines if line.startswith(("| ", "IIP3"))))
    return finish(problems, RECORD)


if __name__ == "__main__":
    sys.exit(main())
