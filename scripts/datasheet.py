import argparse
import csv
import hashlib
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from scipy.constants import k as boltzmann

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import records  # noqa: E402
from layout import rules  # noqa: E402
from measure import common  # noqa: E402
from results_table import limit  # noqa: E402

CONFIGS = {"lna": "signoff/lna.toml", "lna_core": "signoff/lna_core.toml"}
PORTS = ["rfin", "rfout", "vdd", "vss", "iref", "trim0", "trim1", "trim2", "trim3"]
BAND = (3.1e9, 4.8e9)
SPOT = 4e9
MODEL_BENCHES = {"model", "modelfit"}
MODEL_FIGURES = ["iip3_error_db", "model_iip3_dbm", "transistor_iip3_dbm", "model_s21_db", "transistor_s21_db",
                 "model_nf_db", "transistor_nf_db"]
DPI = 90
NF_AGREEMENT = 0.005             # dB between noise.dat at 4 GHz and the run's nf figure

LABELS = {
    "tone_dbm": "Tone (dBm)",
    "freq_ghz": "Frequency (GHz)",
    "iip3_dbm": "IIP3 (dBm)",
    "iip3_low_dbm": "IIP3 low (dBm)",
    "iip3_high_dbm": "IIP3 high (dBm)",
    "im3_dbc": "IM3 (dBc)",
    "gain_db": "Gain (dB)",
    "model_iip3_dbm": "Model IIP3 (dBm)",
}


class DatasheetError(Exception):
    pass


# FORMATTING
def fmt(value):
    if value is None:
        return ""
    return f"{value:.2f}" if abs(value) >= 0.01 or value == 0 else f"{value:.2g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def slug(where):
    return re.sub(r"[ =]", "_", where.strip())


# READING
def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)} can't be read ({error})") from None


def finite(text, where):
    try:
        return records.number(text.strip())
    except records.RecordError:
        raise DatasheetError(f"{where}: {text!r} is not a finite number") from None


def load_config(name):
    path = ROOT / name
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{name}: {error}") from None
    included = data.get("include", [])
    merged = {"corner": [], "spec": [], "bench": []}
    for other in [included] if isinstance(included, str) else included:
        for key, items in load_config(other).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def read_values(path):
    lines = read_text(path).splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{shown(path)}: the first line is not 'row,where,value,unit,netlist'")
    values = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        where = f"{shown(path)} line {number}"
        if len(fields) != 5:
            raise DatasheetError(f"{where}: {len(fields)} fields, expected 5")
        row, place, value, unit, netlist = (field.strip() for field in fields)
        if not re.fullmatch(r"\w+", row) or not place or not netlist:
            raise DatasheetError(f"{where}: unreadable line {','.join(fields)!r}")
        values.append({"row": row, "where": place, "value": finite(value, where), "unit": unit,
                       "netlist": netlist})
    if not values:
        raise DatasheetError(f"{shown(path)} holds no figure")
    return values


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: not valid JSON ({error})") from None


def read_report(path):
    report = read_json(path)
    if not isinstance(report, dict):
        raise DatasheetError(f"{shown(path)}: not a signoff report")
    for key in ("name", "version", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{shown(path)}: no '{key}' entry")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{shown(path)}: no spec check")
    return report


def row_verdicts(report, path):
    spec = report["checks"]["spec"]
    verdicts = {}
    for item in spec.get("items", []):
        if item.get("status") == "pass":
            verdicts[item["name"]] = ("met", None)
        elif item.get("pending"):
            verdicts[item["name"]] = ("open", f"{item.get('text', '')}. Pending: {item['pending']}")
        else:
            verdicts[item["name"]] = ("failed", item.get("text", ""))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            verdicts[match.group(1)] = (match.group(2), None)
    if not verdicts:
        raise DatasheetError(f"{shown(path)}: the spec check lists no row")
    return verdicts


