import sys

import numpy as np

from measure import common


def options():
    parser = common.parser("supply", "supply.dat")
    parser.add_argument("--band", type=float, nargs=2, default=[1e6, 200e6])
    parser.add_argument("--tone-mv", type=float, default=10.0)
    return parser


def measure(args, folder):
    frequency, vectors = common.read_table(
        folder / args.file, "frequency", complex=["v(rfout)", "v(vdd)"]
    )
    inside = common.band(frequency, *args.band, "band")

    transfer = abs(vectors["v(rfout)"] / vectors["v(vdd)"])[inside]
    worst = np.argmax(transfer)
    return {
        "ripple_mv": args.tone_mv * transfer[worst],
        "rejection_db": -20 * np.log10(transfer[worst]),
        "worst_mhz": frequency[inside][worst] / 1e6,
    }


def main(argv=None):
    return common.main("supply", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
