#!/usr/bin/env python3
"""Gain at any tone from a deck written by scripts/response_sweep.py."""

import argparse
import math

import numpy as np

from measure import MeasureError, clock_falls, decibels, differential, read_data, report
from response import fit

COLUMNS = ("time", "clk", "vinp", "vinn", "voutp", "voutn")
RECORD_START = 5e-6


def measure(directory, tone, coherent):
    data = read_data(directory / "response.dat", COLUMNS)
    times = clock_falls(data)
    if times.size < 3:
        raise MeasureError(f"{times.size} clock falls")

    # The record is the last whole number of coherent blocks after RECORD_START, so that it holds whole
    # tone periods and exactly the samples of those periods. With one block of 20 samples at 500 kHz this
    # is the record of benches/post/response.py.
    interval = float(np.median(np.diff(times)))
    blocks = times[times >= RECORD_START].size // coherent
    if blocks < 1:
        raise MeasureError(f"fewer than {coherent} samples after {RECORD_START * 1e6:g} us")
    times = times[-blocks * coherent:]
    periods = blocks * coherent * interval * tone
    if abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the record holds {periods:.4f} tone periods, not a whole number")

    output, residual = fit(times, differential(data, "voutp", "voutn", times), tone)
    source, _ = fit(times, differential(data, "vinp", "vinn", times), tone)
    if source == 0:
        raise MeasureError("input tone is absent")

    # everything in the output record besides DC and the tone, as a tone's level against the input
    return {
        "gain_db": decibels(output / source, "gain"),
        "residual_db": decibels(math.sqrt(2) * residual / source, "residual"),
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tone", type=float, help="tone frequency in Hz")
    parser.add_argument("coherent", type=int, help="samples that hold a whole number of tone periods")
    args = parser.parse_args()
    report(lambda directory: measure(directory, args.tone, args.coherent))
