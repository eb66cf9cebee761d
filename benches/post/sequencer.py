#!/usr/bin/env python3
"""Rising edges of the gated clock from power-down release to ready, from the sequencer testbench."""

import numpy as np

from measure import MeasureError, crossings, mid_level, read_data, report

HOLD = 20
READY_EDGE = HOLD + 2
RELEASES = 5

# A release this close before a clock edge lies in the flops' recovery window, where
# either that edge or the next one may count, so the count is not defined there.
RECOVERY = 2e-9

COLUMNS = ("time", "pd", "clkg", "ready")


def edges_to_ready(time, clock, pd, ready):
    """Rising edges of clock after the one fall of pd, up to and including the edge that raised ready."""
    level = mid_level(clock, "the gated clock")
    releases = crossings(time, pd, level, "fall")
    if releases.size != 1:
        raise MeasureError(f"pd falls {releases.size} times, expected once")
    release = releases[0]
    if pd[-1] >= level:
        raise MeasureError("pd is high at the end")

    edges = crossings(time, clock, level, "rise")
    if np.any(edges < release):
        raise MeasureError("the gated clock runs before the release")
    if edges.size == 0:
        raise MeasureError("the gated clock does not run after the release")
    if edges[0] - release < RECOVERY:
        raise MeasureError(
            f"release {(edges[0] - release) * 1e9:.2f} ns before a clock edge, inside the recovery window"
        )

    # A deck that starts the sequencer in its ready state sees ready fall as soon as pd resets it.
    if np.interp(release, time, ready) >= level:
        raise MeasureError("ready is high at the release")
    rises = crossings(time, ready, level, "rise")
    if np.any(rises <= release):
        raise MeasureError("ready rises before the release")
    if rises.size != 1:
        raise MeasureError(f"ready rises {rises.size} times after the release, expected once")
    if np.any(crossings(time, ready, level, "fall") > rises[0]) or ready[-1] < level:
        raise MeasureError("ready falls again")
    return int(np.count_nonzero(edges <= rises[0]))


def worst(counts):
    """The count farthest from the RTL's, the higher one on a tie."""
    return max(counts, key=lambda count: (abs(count - READY_EDGE), count))


def measure(directory):
    counts = []
    for number in range(1, RELEASES + 1):
        data = read_data(directory / f"sequencer{number}.dat", COLUMNS)
        try:
            counts.append(edges_to_ready(data["time"], data["clkg"], data["pd"], data["ready"]))
        except MeasureError as error:
            raise MeasureError(f"release {number}: {error}") from error

    figures = {"ready_edges": worst(counts)}
    figures.update({f"ready_edges_{number}": count for number, count in enumerate(counts, start=1)})
    return figures


if __name__ == "__main__":
    report(measure)
