import math
import re
import shutil
import sys

from records import ROOT, RecordError, check_core_extracted, number, parse_figures, printed_figures, run_all

sys.path.insert(0, str(ROOT))
from measure.common import MeasureError  # noqa: E402
from measure.twotone import read_tones  # noqa: E402

# Transistor two-tone at tt, lna_core extracted, over one parameter of benches/twotone.sp
CONFIG = "signoff/lna.toml"
FIGURES = ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbc", "im3_high_dbc", "gain_db", "gain_high_db"]
TONE_KEYS = ["tone1_hz", "tone2_hz", "tone_dbm"]


def command(name, values, jobs, out, fixed=None):
    # fixed: {parameter: value} held at one value in every run
    settings = [f"{key}={value:g}" for key, value in (fixed or {}).items()]
    return [
        "signoff", "sim", CONFIG, "twotone", "--corner", "tt", "--samples", "0",
        "--at", f"{name}=" + ",".join(f"{value:g}" for value in values),
        *[item for setting in settings for item in ("--at", setting)],
        "-j", str(jobs), "--out", out,
    ]


def at_lines(output, name, fixed=None):
    # signoff prints one line a run: "twotone tt NAME=VALUE OTHER=VALUE: figure=..., ..." or the
    # reason it has none. Every fixed parameter must show its value on the line.
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"twotone tt (.+?): (.*)", line.strip())
        if not match:
            continue
        settings = {}
        for item in re.split(r"[\s,]+", match.group(1).strip()):
            key, _, text = item.partition("=")
            if not text:
                raise RecordError(f"unreadable run name in signoff's line: {line.strip()!r}")
            settings[key] = number(text)
        if name not in settings or set(settings) != {name, *(fixed or {})}:
            raise RecordError(f"signoff's line names other parameters than {name}: {line.strip()!r}")
        for key, value in (fixed or {}).items():
            if settings[key] != value:
                raise RecordError(f"signoff's line has {key}={settings[key]:g}, expected {value:g}")
        value = settings[name]
        if value in found:
            raise RecordError(f"signoff printed two lines for {name}={value:g}")
        found[value] = match.group(2)
    return found


def run_tones(folder):
    try:
        return read_tones(folder / "tones.txt")
    except MeasureError as error:
        raise RecordError(f"{folder.relative_to(ROOT)}: {error}") from None


def same_tones(tones, expected):
    return all(math.isclose(tones[key], expected[key], rel_tol=1e-9, abs_tol=1e-12) for key in TONE_KEYS)


def read_run(folder, body):
    if "=" not in body:
        raise RecordError(f"signoff gave no figures: {body.strip()}")
    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"no {log.relative_to(ROOT)}")
    figures = printed_figures(log.read_text())
    absent = [name for name in FIGURES if name not in figures]
    if absent:
        raise RecordError(f"{log.relative_to(ROOT)} lacks {', '.join(absent)}")
    printed = parse_figures(body)
    # signoff's line and the folder's post.log must agree, so that no figure is read from the wrong run.
    for name in FIGURES:
        if name not in printed or not math.isclose(printed[name], figures[name], rel_tol=1e-4, abs_tol=1e-9):
            raise RecordError(
                f"signoff printed {name}={printed.get(name)} but {log.relative_to(ROOT)} has {figures[name]}"
            )
    return {name: figures[name] for name in FIGURES}


def sweep(name, expected, jobs, out, fixed=None):
    # expected: {parameter value: {"tone1_hz", "tone2_hz", "tone_dbm"}}, the tones each run must have used.
    # Returns the command, signoff's output, {value: figures and the run's tones} and the problems;
    # a value with any problem has no entry.
    run = command(name, list(expected), jobs, out, fixed)
    shutil.rmtree(ROOT / out, ignore_errors=True)
    [(code, output)] = run_all([run], 1)
    problems, results = [], {}
    try:
        check_core_extracted(output)
        lines = at_lines(output, name, fixed)
    except RecordError as error:
        return run, output, {}, [f"signoff exit {code}: {error}"]

    folders = sorted(path for path in (ROOT / out / "spec" / "twotone").glob("*") if path.is_dir())
    tones = {}
    for folder in folders:
        try:
            tones[folder] = run_tones(folder)
        except RecordError as error:
            problems.append(str(error))
    for value, want in expected.items():
        try:
            if value not in lines:
                raise RecordError(f"signoff printed no line for {name}={value:g} (exit {code})")
            matching = [folder for folder, found in tones.items() if same_tones(found, want)]
            if len(matching) != 1:
                raise RecordError(f"{len(matching)} run folders hold the tones of {name}={value:g}, expected 1")
            results[value] = {**read_run(matching[0], lines[value]), **tones[matching[0]]}
        except RecordError as error:
            problems.append(f"{name}={value:g}: {error}")
    return run, output, results, problems
