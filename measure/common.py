import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parser(name, data_file):
    result = Parser(prog=f"python3 -m measure.{name}")
    result.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    result.add_argument("--file", default=data_file)
    return result


# RUN FOLDER AND LOG
def run_folder(name):
    name = name or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("no run folder, set SIGNOFF_DIR or give --dir")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} is missing")
    return folder


def check_log(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with open(path, errors="replace") as log:
        for number, line in enumerate(log, 1):
            if "Transient op" in line:
                raise MeasureError(
                    f"run.log line {number} shows the transient fallback for a failed operating point"
                )


# WRDATA READER
def read_table(path, scale, real=(), complex=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    names = lines[0][1]
    if names[0] != scale:
        raise MeasureError(f"{path.name} starts with column '{names[0]}', expected '{scale}' (set wr_vecnames)")
    if len(lines) == 1:
        raise MeasureError(f"{path.name} has no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} values, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} does not parse: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number} holds a NaN or infinite value")
        rows.append(row)
    data = np.array(rows)

    # Two adjacent columns of one name are the real and imaginary parts.
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors or name == scale:
            raise MeasureError(f"{path.name} repeats column {name} (set wr_singlescale)")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    for name in real:
        if name not in vectors:
            raise MeasureError(f"{path.name} has no column {name}")
        if np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path.name} column {name} is complex, expected real")
    for name in complex:
        if name not in vectors:
            raise MeasureError(f"{path.name} has no column {name}")
        if not np.iscomplexobj(vectors[name]):
            raise MeasureError(f"{path.name} column {name} is real, expected complex")

    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{path.name} {scale} does not increase on every row")
    return axis, vectors


# NAME AND VALUE FILE
def read_values(path, keys):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in keys:
            raise MeasureError(f"{path.name} line {number} is not one of '{' / '.join(keys)} VALUE': {line.strip()}")
        name, text = fields
        if name in values:
            raise MeasureError(f"{path.name} line {number} repeats {name}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} line {number} does not parse: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number} holds a NaN or infinite value")
        values[name] = value
    absent = [name for name in keys if name not in values]
    if absent:
        raise MeasureError(f"{path.name} lacks {', '.join(absent)}")
    return values


# SWEEP AND WINDOW CHECKS
def band(frequency, low, high, label):
    if not 0 < low < high:
        raise MeasureError(f"{label} {low:.6g} to {high:.6g} Hz is not a range")
    if frequency[0] > low * (1 + 1e-3) or frequency[-1] < high * (1 - 1e-3):
        raise MeasureError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover the {label} {low:.6g} to {high:.6g} Hz"
        )
    inside = (frequency >= low * (1 - 1e-3)) & (frequency <= high * (1 + 1e-3))
    if not inside.any():
        raise MeasureError(f"no sweep point inside the {label} {low:.6g} to {high:.6g} Hz")
    return inside


def last_window(time, length):
    # ngspice lands on tstop with one short step. That end point is dropped, never
    # interpolated, and the window ends on the sample before it.
    end = time.size
    if end > 2 and time[-1] - time[-2] < (1 - 1e-3) * (time[-2] - time[-3]):
        end -= 1
    time = time[:end]
    if length <= 0:
        raise MeasureError(f"window of {length:.6g} s is not positive")
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise MeasureError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than the {length:.6g} s window"
        )
    start = np.searchsorted(time, time[-1] - length * (1 + 1e-9))
    steps = np.diff(time[start:])
    step = np.median(steps)
    uneven = np.flatnonzero(abs(steps - step) > 1e-3 * step)
    if uneven.size:
        where = time[start + uneven[0]]
        raise MeasureError(
            f"time grid is not uniform in the window, step of {steps[uneven[0]]:.6g} s at {where:.6g} s against {step:.6g} s"
        )
    count = round(length / step)
    if time.size < count + 1 or abs(time[-1] - time[-count - 1] - length) > 1e-3 * step:
        raise MeasureError(f"window of {length:.6g} s is not a whole number of {step:.6g} s steps")
    return slice(end - count, end)


def phasors(samples, length, frequencies):
    # Complex amplitudes: the cosine A cos(2 pi f t + phi) gives A exp(j phi).
    spectrum = 2 * np.fft.rfft(samples) / samples.size
    bins = []
    for frequency in frequencies:
        cycles = frequency * length
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(
                f"{frequency:.6g} Hz is not a whole number of cycles in the {length:.6g} s window"
            )
        if round(cycles) >= samples.size / 2:
            raise MeasureError(f"{frequency:.6g} Hz is above the Nyquist frequency of the time grid")
        bins.append(round(cycles))
    return spectrum[bins]


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


# ENTRY POINT
def main(name, options, measure, argv=None):
    try:
        args = options.parse_args(argv)
        folder = run_folder(args.dir)
        check_log(folder)
        with np.errstate(divide="ignore", invalid="ignore"):
            results = measure(args, folder)
        for key, value in results.items():
            if not isinstance(value, str) and not math.isfinite(value):
                raise MeasureError(f"{key} is not finite")
    except MeasureError as error:
        print(f"measure.{name}: {error}", file=sys.stderr)
        return 1

    for key, value in results.items():
        if isinstance(value, str):
            print(f"info: {key} = {value}", file=sys.stderr)
        else:
            print(f"{key} = {float(value):.10g}")
    return 0
