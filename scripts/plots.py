import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import skrf

from results_table import CORNERS

ROOT = Path(__file__).resolve().parents[1]


def sparameters(run, out):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2), constrained_layout=True)
    for corner in CORNERS:
        network = skrf.Network(str(run / "sparam" / corner / "sparam.s2p"))
        frequency = network.f / 1e9
        gain.plot(frequency, network.s_db[:, 1, 0], label=corner)
        match.plot(frequency, network.s_db[:, 0, 0], label=corner)
    for axis, title, limit in [(gain, "S21 (dB)", 7), (match, "S11 (dB)", -8)]:
        axis.axvspan(3.1, 4.8, color="0.92")
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set_xlim(1, 8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.3)
    gain.set_ylim(-10, 20)
    gain.legend(fontsize=8)
    figure.savefig(out / "sparam.png", dpi=90)


def trim_record(name):
    codes, iip3 = [], []
    with open(ROOT / "runs" / name) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if row["status"] == "ok":
                codes.append(int(row["code"]))
                iip3.append(float(row["iip3_dbm"]))
    return codes, iip3


def trim(out):
    figure, axis = plt.subplots(figsize=(4, 3), constrained_layout=True)
    axis.plot(*trim_record("trim_tt.csv"), "o-", markersize=3, label="core extracted")
    axis.axhline(-5, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("IIP3 at tt (dBm)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.savefig(out / "trim.png", dpi=90)


def main(run=ROOT / "build/signoff/lna/spec"):
    out = ROOT / "doc" / "plots"
    out.mkdir(exist_ok=True)
    sparameters(Path(run), out)
    trim(out)


if __name__ == "__main__":
    main(*sys.argv[1:])
