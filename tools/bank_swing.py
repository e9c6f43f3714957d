#!/usr/bin/env python3
import argparse
import csv
import re
import sys


class SwingError(Exception):
    pass


def bench_figures(path):
    """C and Q per code as the bank deck prints them in its run log."""
    try:
        text = open(path).read()
    except OSError:
        raise SwingError(f"{path}: no bank bench log") from None
    figures = {}
    for found in re.finditer(r"(?m)^((?:c_ff|q)_\d\d) = (\S+)\s*$", text):
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise SwingError(f"{path}: unreadable figure '{found.group(0)}'") from None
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
    parser.add_argument("--corner", action="append", nargs=3, metavar=("NAME", "LOG", "CSV"),
                        required=True,
                        help="a corner, the bank bench's run log and the model bench's bank_swing.csv")
    args = parser.parse_args(argv)
    lines = []
    for corner, log, path in args.corner:
        ac = bench_figures(log)
        swing = swing_rows(path)
        lines.append(f"{corner}: code, C ac / swing (fF), Q ac / swing")
        for code in range(32):
            key = f"{code:02d}"
            if f"c_ff_{key}" not in ac or f"q_{key}" not in ac:
                raise SwingError(f"{log}: no C or Q of code {code} at {corner}")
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
