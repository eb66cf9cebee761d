#!/usr/bin/env python3
"""Cut a testbench's wrdata file down to the rows near each falling clock edge, for tests/cases."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
from measure import clock_falls, read_data  # noqa: E402

NEAR_EDGE = 3e-9
BETWEEN = 10e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    names = Path(args.source).read_text().split("\n", 1)[0].split()
    data = read_data(args.source, names)
    time = data["time"]
    falls = clock_falls(data)
    nearest = np.min(np.abs(time[:, None] - falls[None, :]), axis=1)
    keep = (nearest <= NEAR_EDGE) | (np.diff(np.floor(time / BETWEEN), prepend=-1) > 0)
    table = np.column_stack([data[name][keep] for name in names])
    np.savetxt(args.target, table, fmt="%.9e", header=" ".join(names), comments="")
    print(f"{args.target}: {np.count_nonzero(keep)} of {time.size} rows")


if __name__ == "__main__":
    main()