def read_record(path, numeric, text=(), extra=None):
    """Header line and rows of a CSV record in runs/, with '#' lines as comments and rows whose
    status is not ok set aside."""
    lines = read_text(path).splitlines()
    if not lines:
        raise DatasheetError(f"{shown(path)} is empty")
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body:
        raise DatasheetError(f"{shown(path)} has no column line")
    columns = [name.strip() for name in next(csv.reader([body[0][1]]))]
    wanted = list(numeric)
    blank_ok = []
    if extra:
        found = [name for name in columns if re.search(extra, name) and name not in wanted]
        blank_ok = found
        if not found:
            raise DatasheetError(f"{shown(path)} has no column matching '{extra}'")
        wanted += found
    missing = [name for name in wanted + list(text) if name not in columns]
    if missing:
        raise DatasheetError(f"{shown(path)} has no column {', '.join(missing)}")

    rows, skipped = [], []
    for number, line in body[1:]:
        fields = next(csv.reader([line]))
        where = f"{shown(path)} line {number}"
        if len(fields) != len(columns):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(columns)}")
        row = dict(zip(columns, (field.strip() for field in fields)))
        if row.get("status", "ok") != "ok":
            skipped.append(row)
            continue
        for name in wanted:
            # A slope has no level below the lowest one, so its cell there is blank.
            row[name] = None if name in blank_ok and row[name] == "" else finite(row[name], where)
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{shown(path)} holds no row with figures")
    return {"path": path, "header": lines[0], "columns": wanted, "rows": rows, "skipped": skipped}


