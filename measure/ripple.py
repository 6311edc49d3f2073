import math
import sys

import numpy as np

from measure import common, twotone


def options():
    parser = twotone.options()
    parser.prog = "python3 -m measure.ripple"
    # benches/ripple.sp holds its tones fixed and writes no tones file.
    parser.set_defaults(file="ripple.dat", f1=3.99e9, f2=4.01e9, pin_dbm=-30.0)
    parser.add_argument("--ripples", default="ripples.txt", help="file in the run folder with the deck's ripple frequencies")
    parser.add_argument("--ripple-hz", type=float, action="append", help="in place of the file, once for each ripple tone")
    return parser


# RIPPLE FREQUENCIES OF THE RUN
def read_ripples(path):
    if not path.is_file():
        raise common.MeasureError(f"{path.name} is missing, so the ripple frequencies of the run are unknown")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] != "ripple_hz":
            raise common.MeasureError(f"{path.name} line {number} is not 'ripple_hz VALUE': {line.strip()}")
        try:
            found.append(float(fields[1]))
        except ValueError:
            raise common.MeasureError(f"{path.name} line {number} does not parse: {line.strip()}") from None
    if not found:
        raise common.MeasureError(f"{path.name} names no ripple frequency")
    return found


def ripple_frequencies(args, folder):
    found = args.ripple_hz or read_ripples(folder / args.ripples)
    for frequency in found:
        if not math.isfinite(frequency) or frequency <= 0:
            raise common.MeasureError(f"ripple frequency {frequency!r} is not positive")
    if len(set(found)) != len(found):
        raise common.MeasureError("a ripple frequency is given twice")
    return found


# Every line that is read must have a bin of its own, or two of them are summed unseen.
def check_clear(lines, window):
    bins = {}
    for label, frequency in lines:
        slot = round(frequency * window)
        if slot in bins:
            raise common.MeasureError(f"{label} and {bins[slot]} fall on the same line at {frequency / 1e9:.6g} GHz")
        bins[slot] = label


def measure(args, folder):
    ripples = ripple_frequencies(args, folder)
    samples = twotone.output_window(args, folder)
    results = twotone.measure(args, folder, samples)

    # SIDEBANDS OF EACH TONE
    low, high = sorted((args.f1, args.f2))
    lines = [("the lower tone", low), ("the upper tone", high),
             ("the lower IM3 product", 2 * low - high), ("the upper IM3 product", 2 * high - low)]
    for ripple in ripples:
        for tone, side in ((low, "lower"), (high, "upper")):
            lines += [(f"a {ripple / 1e6:g} MHz sideband of the {side} tone", tone + sign * ripple) for sign in (-1, 1)]
    check_clear(lines, args.window)

    tone_low, tone_high = common.phasors(samples, args.window, [low, high])
    worst = []
    for ripple in ripples:
        sides = common.phasors(samples, args.window, [low - ripple, low + ripple, high - ripple, high + ripple])
        levels = [abs(side / tone) for side, tone in zip(sides, [tone_low, tone_low, tone_high, tone_high])]
        level = 20 * np.log10(max(levels))
        results[f"sideband_{ripple / 1e6:g}mhz_dbc".replace(".", "p")] = level
        worst.append(level)
    results["sideband_dbc"] = max(worst)
    return results


def main(argv=None):
    return common.main("ripple", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
