import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "benches" / "trim.inc"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

VERDICT = re.compile(
    rf"row (?P<row>\w+), (?P<verdict>met|missed) on the (?P<netlist>\w+): (?P<value>{NUMBER})"
    rf"(?: (?P<unit>\S+))? \(at (?P<bound>least|most) (?P<limit>{NUMBER})\) at (?P<where>.+)$"
)
UNMEASURED = re.compile(r"row (?P<row>\w+), not measured: (?P<reason>.+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)  # a figure as a deck, post or command prints it
DECK_CORNER = re.compile(
    rf"\* run at (?P<process>\w+), (?P<vdd>{NUMBER}) V, (?P<temp>{NUMBER}) C(?P<passives>(?:, \w+ \w+)*)"
)
PASSIVES = ["res", "cap", "hbt"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
RUN_KEYS = {"date": r"[0-9]{4}-[0-9]{2}-[0-9]{2}", "commit": r"[0-9a-fA-F]{7,40}"}
ORIGIN = re.compile(r", trim code (?P<code>\w+),(?:.*,)? (?P<date>[0-9]{4}-[0-9]{2}-[0-9]{2} [0-9]{2}:[0-9]{2} UTC)$")


class RecordError(ValueError):
    pass


def environment():
    # The posts run python3 from PATH, so the project's venv goes first even outside make.
    env = dict(os.environ)
    env["PATH"] = f"{ROOT / '.venv' / 'bin'}{os.pathsep}{env.get('PATH', '')}"
    return env


def today():
    done = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True, check=True)
    return done.stdout.strip()


def tree_state():
    def git(*args):
        done = subprocess.run(["git", "--no-optional-locks", *args], cwd=ROOT, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return "tree: not a git checkout"
    changed = git("status", "--porcelain", "--", "circuits", "benches", "measure", "signoff") or ""
    files = [line[3:] for line in changed.splitlines() if line.strip()]
    commit = commit.strip()
    if not files:
        return f"tree: commit {commit}, no uncommitted change in circuits, benches, measure or signoff"
    return f"tree: commit {commit}, with uncommitted changes in {', '.join(files)}"


def trim_code(path=TRIM):
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise RecordError(f"{path} has no '.param trim_code=N' line")
    return int(match.group(1))


def trim_label():
    try:
        return str(trim_code()), None
    except (RecordError, OSError) as error:
        return "unreadable", f"trim code: {error}"


def number(text):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise RecordError(f"not a finite number: {text!r}")
    return float(text)


def parse_figures(body):
    figures = {}
    for item in body.split(","):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", item)
        if not match:
            raise RecordError(f"unreadable figure {item.strip()!r}")
        figures[match.group(1)] = number(match.group(2))
    return figures


def bench_figures(output, bench, where):
    prefix = f"{bench} {where}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if not lines:
        raise RecordError(f"signoff printed no line for {bench} at {where}")
    if len(lines) > 1:
        raise RecordError(f"signoff printed {len(lines)} lines for {bench} at {where}")
    body = lines[0][len(prefix):]
    if "=" not in body:
        raise RecordError(body.strip())
    return parse_figures(body)


def parse_verdict(line):
    match = VERDICT.fullmatch(line.strip())
    if match:
        found = match.groupdict()
        found["value"] = number(found["value"])
        found["limit"] = number(found["limit"])
        found["unit"] = found["unit"] or ""
        return found
    match = UNMEASURED.fullmatch(line.strip())
    if match:
        return {"row": match.group("row"), "verdict": "not measured", "reason": match.group("reason")}
    raise RecordError(f"unreadable row line: {line.strip()!r}")


def verdicts(output):
    return [parse_verdict(line) for line in output.splitlines() if line.startswith("row ")]


def schematic_cells(output):
    lines = re.findall(r"^Not a sign-off\. Schematic of (.+?); runs in ", output, re.MULTILINE)
    if len(lines) != 1:
        raise RecordError("signoff printed no line naming the cells on their schematics")
    return [cell.strip() for cell in lines[0].split(",")]


def check_core_extracted(output):
    # signoff calls every row "on the schematic" while any cell of the bench is, so the
    # closing line is what tells that lna_core ran extracted.
    if "lna_core" in schematic_cells(output):
        raise RecordError("lna_core ran on its schematic, not extracted")


def printed_figures(text):
    return {name: number(value) for name, value in PRINTED.findall(text)}


def slug(where):
    # signoff's run folder for a corner and its parameters, "tt ripple_mhz=30" -> tt_ripple_mhz_30
    return re.sub(r"[ =]", "_", where.strip())


def run_all(commands, jobs, cwd=ROOT):
    def one(command):
        folder = cwd
        if isinstance(command, tuple):
            command, folder = command
        try:
            done = subprocess.run(command, cwd=folder, env=environment(), capture_output=True, text=True)
        except OSError as error:
            return None, f"could not start {command[0]}: {error}"
        return done.returncode, done.stdout + done.stderr

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, commands))


