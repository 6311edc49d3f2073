import sys

import numpy as np
from scipy.constants import k as boltzmann

from measure import common


def options():
    parser = common.parser("noise", "noise.dat")
    parser.add_argument("--freq", type=float, default=4e9)
    parser.add_argument("--rs", type=float, default=50.0)
    parser.add_argument("--t0", type=float, default=290.0)
    return parser


def measure(args, folder):
    frequency, vectors = common.read_table(folder / args.file, "frequency", real=["inoise_spectrum"])
    match = np.flatnonzero(abs(frequency - args.freq) <= 1e-6 * args.freq)
    if match.size == 0:
        raise common.MeasureError(f"{args.file} has no point at {args.freq:.6g} Hz")

    density = vectors["inoise_spectrum"][match[0]]
    return {"nf_db": 10 * np.log10(density**2 / (4 * boltzmann * args.t0 * args.rs))}


def main(argv=None):
    return common.main("noise", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
