#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass

import gdstk
import numpy as np

# LAYERS (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_DISTANCE = 20.0              # LU.b, um


@dataclass
class SpaceRule:
    name: str
    layer: str
    width: float                 # the line is wider than this
    run: float                   # over a parallel run longer than this
    space: float


SPACE_RULES = [SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
               SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACE_RULES += [SpaceRule(f"M{metal[-1]}.e", metal, 0.39, 1.0, 0.24),
                    SpaceRule(f"M{metal[-1]}.f", metal, 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SAMPLE = 0.05                    # um between points tried inside N+ areas
EPSILON = 1e-4


class LayoutError(Exception):
    pass


def load(path, name=None):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if name:
        tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell{' named ' + name if name else ''}, found "
                          f"{', '.join(cell.name for cell in tops) or 'none'}")
    top = tops[0]
    if not top.get_polygons(depth=None):
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return top


def shapes(top, layer):
    return top.get_polygons(layer=layer[0], datatype=layer[1])


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def subtract(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not") if b else merged(a)


def edges(polygons):
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    return np.concatenate(starts), np.concatenate(ends)


def point_to_segments(points, starts, ends):
    """Least distance from each point to any of the segments."""
    best = np.full(len(points), np.inf)
    span = ends - starts
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-18)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        t = np.clip(((chunk - starts) * span).sum(axis=2) / length2, 0.0, 1.0)
        nearest = starts + t[..., None] * span
        best[first:first + 4096] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


# LU.b
def tie_distance(top):
    """Greatest distance from a point of N+ active outside NWell to the nearest p+ tap, and that point."""
    activ = shapes(top, ACTIV)
    nwell = shapes(top, NWELL)
    ndiff = subtract(activ, shapes(top, PSD) + shapes(top, NSD_BLOCK) + nwell)
    if not ndiff:
        raise LayoutError(f"cell {top.name} has no N+ active outside NWell")
    taps = subtract(gdstk.boolean(activ, shapes(top, PSD), "and"), nwell)
    if not taps:
        return math.inf, None

    points = [polygon.points for polygon in ndiff]
    for polygon in ndiff:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        xs = np.arange(x0, x1 + SAMPLE / 2, SAMPLE)
        ys = np.arange(y0, y1 + SAMPLE / 2, SAMPLE)
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool)
        points.append(grid[inside])
    points = np.concatenate(points)
    distances = point_to_segments(points, *edges(taps))
    worst = int(np.argmax(distances))
    return round(float(distances[worst]), 6), tuple(points[worst])


# WIDE-LINE SPACE
def wide_space(top, rule):
    """Least space from a wide part of the layer's lines to other metal of the layer, over a run longer than
    the rule's, with nothing of the layer in between. None where no such pair exists."""
    metal = merged(shapes(top, METALS[rule.layer]))
    if not metal:
        return None
    half = rule.width / 2
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter"), half, join="miter")
    if not wide:
        return None
    starts, ends = edges(metal)
    found = []
    for polygon in wide:
        points = polygon.points
        turn = 1.0 if _counterclockwise(points) else -1.0
        for a, b in zip(points, np.roll(points, -1, axis=0)):
            found += _facing(a, b, turn, starts, ends, rule)
    best = None
    for space, box in sorted(found):
        if best is not None and space >= best:
            break
        gap = gdstk.rectangle(*box)
        if not gdstk.boolean([gap], metal, "and"):
            best = space
    return best


def _counterclockwise(points):
    x, y = points[:, 0], points[:, 1]
    return (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() > 0


def _facing(a, b, turn, starts, ends, rule):
    """Metal edges that face the wide edge a-b from outside, with their space and the gap between."""
    direction = b - a
    length = math.hypot(*direction)
    if length < EPSILON or min(abs(direction[0]), abs(direction[1])) > EPSILON:
        return []
    along = direction / length
    normal = turn * np.array([along[1], -along[0]])
    other = ends - starts
    parallel = np.abs(other[:, 0] * along[1] - other[:, 1] * along[0]) < EPSILON
    opposite = (other @ along) < 0
    distance = (starts - a) @ normal
    candidates = np.nonzero(parallel & opposite & (distance > EPSILON))[0]
    result = []
    for index in candidates:
        low = max(0.0, min((starts[index] - a) @ along, (ends[index] - a) @ along))
        high = min(length, max((starts[index] - a) @ along, (ends[index] - a) @ along))
        if high - low <= rule.run + EPSILON:
            continue
        space = round(float(distance[index]), 6)      # to the 1 nm grid, less float noise
        corners = [a + along * t + normal * d for t in (low + EPSILON, high - EPSILON)
                   for d in (EPSILON, space - EPSILON)]
        corners = np.array(corners)
        result.append((space, (tuple(corners.min(axis=0)), tuple(corners.max(axis=0)))))
    return result


def report(top):
    lines = []
    passed = True
    distance, where = tie_distance(top)
    ok = distance <= TIE_DISTANCE
    passed &= ok
    at = f" at ({where[0]:.2f}, {where[1]:.2f})" if where else ", no p+ tap"
    lines.append(f"{'LU.b':8} N+ active to the nearest substrate tie, greatest {distance:8.2f} um{at}"
                 f"   limit {TIE_DISTANCE:.2f} um   {'pass' if ok else 'FAIL'}")
    for rule in SPACE_RULES:
        space = wide_space(top, rule)
        what = f"{rule.layer} wider than {rule.width:g} um, run over {rule.run:g} um"
        if space is None:
            lines.append(f"{rule.name:8} {what:48} no such line       rule {rule.space:.2f} um")
            continue
        ok = space >= rule.space
        passed &= ok
        lines.append(f"{rule.name:8} {what:48} least {space:6.3f} um   rule {rule.space:.2f} um   {'pass' if ok else 'FAIL'}")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie distance and wide-line space of a GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        top = load(args.gds, args.cell)
        passed, lines = report(top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.gds}, cell {top.name}")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
