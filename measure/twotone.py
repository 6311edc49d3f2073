import sys

import numpy as np

from measure import common

# What benches/twotone.sp writes into tones.txt, one "name value" line each
TONE_KEYS = ("tone1_hz", "tone2_hz", "tone_dbm", "tone_emf_v")
SOURCE_OHMS = 50.0


def options():
    parser = common.parser("twotone", "twotone.dat")
    parser.add_argument("--tones", default="tones.txt", help="file in the run folder with the deck's tones and level")
    # Given together, these replace the file, for a deck that writes none (floor, ripple).
    parser.add_argument("--f1", type=float)
    parser.add_argument("--f2", type=float)
    parser.add_argument("--pin-dbm", type=float)  # available power of each tone
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--load", type=float, default=50.0)
    return parser


# TONES OF THE RUN
def read_tones(path):
    if not path.is_file():
        raise common.MeasureError(
            f"{path.name} is missing, so the tones and level of the run are unknown "
            "(give --f1, --f2 and --pin-dbm for a deck that writes no such file)"
        )
    values = common.read_values(path, TONE_KEYS)
    if values["tone1_hz"] <= 0 or values["tone2_hz"] <= 0 or values["tone_emf_v"] <= 0:
        raise common.MeasureError(f"{path.name} holds a tone frequency or EMF that is not positive")

    # The level must be the one that drives the sources: EMF E gives E^2 / (8 R) available.
    driven = common.dbm(values["tone_emf_v"] ** 2 / (8 * SOURCE_OHMS))
    if abs(driven - values["tone_dbm"]) > 1e-3:
        raise common.MeasureError(
            f"{path.name} gives tone_dbm {values['tone_dbm']:.6g} but an EMF of {values['tone_emf_v']:.6g} V, "
            f"which is {driven:.6g} dBm from {SOURCE_OHMS:g} ohm"
        )
    return values


def tones(args, folder):
    explicit = [args.f1, args.f2, args.pin_dbm]
    if all(value is not None for value in explicit):
        return args.f1, args.f2, args.pin_dbm
    if any(value is not None for value in explicit):
        raise common.MeasureError("give all of --f1, --f2 and --pin-dbm, or none and let the tones file set them")
    values = read_tones(folder / args.tones)
    return values["tone1_hz"], values["tone2_hz"], values["tone_dbm"]


def output_window(args, folder):
    time, vectors = common.read_table(folder / args.file, "time", real=["v(rfout)"])
    return vectors["v(rfout)"][common.last_window(time, args.window)]


def measure(args, folder, samples=None):
    f1, f2, pin_dbm = tones(args, folder)
    if samples is None:
        samples = output_window(args, folder)

    low, high = sorted((f1, f2))
    if low == high:
        raise common.MeasureError("the two tones are at the same frequency")
    tone_low, tone_high, product_low, product_high = common.phasors(
        samples, args.window, [low, high, 2 * low - high, 2 * high - low]
    )

    def power(phasor):
        return common.dbm(abs(phasor) ** 2 / (2 * args.load))

    im3_low = power(product_low) - power(tone_low)
    im3_high = power(product_high) - power(tone_high)
    iip3_low = pin_dbm - im3_low / 2
    iip3_high = pin_dbm - im3_high / 2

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
        "gain_db": power(tone_low) - pin_dbm,
        "gain_high_db": power(tone_high) - pin_dbm,
        "cubic_sign": 1.0 if ratio.real > 0 else -1.0,
        "cubic_phase_deg": np.degrees(np.angle(ratio)),
        "tones": f"{low / 1e9:.6g} and {high / 1e9:.6g} GHz at {pin_dbm:.6g} dBm available a tone",
    }


def main(argv=None):
    return common.main("twotone", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
