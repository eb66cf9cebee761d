#!/usr/bin/env python3
"""Bias start-up time after release (R) and after a supply ramp (S), against a forced start (F)."""

from measure import MeasureError, crossings, mid_level, read_data, report, settle_time

COLUMNS = ("time", "pdr", "ir", "vs", "is", "if")
SETTLED = 0.01
SUPPLY_READY = 0.999
MATCH = 0.2
MINIMUM_CURRENT = 1e-6


def measure(directory):
    data = read_data(directory / "startup.dat", COLUMNS)
    time = data["time"]
    final = {name: float(data[name][-1]) for name in ("ir", "is", "if", "vs")}

    # design review R4: a bias that never starts gives no figure
    if final["if"] <= MINIMUM_CURRENT:
        raise MeasureError(f"forced-start current {final['if']:.3g} A is not above {MINIMUM_CURRENT:g} A")
    for name in ("ir", "is"):
        if abs(final[name] - final["if"]) > MATCH * final["if"]:
            raise MeasureError(f"{name} ends at {final[name]:.3g} A, not within 20% of {final['if']:.3g} A")

    releases = crossings(time, data["pdr"], mid_level(data["pdr"], "pdr"), "fall")
    if releases.size == 0:
        raise MeasureError("pdr never falls")
    release = releases[0]

    if final["vs"] <= 0:
        raise MeasureError("the ramped supply ends at or below zero")
    reached = crossings(time, data["vs"], SUPPLY_READY * final["vs"], "rise")
    if reached.size == 0:
        raise MeasureError("the ramped supply never rises to its final value")
    supply = reached[0]

    release_time = settle_time(time, data["ir"], final["ir"], SETTLED * final["ir"], release) - release
    ramp_time = settle_time(time, data["is"], final["is"], SETTLED * final["is"], supply) - supply
    return {"start_us": max(release_time, ramp_time) * 1e6}


if __name__ == "__main__":
    report(measure)
