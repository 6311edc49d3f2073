#!/usr/bin/env python3
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# Drawn bottom to top, with cuts left out because they only blur the picture at this scale.
LAYERS = [
    ((1, 0), "Activ", "#2e9e44", 0.55),
    ((14, 0), "pSD", "#e0b000", 0.25),
    ((5, 0), "GatPoly", "#d62728", 0.8),
    ((8, 0), "Metal1", "#1f5fbf", 0.35),
    ((10, 0), "Metal2", "#9b59b6", 0.35),
    ((30, 0), "Metal3", "#e67e22", 0.45),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--out", default="doc/plots/layout.png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.top_level()}
    if args.cell not in cells:
        sys.exit(f"{args.gds}: no top cell {args.cell}")
    top = cells[args.cell].copy("flat").flatten()

    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 1.2 + 6.5 * (y1 - y0) / (x1 - x0)), dpi=110)
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [p.points for p in top.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for text in top.labels:
        if text.texttype == 2:
            axes.annotate(text.text, text.origin, fontsize=8, weight="bold", ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8})

    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
