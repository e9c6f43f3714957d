#!/usr/bin/env python3
"""The bank's C and Q per code under the trim swing (model bench) beside the AC bank bench."""

import argparse
import csv
import re
import sys


class SwingError(Exception):
    pass


def bench_figures(path, corner):
    """Figures of the bank bench's summary line for a corner, as `signoff sim` prints it."""
    try:
        text = open(path).read()
    except OSError:
        raise SwingError(f"{path}: no bank bench output") from None
    found = re.search(rf"(?m)^bank {corner}: (.*)$", text)
    if not found:
        raise SwingError(f"{path}: no bank figures at {corner}")
    figures = {}
    for pair in found.group(1).split(", "):
        name, _, value = pair.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SwingError(f"{path}: unreadable figure '{pair}'") from None
    return figures


def swing_rows(path):
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError:
        raise SwingError(f"{path}: the model bench wrote no bank table") from None
    if len(rows) != 32:
        raise SwingError(f"{path}: {len(rows)} codes, 32 expected")
    return {int(row["code"]): (float(row["c_ff"]), float(row["q"])) for row in rows}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", required=True, help="bank bench output of signoff sim")
    parser.add_argument("--corner", action="append", nargs=2, metavar=("NAME", "CSV"),
                        required=True, help="a corner and the model bench's bank_swing.csv")
    args = parser.parse_args(argv)
    lines = []
    for corner, path in args.corner:
        ac = bench_figures(args.bench, corner)
        swing = swing_rows(path)
        lines.append(f"{corner}: code, C ac / swing (fF), Q ac / swing")
        for code in range(32):
            key = f"{code:02d}"
            if f"c_ff_{key}" not in ac or f"q_{key}" not in ac:
                raise SwingError(f"{args.bench}: no C or Q of code {code} at {corner}")
            c_swing, q_swing = swing[code]
            lines.append(f"  {code:2d}  {ac[f'c_ff_{key}']:7.3f} / {c_swing:7.3f}   "
                         f"{ac[f'q_{key}']:7.1f} / {q_swing:7.1f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SwingError as error:
        print(f"bank swing: {error}", file=sys.stderr)
        sys.exit(1)
