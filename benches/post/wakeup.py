#!/usr/bin/env python3
"""Wake-up time from power-down release, from the wakeup testbench."""

import numpy as np

from measure import MeasureError, clock_falls, crossings, differential, mid_level, read_data, report

COLUMNS = ("time", "clk", "pd", "voutp", "voutn", "rst", "ready")
INPUT = 0.5
GAIN_WINDOW_DB = 0.15
SETTLED = 0.01
AVERAGED = 5


def measure(directory):
    data = read_data(directory / "wakeup.dat", COLUMNS)
    time = data["time"]

    # pd, rst and ready are judged against the clock's own logic level, so that a
    # signal that never switches still has a threshold.
    logic = mid_level(data["clk"], "clk")
    releases = crossings(time, data["pd"], logic, "fall")
    if releases.size != 1:
        raise MeasureError(f"pd falls {releases.size} times, expected once")
    release = releases[0]
    if data["pd"][-1] >= logic:
        raise MeasureError("pd is high at the end")

    times = clock_falls(data, after=release)
    if times.size < 2 * AVERAGED:
        raise MeasureError(f"{times.size} clock falls after the release")
    output = differential(data, "voutp", "voutn", times)
    final = float(np.mean(output[-AVERAGED:]))

    # design review R4: a filter latched at a rail or held in reset gives no figure
    low, high = INPUT * 10 ** (-GAIN_WINDOW_DB / 20), INPUT * 10 ** (GAIN_WINDOW_DB / 20)
    if not low <= final <= high:
        raise MeasureError(f"final output {final:.4f} V is outside {low:.4f} to {high:.4f} V")
    if data["rst"][-1] >= logic:
        raise MeasureError("rst is still high at the end")
    if data["ready"][-1] < logic:
        raise MeasureError("ready is low at the end")

    rises = crossings(time, data["ready"], logic, "rise")
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasureError("ready does not rise after the release")
    ready = rises[-1]

    outside = np.nonzero(np.abs(output - final) > SETTLED * abs(final))[0]
    entered = 0 if outside.size == 0 else outside[-1] + 1
    if entered > output.size - AVERAGED:
        raise MeasureError("output still moves by more than 1% over the last samples")
    settled = times[entered]

    return {"wake_us": (max(settled, ready) - release) * 1e6}


if __name__ == "__main__":
    report(measure)
