#!/usr/bin/env python3
"""The datasheet's curves from the model, with the parameters that one model bench run recorded."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.build import FULL_SCALE, ModelError, from_record  # noqa: E402
from model.statistics import monte_carlo  # noqa: E402

SIZE = (6.4, 4.0)


def label(axes, text, top=False):
    axes.text(0.99, 0.98 if top else 0.02, text, transform=axes.transAxes, ha="right",
              va="top" if top else "bottom", fontsize=8, color="0.35")


def read_tones(path):
    """frequency_hz, gain_db rows of transistor tones."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        tones = np.array([[float(row["frequency_hz"]), float(row["gain_db"])] for row in rows])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: expected columns frequency_hz and gain_db with numbers") from None
    if tones.size == 0:
        raise ModelError(f"{path}: no tone")
    return tones


def response_plot(model, source, tones, tones_source, out):
    import matplotlib.pyplot as plt

    frequencies = np.logspace(4, np.log10(5e6), 400)
    gain = 20 * np.log10(np.abs(model.transfer(frequencies)))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequencies, gain, label="model")
    if tones is not None:
        axes.semilogx(tones[:, 0], tones[:, 1], "o", label=tones_source)
    axes.axvline(500e3, color="0.7", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-100, 5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="lower left")
    label(axes, source, top=True)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def noise_plot(model, source, out):
    import matplotlib.pyplot as plt

    frequencies = np.logspace(4, np.log10(4.99e6), 300)
    density = np.sqrt(model.noise_density(frequencies))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequencies, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz, differential)")
    axes.grid(True, which="both", lw=0.3)
    label(axes, source + ", estimate from .noise plus kT/C", top=True)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def distribution_plot(gains, offsets, source, out):
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.hist(gains * 1e3, bins=40)
    left.set_xlabel("DC gain (mdB)")
    left.set_ylabel("samples")
    right.hist(offsets * 1e3, bins=40)
    right.set_xlabel("output offset (mV)")
    for axes, values, unit in ((left, gains * 1e3, "mdB"), (right, offsets * 1e3, "mV")):
        axes.text(0.02, 0.98, f"mean {values.mean():.2f} {unit}\nsigma {values.std():.2f} {unit}",
                  transform=axes.transAxes, va="top", fontsize=8)
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=8, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model_parameters.json from a model bench run")
    parser.add_argument("--source", required=True, help="the run's name for the plots' labels")
    parser.add_argument("--tones", help="CSV of transistor tones (frequency_hz, gain_db)")
    parser.add_argument("--tones-source", default="transistors", help="the tones' run")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--samples", type=int, default=2000)
    args = parser.parse_args()

    try:
        record = json.loads(Path(args.record).read_text())
        model, _ = from_record(record)
        tones = read_tones(args.tones) if args.tones else None
    except (OSError, json.JSONDecodeError, ModelError) as error:
        print(f"model plots: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    source = f"model, {args.source}"
    response_plot(model, source, tones, args.tones_source, out / "model_response.png")
    noise_plot(model, source, out / "model_noise.png")
    gains, offsets = monte_carlo(model, record["blocks"]["mim_unit_f"], record["mismatch"], args.samples)
    distribution_plot(gains, offsets, f"{source}, {args.samples} draws", out / "model_distributions.png")
    total = sum(model.noise_budget().values())
    print(f"gain at 500 kHz {model.gain_db(500e3):.3f} dB, DC {model.dc_gain_db():.4f} dB, "
          f"noise {total ** 0.5 * 1e6:.1f} uV rms, dynamic range "
          f"{10 * np.log10(FULL_SCALE ** 2 / 2 / total):.1f} dB, offset sigma {offsets.std() * 1e3:.2f} mV, "
          f"DC gain sigma {gains.std() * 1e3:.2f} mdB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
