import sys
import warnings

import numpy as np
import skrf

from measure import common


def options():
    parser = common.parser("sparam", "sparam.s2p")
    parser.add_argument("--band", type=float, nargs=2, default=[3.1e9, 4.8e9])
    parser.add_argument("--stability", type=float, nargs=2, default=[0.1e9, 20e9])
    parser.add_argument("--low", help="sweep of the same run in low gain, for the step and the low-gain match")
    return parser


def read_network(path):
    if not path.is_file():
        raise common.MeasureError(f"{path.name} is missing")
    if not path.read_text(errors="replace").strip():
        raise common.MeasureError(f"{path.name} is empty")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise common.MeasureError(f"{path.name} does not parse: {error}") from None
    if network.nports != 2 or network.f.size == 0:
        raise common.MeasureError(f"{path.name} is not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise common.MeasureError(f"{path.name} holds a NaN or infinite value")
    if np.any(np.diff(network.f) <= 0):
        raise common.MeasureError(f"{path.name} frequency does not increase on every row")
    return network


def db(values):
    # Floor at -300 dB so that an exact match still gives a finite figure.
    return 20 * np.log10(np.maximum(abs(values), 1e-15))


def figures(network, args):
    frequency = network.f
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    band = common.band(frequency, *args.band, "band")
    stability = common.band(frequency, *args.stability, "stability range")

    # STABILITY
    loop = abs(s12 * s21)[stability]
    if np.any(loop == 0):
        where = frequency[stability][np.argmax(loop == 0)]
        raise common.MeasureError(f"|S12 S21| is zero at {where:.6g} Hz, so K is undefined")
    delta = (s11 * s22 - s12 * s21)[stability]
    s11_squared = abs(s11[stability]) ** 2
    s22_squared = abs(s22[stability]) ** 2
    rollett = (1 - s11_squared - s22_squared + abs(delta) ** 2) / (2 * loop)
    b1 = 1 + s11_squared - s22_squared - abs(delta) ** 2

    nearest = np.argmin(abs(frequency - 4e9))
    return {
        "s21_min_db": db(s21[band]).min(),
        "s11_max_db": db(s11[band]).max(),
        "s22_max_db": db(s22[band]).max(),
        "s21_4g_db": db(s21[nearest]),
        "f_4g": frequency[nearest],
        "k_min": rollett.min(),
        "b1_min": b1.min(),
    }


def measure(args, folder):
    high = figures(read_network(folder / args.file), args)
    point = high.pop("f_4g")
    if not args.low:
        return high
    low = figures(read_network(folder / args.low), args)
    if abs(low.pop("f_4g") - point) > 1e3:
        raise common.MeasureError(f"{args.low} and {args.file} have no common point near 4 GHz")
    results = dict(high)
    results.update({
        "s21_step_db": high["s21_4g_db"] - low["s21_4g_db"],
        "s21_lo_4g_db": low["s21_4g_db"],
        "s11_lo_max_db": low["s11_max_db"],
        "s22_lo_max_db": low["s22_max_db"],
        "k_lo_min": low["k_min"],
        "b1_lo_min": low["b1_min"],
    })
    return results


def main(argv=None):
    return common.main("sparam", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
