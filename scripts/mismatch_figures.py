#!/usr/bin/env python3
"""Statistics of the dc bench's figures over the mismatch samples of a `make mismatch` run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from response_sweep import MeasureError, read_figures

FIGURES = (("gain_db", "dB", 5), ("offset_mv", "mV", 3), ("dc_drift_pct", "%", 4))
SAMPLE = re.compile(r"_sample_(\d+)$")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, nargs="?", default=Path("build/mismatch"), help="signoff's --out folder")
    parser.add_argument("--bench", default="dc")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    bench = args.out / "spec" / args.bench
    samples = {}
    try:
        for run in bench.glob(f"{args.corner}_sample_*"):
            samples[int(SAMPLE.search(run.name).group(1))] = read_figures(run)
        nominal = read_figures(bench / args.corner)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    if not samples:
        print(f"{bench}: no sample folders at {args.corner}", file=sys.stderr)
        return 1

    print(f"{len(samples)} samples at {args.corner}, sigma with n - 1")
    header = ("figure", "nominal", "mean", "sigma", "mean - 3 sigma", "mean + 3 sigma", "least", "greatest")
    rows = [header]
    missing = set()
    for name, unit, digits in FIGURES:
        values = np.array([figures[name] for figures in samples.values() if name in figures])
        missing.update(number for number, figures in samples.items() if name not in figures)
        if values.size < 2:
            rows.append((name, "", "", "", "", "", "", ""))
            continue
        mean, sigma = values.mean(), values.std(ddof=1)

        def show(value):
            return f"{value:.{digits}f} {unit}"

        rows.append((name, show(nominal[name]) if name in nominal else "no figure", show(mean), show(sigma),
                     show(mean - 3 * sigma), show(mean + 3 * sigma), show(values.min()), show(values.max())))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))

    for number in sorted(missing):
        run = bench / f"{args.corner}_sample_{number}"
        log = run / "post.log"
        said = log.read_text().strip().splitlines()[:1] if log.exists() else []
        print(f"sample {number} lacks a figure: {said[0] if said else 'no post output'}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
