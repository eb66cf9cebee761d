#!/usr/bin/env python3
"""Power-down supply current from the pd testbench."""

import numpy as np

from measure import MeasureError, read_data, report

COLUMNS = ("time", "ivdda", "ivddd")


def mean_over(time, signal, start):
    """Time average of signal from start to the end of the record, by the trapezoidal rule."""
    inside = time > start
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples after the logic has settled")
    span_time = np.concatenate([[start], time[inside]])
    span_signal = np.concatenate([[np.interp(start, time, signal)], signal[inside]])
    area = np.sum(np.diff(span_time) * (span_signal[1:] + span_signal[:-1]) / 2)
    return area / (span_time[-1] - start)


def measure(directory):
    data = read_data(directory / "pd.dat", COLUMNS)
    time = data["time"]
    if time[-1] <= time[0]:
        raise MeasureError("the record has no length")

    # ngspice gives a source's current into its positive node, so a supply that delivers reads negative
    delivered = -(data["ivdda"] + data["ivddd"])
    current = mean_over(time, delivered, (time[0] + time[-1]) / 2)
    if current <= 0:
        raise MeasureError(f"the supplies take {current:.3g} A back, which no powered-down macro does")
    return {"idd_ua": current * 1e6}


if __name__ == "__main__":
    report(measure)
