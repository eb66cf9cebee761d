#!/usr/bin/env python3
"""Draws the datasheet's wake-up, THD spectrum and mismatch plots from signoff run folders."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import dc  # noqa: E402
import thd  # noqa: E402
import wakeup  # noqa: E402
from measure import MeasureError, clock_falls, crossings, differential, mid_level, printed_figures, read_data  # noqa: E402

PLOTS = ("wakeup", "thd", "mismatch")
NAMES = {"wakeup": "wakeup.png", "thd": "thd_spectrum.png", "mismatch": "mismatch_histograms.png"}
SIZE = (6.4, 4.0)
DPI = 100
FLOOR_DBC = -200

# the post prints six significant figures
PRINTED = 1e-5


# run folders

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so {run} holds no {bench} run at {corner}")
    return folder


def netlist(folder):
    """Which biquad1 the folder's run simulated, from the cells that signoff wrote for it."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error
    if "* biquad1, extracted by the project" in lines:
        return "biquad1 extracted"
    if "* biquad1" in lines:
        return "schematic"
    raise MeasureError(f"{path}: no biquad1 in the simulated cells")


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# wake-up

def wakeup_curve(folder):
    # the post's own checks first, so a record that it refuses is never drawn
    wake = wakeup.measure(folder)["wake_us"] * 1e-6
    final = wakeup.settled_output(folder)

    data = read_data(folder / "wakeup.dat", wakeup.WAKE_COLUMNS)
    time = data["time"]
    logic = mid_level(data["clk"], "clk")
    release = crossings(time, data["pd"], logic, "fall")[0]
    ready = crossings(time, data["ready"], logic, "rise")[0]
    falls = clock_falls(data, after=release)
    return {
        "time": time - release,
        "output": data["voutp"] - data["voutn"],
        "falls": falls - release,
        "sampled": differential(data, "voutp", "voutn", falls),
        "ready": ready - release,
        "final": final,
        "band": wakeup.SETTLED * abs(final),
        "wake": wake,
    }