def validate(config):
    [(code, message)] = run_all([["signoff", "validate", str(config)]], 1)
    if code != 0:
        raise RecordError(f"signoff validate {config} (exit {code}): {message.strip()}")


def validated(config, record, header):
    # A configuration that signoff refuses leaves a record that says so, and nothing runs.
    try:
        validate(config)
    except RecordError as error:
        record.write_text("\n".join(header + ["", str(error), "", "FAILED: nothing was run"]) + "\n")
        print(error, file=sys.stderr)
        return False
    return True


def judge(name, bench, code, output):
    # The rows of one signoff sim at one corner, and what kept any figure out of them
    problems = []
    try:
        bench_figures(output, bench, name)
    except RecordError as error:
        problems.append(f"NO FIGURE from {bench} at {name} (signoff exit {code}): {error}")
    try:
        rows = verdicts(output)
    except RecordError as error:
        return [], problems + [f"UNREAD from {bench} at {name}: {error}"]
    for row in rows:
        if row["verdict"] == "not measured":
            problems.append(f"NO FIGURE for row {row['row']} at {name}: {row['reason']}")
    try:
        check_core_extracted(output)
    except RecordError as error:
        problems.append(f"{bench} at {name}: {error}")
    return rows, problems


def finish(problems, *written):
    for problem in problems:
        print(problem, file=sys.stderr)
    print("wrote " + " and ".join(str(path.relative_to(ROOT)) for path in written))
    return 1 if problems else 0


# CSV RECORDS WITH COMMENT HEADERS
def cell(value, column):
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"column {column} holds {value!r}, not a finite number or a text")
    return f"{value:.6g}"


def write_csv(path, comments, columns, rows, blank_ok=(), extra=None):
    # extra: {column: [one value a row, in the order of rows]}, added after the columns, so that
    # other code (a model's figures at the same points) can rewrite a record with its own column.
    extra = extra or {}
    clash = [name for name in extra if name in columns]
    if clash:
        raise RecordError(f"extra column {', '.join(clash)} is already a column of the record")
    for name, values in extra.items():
        if len(values) != len(rows):
            raise RecordError(f"extra column {name} has {len(values)} values for {len(rows)} rows")
    names = [*columns, *extra]
    lines = []
    for index, row in enumerate(rows):
        row = {**row, **{name: values[index] for name, values in extra.items()}}
        texts = []
        for name in names:
            if name not in row or row[name] is None:
                raise RecordError(f"row {index + 1} has no {name}")
            text = cell(row[name], name)
            if text == "" and name not in blank_ok:
                raise RecordError(f"row {index + 1} has a blank {name}")
            if "," in text or "\n" in text:
                raise RecordError(f"row {index + 1} {name} holds a comma or a line break: {text!r}")
            texts.append(text)
        lines.append(",".join(texts))
    text = "".join(f"# {comment}\n" for comment in comments) + ",".join(names) + "\n"
    Path(path).write_text(text + "".join(f"{line}\n" for line in lines))


def read_csv(path):
    comments, table = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            comments.append(line[1:].strip())
        elif line.strip():
            table.append(line.split(","))
    if not table:
        raise RecordError(f"{path} has no header row")
    columns, *body = table
    for number, fields in enumerate(body, 1):
        if len(fields) != len(columns):
            raise RecordError(f"{path} row {number} has {len(fields)} fields, expected {len(columns)}")
    return comments, columns, [dict(zip(columns, fields)) for fields in body]


