import sys

import numpy as np
from scipy.signal.windows import hann

from measure import common


def options():
    parser = common.parser("function", "function.dat")
    parser.add_argument("--freq", type=float, default=4e9)
    parser.add_argument("--pin-dbm", type=float, default=-30.0)
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--window", type=float, default=20e-9)
    parser.add_argument("--spur-floor-dbc", type=float, default=-60.0)
    return parser


def measure(args, folder):
    time, vectors = common.read_table(
        folder / args.file, "time", real=["v(rfout)", "v(vdd)", "i(vsupply)"]
    )
    saturation = sorted(name for name in vectors if name.startswith("sat_"))
    if not saturation:
        raise common.MeasureError(f"{args.file} has no sat_ column")
    span = common.last_window(time, args.window)
    window = {name: values[span] for name, values in vectors.items()}
    count = span.stop - span.start
    output = window["v(rfout)"]

    # GAIN AND POWER
    (fundamental,) = common.phasors(output, args.window, [args.freq])
    gain_db = common.dbm(abs(fundamental) ** 2 / (2 * args.load)) - args.pin_dbm
    power_mw = -1e3 * np.mean(window["v(vdd)"] * window["i(vsupply)"])

    # HEADROOM
    least = {name: window[name].min() for name in saturation}
    device = min(least, key=least.get)

    # SPUR SEARCH
    # The Hann window is used for the spur search only. A coherent tone then
    # spreads over its own bin and the two next to it, so the one-bin guard
    # around DC and every harmonic holds all of their leakage.
    spectrum = abs(np.fft.rfft(output * hann(count, sym=False)))
    tone = round(args.freq * args.window)
    offset = np.arange(spectrum.size) % tone
    candidates = np.flatnonzero(np.minimum(offset, tone - offset) > 1)
    if candidates.size == 0:
        raise common.MeasureError("no spectral line is left after DC and the harmonics are set aside")
    spur = candidates[np.argmax(spectrum[candidates])]
    # Floor at -300 dBc so that an ideal waveform still gives a finite figure.
    spur_dbc = 20 * np.log10(max(spectrum[spur] / spectrum[tone], 1e-15))

    results = {
        "gain_db": gain_db,
        "power_mw": power_mw,
        "headroom_mv": 1e3 * least[device],
        "spur_dbc": spur_dbc,
        "headroom_device": device.removeprefix("sat_"),
    }
    if spur_dbc > args.spur_floor_dbc:
        results["spur"] = f"{spur / args.window / 1e6:.1f} MHz at {spur_dbc:.1f} dBc, above the {args.spur_floor_dbc:g} dBc floor"
    return results


def main(argv=None):
    return common.main("function", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
