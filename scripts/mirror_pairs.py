#!/usr/bin/env python3
"""Pairs of mirrored wiring couplings in an OTA's extracted netlist, and those that differ.

Each coupling between two nets is set against the coupling between their mirror images (outp and outn,
fp and fn, and so on, as layout/ota.py pairs them). A pair differs where the two values are more than
0.5 fF and 15% apart."""

import argparse
import collections
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

import ota  # noqa: E402

# the bias lines of the pin row are mirrored in place but are not one net's two sides
MIRROR = {net: image for net, image in ota.MIRROR.items() if not net.startswith("vb")}


def couplings(lines, prefix=""):
    pairs = collections.defaultdict(float)
    for line in lines:
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()[:4]
        if first.startswith(prefix) and second.startswith(prefix) and first != second:
            pairs[frozenset((first[len(prefix):], second[len(prefix):]))] += float(value)
    return pairs


def mirrored_pairs(pairs):
    """(coupling, its mirror, value, mirrored value) once for each pair that the mirror changes."""
    rows, seen = [], set()
    for key in sorted(pairs, key=sorted):
        image = frozenset(MIRROR.get(net, net) for net in key)
        if image == key or key in seen:
            continue
        seen.update((key, image))
        rows.append((key, image, pairs[key], pairs.get(image, 0.0)))
    return rows


def differs(value, image):
    gap = abs(value - image)
    return gap > 0.5e-15 and gap > 0.15 * max(value, image)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="an OTA's extracted netlist")
    args = parser.parse_args()
    rows = mirrored_pairs(couplings(pathlib.Path(args.netlist).read_text().splitlines()))
    apart = sorted((row for row in rows if differs(row[2], row[3])), key=lambda row: -abs(row[2] - row[3]))
    print(f"{len(rows)} mirrored pairs, {len(apart)} differ")
    for key, image, value, mirrored in apart:
        print(f"  {' to '.join(sorted(key))} {value * 1e15:.2f} fF, {' to '.join(sorted(image))} {mirrored * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
