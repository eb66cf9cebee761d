#!/usr/bin/env python3
"""Second and third harmonic of the thd bench's output, in dBc, from a run's thd.dat."""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "post"))

from measure import clock_falls, differential, read_data  # noqa: E402

RECORD_START = 3e-6
RECORD_STOP = 19e-6
PERIODS = 2             # tone periods in the record, so harmonic k lands on bin 2k


def harmonics(data, orders=(2, 3)):
    times = clock_falls(data)
    times = times[(times >= RECORD_START) & (times < RECORD_STOP)]
    output = differential(data, "voutp", "voutn", times)
    spectrum = np.abs(np.fft.rfft(output)) ** 2
    count = output.size
    levels = {}
    for order in orders:
        # a harmonic above half the sample rate folds back onto a multiple of the fundamental's bin
        folded = (order * PERIODS) % count
        folded = min(folded, count - folded)
        levels[order] = 10 * math.log10(spectrum[folded] / spectrum[PERIODS])
    return levels


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="thd.dat of a thd run")
    args = parser.parse_args()
    data = read_data(args.data, ("time", "clk", "voutp", "voutn"))
    for order, level in harmonics(data).items():
        print(f"hd{order}_dbc = {level:.1f}")


if __name__ == "__main__":
    main()