def read_network(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise DatasheetError(f"{shown(path)}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise DatasheetError(f"{shown(path)}: {network.nports} ports, expected 2")
    if network.f.min() > BAND[0] or network.f.max() < BAND[1]:
        raise DatasheetError(f"{shown(path)} does not cover 3.1 to 4.8 GHz")
    return network


def read_noise(path):
    try:
        frequency, vectors = common.read_table(path, "frequency", real=["inoise_spectrum"])
    except common.MeasureError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if frequency.min() > BAND[0] * (1 + 1e-6) or frequency.max() < BAND[1] * (1 - 1e-6):
        raise DatasheetError(f"{shown(path)} spans {frequency.min() / 1e9:.3g} to {frequency.max() / 1e9:.3g} GHz, "
                             "not the band 3.1 to 4.8 GHz (benches/noise.sp must sweep the band)")
    density = vectors["inoise_spectrum"]
    if (density <= 0).any():
        raise DatasheetError(f"{shown(path)} holds a noise density that is not positive")
    return frequency, 10 * np.log10(density**2 / (4 * boltzmann * 290 * 50))


def at_spot(frequency, figure, path):
    match = np.flatnonzero(abs(frequency - SPOT) <= 1e-6 * SPOT)
    if match.size == 0:
        raise DatasheetError(f"{shown(path)} has no point at 4 GHz")
    return float(figure[match[0]])


def read_model(path, corner, code):
    record = read_json(path)
    if not isinstance(record, dict):
        raise DatasheetError(f"{shown(path)}: not a JSON object")
    if record.get("corner") != corner:
        raise DatasheetError(f"{shown(path)}: corner {record.get('corner')!r}, expected {corner!r}")
    if record.get("code") != code:
        raise DatasheetError(f"{shown(path)}: code {record.get('code')!r}, the committed code is {code}")
    params, figures = record.get("params"), record.get("figures")
    if not isinstance(params, dict) or not params:
        raise DatasheetError(f"{shown(path)}: no params object")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{shown(path)}: no figures object")
    for group, names in (("params", list(params)), ("figures", MODEL_FIGURES)):
        for name in names:
            value = record[group].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{shown(path)}: {group}.{name} is {'missing' if value is None else repr(value)}")
    return record


def subckt_ports(path):
    match = re.search(r"^\.subckt\s+lna\s+(.+)$", read_text(path), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{shown(path)} has no '.subckt lna' line")
    return match.group(1).split()


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise DatasheetError(f"unreadable SPICE value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1)


def read_rails(path):
    text = read_text(path)
    found = {}
    for name, pattern in (("iref", r"^IREF\s+\S+\s+iref\s+(\S+)"), ("lbond", r"^Lbond\s+\S+\s+\S+\s+(\S+)"),
                          ("rbond", r"^Rbond\s+\S+\s+\S+\s+(\S+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{shown(path)} has no {name} line")
        found[name] = spice_value(match.group(1))
    return found


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def changed_inputs(report):
    changed = []
    for name, digest in report["inputs"].items():
        path = ROOT / name
        if not path.is_file():
            changed.append(f"`{name}` (missing)")
        elif sha256(path) != digest:
            changed.append(f"`{name}`")
    return changed


# INPUTS
def gather(signoff, runs, gds):
    data = {"signoff": signoff, "runs": runs, "gds": gds, "records": []}
    data["configs"] = {name: load_config(path) for name, path in CONFIGS.items()}
    data["corners"] = data["configs"]["lna"]["corner"]
    names = [corner["name"] for corner in data["corners"]]
    data["code"] = trim_code()

    data["reports"], data["values"], data["verdicts"] = {}, {}, {}
    for name in CONFIGS:
        folder = signoff / name
        data["reports"][name] = read_report(folder / "report.json")
        data["values"][name] = read_values(folder / "spec" / "values.csv")
        data["verdicts"][name] = row_verdicts(data["reports"][name], folder / "report.json")
    data["rows"] = spec_rows(data)

    spec = signoff / "lna" / "spec"
    data["networks"] = {corner: read_network(spec / "sparam" / corner / "sparam.s2p") for corner in names}
    data["noise"] = {}
    nf = {value["where"]: value["value"] for value in data["values"]["lna"] if value["row"] == "nf"}
    for corner in names:
        path = spec / "noise" / corner / "noise.dat"
        frequency, figure = read_noise(path)
        if corner in nf and abs(at_spot(frequency, figure, path) - nf[corner]) > NF_AGREEMENT:
            raise DatasheetError(f"{shown(path)} gives {at_spot(frequency, figure, path):.3f} dB at 4 GHz against "
                                 f"nf {nf[corner]:.3f} dB in values.csv, so it is not from this run")
        data["noise"][corner] = (frequency, figure)
    data["models"] = {corner: read_model(spec / "model" / corner / "model_params.json", corner, data["code"])
                      for corner in names}

    data["trim"] = record(data, "trim_tt.csv", ["code", "iip3_dbm"], ["status"])
    data["sweep"] = record(data, "model_sweep.csv", ["code", "freq_ghz", "iip3_dbm"], ["corner"])
    data["mismatch"] = record(data, "mismatch_tt.csv", ["sample", "iip3_dbm"], ["status"])
    data["mismatch_table"] = markdown_table(record_text(data, "mismatch_tt.txt"), "| Figure |",
                                            runs / "mismatch_tt.txt")
    data["crossings"] = read_crossings(record_text(data, "crossings.txt"), runs / "crossings.txt")
    data["levels"] = record(data, "levels_tt.csv", ["tone_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_dbc",
                                                    "model_iip3_dbm"], extra="slope")
    data["spot"] = record(data, "spot_tt.csv", ["freq_ghz", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db",
                                                "model_iip3_dbm"])
    check_sweep(data, names)

    ports = subckt_ports(ROOT / "circuits" / "lna.spice")
    if ports != PORTS:
        raise DatasheetError(f"circuits/lna.spice has ports {' '.join(ports)}, the pin table knows {' '.join(PORTS)}")
    data["rails"] = read_rails(ROOT / "benches" / "rails.inc")
    data["readme"] = readme()
    data["layout"] = layout_figures(gds, data["reports"]["lna_core"])
    return data


def trim_code():
    try:
        return records.trim_code()
    except (records.RecordError, OSError) as error:
        raise DatasheetError(f"trim code: {error}") from None


def record(data, name, numeric, text=(), extra=None):
    found = read_record(data["runs"] / name, numeric, text, extra)
    data["records"].append((data["runs"] / name, found["header"]))
    return found


def record_text(data, name):
    text = read_text(data["runs"] / name)
    if not text.strip():
        raise DatasheetError(f"{shown(data['runs'] / name)} is empty")
    data["records"].append((data["runs"] / name, text.splitlines()[0]))
    return text


def markdown_table(text, start, path):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(start):
            block = list(itertools.takewhile(lambda line: line.startswith("|"), lines[index:]))
            if len(block) >= 3:
                return block
    raise DatasheetError(f"{shown(path)} has no table starting '{start}'")


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_crossings(text, path):
    definition = markdown_table(text, "| Crossing |", path)
    header = cells(definition[0])
    crossings = [dict(zip(header, cells(line))) for line in definition[2:]]
    verdicts = {}
    for line in text.splitlines():
        if line.startswith("row "):
            try:
                verdict = records.parse_verdict(line)
            except records.RecordError as error:
                raise DatasheetError(f"{shown(path)}: {error}") from None
            where = verdict.get("where") or re.search(r"at (\w+)", verdict["reason"]).group(1)
            verdicts[(verdict["row"], where.split()[0])] = verdict
    if not verdicts:
        raise DatasheetError(f"{shown(path)} has no row lines")
    return {"crossings": crossings, "verdicts": verdicts}


def check_sweep(data, names):
    rows = data["sweep"]["rows"]
    path = shown(data["sweep"]["path"])
    for corner in names:
        committed = [row for row in rows if row["corner"] == corner and row["code"] == data["code"]]
        if len({row["freq_ghz"] for row in committed}) < 2:
            raise DatasheetError(f"{path} has no band sweep at {corner} for code {data['code']}")
    if not [row for row in rows if row["corner"] == "tt" and abs(row["freq_ghz"] - SPOT / 1e9) < 1e-6]:
        raise DatasheetError(f"{path} has no row at tt and 4.0 GHz")


def readme():
    text = read_text(ROOT / "README.md")
    match = re.search(r"^# [^\n]+\n+(.+?)\n+(```\n.+?\n```)", text, re.DOTALL)
    if not match:
        raise DatasheetError("README.md has no description and block diagram under its title")
    return match.group(1).strip(), match.group(2)


def layout_figures(gds, report):
    if not gds.is_file():
        raise DatasheetError(f"{shown(gds)} is missing (make layout writes it)")
    try:
        top = rules.load(gds, "lna_core")
        tie, _ = rules.tie_distance(top)
        spaces = [(rule, rules.wide_space(top, rule)) for rule in rules.SPACE_RULES]
    except rules.LayoutError as error:
        raise DatasheetError(str(error)) from None
    (x0, y0), (x1, y1) = top.bounding_box()
    area = report["figures"].get("lna_core.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise DatasheetError("lna_core/report.json has no figure lna_core.area_um2")
    digest = report["inputs"].get(shown(gds)) if gds.is_relative_to(ROOT) else None
    return {"tie": tie, "spaces": spaces, "width": x1 - x0, "height": y1 - y0, "area": area,
            "wiring": report["figures"].get("lna_core.wiring_fF"), "same_gds": digest == sha256(gds)}


def spec_rows(data):
    rows = []
    for name, config in data["configs"].items():
        benches = {bench["name"] for bench in config["bench"]}
        values = data["values"][name]
        known = {spec["name"] for spec in config["spec"]}
        stray = sorted({value["row"] for value in values} - known)
        if stray:
            raise DatasheetError(f"{name}/spec/values.csv holds rows that signoff/{name}.toml lacks: {', '.join(stray)}")
        for spec in config["spec"]:
            found = [value for value in values if value["row"] == spec["name"]]
            verdict = data["verdicts"][name].get(spec["name"])
            if verdict is None:
                raise DatasheetError(f"{name}/report.json gives no verdict for row {spec['name']}")
            bench = spec["figure"].split(".")[0]
            rows.append({"config": name, "spec": spec, "values": found, "verdict": verdict,
                         "netlist": netlist(data["signoff"] / name / "spec", bench, benches, found)})
    return rows


def netlist(folder, bench, benches, values):
    if bench in MODEL_BENCHES:
        return "model"
    if bench not in benches:
        return "layout"
    if not values:
        return "none"
    kinds = set()
    for value in values:
        if value["netlist"] != "schematic":
            kinds.add(value["netlist"])
            continue
        # signoff writes 'schematic' while any cell of the bench is, so the run's cells tell.
        head = read_text(folder / bench / slug(value["where"]) / "cells.spice")[:2000]
        kinds.add("core extracted" if "lna_core, extracted by Magic" in head else "schematic")
    return " and ".join(sorted(kinds))


# PLOTS
def band(axis, low=1, high=8):
    if low < BAND[0] / 1e9 - 0.1:
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    axis.set_xlim(low, high)
    axis.set_xlabel("frequency (GHz)")
    axis.grid(True, linewidth=0.3)


def bound(data, row, key):
    spec = next(each["spec"] for each in data["rows"] if each["spec"]["name"] == row)
    return spec.get(key)


def plot_sparam(data, out):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), constrained_layout=True)
    for corner, network in data["networks"].items():
        frequency = network.f / 1e9
        for axis, (i, j) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(frequency, network.s_db[:, i, j], label=corner)
    for axis, title, level in zip(axes, ["S21 (dB)", "S11 (dB)", "S22 (dB)"],
                                  [bound(data, "s21", "min"), bound(data, "s11", "max"), None]):
        band(axis)
        axis.set_title(title)
        if level is not None:
            axis.axhline(level, color="k", linewidth=0.8, linestyle="--")
    axes[0].set_ylim(-10, 20)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(-30, 0)
    axes[0].legend(fontsize=7)
    figure.savefig(out / "sparam_corners.png", dpi=DPI)
    plt.close(figure)


def plot_noise(data, out):
    figure, axis = plt.subplots(figsize=(4.5, 3.2), constrained_layout=True)
    for corner, (frequency, nf) in data["noise"].items():
        axis.plot(frequency / 1e9, nf, label=corner)
    axis.axhline(bound(data, "nf", "max"), color="k", linewidth=0.8, linestyle="--")
    band(axis, BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=7)
    figure.savefig(out / "nf_band.png", dpi=DPI)
    plt.close(figure)


def model_curve(data, corner, code=None, freq=None):
    rows = [row for row in data["sweep"]["rows"] if row["corner"] == corner
            and (code is None or row["code"] == code) and (freq is None or abs(row["freq_ghz"] - freq) < 1e-6)]
    return rows


def plot_trim(data, out):
    figure, axis = plt.subplots(figsize=(4.5, 3.2), constrained_layout=True)
    transistors = sorted((row["code"], row["iip3_dbm"]) for row in data["trim"]["rows"])
    model = sorted((row["code"], row["iip3_dbm"]) for row in model_curve(data, "tt", freq=SPOT / 1e9))
    axis.plot(*zip(*transistors), "o-", markersize=3, label="transistors, core extracted")
    axis.plot(*zip(*model), "s--", markersize=3, label="model")
    axis.axhline(bound(data, "iip3", "min"), color="k", linewidth=0.8, linestyle="--")
    axis.axvline(data["code"], color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("IIP3 at tt, 4 GHz (dBm)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.savefig(out / "iip3_trim.png", dpi=DPI)
    plt.close(figure)


def plot_band_iip3(data, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), constrained_layout=True)
    for corner in [corner["name"] for corner in data["corners"]]:
        committed = sorted((row["freq_ghz"], row["iip3_dbm"]) for row in model_curve(data, corner, data["code"]))
        line, = axis.plot(*zip(*committed), label=corner)
        spread = {}
        for row in model_curve(data, corner):
            spread.setdefault(row["freq_ghz"], []).append(row["iip3_dbm"])
        frequency = sorted(spread)
        axis.fill_between(frequency, [min(spread[f]) for f in frequency], [max(spread[f]) for f in frequency],
                          color=line.get_color(), alpha=0.15, linewidth=0)
    spot = sorted((row["freq_ghz"], row["iip3_dbm"]) for row in data["spot"]["rows"])
    axis.plot(*zip(*spot), "k^", markersize=4, label="transistors, tt")
    axis.axhline(bound(data, "iip3", "min"), color="k", linewidth=0.8, linestyle="--")
    band(axis, BAND[0] / 1e9 - 0.05, BAND[1] / 1e9 + 0.05)
    axis.set_ylabel("IIP3 (dBm)")
    axis.legend(fontsize=7, ncol=2)
    figure.savefig(out / "iip3_band.png", dpi=DPI)
    plt.close(figure)


def plot_mismatch(data, out):
    figure, axis = plt.subplots(figsize=(4.5, 3), constrained_layout=True)
    axis.hist([row["iip3_dbm"] for row in data["mismatch"]["rows"]], bins=12, color="tab:blue", alpha=0.8)
    axis.axvline(bound(data, "iip3", "min"), color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("IIP3 at tt (dBm)")
    axis.set_ylabel("samples")
    axis.grid(True, linewidth=0.3)
    figure.savefig(out / "iip3_mismatch.png", dpi=DPI)
    plt.close(figure)


def plot_layout(data, out):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(data["gds"]), "--out",
                           str(out / "layout.png")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"layout/plot.py failed: {(done.stderr or done.stdout).strip()}")


# SECTIONS
def section_pins(data):
    supply = [corner["vdd"] for corner in data["corners"]]
    rows = [
        ["`rfin`", "in", "RF input, 50 ohm, AC-coupled"],
        ["`rfout`", "out", "RF output, 50 ohm, DC at ground through Lout"],
        ["`vdd`", "supply", f"{min(supply):g} to {max(supply):g} V"],
        ["`vss`", "ground", "ground plane of the radio chip"],
        ["`iref`", "in", f"reference current, {data['rails']['iref'] * 1e6:g} uA into the pin"],
    ]
    for bit in range(4):
        level = "high" if data["code"] >> bit & 1 else "low"
        rows.append([f"`trim{bit}`", "in", f"trim code bit {bit}{' (LSB)' if bit == 0 else ''}, static CMOS level, "
                                           f"{level} at code {data['code']}"])
    return ("Pins", "\n".join([
        table(["Pin", "Direction", "Function"], rows),
        "",
        f"The trim code is set once and held. Code {data['code']} is the committed code (`benches/trim.inc`), "
        "chosen by the transistor two-tone at tt over all 16 codes with the core extracted.",
    ]))


def section_conditions(data):
    corners = data["corners"]
    supply = [corner["vdd"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    rows = [[f"`{corner['name']}`", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             " / ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))] for corner in corners]
    return ("Operating conditions", "\n".join([
        f"The part works from {min(supply):g} to {max(supply):g} V and from {min(temperature):g} to "
        f"{max(temperature):g} C. Every row is judged at the corners below, and the passives column gives the "
        "kit's resistor, capacitor and HBT corners.",
        "",
        table(["Corner", "Process", "VDD (V)", "Temp (C)", "res / cap / hbt"], rows),
    ]))


def spread_label(values):
    wheres = [value["where"].split() for value in values]
    corners = list(dict.fromkeys(where[0] for where in wheres))
    extras = [where[1:] for where in wheres if len(where) > 1]
    if extras and extras[0][0] == "sample":
        return f"{len(values)} samples at {', '.join(corners)}"
    if extras:
        parameter = extras[0][0].split("=")[0]
        return f"{len(corners)} corners x {len(values) // len(corners)} `{parameter}`"
    return corners[0] if len(corners) == 1 else f"{len(corners)} corners"


def section_rows(data):
    rows, open_items = [], []
    for row in data["rows"]:
        spec, values = row["spec"], row["values"]
        verdict, note = row["verdict"]
        name = f"`{spec['name']}`" + (f" ({row['config']})" if row["config"] != "lna" else "")
        if values:
            figures = [value["value"] for value in values]
            spread = [fmt(min(figures)), fmt(max(figures)), spread_label(values)]
        else:
            spread = ["no figure", "no figure", "none"]
        rows.append([name, spec.get("about", ""), limit(spec)] + spread + [row["netlist"], verdict])
        if note:
            open_items.append(f"- `{spec['name']}` ({row['config']}), {verdict}: {note}")
    reports = data["reports"]
    body = [
        f"The figures come from the sign-off run in `{shown(data['signoff'])}` (lna {reports['lna']['verdict']}, "
        f"lna_core {reports['lna_core']['verdict']}, signoff {reports['lna']['version']}), at trim code "
        f"{data['code']}. Least and greatest are taken over every corner, mismatch sample and swept parameter of "
        "the row. The netlist column says whether the figure is taken with the core (M2, M3, M5, M6) extracted by "
        "Magic and the other blocks on their schematics, on the schematic alone, or on the Verilog-A model.",
        "",
        table(["Row", "What", "Limit", "Least", "Greatest", "Over", "Netlist", "Verdict"], rows),
    ]
    if open_items:
        body += ["", "Rows not met in this run:", ""] + open_items
    return ("Specification", "\n".join(body))


def section_curves(data):
    return ("Curves", "\n".join([
        "S21, S11 and S22 at every corner, with the band shaded and the limits dashed:",
        "",
        "![S-parameters at every corner](plots/sparam_corners.png)",
        "",
        "Noise figure over the band from `.noise` with a 290 K source (the `nf` row is the 4 GHz point):",
        "",
        "![Noise figure at every corner](plots/nf_band.png)",
    ]))


def section_linearity(data):
    code = data["code"]
    best = max(data["trim"]["rows"], key=lambda row: row["iip3_dbm"])
    body = [
        f"IIP3 at tt and 4 GHz against the trim code, from the transistor two-tone with the core extracted "
        f"(`{record_name(data, 'trim')}`) and from the model (`{record_name(data, 'sweep')}`). The best "
        f"transistor code is {int(best['code'])} at {fmt(best['iip3_dbm'])} dBm, and the dotted line marks the "
        f"committed code {code}.",
        "",
        "![IIP3 against trim code](plots/iip3_trim.png)",
        "",
        f"IIP3 of the model across the band at every corner, with the committed code as the line and the spread "
        f"over all codes shaded. The triangles are the transistor spot checks at tt (`{record_name(data, 'spot')}`).",
        "",
        "![IIP3 across the band](plots/iip3_band.png)",
    ]
    body += skipped_note(data, "trim", "codes")
    return ("Linearity", "\n".join(body))


def record_name(data, key):
    return shown(data[key]["path"])


def skipped_note(data, key, what):
    skipped = data[key]["skipped"]
    if not skipped:
        return []
    return ["", f"{len(skipped)} {what} of `{record_name(data, key)}` gave no figure "
                f"({', '.join(sorted({row.get('status', '') for row in skipped}))}) and are left out."]


def section_mismatch(data):
    rows = data["mismatch"]["rows"]
    body = [
        f"The two-tone at tt over {len(rows)} fixed-seed mismatch samples with the core extracted "
        f"(`{record_name(data, 'mismatch')}`). The summary is the record's own "
        f"(`{shown(data['runs'] / 'mismatch_tt.txt')}`).",
        "",
        "![IIP3 over mismatch samples](plots/iip3_mismatch.png)",
        "",
    ] + data["mismatch_table"]
    return ("Mismatch", "\n".join(body + skipped_note(data, "mismatch", "samples")))


def section_crossings(data):
    crossings = data["crossings"]
    names = [entry["Crossing"] for entry in crossings["crossings"]]
    binding = [row["spec"] for row in data["rows"] if row["config"] == "lna" and not row["spec"].get("corners")
               and not row["spec"].get("stretch") and not row["spec"].get("samples") and row["netlist"] != "model"
               and any((row["spec"]["name"], name) in crossings["verdicts"] for name in names)]
    rows, missed = [], []
    for spec in binding:
        found = []
        for name in names:
            verdict = crossings["verdicts"].get((spec["name"], name))
            if verdict is None or verdict["verdict"] == "not measured":
                found.append("not measured")
                missed.append(f"`{spec['name']}` at {name} (not measured)")
            else:
                found.append(fmt(verdict["value"]) + (" (missed)" if verdict["verdict"] == "missed" else ""))
                if verdict["verdict"] == "missed":
                    missed.append(f"`{spec['name']}` at {name}")
        rows.append([f"`{spec['name']}`", limit(spec)] + found)
    definition = [[entry.get(key, "") for key in crossings["crossings"][0]] for entry in crossings["crossings"]]
    body = [
        "Crossings of process, supply, temperature and passives outside the sign-off corners, from "
        f"`{shown(data['runs'] / 'crossings.txt')}` with the core extracted. They are records and gate nothing.",
        "",
        table(list(crossings["crossings"][0]), definition),
        "",
        table(["Row", "Limit"] + names, rows),
        "",
        ("Not met at the crossings: " + ", ".join(missed) + "." if missed
         else f"Every row bound at every corner is met at the {len(names)} crossings."),
        "Rows bound at tt alone and the stretch rows are left out.",
    ]
    return ("Crossings", "\n".join(body))


def record_table(data, key, first):
    found = data[key]
    columns = [first] + [name for name in found["columns"] if name not in (first, "model_iip3_dbm")]
    columns.append("model_iip3_dbm")
    header = [LABELS.get(name, f"`{name}`") for name in columns]
    rows = [[fmt(row[name]) for name in columns] for row in sorted(found["rows"], key=lambda row: row[first])]
    return table(header, rows)


def section_levels(data):
    return ("Tone level and band spot checks", "\n".join([
        f"The transistor two-tone at tt at three tone levels (`{record_name(data, 'levels')}`), with the low and "
        "high IM3 products, the IM3 slopes between levels and the model's IIP3 beside it:",
        "",
        record_table(data, "levels", "tone_dbm"),
        "",
        f"The transistor two-tone at tt at spot frequencies across the band (`{record_name(data, 'spot')}`), with "
        "the model's IIP3 at each:",
        "",
        record_table(data, "spot", "freq_ghz"),
    ] + skipped_note(data, "levels", "levels") + skipped_note(data, "spot", "frequencies")))


def section_layout(data):
    layout = data["layout"]
    core = data["reports"]["lna_core"]["checks"]
    checks = []
    for key, label in (("drc", "KLayout DRC"), ("lvs", "netgen LVS"), ("pex", "Magic extraction")):
        check = core.get(key)
        if not check:
            raise DatasheetError(f"lna_core/report.json has no {key} check")
        texts = "; ".join(item.get("text", "") for item in check.get("items", [])) or "no item"
        checks.append([label, check["status"], texts])
    measured = [["LU.b, N+ active to the nearest p+ tap", f"{layout['tie']:.2f} um", f"at most {rules.TIE_DISTANCE:g} um"]]
    empty = []
    for rule, space in layout["spaces"]:
        if space is None:
            empty.append(rule.name)
        else:
            measured.append([f"{rule.name}, {rule.layer} wider than {rule.width:g} um", f"{space:.2f} um",
                             f"at least {rule.space:g} um"])
    body = [
        f"Only the core (M2, M3, M5 and M6) is drawn. The cell is {layout['width']:.1f} x {layout['height']:.1f} um "
        f"with its substrate ring, {layout['area']:.0f} um2 by signoff's count.",
        "",
        "![lna_core layout](plots/layout.png)",
        "",
        table(["Check", "Status", "Result"], checks),
        "",
        "The two rule measurements of `layout/rules.py` on the same GDS:",
        "",
        table(["Rule", "Measured", "Limit"], measured),
        "",
        f"The rules {', '.join(empty)} find no line wide enough to measure." if empty else "",
    ]
    if layout["wiring"] is not None:
        body.append(f"Extraction found {layout['wiring']:.1f} fF of wiring capacitance.")
    if not layout["same_gds"]:
        body.append(f"Note that `{shown(data['gds'])}` is not the GDS that the sign-off run read, so the plot and "
                    "the rule figures may differ from the run's layout.")
    return ("Layout", "\n".join(line for line in body if line is not None))


def section_model(data):
    models = data["models"]
    names = list(models)
    params = list(models[names[0]]["params"])
    for corner in names[1:]:
        if list(models[corner]["params"]) != params:
            raise DatasheetError(f"model_params.json at {corner} names other parameters than at {names[0]}")
    accuracy = []
    for label, model, transistor in (("IIP3 (dBm)", "model_iip3_dbm", "transistor_iip3_dbm"),
                                     ("S21 (dB)", "model_s21_db", "transistor_s21_db"),
                                     ("NF (dB)", "model_nf_db", "transistor_nf_db")):
        for kind, key in (("model", model), ("transistors", transistor)):
            accuracy.append([f"{label}, {kind}"] + [fmt(models[corner]["figures"][key]) for corner in names])
    accuracy.append(["IIP3 error (dB)"] + [fmt(models[corner]["figures"]["iip3_error_db"]) for corner in names])
    parameters = [[f"`{name}`"] + [f"{models[corner]['params'][name]:.4g}" for corner in names] for name in params]
    body = [
        f"The Verilog-A model is fitted at every corner to the transistor benches at code {data['code']} "
        "(`spec/model/CORNER/model_params.json` of the run). The model and the transistors at 4 GHz:",
        "",
        table(["Figure"] + names, accuracy),
        "",
        "Fitted parameters, SI units:",
        "",
        table(["Parameter"] + names, parameters),
    ]
    return ("Behavioural model", "\n".join(body))


def section_assumptions(data):
    rails = data["rails"]
    return ("Assumptions", "\n".join([
        "- Ground is the radio chip's ground plane, and the load and Lout are returned to it.",
        "- Every inductor is a lumped model with a Q of 10 at 4 GHz and lies outside the layout.",
        f"- The supply is fed through {rails['lbond'] * 1e9:g} nH and {rails['rbond']:g} ohm in the RF "
        "benches, and the source and load are 50 ohm.",
        "- Only the core is extracted, with capacitance only. The other four blocks are on their schematics.",
    ]))


def section_provenance(data):
    lines = []
    for name in CONFIGS:
        report = data["reports"][name]
        checks = ", ".join(f"{key} {check['status']}" for key, check in report["checks"].items()
                           if check.get("status") != "n/a")
        lines.append(f"- `{name}`: {report['verdict']} (signoff {report['version']}; {checks})")
    changed = sorted({item for name in CONFIGS for item in changed_inputs(data["reports"][name])})
    body = [
        f"Written by `scripts/datasheet.py` on {records.today()} from `{shown(data['signoff'])}`, "
        f"{records.tree_state()}.",
        "",
        "Verdicts of the run:",
        "",
    ] + lines + [
        "",
        ("Every input that the run recorded matches the tree." if not changed else
         "These inputs of the run differ from the tree: " + ", ".join(changed) + "."),
        "",
        "Records read:",
        "",
    ] + [f"- `{shown(path)}`, first line `{header.strip()}`" for path, header in data["records"]]
    return ("Source of this datasheet", "\n".join(body))


def document(data):
    description, diagram = data["readme"]
    sections = [section(data) for section in (section_pins, section_conditions, section_rows, section_curves,
                                              section_linearity, section_mismatch, section_crossings,
                                              section_levels, section_layout, section_model,
                                              section_assumptions, section_provenance)]
    parts = ["# pommel-front datasheet", "", description, "", diagram]
    for title, body in sections:
        if not body.strip():
            raise DatasheetError(f"section {title} came out empty")
        parts += ["", f"## {title}", "", body]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet of the LNA from a sign-off run and the records")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "lna_core.gds")
    args = parser.parse_args(argv)

    try:
        data = gather(args.signoff.resolve(), args.runs.resolve(), args.gds.resolve())
        text = document(data)
        plots = args.out / "plots"
        plots.mkdir(parents=True, exist_ok=True)
        for plot in (plot_sparam, plot_noise, plot_trim, plot_band_iip3, plot_mismatch, plot_layout):
            plot(data, plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {shown(args.out / 'datasheet.md')} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