def draw_wakeup(curve, source, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    shown_from = curve["time"] >= 0
    time_us = 1e6 * curve["time"][shown_from]
    axes.plot(time_us, curve["output"][shown_from], color="0.75", linewidth=0.6, label="continuous")
    axes.plot(1e6 * curve["falls"], curve["sampled"], ".-", color="C0", linewidth=1, markersize=3,
              label="at each clk fall")

    final, band = curve["final"], curve["band"]
    axes.axhspan(final - band, final + band, color="C2", alpha=0.25, linewidth=0, label="final value +-1%")
    axes.axvline(1e6 * curve["ready"], color="C1", linestyle=":", label=f"ready rises, {1e6 * curve['ready']:.2f} us")
    axes.axvline(1e6 * curve["wake"], color="C3", linestyle="--", label=f"within 1%, {1e6 * curve['wake']:.2f} us")

    axes.set_xlim(0, time_us[-1])
    axes.set_xlabel("time from power-down release (us)")
    axes.set_ylabel("differential output (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=9)
    label(axes, source, "upper left")
    save(figure, path, source)


# THD spectrum

def spectrum_dbc(data):
    """Output spectrum in dBc up to half the sample rate, over the thd post's own record."""
    times, power = thd.record_spectrum(data)
    count = times.size

    rate = 1 / float(np.median(np.diff(times)))
    frequency = np.arange(power.size) * rate / count
    fundamental = power[thd.PERIODS]
    if not fundamental > 0:
        raise MeasureError("no power at the tone")

    # a bin with no power at all is drawn at the floor
    level = 10 * np.log10(np.maximum(power / fundamental, 10 ** (FLOOR_DBC / 10)))
    harmonic = np.arange(power.size) % thd.PERIODS == 0
    return {"frequency": frequency[1:], "level": level[1:], "harmonic": harmonic[1:]}


def thd_spectrum(folder):
    data = read_data(folder / "thd.dat", thd.COLUMNS)
    return {**spectrum_dbc(data), "thd_dbc": thd.harmonic_distortion(data)}


def draw_thd(spectrum, source, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    frequency = spectrum["frequency"] / 1e6
    level = spectrum["level"]
    bottom = max(FLOOR_DBC, 20 * math.floor((np.min(level) - 5) / 20))

    harmonic = spectrum["harmonic"]
    axes.vlines(frequency[~harmonic], bottom, level[~harmonic], color="0.6", linewidth=1)
    axes.plot(frequency[~harmonic], level[~harmonic], ".", color="0.6", label="other bins")
    axes.vlines(frequency[harmonic], bottom, level[harmonic], color="C0", linewidth=1.5)
    axes.plot(frequency[harmonic], level[harmonic], "o", color="C0", markersize=4, label="tone and harmonics")

    axes.set_xlim(0, frequency[-1] * 1.01)
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=9)
    label(axes, f"THD {spectrum['thd_dbc']:.1f} dBc\n{source}", "upper right")
    save(figure, path, source)


# mismatch

def post_figures(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error
    return printed_figures(text, path)


def statistic_rows(path, row):
    """The lowest and highest figure that signoff gave a sampled row (mean minus and plus 3 sigma)."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from error
    try:
        values = [float(entry["value"]) for entry in rows if entry["row"] == row]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable row {row}") from error
    if len(values) != 2:
        raise MeasureError(f"{path}: {len(values)} figures for {row}, expected 2")
    return min(values), max(values)


def spread(values):
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma


def mismatch_samples(run, corner):
    """Offset and DC gain of every sample of a dc mismatch run, from each sample's records."""
    folder = Path(run) / "spec" / "dc"
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so {run} holds no dc run")
    numbered = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            numbered[int(match.group(1))] = entry
    if len(numbered) < 2:
        raise MeasureError(f"{folder}: {len(numbered)} mismatch samples at {corner}, need 2 or more")
    if sorted(numbered) != list(range(1, len(numbered) + 1)):
        raise MeasureError(f"{folder}: samples {sorted(numbered)} are not numbered 1 to {len(numbered)}")

    offsets, gains, netlists = [], [], set()
    for number in sorted(numbered):
        sample = numbered[number]
        try:
            figures = dc.measure(sample)
        except MeasureError as error:
            raise MeasureError(f"{sample.name}: {error}") from error
        printed = post_figures(sample / "post.log")
        for name in ("offset_mv", "gain_db"):
            if name not in printed:
                raise MeasureError(f"{sample / 'post.log'}: no {name}")
            if abs(printed[name] - figures[name]) > PRINTED * max(abs(figures[name]), 1e-3):
                raise MeasureError(
                    f"{sample.name}: {name} reads {figures[name]:.6g} from the records "
                    f"but {printed[name]:.6g} in post.log"
                )
        offsets.append(figures["offset_mv"])
        gains.append(figures["gain_db"])
        netlists.add(netlist(sample))
    if len(netlists) != 1:
        raise MeasureError(f"{folder}: the samples simulated different netlists ({', '.join(sorted(netlists))})")

    samples = {"offset_mv": np.array(offsets), "gain_db": np.array(gains), "netlist": netlists.pop()}

    # the histograms must show the figures of the run's own rows
    table = Path(run) / "spec" / "values.csv"
    for name, row in (("offset_mv", "offset"), ("gain_db", "dc_gain_mismatch")):
        mean, sigma = spread(samples[name])
        low, high = statistic_rows(table, row)
        tolerance = 1e-4 * max(abs(low), abs(high))
        if abs(low - (mean - 3 * sigma)) > tolerance or abs(high - (mean + 3 * sigma)) > tolerance:
            raise MeasureError(
                f"{table}: {row} is {low:.6g} to {high:.6g}, but the samples give "
                f"{mean - 3 * sigma:.6g} to {mean + 3 * sigma:.6g}"
            )
    return samples


def draw_histogram(axes, values, unit, quantity):
    mean, sigma = spread(values)
    bins = max(5, min(20, round(math.sqrt(values.size)) + 2))
    axes.hist(values, bins=bins, color="C0", alpha=0.8, edgecolor="white")
    axes.axvline(mean, color="C3", linewidth=1.2, label=f"mean {mean:.3g} {unit}")
    for side in (-1, 1):
        axes.axvline(mean + side * 3 * sigma, color="C3", linestyle="--", linewidth=1,
                     label=f"3 sigma {3 * sigma:.3g} {unit}" if side > 0 else None)
    axes.set_xlabel(f"{quantity} ({unit})")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)


def draw_mismatch(samples, source, path):
    figure, (offset_axes, gain_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    draw_histogram(offset_axes, samples["offset_mv"], "mV", "output offset")
    draw_histogram(gain_axes, samples["gain_db"], "dB", "DC gain")
    offset_axes.set_ylabel("samples")
    offset_axes.yaxis.get_major_locator().set_params(integer=True)
    figure.text(0.01, 0.01, source, fontsize=8, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path, source, tight=False)


# output

def label(axes, text, corner):
    top = corner.startswith("upper")
    right = corner.endswith("right")
    axes.text(
        0.98 if right else 0.02, 0.97 if top else 0.03, text, transform=axes.transAxes, fontsize=8, color="0.3",
        ha="right" if right else "left", va="top" if top else "bottom",
        bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8},
    )


def save(figure, path, source, tight=True):
    if tight:
        figure.tight_layout()
    metadata = {"Software": None, "Comment": f"scripts/datasheet_plots.py: {source}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"{', '.join(PLOTS)} (all by default)")
    parser.add_argument("--run", default="build/datasheet", help="run folder of the wakeup and thd benches")
    parser.add_argument("--mismatch", default="build/mismatch", help="run folder of the dc bench with samples")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args()
    plots = args.plots or list(PLOTS)
    unknown = [plot for plot in plots if plot not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)} (choose from {', '.join(PLOTS)})")
    out = Path(args.out)

    # every record is read and checked before the first PNG is written
    drawings = []
    try:
        if "wakeup" in plots:
            folder = bench_folder(args.run, "wakeup", args.corner)
            source = f"transistors, {netlist(folder)}, {args.corner}, run {shown(args.run)}"
            drawings.append((draw_wakeup, wakeup_curve(folder), source, out / NAMES["wakeup"]))
        if "thd" in plots:
            folder = bench_folder(args.run, "thd", args.corner)
            source = f"transistors, {netlist(folder)}, {args.corner}, run {shown(args.run)}"
            drawings.append((draw_thd, thd_spectrum(folder), source, out / NAMES["thd"]))
        if "mismatch" in plots:
            samples = mismatch_samples(args.mismatch, args.corner)
            count = samples["offset_mv"].size
            source = f"transistors, {samples['netlist']}, {count} samples at {args.corner}, run {shown(args.mismatch)}"
            drawings.append((draw_mismatch, samples, source, out / NAMES["mismatch"]))
    except MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)

    out.mkdir(parents=True, exist_ok=True)
    for draw, content, source, path in drawings:
        draw(content, source, path)
        print(f"wrote {path} ({source})")


if __name__ == "__main__":
    main()
