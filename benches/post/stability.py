#!/usr/bin/env python3
"""Phase margin of each OTA loop and output common-mode overshoot from the stability testbench."""

import math

import numpy as np

from measure import MeasureError, crossings, mid_level, read_data, report

LOOPS = (
    "bq1_ota1_transfer",
    "bq1_ota1_hold",
    "bq1_ota2_transfer",
    "bq1_ota2_hold",
    "bq2_ota1_transfer",
    "bq2_ota1_hold",
    "bq2_ota2_transfer",
    "bq2_ota2_hold",
)
CM_COLUMNS = ("time", "phase2", "reference")
# each OTA's outputs in the common-mode record, in the integrator that it serves
CM_OUTPUTS = {"ota": ("outp", "outn"), "fast": ("fast_outp", "fast_outn")}
SMALLEST_RESPONSE = 0.5
SETTLED = 0.02
# largest distance of the settled output common mode from vcm, before and after the step
LEVEL = 0.05
LAST_SAMPLES = 3


def loop_margin(frequency, magnitude, phase, name="loop"):
    """Unity-gain frequency and phase margin of a loop gain given as magnitude and phase in degrees.

    The margin is 180 degrees plus the phase where the gain crosses unity, the smallest over all
    crossings. The phase is unwrapped and taken from the branch on which the lowest frequency lies
    between -180 and 180 degrees.
    """
    if np.any(magnitude <= 0):
        raise MeasureError(f"{name}: loop gain magnitude not positive")
    if magnitude[0] <= 1:
        raise MeasureError(f"{name}: loop gain {magnitude[0]:.3g} at the lowest frequency is not above unity")
    if magnitude[-1] >= 1:
        raise MeasureError(f"{name}: loop gain {magnitude[-1]:.3g} at the highest frequency is not below unity")

    # Negative feedback has its low-frequency loop phase between 0 and -180 degrees. A loop that starts
    # outside has its sign or its break point wrong, and its margin would read 180 degrees off.
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    unwrapped -= 360 * math.floor((unwrapped[0] + 180) / 360)
    if not -180 < unwrapped[0] < 0:
        raise MeasureError(f"{name}: low-frequency loop phase {unwrapped[0]:.1f} deg is not between -180 and 0")

    level = np.log10(magnitude)
    log_frequency = np.log10(frequency)
    worst = None
    for direction in ("fall", "rise"):
        for crossing in crossings(log_frequency, level, 0.0, direction):
            margin = 180 + float(np.interp(crossing, log_frequency, unwrapped))
            if worst is None or margin < worst[1]:
                worst = (10**crossing, margin)
    return worst


def loop_figures(path):
    columns = ["frequency"]
    for loop in LOOPS:
        columns += [f"{loop}_mag", f"{loop}_phase"]
    data = read_data(path, columns)
    if np.any(data["frequency"] <= 0):
        raise MeasureError(f"{path}: frequency not positive")

    figures = {}
    for loop in LOOPS:
        unity, margin = loop_margin(data["frequency"], data[f"{loop}_mag"], data[f"{loop}_phase"], loop)
        figures[f"pm_{loop}_deg"] = margin
        figures[f"ugf_{loop}_mhz"] = unity / 1e6
    figures["pm_deg"] = min(figures[f"pm_{loop}_deg"] for loop in LOOPS)
    return figures


def common_mode_overshoot(path, outputs=CM_OUTPUTS["ota"]):
    """Overshoot in percent of the output common mode, sampled at the end of each p2, after the vcm step."""
    positive, negative = outputs
    data = read_data(path, CM_COLUMNS + outputs)
    time, reference = data["time"], data["reference"]

    first, last = float(reference[0]), float(reference[-1])
    if abs(last - first) < 1e-3:
        raise MeasureError(f"{path}: vcm does not step (from {first:.4f} to {last:.4f} V)")
    direction = "rise" if last > first else "fall"
    steps = crossings(time, reference, (first + last) / 2, direction)
    if steps.size != 1:
        raise MeasureError(f"{path}: vcm crosses its mid level {steps.size} times, expected once")
    step = steps[0]

    ends = crossings(time, data["phase2"], mid_level(data["phase2"], "phase2"), "fall")
    common = np.interp(ends, time, (data[positive] + data[negative]) / 2)
    before, after = common[ends < step], common[ends > step]
    if before.size == 0 or after.size < LAST_SAMPLES + 1:
        raise MeasureError(f"{path}: {before.size} p2 ends before the vcm step and {after.size} after")

    start, final = before[-1], after[-1]
    for level, reference_level in ((start, first), (final, last)):
        if abs(level - reference_level) > LEVEL:
            raise MeasureError(
                f"{positive}, {negative}: output common mode sits {1000 * (level - reference_level):.1f} mV "
                f"from vcm at {1000 * reference_level:.1f} mV"
            )
    span = final - start
    if span * (last - first) < SMALLEST_RESPONSE * (last - first) ** 2:
        raise MeasureError(
            f"{positive}, {negative}: output common mode moves {1000 * span:.2f} mV for a "
            f"{1000 * (last - first):.2f} mV vcm step"
        )
    spread = np.max(np.abs(after[-LAST_SAMPLES:] - final))
    if spread > SETTLED * abs(span):
        raise MeasureError(
            f"{positive}, {negative}: output common mode still moves by {1000 * spread:.3f} mV over the last p2 ends"
        )
    return max(0.0, float(np.max((after - final) / span)) * 100)


def measure_common_mode(path):
    figures = {f"cm_overshoot_{amplifier}_pct": common_mode_overshoot(path, outputs)
               for amplifier, outputs in CM_OUTPUTS.items()}
    figures["cm_overshoot_pct"] = max(figures.values())
    return figures


def measure(directory):
    figures = loop_figures(directory / "stability_loops.dat")
    figures.update(measure_common_mode(directory / "stability_cm.dat"))
    return figures


if __name__ == "__main__":
    report(measure)
