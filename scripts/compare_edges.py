#!/usr/bin/env python3
"""Logic edges of two runs of one bench compared: the same sequence, and how far apart in time."""

import sys

import numpy

from decisions import BadInput, read_raw, vector


def edges(wave, name):
    """Crossings of half the supply as (time, +1 rising or -1 falling), linearly interpolated."""
    time, level = vector(wave, "time"), vector(wave, name)
    half = vector(wave, "vdd")[0] / 2
    side = numpy.where(level > half, 1, -1)
    found = []
    for index in numpy.nonzero(numpy.diff(side))[0]:
        start, end = level[index], level[index + 1]
        at = time[index] + (half - start) * (time[index + 1] - time[index]) / (end - start)
        found.append((at, int(side[index + 1])))
    return found


def compare(reference, other, name):
    """Edge counts, whether the directions agree one by one, and the largest shift (None if they differ)."""
    first, second = edges(reference, name), edges(other, name)
    same = len(first) == len(second) and all(a[1] == b[1] for a, b in zip(first, second))
    shift = max((abs(a[0] - b[0]) for a, b in zip(first, second)), default=0.0) if same else None
    return len(first), len(second), shift


def main(arguments):
    if len(arguments) < 3:
        print("usage: compare_edges.py REFERENCE.raw OTHER.raw VECTOR...", file=sys.stderr)
        return 2
    try:
        reference, other = read_raw(arguments[0]), read_raw(arguments[1])
        failed = 0
        for name in arguments[2:]:
            count, other_count, shift = compare(reference, other, name)
            if shift is None:
                failed += 1
                print(f"{name}: {count} and {other_count} edges, sequences differ")
            else:
                print(f"{name}: {count} edges in both, largest shift {shift * 1e12:.1f} ps")
    except BadInput as error:
        print(f"compare_edges: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
