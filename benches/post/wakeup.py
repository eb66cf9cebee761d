#!/usr/bin/env python3
"""Wake-up time from power-down release, from the wakeup testbench and its settled run."""

import numpy as np

from measure import MeasureError, clock_falls, crossings, differential, mid_level, read_data, report
from sequencer import READY_EDGE, edges_to_ready

WAKE_COLUMNS = ("time", "clk", "pd", "clkg", "voutp", "voutn", "rst", "ready")
SETTLED_COLUMNS = ("time", "clk", "voutp", "voutn", "rst", "ready")
INPUT = 0.5
GAIN_WINDOW_DB = 0.15
SETTLED = 0.01
AVERAGED = 5

# the settled run's last ten samples span at most a tenth of the band
REFERENCE_CYCLES = 10
REFERENCE_SPAN = SETTLED / 10


def settled_output(directory):
    """The output at the end of the settled run, which started from the ideal state with pd low."""
    data = read_data(directory / "settled.dat", SETTLED_COLUMNS)
    logic = mid_level(data["clk"], "clk in the settled run")
    if np.max(data["rst"]) >= logic:
        raise MeasureError("the settled run was reset")
    if np.min(data["ready"]) < logic:
        raise MeasureError("ready is low in the settled run")

    times = clock_falls(data)
    if times.size < REFERENCE_CYCLES:
        raise MeasureError(f"{times.size} clock falls in the settled run")
    output = differential(data, "voutp", "voutn", times)
    final = float(np.mean(output[-AVERAGED:]))

    # a filter latched at a rail or held in reset gives no figure
    low, high = INPUT * 10 ** (-GAIN_WINDOW_DB / 20), INPUT * 10 ** (GAIN_WINDOW_DB / 20)
    if not low <= final <= high:
        raise MeasureError(f"settled output {final:.4f} V is outside {low:.4f} to {high:.4f} V")
    span = np.ptp(output[-REFERENCE_CYCLES:])
    if span > REFERENCE_SPAN * abs(final):
        raise MeasureError(f"the settled run still moves by {span * 1e3:.3f} mV over its last {REFERENCE_CYCLES} cycles")
    return final


def measure(directory):
    final = settled_output(directory)
    data = read_data(directory / "wakeup.dat", WAKE_COLUMNS)
    time = data["time"]

    logic = mid_level(data["clk"], "clk")
    releases = crossings(time, data["pd"], logic, "fall")
    if releases.size != 1:
        raise MeasureError(f"pd falls {releases.size} times, expected once")
    release = releases[0]

    edges = edges_to_ready(time, data["clkg"], data["pd"], data["ready"])
    if edges != READY_EDGE:
        raise MeasureError(f"ready rises on gated clock edge {edges} after the release, not {READY_EDGE}")
    ready = crossings(time, data["ready"], logic, "rise")[0]
    if data["rst"][-1] >= logic:
        raise MeasureError("rst is still high at the end")

    times = clock_falls(data, after=release)
    if times.size < 2 * AVERAGED:
        raise MeasureError(f"{times.size} clock falls after the release")
    output = differential(data, "voutp", "voutn", times)
    band = SETTLED * abs(final)
    end = float(np.mean(output[-AVERAGED:]))
    if abs(end - final) > band:
        raise MeasureError(
            f"the wake-up run ends at {end:.4f} V, {abs(end - final) / abs(final):.2%} from the settled {final:.4f} V"
        )

    outside = np.nonzero(np.abs(output - final) > band)[0]
    entered = 0 if outside.size == 0 else outside[-1] + 1
    if entered > output.size - AVERAGED:
        raise MeasureError("output still moves by more than 1% over the last samples")
    settled = times[entered]

    return {"wake_us": (max(settled, ready) - release) * 1e6}


if __name__ == "__main__":
    report(measure)
