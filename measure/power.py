import sys

import numpy as np

from measure import common

# What benches/power.sp writes into steps.txt
STEP_KEYS = ("t_off", "t_on")
SUPPLY = "i(vsupply)"


def options():
    parser = common.parser("power", "power.dat")
    parser.add_argument("--steps", default="steps.txt")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, a fraction of the on value")
    parser.add_argument("--off-window", type=float, nargs=2, default=[300e-9, 200e-9],
                        help="off current averaged from the first to the second time before en rises")
    parser.add_argument("--lines", default="power_lines.csv", help="table written into the run folder")
    return parser


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise common.MeasureError(f"fewer than two samples from {start:.6g} to {stop:.6g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settling(time, values, on_value, band, start):
    # Time from start to the last sample outside the band; None if the record ends outside it.
    after = time >= start
    outside = np.flatnonzero(after & (abs(values - on_value) > band * abs(on_value)))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return None
    return time[last + 1] - start


def measure(args, folder):
    steps = common.read_values(folder / args.steps, STEP_KEYS)
    t_off, t_on = steps["t_off"], steps["t_on"]
    if not 0 < t_off < t_on:
        raise common.MeasureError(f"{args.steps} gives en falling at {t_off:.6g} s and rising at {t_on:.6g} s")
    time, vectors = common.read_table(folder / args.file, "time", real=[SUPPLY, "v(vdd)"])
    if time[-1] <= t_on:
        raise common.MeasureError(f"the record ends at {time[-1]:.6g} s, before en rises at {t_on:.6g} s")
    if time[0] != 0:
        raise common.MeasureError(f"the record starts at {time[0]:.6g} s, not at the operating point")
    lines = [name for name in vectors if name.startswith("v(") and name != "v(vdd)"]
    if not lines:
        raise common.MeasureError(f"{args.file} holds no bias line")

    # OFF CURRENT
    # The supply source's current is negative while it delivers.
    start, stop = t_on - args.off_window[0], t_on - args.off_window[1]
    if not t_off < start < stop:
        raise common.MeasureError(f"off window {start:.6g} to {stop:.6g} s is not inside the off time")
    off_current = -average(time, vectors[SUPPLY], start, stop)

    # WAKE-UP
    rows = []
    for name in [SUPPLY] + lines:
        on_value = vectors[name][0]
        if on_value == 0:
            raise common.MeasureError(f"{name} is zero at the operating point, so no band can be set")
        wake = settling(time, vectors[name], on_value, args.band, t_on)
        if wake is None:
            raise common.MeasureError(
                f"{name} is still outside {100 * args.band:g} % of its on value at the end of the record, {time[-1]:.6g} s"
            )
        off_value = vectors[name][np.searchsorted(time, t_on) - 1]
        rows.append((name, on_value, off_value, wake))
    slowest = max(rows, key=lambda row: row[3])

    with open(folder / args.lines, "w") as table:
        table.write("signal,on_value,off_value,wake_ns\n")
        for name, on_value, off_value, wake in rows:
            table.write(f"{name},{on_value:.9g},{off_value:.9g},{1e9 * wake:.4f}\n")

    return {
        "off_current_ua": 1e6 * off_current,
        "on_current_ma": -1e3 * vectors[SUPPLY][0],
        "wake_ns": 1e9 * slowest[3],
        "wake_slowest": slowest[0],
    }


def main(argv=None):
    return common.main("power", options(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
