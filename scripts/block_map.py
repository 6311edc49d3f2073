import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from records import ROOT, RecordError, bench_figures, check_core_extracted, finish, load_config, read_json, run_all, today, tree_state, trim_label, write_csv

from model import block_map

CONFIG = "runs/block_map.toml"
BENCH = "blockmap"
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_hot_wcs"]
TABLE = ROOT / "runs" / "block_map.csv"
SUMMARY = ROOT / "runs" / "block_map.txt"
SIDES = block_map.SIDES
BLOCKS = block_map.BLOCKS
SHARES = ["cg_stage", "gain_stage", "gain_input", "buffer", "buffer_input", "sum", "gain_and_buffer"]
COLUMNS = ["corner", "product_ghz", "kind", "name", "drive_gain", "k3_real", "k3_imag", "k3_abs", "phase_deg", "iip3_dbm", "twotone_iip3_dbm"]
BLANK_OK = ("drive_gain", "iip3_dbm", "twotone_iip3_dbm")
FITS = ["cg_open_gain", "gain_open_transfer", "gain_drive_v", "buffer_drive_v", "gain_source_error"]
GAP = {
    "split_at_gain_out": "split at gain_out: gain_stage read at gain_out plus the buffer alone, against the two in one run",
    "split_at_cg_out": "split at cg_out: cg_stage plus gain_stage and buffer in one run, against the whole LNA at the block tones",
    "tone_spacing": "tone spacing: the whole LNA at 3.95 and 4.05 GHz against 3.99 and 4.01 GHz, carried to the same product",
    "total": "sum of the three blocks less the whole LNA",
}
SHARE_LABELS = {
    "cg_stage": "cg_stage, block run",
    "gain_stage": "gain_stage at gain_out, block run",
    "gain_input": "of which at its input, gain_in",
    "buffer": "buffer, block run",
    "buffer_input": "of which at its input, buffer_in",
    "sum": "sum of the three blocks",
    "gain_and_buffer": "gain_stage and buffer at rfout, block run",
}


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="corner names, with commas between them (default: all five)")
    parser.add_argument("--jobs", type=int, default=3, help="signoff runs at once, one core each")
    return parser


def command(name):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", name, "--samples", "0", "-j", "1", "--out", f"build/blockmap/{name}"]


def run_folder(name):
    return ROOT / "build" / "blockmap" / name / "spec" / BENCH / name


# READING ONE RUN
def walk(data, keys):
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise RecordError(f"no entry {'/'.join(keys[:depth + 1])}")
        data = data[key]
    return data


