#!/usr/bin/env python3
"""Bias start-up time after release (R) and after a supply ramp (S), against the core alone (F)."""

import numpy as np

from measure import MeasureError, crossings, mid_level, read_data, report, settle_time

PROBES = ("n", "p")
COLUMNS = ("time", "pdr", "vs", "inr", "ipr", "ins", "ips", "inf", "ipf", "str", "sts")
SETTLED = 0.01
SUPPLY_READY = 0.999
MINIMUM_CURRENT = 1e-6
REFERENCE_WINDOW = 0.5e-6
REFERENCE_DRIFT = 0.001


def reference(time, current, name):
    """Final current of the forced start, which must be alive and no longer moving."""
    final = float(current[-1])
    if final <= MINIMUM_CURRENT:
        raise MeasureError(f"forced-start current {name} is {final:.3g} A, not above {MINIMUM_CURRENT:g} A")
    window = time >= time[-1] - REFERENCE_WINDOW
    drift = float(np.max(np.abs(current[window] - final)))
    if drift > REFERENCE_DRIFT * final:
        raise MeasureError(f"forced-start current {name} still moves by {drift:.3g} A in its last 0.5 us")
    return final


def start_time(time, data, case, finals, start):
    """Time from start until both probe currents of a case stay within 1% of the forced start's."""
    times = []
    for probe in PROBES:
        name = f"i{probe}{case}"
        final = finals[probe]
        if abs(data[name][-1] - final) > SETTLED * final:
            raise MeasureError(f"{name} ends at {data[name][-1]:.4g} A, not within 1% of {final:.4g} A")
        times.append(settle_time(time, data[name], final, SETTLED * final, start) - start)
    return max(times)


def measure(directory):
    data = read_data(directory / "startup.dat", COLUMNS)
    time = data["time"]
    finals = {probe: reference(time, data[f"i{probe}f"], f"i{probe}f") for probe in PROBES}

    releases = crossings(time, data["pdr"], mid_level(data["pdr"], "pdr"), "fall")
    if releases.size == 0:
        raise MeasureError("pdr never falls")
    release = releases[0]

    supply_final = float(data["vs"][-1])
    if supply_final <= 0:
        raise MeasureError("the ramped supply ends at or below zero")
    reached = crossings(time, data["vs"], SUPPLY_READY * supply_final, "rise")
    if reached.size == 0:
        raise MeasureError("the ramped supply never rises to its final value")
    supply = reached[0]

    release_time = start_time(time, data, "r", finals, release)
    ramp_time = start_time(time, data, "s", finals, supply)

    # what the start-up still adds once it has let go
    share = max(
        abs(data[f"i{probe}{case}"][-1] - finals[probe]) / finals[probe] for probe in PROBES for case in ("r", "s")
    )
    return {
        "start_us": max(release_time, ramp_time) * 1e6,
        "startup_share_pct": share * 100,
        "startup_st_v": max(float(data["str"][-1]), float(data["sts"][-1])),
    }


if __name__ == "__main__":
    report(measure)
