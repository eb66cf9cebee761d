#!/usr/bin/env python3
"""THD of the thd testbench's 125 kHz tone from a coherent two-period record, and the power over it."""

import math

import numpy as np

from measure import MeasureError, clock_falls, differential, read_data, report

COLUMNS = ("time", "clk", "voutp", "voutn", "vdda", "idda", "vddd", "iddd")
TONE = 125e3
RECORD_START = 3e-6
RECORD_STOP = 19e-6
PERIODS = 2


def record_spectrum(data):
    """Sample times of the coherent two-period record and the output's one-sided power spectrum over it."""
    times = clock_falls(data)
    times = times[(times >= RECORD_START) & (times < RECORD_STOP)]
    if times.size < 2:
        raise MeasureError(f"{times.size} clock falls in the record")

    per_period = 1 / (TONE * float(np.median(np.diff(times))))
    if abs(per_period - round(per_period)) > 1e-3 or times.size != PERIODS * round(per_period):
        raise MeasureError(f"{times.size} samples at {per_period:.4f} a period is not {PERIODS} whole periods")

    output = differential(data, "voutp", "voutn", times)
    count = output.size
    spectrum = np.abs(np.fft.rfft(output)) ** 2
    spectrum[1 : (count + 1) // 2] *= 2  # one-sided, Nyquist bin once
    return times, spectrum


def harmonic_distortion(data):
    times, spectrum = record_spectrum(data)
    count = times.size

    # Every harmonic, aliased or not, lands on a multiple of the fundamental's bin.
    fundamental = spectrum[PERIODS]
    if fundamental <= 0 or fundamental < np.max(spectrum[1:]):
        raise MeasureError("the tone is not the largest line in the output")
    harmonics = spectrum[2 * PERIODS : count // 2 + 1 : PERIODS].sum()
    if harmonics <= 0:
        raise MeasureError("no harmonic power at all")
    return 10 * math.log10(harmonics / fundamental)


def power(data):
    """Mean power drawn from both supplies over the record; a source's current is negative as it delivers."""
    time = data["time"]
    inside = (time >= RECORD_START) & (time <= RECORD_STOP)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no supply samples in the record")
    drawn = -(data["vdda"] * data["idda"] + data["vddd"] * data["iddd"])
    mean = np.trapezoid(drawn[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if mean <= 0:
        raise MeasureError(f"the supplies deliver {mean:.3g} W, no power drawn")
    return mean


def measure(directory):
    data = read_data(directory / "thd.dat", COLUMNS)
    return {"thd_dbc": harmonic_distortion(data), "power_mw": 1000 * power(data)}


if __name__ == "__main__":
    report(measure)