def finite(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{label} is {value!r}, not a finite number")
    return float(value)


def number_at(data, *keys):
    return finite(walk(data, keys), "/".join(keys))


def cubic_at(data, *keys):
    value, label = walk(data, keys), "/".join(keys)
    if not isinstance(value, list) or len(value) != 2:
        raise RecordError(f"{label} is {value!r}, not a real and imaginary pair")
    return complex(finite(value[0], label), finite(value[1], label))


def parse_record(data, corner=None):
    if not isinstance(data, dict):
        raise RecordError("not a block map record")
    if corner is not None and data.get("corner") != corner:
        raise RecordError(f"the record is of corner {data.get('corner')!r}, not {corner}")
    side = walk(data, ["side"])
    if side not in SIDES:
        raise RecordError(f"side is {side!r}, not one of {', '.join(SIDES)}")
    nodes = walk(data, ["node_blocks"])
    if not isinstance(nodes, dict) or not nodes or any(block not in BLOCKS for block in nodes.values()):
        raise RecordError(f"node_blocks is {nodes!r}, not nodes each with one of {', '.join(BLOCKS)}")
    if "v(rfout)" not in nodes:
        raise RecordError("node_blocks holds no v(rfout)")
    code = number_at(data, "code")
    if code != int(code):
        raise RecordError(f"code is {code:g}, not a trim code")

    def each(key, names):
        return {s: {name: cubic_at(data, key, s, name) for name in names} for s in SIDES}

    record = {
        "corner": data.get("corner"),
        "vdd": number_at(data, "vdd"),
        "temp": number_at(data, "temp"),
        "code": int(code),
        "side": side,
        "node_blocks": nodes,
        "products": {s: number_at(data, "products_hz", s) for s in SIDES},
        "block_products": {s: number_at(data, "block_products_hz", s) for s in SIDES},
        "drive_gain": {name: number_at(data, "drive_gain", name) for name in SHARES if name != "sum"},
        "shares": each("shares", SHARES),
        "nodes": each("nodes", nodes),
        "steps": each("steps", nodes),
        "in_situ": each("in_situ", BLOCKS),
        "nodes_block_tones": each("nodes_block_tones", nodes),
        "in_situ_block_tones": each("in_situ_block_tones", BLOCKS),
        "account": each("account", GAP),
        "fits": {name: number_at(data, "fits", name) for name in FITS},
    }
    for key in ("whole", "whole_block_tones"):
        record[key] = {s: number_at(data, key, f"iip3_{s}_dbm") for s in SIDES}
        record[key]["worse"] = number_at(data, key, "iip3_dbm")
    for s in SIDES:
        shares = record["shares"][s]
        total = sum(shares[name] for name in BLOCKS)
        if abs(shares["sum"] - total) > 1e-6 * (1 + abs(total)):
            raise RecordError(f"shares/{s}/sum is {shares['sum']:.6g}, but the blocks add up to {total:.6g}")
    return record


def read_record(path, corner=None):
    data = read_json(path)
    try:
        return data, parse_record(data, corner)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None


def check_printed(figures, data):
    # The figures signoff printed must be those of the record read, so that a record is never
    # taken from another run's folder.
    for name, value in block_map.printed(data).items():
        if name not in figures:
            raise RecordError(f"signoff printed no {name}")
        if abs(figures[name] - value) > 1e-4 * abs(value) + 1e-6:
            raise RecordError(f"signoff printed {name}={figures[name]:g}, but the record holds {value:.6g}")


def check_corner(record, corner):
    differ = [key for key in ("vdd", "temp") if abs(record[key] - float(corner[key])) > 1e-9]
    if differ:
        raise RecordError(f"the record ran at {', '.join(f'{key} {record[key]:g}' for key in differ)}, not at corner {corner['name']}")


# CSV ROWS
def row(corner, product, kind, name, k3, drive="", twotone="", intercept=True):
    found = block_map.describe(k3)
    return {
        "corner": corner,
        "product_ghz": product / 1e9,
        "kind": kind,
        "name": name,
        "drive_gain": drive,
        "k3_real": found["real"],
        "k3_imag": found["imag"],
        "k3_abs": found["magnitude"],
        "phase_deg": found["phase_deg"],
        "iip3_dbm": found["iip3_dbm"] if intercept else "",
        "twotone_iip3_dbm": twotone,
    }


def table_rows(corner, record):
    rows = []
    for s in SIDES:
        product, wide = record["products"][s], record["block_products"][s]
        for name in SHARES:
            rows.append(row(corner, product, "block", name, record["shares"][s][name], record["drive_gain"].get(name, "")))
        rows.append(row(corner, product, "whole", "v(rfout)", record["nodes"][s]["v(rfout)"], 1.0, record["whole"][s]))
        for key, kind in (("nodes", "node"), ("steps", "step"), ("in_situ", "in_situ")):
            for name, value in record[key][s].items():
                rows.append(row(corner, product, kind, name, value))
        for name, value in record["account"][s].items():
            rows.append(row(corner, product, "gap", name, value, intercept=False))
        rows.append(row(corner, wide, "whole_block_tones", "v(rfout)", record["nodes_block_tones"][s]["v(rfout)"], 1.0, record["whole_block_tones"][s]))
        for name, value in record["in_situ_block_tones"][s].items():
            rows.append(row(corner, wide, "in_situ_block_tones", name, value))
    return rows


# TEXT
def pair(k3):
    return f"{k3.real:.2f} {k3.imag:+.2f}j"


def cubic_cells(k3, intercept=True):
    found = block_map.describe(k3)
    cells = [f"{found['real']:.3f}", f"{found['imag']:.3f}", f"{found['magnitude']:.3f}", f"{found['phase_deg']:.1f}"]
    return cells + ([f"{found['iip3_dbm']:.2f}"] if intercept else [])


def corner_words(corner):
    words = [f"{corner['process']} devices", f"{corner['vdd']} V", f"{corner['temp']} C"]
    return ", ".join(words + [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner])


def corner_section(corner, record):
    s = record["side"]
    shares, nodes, whole = record["shares"][s], record["nodes"][s], record["nodes"][s]["v(rfout)"]
    fits = record["fits"]
    lines = [
        f"{corner_words(corner)}. The worse IM3 product of the whole LNA is the {s} one, at "
        f"{record['products'][s] / 1e9:.2f} GHz, and every figure of this section is taken there.",
        f"CG open-circuit gain {fits['cg_open_gain']:.3f}, gain stage open-circuit transfer {fits['gain_open_transfer']:.3f}, "
        f"so the gain stage is driven at {1e3 * fits['gain_drive_v']:.1f} mV and the buffer at {1e3 * fits['buffer_drive_v']:.1f} mV a tone. "
        f"The gain stage's output R, L, C misses its admittance by up to {100 * fits['gain_source_error']:.1f} % over 3.5 to 4.5 GHz.",
        "",
        "| Share | Drive gain | k3 real | k3 imag | abs k3 | Phase (deg) | IIP3 alone (dBm) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in SHARES:
        drive = f"{record['drive_gain'][name]:.3f}" if name in record["drive_gain"] else ""
        lines.append(f"| {SHARE_LABELS[name]} | {drive} | " + " | ".join(cubic_cells(shares[name])) + " |")
    lines.append("| whole LNA at rfout, two-tone | 1 | " + " | ".join(cubic_cells(whole)) + " |")
    for block in BLOCKS:
        lines.append(f"| {block} in situ | | " + " | ".join(cubic_cells(record["in_situ"][s][block])) + " |")

    total = record["account"][s]["total"]
    sum_iip3 = block_map.describe(shares["sum"])["iip3_dbm"]
    lines += [
        "",
        f"Whole-LNA two-tone: iip3_dbm {record['whole']['worse']:.2f} dBm (the post's figure, worse product), "
        f"{record['whole'][s]:.2f} dBm at this product. The sum of the blocks misses the whole LNA's k3 by "
        f"{abs(total):.3f} 1/V^2, {100 * abs(total) / abs(whole):.0f} % of it, and its IIP3 alone lies "
        f"{sum_iip3 - block_map.describe(whole)['iip3_dbm']:+.2f} dB from the whole LNA's.",
        "",
        "| Part of the gap | k3 real | k3 imag | abs k3 | Phase (deg) |",
        "|---|---|---|---|---|",
    ]
    for name, words in GAP.items():
        lines.append(f"| {words} | " + " | ".join(cubic_cells(record["account"][s][name], intercept=False)) + " |")

    moved = record["in_situ"][s]["cg_stage"] - shares["cg_stage"]
    lines += [
        "",
        f"The cg_stage share in situ exceeds its block run by {pair(moved)}, against {pair(shares['gain_input'])} "
        "that the gain stage's input makes on the CG's output impedance in the gain_stage block run.",
    ]
    lines += ["", "| Node | Block | Cumulative k3 | Step over the node before |", "|---|---|---|---|"]
    for node, block in record["node_blocks"].items():
        lines.append(f"| {node} | {block} | {pair(nodes[node])} | {pair(record['steps'][s][node])} |")
    return lines


def summary(names, records):
    lines = [
        "| Corner | Product (GHz) | cg_stage | gain_stage | buffer | Sum | Whole LNA | abs(gap) / abs(whole) | Sum IIP3 (dBm) | Whole IIP3 (dBm) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    situ = ["| Corner | cg_stage in situ | gain_stage in situ | buffer in situ | Whole LNA |", "|---|---|---|---|---|"]
    for name in names:
        if name not in records:
            lines.append(f"| {name} | FAILED | | | | | | | | |")
            situ.append(f"| {name} | FAILED | | | |")
            continue
        record = records[name]
        s = record["side"]
        shares, whole = record["shares"][s], record["nodes"][s]["v(rfout)"]
        gap = abs(record["account"][s]["total"]) / abs(whole)
        cells = [pair(shares[block]) for block in (*BLOCKS, "sum")] + [pair(whole), f"{100 * gap:.0f} %"]
        cells += [f"{block_map.describe(shares['sum'])['iip3_dbm']:.2f}", f"{record['whole']['worse']:.2f}"]
        lines.append(f"| {name} | {record['products'][s] / 1e9:.2f} | " + " | ".join(cells) + " |")
        situ.append(f"| {name} | " + " | ".join(pair(record["in_situ"][s][block]) for block in BLOCKS) + f" | {pair(whole)} |")
    return lines, situ


# RUN
def main(argv=None):
    args = options().parse_args(argv)
    corners = {corner["name"]: corner for corner in load_config(CONFIG)["corner"]}
    names = args.only.split(",") if args.only else CORNERS
    unknown = [name for name in names if name not in corners]
    if unknown:
        sys.exit(f"no corner named {', '.join(unknown)} in {CONFIG} or the files it includes")

    # HEADER
    stamp, state = today(), tree_state()
    code_in_use, trim_problem = trim_label()
    problems = [trim_problem] if trim_problem else []
    invocation = " ".join(["scripts/block_map.py", *(argv if argv is not None else sys.argv[1:])])
    header = [
        f"# Block map of the residual cubic, lna_core extracted, trim code {code_in_use}, {stamp}",
        f"# Command: {invocation} (make block-map runs it at all five corners)",
        f"# Configuration: {CONFIG}, which includes runs/crossings.toml and signoff/lna.toml and adds the {BENCH} bench (python3 -m model.block_map).",
        f"# {state}",
        "# Each corner ran as: " + " ".join(command("NAME")),
        "# Every figure is from lna_core extracted by Magic (C only) with the other blocks on their schematics, checked on each run's closing line.",
    ]
    if args.only:
        header.append(f"# Partial run: only {', '.join(names)}.")
    method = [
        "",
        "Cubics are k3 of y = G (x + k3 x^3), referred to the source EMF, in 1/V^2, at -30 dBm a tone (20 mV of EMF from 50 ohm).",
        "A block's own k3 is referred to the EMF as k3 |G_drive|^2, where G_drive is the linear voltage gain from the EMF to the block's drive.",
        "",
        "- cg_stage: driven from 50 ohm into the gain stage's linear input admittance (benches/model_cg.sp). G_drive is 1.",
        "- gain_stage: driven from the CG's output impedance at the CG's open-circuit level, with the buffer as its load (benches/model_gain.sp), read at gain_out. G_drive is the CG's open-circuit gain.",
        "- buffer: driven from the gain stage's output impedance, fitted as a parallel R, L, C from an AC run with the buffer split off (benches/model_gain_port.sp), at the gain stage's open-circuit level (benches/model_buffer.sp). G_drive is the CG's open-circuit gain times the gain stage's open-circuit transfer.",
        "- The block runs use tones at 3.95 and 4.05 GHz in a 20 ns window, and their cubics are carried along a line from 3.85 and 4.15 GHz to the products of 3.99 and 4.01 GHz, as the model fit does.",
        "- Whole LNA: benches/twotone.sp at 3.99 and 4.01 GHz with the committed trim code and the inner nodes saved. Each node's cumulative k3 is referred to the EMF, a node's step is its k3 less that of the node before, and a block's share in situ runs from the last node of the block before to its own last node.",
        "- The rows 'of which at its input' give the cubic at the block's own input node in the same block run, referred as the block is. It comes from the block's nonlinear input admittance on its source impedance. In the whole LNA that source is the block before, so in situ this part shows on the node before and falls into the earlier block's share.",
        "- The whole LNA is also run at the block tones, 3.95 and 4.05 GHz. The gap between the sum and the whole LNA then splits exactly into three parts. Each split part holds whatever the block runs leave out at that cut: a linear R, L, C in place of a nonlinear neighbour, the input cubic of the later block read in both runs, and second-order products of one side meeting those of the other.",
    ]

    # VALIDATE
    [(status, message)] = run_all([["signoff", "validate", CONFIG]], 1)
    if status != 0:
        SUMMARY.write_text("\n".join(header + ["", f"$ signoff validate {CONFIG}", message.strip(), "", "FAILED: nothing was run"]) + "\n")
        print(message.strip(), file=sys.stderr)
        return 1

    # RUNS
    results = run_all([command(name) for name in names], args.jobs)

    # RECORDS
    records, rows, sections = {}, [], []
    for name, (code, output) in zip(names, results):
        sections += ["", f"## {name}", "", "$ " + " ".join(command(name))]
        sections += [line for line in output.splitlines() if line.strip()] + [""]
        try:
            if code != 0:
                raise RecordError(f"signoff exited with {code}")
            figures = bench_figures(output, BENCH, name)
            check_core_extracted(output)
            data, record = read_record(run_folder(name) / block_map.RECORD, name)
            check_printed(figures, data)
            check_corner(record, corners[name])
            if code_in_use.isdigit() and record["code"] != int(code_in_use):
                raise RecordError(f"the run took trim code {record['code']}, not the committed {code_in_use}")
        except RecordError as error:
            problems.append(f"{name}: {error}")
            sections.append(f"FAILED: {name}: {error}")
            continue
        records[name] = record
        rows += table_rows(name, record)
        sections += corner_section(corners[name], record)
        print(f"{name}: whole LNA {pair(record['nodes'][record['side']]['v(rfout)'])}, sum of blocks {pair(record['shares'][record['side']]['sum'])}")

    missing = [name for name in names if name not in records]
    comments = [line[2:] for line in header]
    if missing:
        comments.append(f"No figures for {', '.join(missing)}, see {SUMMARY.relative_to(ROOT)}.")
    write_csv(TABLE, comments, COLUMNS, rows, blank_ok=BLANK_OK)

    table, situ = summary(names, records)
    body = ["", "## Shares at the worse product", "", *table, "", *situ, *method, *sections, ""]
    body += [f"FAILED: {problem}" for problem in problems] or ["Every corner gave its figures."]
    SUMMARY.write_text("\n".join(header + body) + "\n")
    print("\n".join(table))
    return finish(problems, TABLE, SUMMARY)


if __name__ == "__main__":
    sys.exit(main())
