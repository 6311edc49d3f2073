import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
import numpy as np
import skrf
from scipy.constants import k as boltzmann

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
from layout import rules  # noqa: E402
from measure import common, power as power_post, sparam as sparam_post  # noqa: E402
from model import fit  # noqa: E402
from records import (NUMBER, RecordError, check_closing, check_commit, check_core_extracted,  # noqa: E402
                     leading_comments, load_config, markdown_table, number, read_crossings, read_figures, read_json,
                     read_report, read_run, read_text, read_values, record_origin, sha256, slug, table_cells, today,
                     tree_state, trim_code)
from results_table import limit  # noqa: E402
from block_map import BLANK_OK, BLOCKS, COLUMNS as BLOCK_MAP_COLUMNS, pair  # noqa: E402
from temperature import COLUMNS as TEMPERATURE_COLUMNS  # noqa: E402
from wake import (CLOSING as WAKE_CLOSING, COLUMNS as WAKE_COLUMNS, LATE, LONG_OFF_US, OFF_US, read_lines,  # noqa: E402
                  slowest)

CONFIGS = {"lna": "signoff/lna.toml", "lna_core": "signoff/lna_core.toml"}
PORTS = ["rfin", "rfout", "vdd", "vss", "iref", "trim0", "trim1", "trim2", "trim3", "en", "gain_lo"]
BAND = (3.1e9, 4.8e9)
SPOT = 4e9
GDS_INPUT = "build/gds/lna_core.gds"
MODEL_BENCHES = {"model", "modelfit"}
MODEL_FIGURES = ["iip3_error_db", "model_iip3_dbm", "transistor_iip3_dbm", "model_s21_db", "transistor_s21_db",
                 "model_nf_db", "transistor_nf_db"]
DPI = 90
NF_AGREEMENT = 0.005             # dB between noise.dat at 4 GHz and the run's nf figure
BLOCK_MAP = "block_map.csv"       # block_map_start.csv is the same record of an earlier circuit
MAP_TEXT = ["corner", "kind", "name"]
MAP_SHARES = [*BLOCKS, "sum"]
SUM_AGREEMENT = 1e-4             # of the summed magnitudes, since the record keeps six digits
IIP3_AGREEMENT = 0.01            # dB between a row's iip3_dbm and its k3
TT_MISMATCH = "mismatch_tt.txt"
POWER_ROWS = ["off_current", "off_current_tt", "wake_time"]
LOW_GAIN_ROWS = ["s21_lo", "s11_lo", "iip3_lo", "nf_lo"]
CURVE_CORNER = "tt"
WAKE_PLOTS = ["tt", "ss_hot"]
WAKE_TRACES = 3                  # slowest lines drawn under the supply current
WAKE_AGREEMENT = 1e-3            # ns, as power_lines.csv keeps four decimals
STEP_AGREEMENT = 1e-4            # dB between the two sweeps and the s21_lo and s11_lo figures
WAKE_RECORD = "wake.csv"
FOLDER = re.compile(r"(?<![\w.:/-])(?:/[\w.-]+|build)(?:/[\w.-]+)*/")  # an absolute folder or one under build/

LABELS = {
    "tone_dbm": "Tone (dBm)",
    "freq_ghz": "Frequency (GHz)",
    "iip3_dbm": "IIP3 (dBm)",
    "iip3_low_dbm": "IIP3 low (dBm)",
    "iip3_high_dbm": "IIP3 high (dBm)",
    "im3_dbc": "IM3 (dBc)",
    "gain_db": "Gain (dB)",
    "model_iip3_dbm": "Model IIP3 (dBm)",
    "cubic_phase_deg": "Cubic phase (deg)",
    "aux_gm_id": "Aux gm/ID (1/V)",
    "aux_unit_ua": "Aux unit current (uA)",
}


# FORMATTING
def fmt(value):
    if value is None:
        return ""
    return f"{value:.2f}" if abs(value) >= 0.01 or value == 0 else f"{value:.2g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def run_name(data):
    return f"the sign-off run of {data['run']['date']} on commit {data['run']['commit']}"


# READING
def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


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
        raise RecordError(f"{path}: the spec check lists no row")
    return verdicts