def read_figures(path, numeric, text=(), optional=None):
    # optional: a pattern for further numeric columns, whose cells may be blank
    if not Path(path).is_file():
        raise RecordError(f"{path} is missing")
    comments, columns, rows = read_csv(path)
    blank = [name for name in columns if optional and re.search(optional, name) and name not in numeric]
    if optional and not blank:
        raise RecordError(f"{path} has no column matching '{optional}'")
    missing = [name for name in [*numeric, *text] if name not in columns]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    kept, skipped = [], []
    for index, row in enumerate(rows, 1):
        if row.get("status", "ok") != "ok":
            skipped.append(row)
            continue
        for name in [*numeric, *blank]:
            if name in blank and row[name] == "":
                row[name] = None
                continue
            try:
                row[name] = number(row[name].strip())
            except RecordError as error:
                raise RecordError(f"{path} row {index}, {name}: {error}") from None
        kept.append(row)
    if not kept:
        raise RecordError(f"{path} holds no row with figures")
    first = f"# {comments[0]}" if comments else ",".join(columns)
    return {"name": Path(path).name, "first": first, "comments": comments, "columns": [*numeric, *blank], "rows": kept,
            "skipped": skipped}


# SIGN-OFF RUN FOLDERS
def load_config(name):
    try:
        data = tomllib.loads(read_text(ROOT / name))
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{name}: {error}") from None
    included = data.get("include", [])
    merged = {"corner": [], "spec": [], "bench": [], "fault": []}
    for other in [included] if isinstance(included, str) else included:
        for key, items in load_config(other).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def config_corner(config, name):
    found = [corner for corner in load_config(config)["corner"] if corner.get("name") == name]
    if len(found) != 1:
        raise RecordError(f"{config} holds {len(found)} corners named {name}, expected 1")
    return found[0]


def corner_table(corners, title="Corner"):
    lines = [f"| {title} | Process | VDD (V) | Temp (C) | res | cap | hbt |", "|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
            f"| {corner.get('res', '')} | {corner.get('cap', '')} | {corner.get('hbt', '')} |"
        )
    return lines


def short(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def deck_corner(path):
    # signoff opens every composed deck with its corner: "* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs"
    first = read_text(path).partition("\n")[0].strip()
    path = short(path)
    match = DECK_CORNER.fullmatch(first)
    if not match:
        raise RecordError(f"{path} does not open with signoff's '* run at' line: {first!r}")
    found = {"process": match.group("process"), "vdd": number(match.group("vdd")), "temp": number(match.group("temp"))}
    for item in filter(None, match.group("passives").split(", ")):
        key, value = item.split()
        if key not in PASSIVES or key in found:
            raise RecordError(f"{path} names {key!r} in its '* run at' line, which is not one passive corner")
        found[key] = value
    return found


def check_deck_corner(path, corner):
    # corner: one [[corner]] of a configuration, which the run's deck must have been composed for
    found = deck_corner(path)
    keys = ["process", "vdd", "temp", *PASSIVES]
    wanted = {key: corner[key] for key in keys if key in corner}
    differ = [f"{key} {found.get(key, 'absent')} for {wanted.get(key, 'absent')}"
              for key in keys if found.get(key) != wanted.get(key)]
    if differ:
        raise RecordError(f"{short(path)} ran at another corner than {corner['name']}: {', '.join(differ)}")


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RecordError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} can't be read ({error})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not valid JSON ({error})") from None


