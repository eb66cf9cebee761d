#!/usr/bin/env python3
"""DC gain, output offset and end-of-run drift from the dc testbench."""

import numpy as np

from measure import MeasureError, clock_falls, decibels, differential, read_data, report

COLUMNS = ("time", "clk", "vinp", "vinn", "voutp", "voutn")
AVERAGED = 10

# The deck preloads each run at this fraction of its settled state. A working filter moves the two outputs
# apart by about the remaining 2% of the input step, and at least a tenth of it within the gain limit.
PRELOAD = 0.98
LEAST_MOVE = 0.1 * (1 - PRELOAD)


def samples(path):
    data = read_data(path, COLUMNS)
    times = clock_falls(data)
    if times.size < AVERAGED + 1:
        raise MeasureError(f"{path}: {times.size} clock falls, need {AVERAGED + 1}")
    output = differential(data, "voutp", "voutn", times)
    source = differential(data, "vinp", "vinn", times)
    return output, source


def measure(directory):
    output_pos, input_pos = samples(directory / "dc_pos.dat")
    output_neg, input_neg = samples(directory / "dc_neg.dat")

    vod_pos = np.mean(output_pos[-AVERAGED:])
    vod_neg = np.mean(output_neg[-AVERAGED:])
    vid_pos = np.mean(input_pos[-AVERAGED:])
    vid_neg = np.mean(input_neg[-AVERAGED:])
    if vid_pos - vid_neg == 0:
        raise MeasureError("the two runs have the same input")

    # a filter that holds its preload, with a phase stuck low, never closes the gap
    moved = ((vod_pos - output_pos[0]) - (vod_neg - output_neg[0])) / (vid_pos - vid_neg)
    if moved < LEAST_MOVE:
        raise MeasureError(
            f"the outputs moved {100 * moved:.3f}% of the input step from their preload, "
            f"less than {100 * LEAST_MOVE:.1f}%, so the filter did not act on it"
        )

    # change over the last ten cycles (design review R5)
    drift = []
    for output in (output_pos, output_neg):
        if output[-1] == 0:
            raise MeasureError("output is zero at the end of a run")
        drift.append(100 * abs(output[-1] - output[-1 - AVERAGED]) / abs(output[-1]))

    return {
        "gain_db": decibels((vod_pos - vod_neg) / (vid_pos - vid_neg), "DC gain"),
        "offset_mv": 1000 * (vod_pos + vod_neg) / 2,
        "dc_drift_pct": max(drift),
    }


if __name__ == "__main__":
    report(measure)