def read_network(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise RecordError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2:
        raise RecordError(f"{path}: {network.nports} ports, expected 2")
    if network.f.min() > BAND[0] or network.f.max() < BAND[1]:
        raise RecordError(f"{path} does not cover 3.1 to 4.8 GHz")
    return network


def read_noise(path):
    try:
        frequency, vectors = common.read_table(path, "frequency", real=["inoise_spectrum"])
    except common.MeasureError as error:
        raise RecordError(f"{path}: {error}") from None
    if frequency.min() > BAND[0] * (1 + 1e-6) or frequency.max() < BAND[1] * (1 - 1e-6):
        raise RecordError(f"{path} spans {frequency.min() / 1e9:.3g} to {frequency.max() / 1e9:.3g} GHz, "
                          "not the band 3.1 to 4.8 GHz (benches/noise.sp must sweep the band)")
    density = vectors["inoise_spectrum"]
    if (density <= 0).any():
        raise RecordError(f"{path} holds a noise density that is not positive")
    return frequency, 10 * np.log10(density**2 / (4 * boltzmann * 290 * 50))


def at_spot(frequency, figure, path):
    match = np.flatnonzero(abs(frequency - SPOT) <= 1e-6 * SPOT)
    if match.size == 0:
        raise RecordError(f"{path} has no point at 4 GHz")
    return float(figure[match[0]])


def read_model(path, corner, code):
    record = read_json(path)
    if not isinstance(record, dict):
        raise RecordError(f"{path}: not a JSON object")
    if record.get("corner") != corner:
        raise RecordError(f"{path}: corner {record.get('corner')!r}, expected {corner!r}")
    if record.get("code") != code:
        raise RecordError(f"{path}: code {record.get('code')!r}, the committed code is {code}")
    params, figures = record.get("params"), record.get("figures")
    if not isinstance(params, dict) or not params:
        raise RecordError(f"{path}: no params object")
    if not isinstance(figures, dict):
        raise RecordError(f"{path}: no figures object")
    for group, names in (("params", list(params)), ("figures", MODEL_FIGURES)):
        for name in names:
            value = record[group].get(name)
            if not finite(value):
                raise RecordError(f"{path}: {group}.{name} is {'missing' if value is None else repr(value)}")
    return record


def subckt_ports(path):
    match = re.search(r"^\.subckt\s+lna\s+(.+)$", read_text(path), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RecordError(f"{path} has no '.subckt lna' line")
    return match.group(1).split()


def read_rails(path, reference):
    # The bond wire from the supply fixture, the reference from the feed's input branch
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = {}
    for source, name, element in ((reference, "iref", r"IREFIN\s+\S+\s+0"), (path, "lbond", r"Lbond\s+\S+\s+\S+"),
                                  (path, "rbond", r"Rbond\s+\S+\s+\S+")):
        match = re.search(rf"^{element}\s+({NUMBER})(meg|[fpnumkg]?)\s*$", read_text(source), re.MULTILINE | re.IGNORECASE)
        if not match:
            raise RecordError(f"{source} has no readable {name} line")
        found[name] = float(match.group(1)) * scale[match.group(2).lower()]
    return found


def origin_words(origin):
    return f"on {origin['date']} at {origin['tree'].removeprefix('tree: ')}"


def find_record(runs, pattern, other_than=()):
    found = sorted(path for path in runs.glob(pattern) if path.name not in other_than)
    if len(found) != 1:
        listed = ", ".join(path.name for path in found) or "none"
        besides = f" besides {', '.join(other_than)}" if other_than else ""
        raise RecordError(f"{runs} must hold exactly one record {pattern}{besides}, and holds {listed}")
    return found[0]


# BLOCK MAP RECORD
def read_block_map(path, code):
    numeric = [name for name in BLOCK_MAP_COLUMNS if name not in MAP_TEXT and name not in BLANK_OK]
    optional = "^(?:" + "|".join(BLANK_OK) + ")$"
    return block_map_figures(read_figures(path, numeric, MAP_TEXT, optional), path, code)


def block_map_figures(found, path, code):
    origin = record_origin(found["comments"], path, code)
    partial = [line for line in found["comments"] if line.startswith("No figures for")]
    if partial:
        raise RecordError(f"{path}: {partial[0]}")
    corners = {}
    for corner in dict.fromkeys(row["corner"] for row in found["rows"]):
        corners[corner] = map_corner([row for row in found["rows"] if row["corner"] == corner], corner, path)
    return {"name": found["name"], "first": found["first"], "origin": origin, "corners": corners}


def cubic(row):
    return complex(row["k3_real"], row["k3_imag"])


def map_corner(rows, corner, path):
    wholes = sorted((row for row in rows if row["kind"] == "whole" and row["name"] == "v(rfout)"),
                    key=lambda row: row["product_ghz"])
    if not wholes:
        raise RecordError(f"{path} has no whole-LNA row at {corner}")
    # The worse product has the larger cubic, and a tie goes to the lower product, as in the record's own summary.
    whole = max(wholes, key=lambda row: abs(cubic(row)))
    product = whole["product_ghz"]

    def one(kind, name):
        found = [row for row in rows if row["kind"] == kind and row["name"] == name
                 and abs(row["product_ghz"] - product) < 1e-6]
        if len(found) != 1:
            raise RecordError(f"{path} has {len(found)} rows '{kind},{name}' at {corner} and {product:g} GHz, "
                              "expected 1")
        return found[0]

    shares = {name: one("block", name) for name in MAP_SHARES}
    shares["whole"] = whole
    in_situ = {block: cubic(one("in_situ", block)) for block in BLOCKS}
    for name, row in shares.items():
        if row["iip3_dbm"] is None:
            raise RecordError(f"{path} gives no iip3_dbm for {name} at {corner}")
        if abs(row["iip3_dbm"] - fit.iip3_dbm(cubic(row))) > IIP3_AGREEMENT:
            raise RecordError(f"{path} gives iip3_dbm {row['iip3_dbm']:g} for {name} at {corner}, "
                              f"but its k3 gives {fit.iip3_dbm(cubic(row)):.4g}")
    k3 = {name: cubic(row) for name, row in shares.items()}
    check_sum(k3["sum"], [k3[block] for block in BLOCKS], f"{path}: the block shares at {corner}")
    check_sum(k3["whole"], list(in_situ.values()), f"{path}: the in-situ shares at {corner}")
    return {"product_ghz": product, "k3": k3, "iip3": {name: row["iip3_dbm"] for name, row in shares.items()},
            "in_situ": in_situ}


def check_sum(total, parts, what):
    if abs(sum(parts) - total) > SUM_AGREEMENT * (1 + sum(abs(part) for part in parts)):
        raise RecordError(f"{what} add up to {sum(parts):.4f}, not to {total:.4f}")


# MISMATCH AT THE WORST CORNER
def read_mismatch_corner(runs, code):
    path = find_record(runs, "mismatch_*.txt", [TT_MISMATCH])
    corner = path.stem.removeprefix("mismatch_")
    text = read_text(path)
    origin = record_origin(leading_comments(text), path, code)
    if f" at {corner} over mismatch," not in text.partition("\n")[0]:
        raise RecordError(f"{path} does not open as the mismatch record of {corner}")
    check_closing(text, path, "Every sample gave its figures")
    try:
        check_core_extracted(text)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    summary = markdown_table(text, "| Figure |", path)
    if table_cells(summary[0])[1:2] != [corner]:
        raise RecordError(f"{path}: the summary table's first column is not {corner}")

    samples = read_figures(runs / f"mismatch_{corner}.csv", ["sample", "iip3_dbm"], ["status"])
    if samples["skipped"]:
        raise RecordError(f"{samples['name']} holds {len(samples['skipped'])} samples without a figure")
    if record_origin(samples["comments"], runs / samples["name"], code)["date"] != origin["date"]:
        raise RecordError(f"{samples['name']} and {path.name} were written by different runs")
    return {"corner": corner, "name": path.name, "first": text.splitlines()[0], "origin": origin, "table": summary,
            "samples": samples}


# TEMPERATURE SWEEP
def read_temperature(runs, code):
    path = find_record(runs, "temperature_*.txt")
    text = read_text(path)
    comments = leading_comments(text)
    origin = record_origin(comments, path, code)
    conditions = re.match(r"Temperature sweep at (.+?), lna_core extracted,", comments[0])
    if not conditions:
        raise RecordError(f"{path} does not open as a temperature sweep")
    check_closing(text, path, "Every bench gave its figures")

    lines = markdown_table(text, "| Temp (C) |", path)
    header = table_cells(lines[0])
    expected = ["Temp (C)", *[figure for _, figure in TEMPERATURE_COLUMNS]]
    if header != expected:
        raise RecordError(f"{path}: the table has columns {', '.join(header)}, expected {', '.join(expected)}")
    rows = []
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != len(header):
            raise RecordError(f"{path}: the row {line!r} has {len(cells)} cells, expected {len(header)}")
        try:
            values = [number(cell) for cell in cells]
        except RecordError as error:
            raise RecordError(f"{path}, row {line!r}: {error}") from None
        rows.append({"cells": dict(zip(header, cells)), "values": dict(zip(header, values))})
    temperatures = [row["values"]["Temp (C)"] for row in rows]
    if len(set(temperatures)) != len(temperatures):
        raise RecordError(f"{path} repeats a temperature")
    return {"name": path.name, "first": text.splitlines()[0], "origin": origin, "conditions": conditions.group(1),
            "columns": header, "rows": rows}


# MODES
def corner_values(data, name):
    # The row's one figure at each corner, which must be there wherever the row is bound
    found = [row for row in data["rows"] if row["config"] == "lna" and row["spec"]["name"] == name]
    if len(found) != 1:
        raise RecordError(f"signoff/lna.toml has {len(found)} rows {name}, expected 1")
    row = found[0]
    bound_at = row["spec"].get("corners", [corner["name"] for corner in data["corners"]])
    values = {}
    for value in row["values"]:
        corner = value["where"].split()[0]
        if corner not in bound_at:
            continue  # signoff sim --corner runs every row at the corners that it names
        if corner in values:
            raise RecordError(f"lna/spec/values.csv has two {name} figures at {corner}")
        values[corner] = value
    missing = [corner for corner in bound_at if corner not in values]
    if missing:
        raise RecordError(f"lna/spec/values.csv has no {name} figure at {', '.join(missing)}")
    return row, values


def read_power_run(folder, wake_ns):
    # One corner's power-down run, tied to the run's wake_time figure through its slowest signal
    try:
        steps = common.read_values(folder / "steps.txt", power_post.STEP_KEYS)
        time, vectors = common.read_table(folder / "power.dat", "time", real=[power_post.SUPPLY])
    except common.MeasureError as error:
        raise RecordError(f"{folder}: {error}") from None
    lines = read_lines(folder / "power_lines.csv")
    absent = [row["signal"] for row in lines if row["signal"] not in vectors]
    if absent:
        raise RecordError(f"{folder / 'power.dat'} has no column {', '.join(absent)} of power_lines.csv")
    last = slowest(lines)
    if abs(last["wake_ns"] - wake_ns) > WAKE_AGREEMENT:
        raise RecordError(f"{folder / 'power_lines.csv'} gives {last['wake_ns']:g} ns at most against wake_time "
                          f"{wake_ns:g} ns in values.csv, so it is not from this run")
    trace = vectors[last["signal"]]
    band_width = power_post.options().get_default("band")
    settled = power_post.settling(time, trace, trace[0], band_width, steps["t_on"])
    if settled is None or abs(1e9 * settled - wake_ns) > WAKE_AGREEMENT:
        found = "no settling" if settled is None else f"{1e9 * settled:g} ns"
        raise RecordError(f"{folder / 'power.dat'} gives {found} for {last['signal']} against wake_time "
                          f"{wake_ns:g} ns in values.csv")
    return {"t_on": steps["t_on"], "off_us": 1e6 * (steps["t_on"] - steps["t_off"]), "time": time,
            "vectors": vectors, "lines": sorted(lines, key=lambda row: -row["wake_ns"])}


def read_low_gain(data):
    spec = data["signoff"] / "lna" / "spec"
    settings = sparam_post.options().parse_args([])
    _, steps = corner_values(data, "s21_lo")
    _, matches = corner_values(data, "s11_lo")
    sweeps = {}
    for corner, high in data["networks"].items():
        path = spec / "sparam" / corner / "sparam_lo.s2p"
        low = read_network(path)
        try:
            high_figures, low_figures = (sparam_post.figures(network, settings) for network in (high, low))
        except common.MeasureError as error:
            raise RecordError(f"{path}: {error}") from None
        checks = (("s21_lo", high_figures["s21_4g_db"] - low_figures["s21_4g_db"], steps),
                  ("s11_lo", low_figures["s11_max_db"], matches))
        for name, value, found in checks:
            if corner in found and abs(value - found[corner]["value"]) > STEP_AGREEMENT:
                raise RecordError(f"{path} and sparam.s2p give {value:.4f} dB for {name} at {corner} against "
                                  f"{found[corner]['value']:.4f} dB in values.csv, so they are not from this run")
        sweeps[corner] = {"network": low, "s21_high_db": high_figures["s21_4g_db"],
                          "s21_low_db": low_figures["s21_4g_db"]}

    _, noise = corner_values(data, "nf_lo")
    if CURVE_CORNER not in noise:
        raise RecordError(f"lna/spec/values.csv has no nf_lo figure at {CURVE_CORNER}")
    path = spec / "noise" / slug(noise[CURVE_CORNER]["where"]) / "noise.dat"
    frequency, figure = read_noise(path)
    if abs(at_spot(frequency, figure, path) - noise[CURVE_CORNER]["value"]) > NF_AGREEMENT:
        raise RecordError(f"{path} gives {at_spot(frequency, figure, path):.3f} dB at 4 GHz against nf_lo "
                          f"{noise[CURVE_CORNER]['value']:.3f} dB in values.csv, so it is not from this run")
    return {"sweeps": sweeps, "noise": (frequency, figure)}


def read_modes(data):
    for name in POWER_ROWS + LOW_GAIN_ROWS:
        corner_values(data, name)
    _, wakes = corner_values(data, "wake_time")
    spec = data["signoff"] / "lna" / "spec"
    runs = {corner: read_power_run(spec / "power" / slug(value["where"]), value["value"])
            for corner, value in wakes.items()}
    absent = [corner for corner in WAKE_PLOTS if corner not in runs]
    if absent:
        raise RecordError(f"the run has no power-down run at {', '.join(absent)} for the wake-up plot")
    return {"power": runs, "low_gain": read_low_gain(data)}


def read_wake_record(runs, code, names):
    path = runs / WAKE_RECORD
    text_columns = ["case", "corner", "slowest"]
    numeric = [name for name in WAKE_COLUMNS if name not in text_columns and name != "status"]
    found = read_figures(path, numeric, text_columns)
    if found["skipped"]:
        raise RecordError(f"{path} holds {len(found['skipped'])} runs without a figure")
    origin = record_origin(found["comments"], path, code)
    summary = runs / "wake.txt"
    text = read_text(summary)
    check_closing(text, summary, WAKE_CLOSING)
    if record_origin(leading_comments(text), summary, code)["date"] != origin["date"]:
        raise RecordError(f"{WAKE_RECORD} and wake.txt were written by different runs")

    rows = found["rows"]
    plain = {row["corner"] for row in rows if row["off_us"] == OFF_US and not row["discharged"]}
    missing = [name for name in names if name not in plain]
    if missing:
        raise RecordError(f"{path} has no run of {OFF_US} us off at {', '.join(missing)}")
    special = {}
    for kind, test in (("discharged", lambda row: row["discharged"] == 1),
                       ("long", lambda row: row["off_us"] == LONG_OFF_US and not row["discharged"])):
        chosen = [row for row in rows if test(row)]
        if len(chosen) != 1:
            raise RecordError(f"{path} has {len(chosen)} {kind} runs, expected 1")
        special[kind] = chosen[0]
    return {"name": WAKE_RECORD, "first": found["first"], "origin": origin, "rows": rows, **special}


# INPUTS
def gather(signoff, runs, gds, block_map=BLOCK_MAP):
    data = {"signoff": signoff, "runs": runs, "gds": gds, "records": []}
    data["configs"] = {name: load_config(path) for name, path in CONFIGS.items()}
    data["corners"] = data["configs"]["lna"]["corner"]
    names = [corner["name"] for corner in data["corners"]]
    data["code"] = trim_code()

    data["reports"] = {name: read_report(signoff / name / "report.json") for name in CONFIGS}
    data["values"] = {name: read_values(signoff / name / "spec" / "values.csv") for name in CONFIGS}
    data["rows"] = spec_rows(data)

    data["run"] = read_run(signoff / "ci_run.txt")
    data["tracked"] = check_commit(data["reports"].values(), data["run"]["commit"], signoff / "ci_run.txt")
    check_gds(gds, data["reports"]["lna_core"])

    spec = signoff / "lna" / "spec"
    data["networks"] = {corner: read_network(spec / "sparam" / corner / "sparam.s2p") for corner in names}
    data["noise"] = {}
    nf = {value["where"]: value["value"] for value in data["values"]["lna"] if value["row"] == "nf"}
    for corner in names:
        path = spec / "noise" / corner / "noise.dat"
        frequency, figure = read_noise(path)
        if corner in nf and abs(at_spot(frequency, figure, path) - nf[corner]) > NF_AGREEMENT:
            raise RecordError(f"{path} gives {at_spot(frequency, figure, path):.3f} dB at 4 GHz against "
                              f"nf {nf[corner]:.3f} dB in values.csv, so it is not from this run")
        data["noise"][corner] = (frequency, figure)
    data["modes"] = read_modes(data)
    data["models"] = {corner: read_model(spec / "model" / corner / "model_params.json", corner, data["code"])
                      for corner in names}

    data["trim"] = record(data, "trim_tt.csv", ["code", "iip3_dbm"], ["status"])
    data["sweep"] = record(data, "model_sweep.csv", ["code", "freq_ghz", "iip3_dbm"], ["corner"])
    data["mismatch"] = record(data, "mismatch_tt.csv", ["sample", "iip3_dbm"], ["status"])
    data["mismatch_table"] = markdown_table(record_text(data, "mismatch_tt.txt"), "| Figure |",
                                            runs / "mismatch_tt.txt")
    data["crossings"] = read_crossings(record_text(data, "crossings.txt"), runs / "crossings.txt")
    data["block_map"] = read_block_map(runs / block_map, data["code"])
    data["mismatch_corner"] = read_mismatch_corner(runs, data["code"])
    data["temperature"] = read_temperature(runs, data["code"])
    data["wake"] = read_wake_record(runs, data["code"], names)
    worst = data["mismatch_corner"]
    data["records"] += [(block_map, data["block_map"]["first"]), (worst["name"], worst["first"]),
                        (worst["samples"]["name"], worst["samples"]["first"]),
                        (data["temperature"]["name"], data["temperature"]["first"]),
                        (data["wake"]["name"], data["wake"]["first"])]
    data["levels"] = record(data, "levels_tt.csv", ["tone_dbm", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_dbc",
                                                    "model_iip3_dbm"], optional="slope")
    data["spot"] = record(data, "spot_tt.csv", ["freq_ghz", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db",
                                                "model_iip3_dbm"])
    check_sweep(data, names)

    ports = subckt_ports(ROOT / "circuits" / "lna.spice")
    if ports != PORTS:
        raise RecordError(f"circuits/lna.spice has ports {' '.join(ports)}, the pin table knows {' '.join(PORTS)}")
    data["rails"] = read_rails(ROOT / "benches" / "rails.inc", ROOT / "benches" / "reference.inc")
    data["readme"] = readme()
    data["layout"] = layout_figures(gds, data["reports"]["lna_core"])
    return data


def record(data, name, numeric, text=(), optional=None):
    found = read_figures(data["runs"] / name, numeric, text, optional)
    data["records"].append((name, found["first"]))
    return found


def record_text(data, name):
    text = read_text(data["runs"] / name)
    if not text.strip():
        raise RecordError(f"{data['runs'] / name} is empty")
    data["records"].append((name, text.splitlines()[0]))
    return text


def check_sweep(data, names):
    rows = data["sweep"]["rows"]
    for corner in names:
        committed = [row for row in rows if row["corner"] == corner and row["code"] == data["code"]]
        if len({row["freq_ghz"] for row in committed}) < 2:
            raise RecordError(f"runs/model_sweep.csv has no band sweep at {corner} for code {data['code']}")
    if not [row for row in rows if row["corner"] == "tt" and abs(row["freq_ghz"] - SPOT / 1e9) < 1e-6]:
        raise RecordError("runs/model_sweep.csv has no row at tt and 4.0 GHz")


def readme():
    match = re.search(r"^# [^\n]+\n+(.+?)\n+(```\n.+?\n```)", read_text(ROOT / "README.md"), re.DOTALL)
    if not match:
        raise RecordError("README.md has no description and block diagram under its title")
    return match.group(1).strip(), match.group(2)


def check_gds(gds, report):
    if not gds.is_file():
        raise RecordError(f"{gds} is missing (make layout writes it)")
    recorded = report["inputs"].get(GDS_INPUT)
    if recorded is None:
        raise RecordError(f"lna_core/report.json records no digest of {GDS_INPUT}, so {gds} can't be tied to the run")
    if sha256(gds) != recorded:
        raise RecordError(f"{gds} is not the GDS that the sign-off run read "
                          f"(its sha256 differs from {GDS_INPUT} in lna_core/report.json)")


def layout_figures(gds, report):
    try:
        top = rules.load(gds, "lna_core")
        tie, _ = rules.tie_distance(top)
        spaces = [(rule, rules.wide_space(top, rule)) for rule in rules.SPACE_RULES]
    except rules.LayoutError as error:
        raise RecordError(str(error)) from None
    (x0, y0), (x1, y1) = top.bounding_box()
    area = report["figures"].get("lna_core.area_um2")
    if not finite(area) or area <= 0:
        raise RecordError(f"lna_core/report.json has {area!r} for the figure lna_core.area_um2")
    wiring = report["figures"].get("lna_core.wiring_fF")
    if wiring is not None and not finite(wiring):
        raise RecordError(f"lna_core/report.json has {wiring!r} for the figure lna_core.wiring_fF")
    return {"tie": tie, "spaces": spaces, "width": x1 - x0, "height": y1 - y0, "area": area, "wiring": wiring}


def spec_rows(data):
    rows = []
    for name, config in data["configs"].items():
        benches = {bench["name"] for bench in config["bench"]}
        values = data["values"][name]
        verdicts = row_verdicts(data["reports"][name], f"{name}/report.json")
        known = {spec["name"] for spec in config["spec"]}
        stray = sorted({value["row"] for value in values} - known)
        if stray:
            raise RecordError(f"{name}/spec/values.csv holds rows that signoff/{name}.toml lacks: {', '.join(stray)}")
        for spec in config["spec"]:
            found = [value for value in values if value["row"] == spec["name"]]
            verdict = verdicts.get(spec["name"])
            if verdict is None:
                raise RecordError(f"{name}/report.json gives no verdict for row {spec['name']}")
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
        if value["netlist"] not in ("schematic", "layout"):
            kinds.add(value["netlist"])
            continue
        # signoff writes 'schematic' while any cell of the bench is, and 'layout' for lna_core's own
        # deck, which holds the undrawn blocks as well, so the run's cells tell.
        head = read_text(folder / bench / slug(value["where"]) / "cells.spice")[:2000]
        kinds.add("core extracted" if "lna_core, extracted by Magic" in head else value["netlist"])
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


def signal_label(name):
    # v(xdut.xgain.g_aux) -> xgain.g_aux
    return re.sub(r"^v\((?:xdut\.)?(.+)\)$", r"\1", name)


def plot_wake(data, out):
    runs = data["modes"]["power"]
    figure, axes = plt.subplots(2, len(WAKE_PLOTS), figsize=(8, 4.6), sharex=True, squeeze=False,
                                constrained_layout=True)
    for column, corner in enumerate(WAKE_PLOTS):
        run = runs[corner]
        time = 1e9 * (run["time"] - run["t_on"])
        shown = time >= -100
        current, voltage = axes[0][column], axes[1][column]
        current.plot(time[shown], -1e3 * run["vectors"][power_post.SUPPLY][shown], color="k", linewidth=1)
        traced = [row for row in run["lines"] if row["signal"] != power_post.SUPPLY][:WAKE_TRACES]
        for row in traced:
            voltage.plot(time[shown], run["vectors"][row["signal"]][shown], linewidth=1,
                         label=f"{signal_label(row['signal'])}, {row['wake_ns']:.0f} ns")
        for axis in (current, voltage):
            axis.axvline(run["lines"][0]["wake_ns"], color="0.4", linewidth=0.8, linestyle=":")
            axis.axvline(bound(data, "wake_time", "max"), color="k", linewidth=0.8, linestyle="--")
            axis.grid(True, linewidth=0.3)
        current.set_title(corner, fontsize=9)
        voltage.set_xlabel("time from en rising (ns)")
        voltage.legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylabel("supply current (mA)")
    axes[1][0].set_ylabel("line (V)")
    figure.savefig(out / "wake.png", dpi=DPI)
    plt.close(figure)


def plot_low_gain(data, out):
    low_gain = data["modes"]["low_gain"]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), constrained_layout=True)
    sweeps = ((data["networks"][CURVE_CORNER], "high gain", "tab:blue"),
              (low_gain["sweeps"][CURVE_CORNER]["network"], "low gain", "tab:red"))
    for network, label, colour in sweeps:
        axes[0].plot(network.f / 1e9, network.s_db[:, 1, 0], color=colour, label=label)
        axes[1].plot(network.f / 1e9, network.s_db[:, 0, 0], color=colour, label=label)
    for (frequency, nf), (_, label, colour) in zip((data["noise"][CURVE_CORNER], low_gain["noise"]), sweeps):
        axes[2].plot(frequency / 1e9, nf, color=colour, label=label)
    for axis, title, level in zip(axes, ["S21 (dB)", "S11 (dB)", "NF (dB)"],
                                  [None, bound(data, "s11_lo", "max"), bound(data, "nf_lo", "max")]):
        axis.set_title(f"{title} at {CURVE_CORNER}", fontsize=9)
        if level is not None:
            axis.axhline(level, color="k", linewidth=0.8, linestyle="--")
    band(axes[0])
    band(axes[1])
    band(axes[2], BAND[0] / 1e9, BAND[1] / 1e9)
    axes[0].set_ylim(-10, 20)
    axes[1].set_ylim(-30, 0)
    axes[0].legend(fontsize=7)
    figure.savefig(out / "low_gain.png", dpi=DPI)
    plt.close(figure)


