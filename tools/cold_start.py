#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

CONFIG = "signoff/lobrect.toml"
CORNERS = ("typ", "slow_cold", "fast_hot")


def run(config, corner, scale, power):
    folder = f"build/cold_start/coil_{scale:g}/{corner}"
    command = ["signoff", "sim", config, "startup", "--corner", corner, "--at", f"pin_dbm={power:g}"]
    if scale != 1:
        command += ["--at", f"coil_scale={scale:g}"]
    result = subprocess.run(command + ["--out", folder], capture_output=True, text=True)
    return outcome(corner, result.stdout + result.stderr, folder)


def outcome(corner, text, folder):
    """The time to the level, or the post's line for a run that never got there.

    Any other outcome, a post that failed for another reason among them, has no result."""
    for line in text.splitlines():
        if line.startswith(f"startup {corner}"):
            time = re.search(r"\bt_us=([-+0-9.eE]+)", line)
            end = re.search(r"\bvout_end_v=([-+0-9.eE]+)", line)
            if time and end:
                return "reached", f"0.9 V after {float(time.group(1)):.3f} us, {float(end.group(1)):.3f} V at the end"
    logs = glob.glob(os.path.join(folder, "spec", "startup", "*", "post.log"))
    for log in logs:
        for line in open(log, errors="replace").read().splitlines():
            if line.startswith("post startup: output ends at"):
                return "not reached", line[len("post startup:"):].strip()
    tail = " / ".join(text.strip().splitlines()[-3:])
    return "no result", f"neither a time nor the post's verdict ({len(logs)} post logs): {tail}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coil-scale", type=float, nargs="+", default=[1.0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--power", type=float, default=-17.0, help="source power in dBm")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--record", required=True)
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args()

    cases = [(scale, corner) for scale in options.coil_scale for corner in options.corners]
    with concurrent.futures.ThreadPoolExecutor(max(options.jobs, 1)) as pool:
        jobs = [pool.submit(run, options.config, corner, scale, options.power) for scale, corner in cases]
        results = [job.result() for job in jobs]

    lines = [f"* Start-up at {options.power:g} dBm on 100 kOhm from every node at 0 V, code pins fed "
             "from the output through 100 kOhm, transistors"]
    for (scale, corner), (state, text) in zip(cases, results):
        lines.append(f"coil_scale {scale:g} {corner}: {state}, {text}")
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if any(state == "no result" for state, _ in results):
        sys.exit(f"cold_start.py: runs without a result, see {options.record}")


if __name__ == "__main__":
    main()
