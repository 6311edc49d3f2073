import os
import sys

import numpy as np

from measure import common, twotone


def options():
    parser = twotone.options()
    parser.prog = "python3 -m measure.ripple"
    # benches/ripple.sp holds its tones fixed and writes no tones file.
    parser.set_defaults(file="ripple.dat", f1=3.99e9, f2=4.01e9, pin_dbm=-30.0)
    parser.add_argument("--ripple-hz", type=float, help="default $SIGNOFF_RIPPLE_MHZ times 1e6")
    return parser


def ripple_frequency(args):
    if args.ripple_hz is not None:
        return args.ripple_hz
    value = os.environ.get("SIGNOFF_RIPPLE_MHZ")
    if value is None:
        raise common.MeasureError("no ripple frequency, give --ripple-hz or set SIGNOFF_RIPPLE_MHZ")
    try:
        return float(value) * 1e6
    except ValueError:
        raise common.MeasureError(f"SIGNOFF_RIPPLE_MHZ is not a number: {value}") from None


def measure(args, folder):
    ripple = ripple_frequency(args)
    samples = twotone.output_window(args, folder)
    results = twotone.measure(args, folder, samples)

    # SIDEBANDS OF EACH TONE
    low, high = sorted((args.f1, args.f2))
    tone_low, tone_high, *sides = common.phasors(
        samples, args.window,
        [low, high, low - ripple, low + ripple, high - ripple, high + ripple],
    )
    levels = [abs(side / tone) for side, tone in zip(sides, [tone_low, tone_low, tone_high, tone_high])]
    results["sideband_dbc"] = 20 * np.log10(max(levels))
    return results


def main(argv=None):
    return common.main("ripple", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
