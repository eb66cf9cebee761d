#!/usr/bin/env python3
"""Gain at 500 kHz from the response testbench's transient tone."""

import math

import numpy as np

from measure import MeasureError, clock_falls, decibels, differential, read_data, report

COLUMNS = ("time", "clk", "vinp", "vinn", "voutp", "voutn")
TONE = 500e3
RECORD_START = 5e-6


def fit(times, signal, tone=TONE):
    """Amplitude of a tone of known frequency, and the rms of what a fit of it and DC leaves."""
    phase = 2 * math.pi * tone * times
    basis = np.column_stack([np.ones_like(times), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < 3:
        raise MeasureError("tone fit is singular")
    residual = signal - basis @ coefficients
    return math.hypot(coefficients[1], coefficients[2]), float(np.sqrt(np.mean(residual**2)))


def measure(directory):
    data = read_data(directory / "response.dat", COLUMNS)
    times = clock_falls(data)
    if times.size < 3:
        raise MeasureError(f"{times.size} clock falls")

    # Whole tone periods ending one sample interval after the last sample, so that a
    # coherent record holds exactly the samples of those periods.
    interval = float(np.median(np.diff(times)))
    end = times[-1] + interval
    periods = math.floor((end - RECORD_START) * TONE + 1e-6)
    if periods < 1:
        raise MeasureError(f"no whole tone period after {RECORD_START * 1e6:g} us")
    start = end - periods / TONE
    times = times[times >= start - interval / 2]
    if times.size < 8:
        raise MeasureError(f"{times.size} samples in the record")

    output, _ = fit(times, differential(data, "voutp", "voutn", times))
    source, _ = fit(times, differential(data, "vinp", "vinn", times))
    if source == 0:
        raise MeasureError("input tone is absent")
    return {"gain_500k_db": decibels(output / source, "gain at 500 kHz")}


if __name__ == "__main__":
    report(measure)