def read_report(path):
    report = read_json(path)
    if not isinstance(report, dict):
        raise RecordError(f"{path}: not a signoff report")
    for key in ("name", "version", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise RecordError(f"{path}: no '{key}' entry")
    if not isinstance(report["inputs"], dict):
        raise RecordError(f"{path}: the inputs entry is not a table of digests")
    if "spec" not in report["checks"]:
        raise RecordError(f"{path}: no spec check")
    return report


def read_values(path):
    if not Path(path).is_file():
        raise RecordError(f"{path} is missing")
    comments, columns, rows = read_csv(path)
    if comments or columns != VALUE_COLUMNS:
        raise RecordError(f"{path}: the first line is not '{','.join(VALUE_COLUMNS)}'")
    values = []
    for index, row in enumerate(rows, 1):
        row = {name: field.strip() for name, field in row.items()}
        if not re.fullmatch(r"\w+", row["row"]) or not row["where"] or not row["netlist"]:
            raise RecordError(f"{path} row {index} is unreadable: {','.join(row.values())!r}")
        try:
            row["value"] = number(row["value"])
        except RecordError as error:
            raise RecordError(f"{path} row {index}: {error}") from None
        values.append(row)
    if not values:
        raise RecordError(f"{path} holds no figure")
    return values


def read_run(path):
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        key, _, value = line.partition(" ")
        if key not in RUN_KEYS or not re.fullmatch(RUN_KEYS[key], value):
            raise RecordError(f"{path} line {index} is not a date or commit line: {line!r}")
        if key in found:
            raise RecordError(f"{path} line {index} repeats the {key}")
        found[key] = value
    missing = [key for key in RUN_KEYS if key not in found]
    if missing:
        raise RecordError(f"{path} has no {' or '.join(missing)} line")
    try:
        date.fromisoformat(found["date"])
    except ValueError:
        raise RecordError(f"{path} gives {found['date']}, which is not a calendar date") from None
    return found


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def git_output(repo, *args):
    done = subprocess.run(["git", "--no-optional-locks", *args], cwd=repo, capture_output=True)
    return done.stdout if done.returncode == 0 else None


def check_commit(reports, commit, where, repo=ROOT):
    if git_output(repo, "cat-file", "-e", f"{commit}^{{commit}}") is None:
        raise RecordError(f"{where} names commit {commit}, which git does not know in {repo}")
    # Inputs that git does not track at the commit, such as the GDS under build/, are left to the caller.
    tracked = set((git_output(repo, "ls-tree", "-r", "-z", "--name-only", commit) or b"").decode().split("\0"))
    checked, differ = {}, []
    for report in reports:
        for path, digest in report["inputs"].items():
            if path not in tracked:
                continue
            content = git_output(repo, "show", f"{commit}:{path}")
            if content is None or hashlib.sha256(content).hexdigest() != digest:
                differ.append(f"{path} ({report['name']})")
            checked[path] = digest
    if differ:
        raise RecordError(f"{where} names commit {commit}, but the run read other versions of {', '.join(differ)}")
    if not checked:
        raise RecordError(f"no input of the run is tracked at commit {commit}, so the run can't be tied to it")
    return checked


# TEXT RECORDS
def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def markdown_table(text, start, path):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(start):
            block = list(itertools.takewhile(lambda line: line.startswith("|"), lines[index:]))
            if len(block) >= 3:
                return block
    raise RecordError(f"{path} has no table starting '{start}'")


def leading_comments(text):
    return [line[1:].strip() for line in itertools.takewhile(lambda line: line.startswith("#"), text.splitlines())]


def record_origin(comments, path, code):
    # comments: the record's header without the '#', as today() and tree_state() wrote it
    first = comments[0] if comments else ""
    stamp = ORIGIN.search(first)
    if not stamp:
        raise RecordError(f"{path}: the first line gives no trim code and date: {first!r}")
    if "lna_core extracted" not in first:
        raise RecordError(f"{path}: the first line does not say that lna_core ran extracted: {first!r}")
    if not stamp.group("code").isdigit():
        raise RecordError(f"{path} was written with the trim code {stamp.group('code')}")
    if int(stamp.group("code")) != code:
        raise RecordError(f"{path} was taken at trim code {stamp.group('code')}, but the committed code is {code}")
    trees = [line for line in comments if line.startswith("tree: ")]
    if len(trees) != 1:
        raise RecordError(f"{path} has {len(trees)} tree lines in its header, expected 1")
    commit = re.match(r"tree: commit ([0-9a-f]{7,40})\b", trees[0])
    if not commit:
        raise RecordError(f"{path} names no commit: {trees[0]!r}")
    return {"code": code, "date": stamp.group("date"), "commit": commit.group(1), "tree": trees[0]}


def check_closing(text, path, closing):
    # A records script ends with its FAILED lines, or with one closing line when nothing failed.
    failed = [line for line in text.splitlines() if line.startswith("FAILED")]
    if failed:
        more = f" and {len(failed) - 1} more" if len(failed) > 1 else ""
        raise RecordError(f"{path} records a failure: {failed[0]}{more}")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(closing):
        raise RecordError(f"{path} does not end with '{closing}', so it is cut short")


def read_crossings(text, path):
    definition = markdown_table(text, "| Crossing |", path)
    header = table_cells(definition[0])
    crossings = [dict(zip(header, table_cells(line))) for line in definition[2:]]
    found = {}
    try:
        rows = verdicts(text)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    for verdict in rows:
        where = verdict.get("where")
        if where is None:
            match = re.search(r"\bat (\w+)", verdict["reason"])
            if not match:
                raise RecordError(f"{path}: row {verdict['row']} names no crossing ({verdict['reason']})")
            where = match.group(1)
        found[(verdict["row"], where.split()[0])] = verdict
    if not found:
        raise RecordError(f"{path} has no row lines")
    return {"crossings": crossings, "verdicts": found}
