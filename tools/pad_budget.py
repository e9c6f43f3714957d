#!/usr/bin/env python3
import argparse
import csv
import sys

HEADER = ["corner", "pad_ff", "code", "vout_v", "s11_db", "miss"]
S11_MAX = -10.0


class PadError(Exception):
    pass


def sweep(path, corner):
    try:
        rows = list(csv.reader(open(path)))
    except OSError:
        raise PadError(f"{path}: no pad sweep") from None
    if not rows or rows[0] != HEADER:
        raise PadError(f"{path}: header is not {','.join(HEADER)}")
    points = []
    for row in rows[1:]:
        if len(row) != len(HEADER) or row[0] != corner:
            raise PadError(f"{path}: unreadable line {','.join(row)}")
        try:
            points.append((float(row[1]), int(row[2]), float(row[4]), row[5]))
        except ValueError:
            raise PadError(f"{path}: unreadable line {','.join(row)}") from None
    return points


def budget(points):
    """Largest pad before the first failing one, once for a code inside the bank with S11 met
    and once for S11 alone; a sweep that never fails is undecided."""
    inside = None
    met = None
    for pad, code, s11, miss in points:
        if s11 > S11_MAX:
            if met is None:
                raise PadError("S11 misses with no pad at all")
            return inside, met
        if miss == "none" and (inside is None or inside[0] == met[0]):
            inside = (pad, code, s11)
        met = (pad, code, s11)
    raise PadError("the sweep ends with S11 still met")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", nargs=2, metavar=("NAME", "CSV"), required=True)
    args = parser.parse_args(argv)
    results = {corner: budget(sweep(path, corner)) for corner, path in args.corner}
    for corner, (inside, met) in results.items():
        first = f"{inside[0]:.2f} fF, code {inside[1]}" if inside else "none"
        print(f"{corner}: code inside the bank up to {first}; S11 met up to {met[0]:.2f} fF "
              f"(code {met[1]}, {met[2]:.2f} dB)")
    if any(inside is None for inside, _ in results.values()):
        raise PadError("a corner has no pad at which its code lies inside the bank")
    worst = min(results, key=lambda corner: results[corner][0][0])
    pad, code, _ = results[worst][0]
    print(f"budget: {pad:.2f} fF per RF pin with the code inside the bank, set by {worst}")
    worst_met = min(results, key=lambda corner: results[corner][1][0])
    print(f"budget: {results[worst_met][1][0]:.2f} fF per RF pin for S11 alone, set by {worst_met}")
    print(f"check: {worst} cpad={pad * 1e-15:.4g} code={code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except PadError as error:
        print(f"pad budget: {error}", file=sys.stderr)
        sys.exit(1)
