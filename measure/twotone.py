import sys

import numpy as np

from measure import common


def options():
    parser = common.parser("twotone", "twotone.dat")
    parser.add_argument("--f1", type=float, default=3.99e9)
    parser.add_argument("--f2", type=float, default=4.01e9)
    parser.add_argument("--pin-dbm", type=float, default=-30.0)  # available power of each tone
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--load", type=float, default=50.0)
    return parser


def output_window(args, folder):
    time, vectors = common.read_table(folder / args.file, "time", real=["v(rfout)"])
    return vectors["v(rfout)"][common.last_window(time, args.window)]


def measure(args, folder, samples=None):
    if samples is None:
        samples = output_window(args, folder)

    low, high = sorted((args.f1, args.f2))
    if low == high:
        raise common.MeasureError("the two tones are at the same frequency")
    tone_low, tone_high, product_low, product_high = common.phasors(
        samples, args.window, [low, high, 2 * low - high, 2 * high - low]
    )

    def power(phasor):
        return common.dbm(abs(phasor) ** 2 / (2 * args.load))

    im3_low = power(product_low) - power(tone_low)
    im3_high = power(product_high) - power(tone_high)
    iip3_low = args.pin_dbm - im3_low / 2
    iip3_high = args.pin_dbm - im3_high / 2

    # Residual cubic a3/a1, from the larger product
    if abs(product_low) >= abs(product_high):
        ratio = product_low / (tone_low**2 * np.conj(tone_high))
    else:
        ratio = product_high / (tone_high**2 * np.conj(tone_low))

    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
        "gain_db": power(tone_low) - args.pin_dbm,
        "cubic_sign": 1.0 if ratio.real > 0 else -1.0,
        "cubic_phase_deg": np.degrees(np.angle(ratio)),
    }


def main(argv=None):
    return common.main("twotone", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
