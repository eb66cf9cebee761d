"""Readers and helpers shared by the post-processing scripts."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(directory)


def read_data(path, columns, minimum_rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as numpy arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    names = rows[0][1]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value not finite")
        values.append(row)
    if len(values) < minimum_rows:
        raise MeasureError(f"{path}: {len(values)} data rows, need {minimum_rows}")

    table = np.array(values)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: table[:, names.index(name)] for name in columns}


def printed_figures(text, source):
    """Figures printed as 'name = value' lines, by a post or by a deck's echo and meas lines.

    A name printed twice, or a value that is not a finite number, fails.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise MeasureError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figure):
            raise MeasureError(f"{source}:{number}: {name} is not finite")
        if name in figures:
            raise MeasureError(f"{source}:{number}: {name} is printed twice")
        figures[name] = figure
    return figures


def crossings(time, signal, level, direction):
    """Times where signal crosses level, by linear interpolation; direction is 'rise' or 'fall'."""
    below = signal < level
    if direction == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    elif direction == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        raise ValueError(direction)
    start, end = signal[index], signal[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def mid_level(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0.1:
        raise MeasureError(f"{name} does not switch (swing {high - low:.3g} V)")
    return (low + high) / 2


def clock_falls(data, after=None):
    """Falling crossings of clk through half its swing, optionally only those after a time."""
    edges = crossings(data["time"], data["clk"], mid_level(data["clk"], "clk"), "fall")
    if after is not None:
        edges = edges[edges > after]
    return edges


def sample(data, name, times):
    return np.interp(times, data["time"], data[name])


def differential(data, positive, negative, times):
    return sample(data, positive, times) - sample(data, negative, times)


def decibels(ratio, what):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"{what} is {ratio:.6g}, which has no level in dB")
    return 20 * math.log10(ratio)


def settle_time(time, signal, final, tolerance, start):
    """First time from start after which signal stays within tolerance of final (interpolated)."""
    error = np.abs(signal - final) - tolerance
    outside = np.nonzero((error > 0) & (time >= start))[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within the record")
    fraction = error[last] / (error[last] - error[last + 1])
    return max(start, time[last] + fraction * (time[last + 1] - time[last]))


def dc_pair(directory, stem, outputs, preload, sign=1, averaged=10):
    """Settled differential output of a +0.5 V and a -0.5 V run (STEM_pos.dat and STEM_neg.dat).

    Each run starts at preload times its settled state, so a working circuit moves its outputs by the
    rest of the input step, and at least a tenth of that; sign is -1 for an inverting one. Returns the
    gain ratio (output over input, times sign), the offset in volts and the larger drift over the last
    averaged cycles in percent."""
    columns = ("time", "clk", "vinp", "vinn") + tuple(outputs)
    runs = []
    for polarity in ("pos", "neg"):
        path = Path(directory) / f"{stem}_{polarity}.dat"
        data = read_data(path, columns)
        times = clock_falls(data)
        if times.size < averaged + 1:
            raise MeasureError(f"{path}: {times.size} clock falls, need {averaged + 1}")
        runs.append((differential(data, *outputs, times), differential(data, "vinp", "vinn", times)))
    (output_pos, input_pos), (output_neg, input_neg) = runs

    vod_pos = np.mean(output_pos[-averaged:])
    vod_neg = np.mean(output_neg[-averaged:])
    vid_pos = np.mean(input_pos[-averaged:])
    vid_neg = np.mean(input_neg[-averaged:])
    if vid_pos - vid_neg == 0:
        raise MeasureError("the two runs have the same input")

    # a circuit that holds its preload, with a phase stuck low, never closes the gap
    least = 0.1 * (1 - preload)
    moved = sign * ((vod_pos - output_pos[0]) - (vod_neg - output_neg[0])) / (vid_pos - vid_neg)
    if moved < least:
        raise MeasureError(
            f"the outputs moved {100 * moved:.3f}% of the input step from their preload, "
            f"less than {100 * least:.1f}%, so the circuit did not act on it"
        )

    drift = []
    for output in (output_pos, output_neg):
        if output[-1] == 0:
            raise MeasureError("output is zero at the end of a run")
        drift.append(100 * abs(output[-1] - output[-1 - averaged]) / abs(output[-1]))
    return sign * (vod_pos - vod_neg) / (vid_pos - vid_neg), (vod_pos + vod_neg) / 2, max(drift)


def report(measure):
    """Run measure(directory), print its figures as 'name = value' and exit non-zero on failure."""
    try:
        figures = measure(run_directory())
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{Path(sys.argv[0]).name}: {name} is not finite", file=sys.stderr)
            sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
