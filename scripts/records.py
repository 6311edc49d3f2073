import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "benches" / "trim.inc"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

VERDICT = re.compile(
    rf"row (?P<row>\w+), (?P<verdict>met|missed) on the (?P<netlist>\w+): (?P<value>{NUMBER})"
    rf"(?: (?P<unit>\S+))? \(at (?P<bound>least|most) (?P<limit>{NUMBER})\) at (?P<where>.+)$"
)
UNMEASURED = re.compile(r"row (?P<row>\w+), not measured: (?P<reason>.+)$")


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
    return {name: number(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)}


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
