#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor


def entries(path):
    """Benches and corners of a configuration, its included limits file too."""
    benches, corners = [], []
    pending = [path]
    while pending:
        with open(pending.pop(), "rb") as handle:
            config = tomllib.load(handle)
        benches += [bench["name"] for bench in config.get("bench", [])]
        corners += [corner["name"] for corner in config.get("corner", [])]
        if "include" in config:
            pending.append(config["include"])
    return benches, corners


def timed(config, bench, corner, folder):
    """One signoff sim on one core under /usr/bin/time: (cpu_s, wall_s, runs, exit status).

    A bench with sampled or swept rows makes several runs, one folder each."""
    name = f"{bench}.{corner}"
    record = os.path.join(folder, f"{name}.time")
    out = os.path.join(folder, name)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.call(
            ["/usr/bin/time", "-f", "%U %S %e", "-o", record,
             "signoff", "sim", config, bench, "-j", "1", "--corner", corner, "--out", out],
            stdout=log, stderr=subprocess.STDOUT)
    try:
        fields = open(record).read().split()[-3:]
        user, system, wall = (float(field) for field in fields)
    except (OSError, ValueError):
        return None, None, 0, status or 1
    made = os.path.join(out, "spec", bench)
    count = len(os.listdir(made)) if os.path.isdir(made) else 0
    return user + system, wall, count, status


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/lobrect.toml")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args(argv[1:])

    benches, corners = entries(args.config)
    if args.benches:
        unknown = [name for name in args.benches if name not in benches]
        if unknown:
            print(f"no bench {', '.join(unknown)} in {args.config}", file=sys.stderr)
            return 2
        benches = args.benches
    stem = re.sub(r"\W", "_", os.path.splitext(os.path.basename(args.config))[0])
    folder = os.path.join(args.out, f"{stem}_times")
    os.makedirs(folder, exist_ok=True)

    runs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda run: timed(args.config, *run, folder), runs))

    # a missed row exits 1 as well, so only a run without a time record fails the table
    lines = ["| Bench | Corner | Runs | CPU s | Wall s | Exit |", "|---|---|---|---|---|---|"]
    total = 0.0
    missing = 0
    for (bench, corner), (cpu, wall, count, status) in zip(runs, results):
        if cpu is None:
            lines.append(f"| {bench} | {corner} | {count} | no record | | {status} |")
            missing += 1
            continue
        total += cpu
        lines.append(f"| {bench} | {corner} | {count} | {cpu:.0f} | {wall:.0f} | {status} |")
    lines.append(f"| all | | | {total:.0f} | | |")
    table = os.path.join(args.out, f"{stem}_times.md")
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