def model_curve(data, corner, code=None, freq=None):
    return [row for row in data["sweep"]["rows"] if row["corner"] == corner
            and (code is None or row["code"] == code) and (freq is None or abs(row["freq_ghz"] - freq) < 1e-6)]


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
    worst = data["mismatch_corner"]
    sets = [("tt", [row["iip3_dbm"] for row in data["mismatch"]["rows"]]),
            (worst["corner"], [row["iip3_dbm"] for row in worst["samples"]["rows"]])]
    bins = np.histogram_bin_edges(np.concatenate([values for _, values in sets]), bins=12)
    for (corner, values), colour in zip(sets, ["tab:blue", "tab:red"]):
        axis.hist(values, bins=bins, color=colour, alpha=0.6, label=f"{corner}, {len(values)} samples")
    axis.axvline(bound(data, "iip3", "min"), color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("IIP3 (dBm)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.savefig(out / "iip3_mismatch.png", dpi=DPI)
    plt.close(figure)


def arrow(axis, start, end, colour, style):
    axis.annotate("", xy=(end.real, end.imag), xytext=(start.real, start.imag),
                  arrowprops={"arrowstyle": "-|>", "color": colour, "linestyle": style, "linewidth": 1.2,
                              "shrinkA": 0, "shrinkB": 0})


def plot_block_map(data, out):
    corners = data["block_map"]["corners"]
    figure, axes = plt.subplots(1, len(corners), figsize=(2.1 * len(corners), 2.8), sharex=True, sharey=True,
                                squeeze=False, constrained_layout=True)
    colours = dict(zip(BLOCKS, ["tab:blue", "tab:orange", "tab:green"]))
    reach = [0.0]
    for axis, (corner, entry) in zip(axes[0], corners.items()):
        start = 0j
        for block in BLOCKS:
            end = start + entry["in_situ"][block]
            arrow(axis, start, end, colours[block], "-")
            reach += [abs(end.real), abs(end.imag)]
            start = end
        arrow(axis, 0j, entry["k3"]["whole"], "k", "--")
        axis.axhline(0, color="0.7", linewidth=0.5)
        axis.axvline(0, color="0.7", linewidth=0.5)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("Re k3 (1/V$^2$)", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.set_aspect("equal")
    # annotate draws outside the data limits, so the limits are set from the chain ends.
    extent = 1.1 * max(reach)
    axes[0][0].set_xlim(-extent, extent)
    axes[0][0].set_ylim(-extent, extent)
    axes[0][0].set_ylabel("Im k3 (1/V$^2$)", fontsize=7)
    handles = [Line2D([], [], color=colours[block], label=f"{block} in situ") for block in BLOCKS]
    handles.append(Line2D([], [], color="k", linestyle="--", label="whole LNA"))
    figure.legend(handles=handles, loc="outside lower center", ncol=len(handles), fontsize=7)
    figure.savefig(out / "block_map.png", dpi=DPI)
    plt.close(figure)


def plot_layout(data, out):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "plot.py"), str(data["gds"]), "--out",
                           str(out / "layout.png")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"layout/plot.py failed: {(done.stderr or done.stdout).strip()}")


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
    rows += [["`en`", "in", "enable, static CMOS level, high for on and low for power-down"],
             ["`gain_lo`", "in", "gain select, static CMOS level, high for low gain"]]
    return "Pins", [
        table(["Pin", "Direction", "Function"], rows),
        f"The trim code is set once and held. Code {data['code']} is the committed code (`benches/trim.inc`), "
        "chosen by the transistor two-tone at tt over all 16 codes with the core extracted.",
    ]


def section_conditions(data):
    corners = data["corners"]
    supply = [corner["vdd"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    rows = [[f"`{corner['name']}`", corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             " / ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))] for corner in corners]
    return "Operating conditions", [
        f"The part works from {min(supply):g} to {max(supply):g} V and from {min(temperature):g} to "
        f"{max(temperature):g} C. Every row is judged at the corners below, and the passives column gives the "
        "kit's resistor, capacitor and HBT corners.",
        table(["Corner", "Process", "VDD (V)", "Temp (C)", "res / cap / hbt"], rows),
        "Every row is taken with the RF source, the load and Lout all returned to the radio chip's ground plane, "
        "with no inductance between them and vss. A ground return of 0.2 nH between the source's ground and vss "
        "was seen to fail the input match and the stability factor, in runs that are not among the project's "
        "records.",
    ]


def spread_label(values):
    wheres = [value["where"].split() for value in values]
    corners = list(dict.fromkeys(where[0] for where in wheres))
    extras = [where[1:] for where in wheres if len(where) > 1]
    if extras and extras[0][0] == "sample":
        return f"{len(values)} samples at {', '.join(corners)}"
    if extras:
        # Name only the parameters that take more than one value, such as ripple_mhz beside a fixed ripple2_mhz.
        settings = [dict(item.split("=", 1) for item in extra) for extra in extras]
        swept = [name for name in settings[0] if len({setting.get(name) for setting in settings}) > 1]
        label = ", ".join(f"`{name}`" for name in swept or settings[0])
        return f"{len(corners)} corners x {len(values) // len(corners)} {label}"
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
    blocks = [
        f"The figures come from {run_name(data)} (lna {reports['lna']['verdict']}, "
        f"lna_core {reports['lna_core']['verdict']}, signoff {reports['lna']['version']}), at trim code "
        f"{data['code']}. Least and greatest are taken over every corner, mismatch sample and swept parameter of "
        "the row. The netlist column says whether the figure is taken with the core (M2, M3, M5, M6) extracted by "
        "Magic and the other blocks on their schematics, on the schematic alone, or on the Verilog-A model.",
        table(["Row", "What", "Limit", "Least", "Greatest", "Over", "Netlist", "Verdict"], rows),
    ]
    if open_items:
        blocks += ["Rows not met in this run:", "\n".join(open_items)]
    return "Specification", blocks


def section_curves(data):
    return "Curves", [
        "S21, S11 and S22 at every corner, with the band shaded and the limits dashed:",
        "![S-parameters at every corner](plots/sparam_corners.png)",
        "Noise figure over the band from `.noise` with a 290 K source (the `nf` row is the 4 GHz point):",
        "![Noise figure at every corner](plots/nf_band.png)",
    ]


def corner_cells(data, name, corners):
    row, values = corner_values(data, name)
    return row, [fmt(values[corner]["value"]) if corner in values else "" for corner in corners]


def section_modes(data):
    modes, record = data["modes"], data["wake"]
    corners = [corner["name"] for corner in data["corners"]]
    runs = modes["power"]
    sweeps = modes["low_gain"]["sweeps"]

    power_rows = []
    for name in POWER_ROWS:
        row, cells = corner_cells(data, name, corners)
        power_rows.append([f"`{name}`", limit(row["spec"]), *cells, row["netlist"], row["verdict"][0]])
    power_rows.append(["slowest signal", "", *[f"`{runs[corner]['lines'][0]['signal']}`" if corner in runs else ""
                                               for corner in corners], "", ""])

    gain_rows = []
    for name in LOW_GAIN_ROWS:
        row, cells = corner_cells(data, name, corners)
        gain_rows.append([f"`{name}`", limit(row["spec"]), *cells, row["netlist"], row["verdict"][0]])
    netlist_of_step = gain_rows[0][-2]
    for label, key in (("S21 at 4 GHz, high gain (dB)", "s21_high_db"), ("S21 at 4 GHz, low gain (dB)", "s21_low_db")):
        gain_rows.append([label, "", *[fmt(sweeps[corner][key]) for corner in corners], netlist_of_step, ""])

    off_us = runs[WAKE_PLOTS[0]]["off_us"]
    discharged, long = record["discharged"], record["long"]
    limit_ns = bound(data, "wake_time", "max")
    margin = limit_ns - discharged["wake_ns"]
    verdict = (f"which holds the {limit_ns:g} ns limit" if margin >= 0
               else f"which misses the {limit_ns:g} ns limit by {-margin:.0f} ns")
    changed = " with uncommitted changes that the record lists" if "uncommitted changes" in record["origin"]["tree"] else ""
    tail = discharged["record_ns"] - discharged["wake_ns"]
    late = (f" That signal enters its band {tail:.1f} ns before the record ends, so the figure is a lower bound."
            if tail < LATE * discharged["record_ns"] else "")
    modes_table = [
        ["High gain", "high", "low", "Normal operation. The rows without `_lo` in their names are judged in this mode."],
        ["Low gain", "high", "high", "A series RC to vss (3 pF, about 55 ohm, 20 um NMOS switch) on the CG output "
         "takes 8 to 9 dB ahead of M2, and a second one (about 75 ohm) on the gain stage output takes the rest "
         "ahead of the follower. The trim code found in high gain is held."],
        ["Power-down", "low", "either", "The iref pin is opened, vb_cg and vb_main are grounded, the gate of the sink "
         "M7 is parted from vn and grounded, and the DAC mirror is turned off. The bias rail and the cascode clamp "
         "are opened at their supply ends, so vb_cas keeps its charge."],
    ]
    return "Modes", [
        "Two static pins set the mode, at CMOS levels like the trim pins:",
        table(["Mode", "`en`", "`gain_lo`", "Operation"], modes_table),
        f"The power-down rows come from the power bench, which takes `en` low for {off_us:g} us and then high "
        "again, with the reference fed through a cascoded PMOS mirror from the supply pin, so that an open `iref` pin stops "
        "the feed. The off current counts that feed. The wake time runs from `en` rising until the supply current "
        "and every bias line stay within 1 % of their values at the operating point.",
        table(["Row", "Limit", *corners, "Netlist", "Verdict"], power_rows),
        "In the low-gain rows, `s21_lo` is the gain step at 4 GHz, the high-gain S21 less the low-gain S21, both "
        "taken from the same run of the S-parameter bench.",
        table(["Row", "Limit", *corners, "Netlist", "Verdict"], gain_rows),
        f"Supply current and the {WAKE_TRACES} slowest lines at {' and '.join(WAKE_PLOTS)} against the time from "
        "`en` rising (`spec/power/CORNER/power.dat` of the run). The dotted line marks the wake time and the dashed "
        "line the limit.",
        "![Wake-up at tt and ss_hot](plots/wake.png)",
        f"S21, S11 and NF at {CURVE_CORNER} in both modes, from `sparam.s2p`, `sparam_lo.s2p` and the low-gain noise "
        "run of the same run, with the low-gain limits dashed:",
        "![High and low gain](plots/low_gain.png)",
        f"Two further cases are kept as records in `runs/wake.txt` (written by `scripts/wake.py` on "
        f"{record['origin']['date']} at commit {record['origin']['commit']}{changed}, core extracted) and gate nothing. With every bias line shorted to vss "
        f"for the last 200 ns of the off time at {discharged['corner']}, the wake time is "
        f"{discharged['wake_ns']:.0f} ns, {verdict}, and `{discharged['slowest']}` is the slowest signal.{late} After "
        f"{long['off_us']:g} us off at {long['corner']}, the off current is {long['off_current_ua']:.2f} uA and the "
        f"wake time {long['wake_ns']:.0f} ns, and when `en` rises vb_cas is {long['vb_cas_shift_mv']:+.1f} mV and "
        f"g_cas {long['g_cas_shift_mv']:+.1f} mV from their on values.",
    ]


def section_linearity(data):
    best = max(data["trim"]["rows"], key=lambda row: row["iip3_dbm"])
    return "Linearity", [
        "IIP3 at tt and 4 GHz against the trim code, from the transistor two-tone with the core extracted "
        f"(`runs/trim_tt.csv`) and from the model (`runs/model_sweep.csv`). The best transistor code is "
        f"{int(best['code'])} at {fmt(best['iip3_dbm'])} dBm, and the dotted line marks the committed code "
        f"{data['code']}.",
        "![IIP3 against trim code](plots/iip3_trim.png)",
        "IIP3 of the model across the band at every corner, with the committed code as the line and the spread "
        "over all codes shaded. The triangles are the transistor spot checks at tt (`runs/spot_tt.csv`).",
        "![IIP3 across the band](plots/iip3_band.png)",
    ] + skipped_note(data["trim"], "codes")


def section_block_map(data):
    found = data["block_map"]
    names = [*MAP_SHARES, "whole"]
    labels = [*BLOCKS, "Sum", "Whole LNA"]
    cubics, intercepts = [], []
    for corner, entry in found["corners"].items():
        k3 = entry["k3"]
        gap = abs(k3["sum"] - k3["whole"]) / abs(k3["whole"])
        cubics.append([f"`{corner}`", f"{entry['product_ghz']:.2f}", *[pair(k3[name]) for name in names],
                       f"{100 * gap:.0f} %"])
        intercepts.append([f"`{corner}`", *[f"{entry['iip3'][name]:.2f}" for name in names]])
    return "Block map", [
        "The residual cubic of the whole LNA split by block with the core extracted, from "
        f"`runs/{found['name']}` (written by `scripts/block_map.py` {origin_words(found['origin'])}). "
        "Each cubic is k3 of y = G (x + k3 x^3) in 1/V^2, referred to the source EMF and taken at the worse IM3 "
        "product of the whole LNA at that corner. A block's share comes from its own block run, driven from the "
        "impedance of the block before it, and the whole LNA's from its two-tone.",
        table(["Corner", "Product (GHz)", *labels, "abs(sum - whole) / abs(whole)"], cubics),
        "The IIP3 that each cubic would give alone (dBm):",
        table(["Corner", *labels], intercepts),
        "The shares in situ are read between the probe nodes of the whole-LNA two-tone, so they add up to the whole "
        "LNA exactly. The plot chains them from the origin at each corner, and the dashed arrow is the whole LNA.",
        "![Shares of the residual cubic in situ](plots/block_map.png)",
    ]


def skipped_note(found, what):
    if not found["skipped"]:
        return []
    statuses = ", ".join(sorted({row.get("status", "") for row in found["skipped"]}))
    return [f"{len(found['skipped'])} {what} of `runs/{found['name']}` gave no figure ({statuses}) and are left out."]


def section_mismatch(data):
    return "Mismatch", [
        f"The two-tone at tt over {len(data['mismatch']['rows'])} fixed-seed mismatch samples with the core "
        "extracted (`runs/mismatch_tt.csv`). The summary is the record's own (`runs/mismatch_tt.txt`).",
        "![IIP3 over mismatch samples](plots/iip3_mismatch.png)",
        "\n".join(data["mismatch_table"]),
    ] + skipped_note(data["mismatch"], "samples") + mismatch_corner_blocks(data["mismatch_corner"])


def mismatch_corner_blocks(worst):
    return [
        f"The same two-tone at {worst['corner']} over {len(worst['samples']['rows'])} fixed-seed samples with the core "
        f"extracted (`runs/{worst['samples']['name']}`, written by `scripts/mismatch.py` "
        f"{origin_words(worst['origin'])}). Its samples are in the histogram above, and the summary with the tt "
        f"record beside it is the record's own (`runs/{worst['name']}`).",
        "\n".join(worst["table"]),
    ]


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
    outcome = ("Not met at the crossings: " + ", ".join(missed) + "." if missed
               else f"Every row bound at every corner is met at the {len(names)} crossings.")
    return "Crossings", [
        "Crossings of process, supply, temperature and passives outside the sign-off corners, from "
        "`runs/crossings.txt` with the core extracted. They are records and gate nothing.",
        table(list(crossings["crossings"][0]), definition),
        table(["Row", "Limit"] + names, rows),
        outcome + "\nRows bound at tt alone and the stretch rows are left out.",
    ]


def section_temperature(data):
    found = data["temperature"]
    header = [found["columns"][0]] + [LABELS.get(name, f"`{name}`") for name in found["columns"][1:]]
    rows = [[row["cells"][name] for name in found["columns"]]
            for row in sorted(found["rows"], key=lambda row: row["values"][found["columns"][0]])]
    return "Temperature", [
        f"The two-tone and the operating point at {found['conditions']} over temperature, with the core extracted "
        f"(`runs/{found['name']}`, written by `scripts/temperature.py` {origin_words(found['origin'])}). No row is "
        "judged at these temperatures, so the table is a record. The aux figures are the gm/ID and drain current of "
        "one aux unit.",
        table(header, rows),
    ]


def record_table(found, first):
    columns = [first] + [name for name in found["columns"] if name not in (first, "model_iip3_dbm")]
    columns.append("model_iip3_dbm")
    header = [LABELS.get(name, f"`{name}`") for name in columns]
    rows = [[fmt(row[name]) for name in columns] for row in sorted(found["rows"], key=lambda row: row[first])]
    return table(header, rows)


def section_levels(data):
    return "Tone level and band spot checks", [
        "The transistor two-tone at tt at three tone levels (`runs/levels_tt.csv`), with the low and high IM3 "
        "products, the IM3 slopes between levels and the model's IIP3 beside it:",
        record_table(data["levels"], "tone_dbm"),
        "The transistor two-tone at tt at spot frequencies across the band (`runs/spot_tt.csv`), with the model's "
        "IIP3 at each:",
        record_table(data["spot"], "freq_ghz"),
    ] + skipped_note(data["levels"], "levels") + skipped_note(data["spot"], "frequencies")


def section_layout(data):
    layout = data["layout"]
    checks = []
    for key, label in (("drc", "KLayout DRC"), ("lvs", "netgen LVS"), ("pex", "Magic extraction")):
        check = data["reports"]["lna_core"]["checks"].get(key)
        if not check:
            raise RecordError(f"lna_core/report.json has no {key} check")
        # Cut the run's folder from the check texts, because it names the machine that ran it.
        texts = "; ".join(FOLDER.sub("the run's ", item.get("text", "")) for item in check.get("items", []))
        checks.append([label, check["status"], texts or "no item"])
    measured = [["LU.b, N+ active to the nearest p+ tap", f"{layout['tie']:.2f} um", f"at most {rules.TIE_DISTANCE:g} um"]]
    empty = []
    for rule, space in layout["spaces"]:
        if space is None:
            empty.append(rule.name)
        else:
            measured.append([f"{rule.name}, {rule.layer} wider than {rule.width:g} um", f"{space:.2f} um",
                             f"at least {rule.space:g} um"])
    notes = []
    if empty:
        notes.append(f"The rules {', '.join(empty)} find no line wide enough to measure.")
    if layout["wiring"] is not None:
        notes.append(f"Extraction found {layout['wiring']:.1f} fF of wiring capacitance.")
    return "Layout", [
        f"Only the core (M2, M3, M5 and M6) is drawn. The cell is {layout['width']:.1f} x {layout['height']:.1f} um "
        f"with its substrate ring, {layout['area']:.0f} um2 by signoff's count.",
        "![lna_core layout](plots/layout.png)",
        table(["Check", "Status", "Result"], checks),
        "The two rule measurements of `layout/rules.py` on the same GDS:",
        table(["Rule", "Measured", "Limit"], measured),
    ] + (["\n".join(notes)] if notes else [])


def section_model(data):
    models = data["models"]
    names = list(models)
    params = list(models[names[0]]["params"])
    for corner in names[1:]:
        if list(models[corner]["params"]) != params:
            raise RecordError(f"model_params.json at {corner} names other parameters than at {names[0]}")
    accuracy = []
    for label, model, transistor in (("IIP3 (dBm)", "model_iip3_dbm", "transistor_iip3_dbm"),
                                     ("S21 (dB)", "model_s21_db", "transistor_s21_db"),
                                     ("NF (dB)", "model_nf_db", "transistor_nf_db")):
        for kind, key in (("model", model), ("transistors", transistor)):
            accuracy.append([f"{label}, {kind}"] + [fmt(models[corner]["figures"][key]) for corner in names])
    accuracy.append(["IIP3 error (dB)"] + [fmt(models[corner]["figures"]["iip3_error_db"]) for corner in names])
    parameters = [[f"`{name}`"] + [f"{models[corner]['params'][name]:.4g}" for corner in names] for name in params]
    return "Behavioural model", [
        f"The Verilog-A model is fitted at every corner to the transistor benches at code {data['code']} "
        "(`spec/model/CORNER/model_params.json` of the run). The model and the transistors at 4 GHz:",
        table(["Figure"] + names, accuracy),
        "Fitted parameters, SI units:",
        table(["Parameter"] + names, parameters),
    ]


def section_assumptions(data):
    rails = data["rails"]
    return "Assumptions", ["\n".join([
        "- Every inductor is a lumped model with a Q of 10 at 4 GHz and lies outside the layout.",
        f"- The supply is fed through {rails['lbond'] * 1e9:g} nH and {rails['rbond']:g} ohm in the RF "
        "benches, and the source and load are 50 ohm.",
        "- Only the core is extracted, with capacitance only. The other four blocks are on their schematics.",
    ])]


def section_provenance(data):
    verdicts = []
    for name in CONFIGS:
        report = data["reports"][name]
        checks = ", ".join(f"{key} {check['status']}" for key, check in report["checks"].items()
                           if check.get("status") != "n/a")
        verdicts.append(f"- `{name}`: {report['verdict']} (signoff {report['version']}; {checks})")
    tracked = data["tracked"]
    changed = [f"`{path}`" for path, digest in sorted(tracked.items())
               if not (ROOT / path).is_file() or sha256(ROOT / path) != digest]
    return "Source of this datasheet", [
        f"Written by `scripts/datasheet.py` on {today()} from {run_name(data)}, {tree_state()}.",
        "Verdicts of the run:",
        "\n".join(verdicts),
        f"The {len(tracked)} inputs of the run that git tracks are those of commit {data['run']['commit']}"
        + (", and each matches the tree." if not changed else f", and {', '.join(changed)} differ from the tree.")
        + " The layout figures come from the GDS that the run read.",
        "Records read:",
        "\n".join(f"- `runs/{name}`, first line `{first.strip()}`" for name, first in data["records"]),
    ]


def document(data):
    description, diagram = data["readme"]
    parts = ["# pommel-front datasheet", description, diagram]
    for section in (section_pins, section_conditions, section_rows, section_curves, section_modes, section_linearity,
                    section_block_map, section_mismatch, section_crossings, section_temperature, section_levels,
                    section_layout, section_model, section_assumptions, section_provenance):
        title, blocks = section(data)
        parts += [f"## {title}", *blocks]
    text = "\n\n".join(parts) + "\n"
    folder = FOLDER.search(text)
    if folder:
        raise RecordError(f"the datasheet would name the folder {folder.group()}, which belongs to one machine")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet of the LNA from a sign-off run and the records")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "lna_core.gds")
    parser.add_argument("--block-map", default=BLOCK_MAP, help="block map record in --runs")
    args = parser.parse_args(argv)

    try:
        data = gather(args.signoff.resolve(), args.runs.resolve(), args.gds.resolve(), args.block_map)
        text = document(data)
        plots = args.out / "plots"
        plots.mkdir(parents=True, exist_ok=True)
        for plot in (plot_sparam, plot_noise, plot_wake, plot_low_gain, plot_trim, plot_band_iip3, plot_block_map,
                     plot_mismatch, plot_layout):
            plot(data, plots)
    except (RecordError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {args.out / 'datasheet.md'} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
