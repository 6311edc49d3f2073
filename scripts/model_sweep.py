import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import levels
import spot
from records import ROOT, RecordError, run_all, today, tree_state, trim_label, write_csv
from results_table import CORNERS

from model import bench

CENTRES_MHZ = [3100, 3400, 3700, 4000, 4300, 4600, 4800]  # on the 10 MHz grid of the coherent window
CODES = range(16)
OUT = ROOT / "build" / "model_sweep"
RECORD = ROOT / "runs" / "model_sweep.csv"


def options():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=5, help="runs at once, one core each")
    parser.add_argument("--fits", help="folder of earlier model or modelfit runs (BENCH/CORNER/model_params.json) to take the fits from")
    return parser


def fit_corners(jobs):
    commands = [
        ["signoff", "sim", "signoff/lna.toml", "modelfit", "--corner", corner, "--samples", "0",
         "--out", str((OUT / corner).relative_to(ROOT))]
        for corner in CORNERS
    ]
    results = run_all(commands, jobs)
    records = {}
    for corner, command, (code, output) in zip(CORNERS, commands, results):
        path = OUT / corner / "spec" / "modelfit" / corner / "model_params.json"
        if code != 0 or not path.is_file():
            print(output[-3000:], file=sys.stderr)
            raise RecordError(f"{' '.join(command)} gave no model fit")
        records[corner] = json.loads(path.read_text())
    return commands, records


def earlier_fits(folder):
    folder = Path(folder).resolve()
    records, sources = {}, []
    for corner in CORNERS:
        found = sorted(folder.glob(f"**/{corner}/model_params.json"))
        if len(found) != 1:
            raise RecordError(f"{folder} holds {len(found)} model_params.json for {corner}, expected one")
        records[corner] = json.loads(found[0].read_text())
        sources.append(str(found[0].relative_to(ROOT) if found[0].is_relative_to(ROOT) else found[0]))
    return [["read", source] for source in sources], records


def model_iip3(record, folder, overrides):
    folder.mkdir(parents=True, exist_ok=True)
    header = bench.model_header(folder, record["vdd"], record["temp"])
    bench.place_model(folder / "run", record["params"])
    return bench.whole_twotone(folder, header, model=True, overrides=overrides, name="run")["iip3_dbm"]


def main(argv=None):
    args = options().parse_args(argv)
    stamp, state = today(), tree_state()
    code, trim_problem = trim_label()
    if trim_problem:
        print(trim_problem, file=sys.stderr)
        return 1
    code = int(code)
    commands, records = earlier_fits(args.fits) if args.fits else fit_corners(args.jobs)

    points = [(corner, trim, centre) for corner in CORNERS for trim in CODES for centre in CENTRES_MHZ]
    points += [("tt", code, 4000, level) for level in levels.LEVELS]

    def one(point):
        corner, trim, centre, *level = point
        overrides = {"trim_code": trim, "centre_mhz": centre}
        name = f"{corner}_{trim}_{centre}"
        if level:
            overrides["tone_dbm"] = level[0]
            name += f"_{level[0]:g}dBm"
        return model_iip3(records[corner], OUT / "runs" / name, overrides)

    with ThreadPoolExecutor(args.jobs) as pool:
        values = dict(zip(points, pool.map(one, points)))

    rows = [
        {"corner": point[0], "code": point[1], "freq_ghz": point[2] / 1e3, "iip3_dbm": values[point]}
        for point in points
        if len(point) == 3
    ]
    comments = [
        f"Model two-tone IIP3 across the band and the 16 trim codes at every corner, -30 dBm a tone, {stamp}",
        "scripts/model_sweep.py (make model-sweep) took the model fitted at each corner from: "
        + "; ".join(" ".join(command) for command in commands),
        "then ran benches/twotone.sp on the model with trim_code and centre_mhz set, tones 10 MHz either side",
        state,
        f"The committed trim code is {code}.",
    ]
    write_csv(RECORD, comments, ["corner", "code", "freq_ghz", "iip3_dbm"], rows)

    # MODEL COLUMNS OF THE TRANSISTOR RECORDS
    spot_comments, spot_rows = spot.read_record()
    spot_comments = [line for line in spot_comments if not line.startswith("model_iip3_dbm:")]
    spot_model = [values[("tt", code, round(float(row["freq_ghz"]) * 1e3))] for row in spot_rows]
    spot.write_record(
        spot_comments + [f"model_iip3_dbm: the model fitted at tt, from {RECORD.relative_to(ROOT)}, {stamp}"],
        spot_rows, extra={"model_iip3_dbm": spot_model},
    )
    level_comments, level_rows = levels.read_record()
    level_comments = [line for line in level_comments if not line.startswith("model_iip3_dbm:")]
    level_model = [values[("tt", code, 4000, float(row["tone_dbm"]))] for row in level_rows]
    levels.write_record(
        level_comments + [f"model_iip3_dbm: the model fitted at tt, run by scripts/model_sweep.py, {stamp}"],
        level_rows, extra={"model_iip3_dbm": level_model},
    )
    print(f"wrote {RECORD.relative_to(ROOT)}, runs/spot_tt.csv and runs/levels_tt.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
