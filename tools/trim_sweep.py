#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import subprocess
import sys

CONFIG = "signoff/lobrect.toml"
CORNERS = ("typ", "slow_cold", "fast_hot")
TOP = 31
CALLS = 8

# Coils scaled by s need about 1/s of the shunt capacitance, which is near 33 fF at the nominal
# codes, and a code is about 0.85 fF at typ (bank sweep), so the best code moves by 40 (1/s - 1).
CODES_PER_SCALE = 40


class BenchError(Exception):
    pass


# run length of every trim bench call in cycles, where the bench's own is not enough
CYCLES = None

# largest remaining error of each code run, by (coil scale, corner, code), in mV
ERRORS = {}


def run(config, corner, scale, centre):
    """Outputs of codes centre - 1 to centre + 1 from one call of the trim bench."""
    command = ["signoff", "sim", config, "trim", "--corner", corner, "--at", f"code={centre}"]
    if scale != 1:
        command += ["--at", f"coil_scale={scale:g}"]
    if CYCLES:
        command += ["--at", f"run_cycles={CYCLES}"]
    command += ["--out", f"build/trim_sweep/coil_{scale:g}/{corner}_{centre}"]
    result = subprocess.run(command, capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        if not line.startswith(f"trim {corner}"):
            continue
        values = dict(re.findall(r"\b(\w+)=([-+0-9.eE]+)", line))
        for tag in ("below", "chosen", "above"):
            if f"code_{tag}" in values and f"vout_{tag}_v" in values:
                code = int(float(values[f"code_{tag}"]))
                found[code] = float(values[f"vout_{tag}_v"])
                if f"err_{tag}_mv" in values:
                    ERRORS[(scale, corner, code)] = abs(float(values[f"err_{tag}_mv"]))
    if sorted(found) != [centre - 1, centre, centre + 1]:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"the trim bench at {corner}, coil scale {scale:g}, code {centre} "
                         f"gave outputs for codes {sorted(found)}\n{tail}")
    return found


def centres_from(code, step, width, known):
    """Up to width centres from code in steps of step, each adding a code not yet run."""
    centres = []
    centre = code
    while len(centres) < width and 1 <= centre <= TOP - 1:
        if {centre - 1, centre, centre + 1} - known and centre not in centres:
            centres.append(centre)
        centre += step
    return centres


def first_centres(start, width):
    centres = [start]
    for distance in range(3, 3 * width, 3):
        centres += [start - distance, start + distance]
    centres = [min(max(centre, 1), TOP - 1) for centre in centres]
    return list(dict.fromkeys(centres))[:width]


def search(pool, config, corner, scale, start, width):
    """Outputs by code, the best code and its result: met, miss, unsettled or an error."""
    outputs = {}
    calls = 0
    centres = first_centres(start, width)
    while True:
        jobs = [pool.submit(run, config, corner, scale, centre) for centre in centres]
        calls += len(jobs)
        try:
            for job in jobs:
                outputs.update(job.result())
        except BenchError as error:
            return outputs, None, f"error: {error}", calls
        best = max(outputs, key=outputs.get)
        if best - 1 in outputs and best + 1 in outputs:
            return outputs, best, "met", calls
        if best == 0 and 1 in outputs:
            return outputs, best, "miss: end of the range, no code below", calls
        if best == TOP and TOP - 1 in outputs:
            return outputs, best, "miss: end of the range, no code above", calls
        if calls >= CALLS:
            return outputs, best, f"unsettled after {calls} calls", calls
        if best - 1 not in outputs:
            centres = centres_from(max(best - 2, 1), -3, width, set(outputs))
        else:
            centres = centres_from(min(best + 2, TOP - 1), 3, width, set(outputs))
        if not centres:
            return outputs, best, "unsettled: no code left to run", calls
        centres = centres[:CALLS - calls]


def predicted(start, scale):
    code = start + round(CODES_PER_SCALE * (1 / scale - 1))
    return min(max(code, 1), TOP - 1)


def record_lines(scale, corner, start, outputs, best, result, calls):
    head = f"coil_scale {scale:g} {corner}: "
    if best is None:
        return [head + f"no code, {result}"]
    neighbours = []
    for code in (best - 1, best, best + 1):
        if code in outputs:
            neighbours.append(f"{code}: {outputs[code]:.4f} V")
        elif not 0 <= code <= TOP:
            neighbours.append(f"{code}: outside the bank")
        else:
            neighbours.append(f"{code}: not run")
    lines = [head + f"code {best} {result} ({', '.join(neighbours)})"]
    present = [outputs[code] for code in (best - 1, best + 1) if code in outputs]
    if present:
        lines[0] += f", margin {(outputs[best] - max(present)) * 1e3:.2f} mV"
    runs = ", ".join(f"{code}: {outputs[code]:.4f}" for code in sorted(outputs))
    lines.append(f"    start {start}, {calls} calls, runs {runs} V")
    errors = [ERRORS[(scale, corner, code)] for code in (best - 1, best, best + 1)
              if (scale, corner, code) in ERRORS]
    if errors:
        lines.append(f"    largest remaining error of the three codes {max(errors):.3f} mV")
    return lines


def table_lines(starts, results):
    lines = [
        f"* Generated by tools/trim_sweep.py --start {' '.join(map(str, starts))}; do not edit.",
        "* Output at -17 dBm on 100 kOhm, code pins driven by the tester, transistors, each code",
        "* settled from a precharge; the code kept is the one with the highest output.",
    ]
    for corner, (outputs, best, _, _) in zip(CORNERS, results):
        runs = ", ".join(f"{code}: {outputs[code]:.4f}" for code in sorted(outputs))
        lines.append(f"*   {corner}: code {best} ({runs} V)")
    codes = [best for _, best, _, _ in results]
    lines.append(f".param code = {{corner_id == 1 ? {codes[1]} : corner_id == 2 ? {codes[2]} : {codes[0]}}}")

    # each neighbour's own output is its precharge in the trim bench
    for name, offset in (("vtrim", 0), ("vtrim_below", -1), ("vtrim_above", 1)):
        levels = [outputs[best + offset] for outputs, best, _, _ in results]
        lines.append(f".param {name} = {{corner_id == 1 ? {levels[1]:.4f} : "
                     f"corner_id == 2 ? {levels[2]:.4f} : {levels[0]:.4f}}}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", type=int, nargs=3, required=True, metavar=("TYP", "SLOW", "FAST"),
                        help="predicted codes with the nominal coils")
    parser.add_argument("--coil-scale", type=float, nargs="+", default=[1.0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2, help="trim bench calls at once")
    parser.add_argument("--width", type=int, default=1, help="calls at once within one search")
    parser.add_argument("--table", help="trim table to write from the nominal coils")
    parser.add_argument("--cycles", type=int, help="run length of each code in cycles of f0")
    parser.add_argument("--record", required=True)
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args()
    if options.table and (options.coil_scale != [1.0] or options.corners != list(CORNERS)):
        parser.error("the trim table comes from the nominal coils at every corner")
    if not all(0 <= start <= TOP for start in options.start):
        parser.error(f"start codes must lie in 0 to {TOP}")
    if options.jobs < 1 or options.width < 1:
        parser.error("jobs and width must be at least 1")
    if options.cycles is not None and options.cycles < 1000:
        parser.error("a trim run of under 1000 cycles does not settle to 0.2 mV")
    global CYCLES
    CYCLES = options.cycles

    cases = [(scale, corner, predicted(start, scale))
             for scale in options.coil_scale for corner, start in zip(CORNERS, options.start)
             if corner in options.corners]

    # each search waits on its own calls, so the searches get threads of their own
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(len(cases)) as searches:
        jobs = [searches.submit(search, pool, options.config, corner, scale, start, options.width)
                for scale, corner, start in cases]
        results = [job.result() for job in jobs]

    lines = ["* Tester's choice at -17 dBm on 100 kOhm, transistors; a code at 0 or 31 is a miss"]
    for (scale, corner, start), result in zip(cases, results):
        lines += record_lines(scale, corner, start, *result)
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))

    failed = [result for _, _, result, _ in results if not result.startswith(("met", "miss"))]
    if failed:
        sys.exit(f"trim_sweep.py: {len(failed)} searches without a result, see {options.record}")
    if options.table:
        if any(result != "met" for _, _, result, _ in results):
            sys.exit(f"trim_sweep.py: a corner missed, so {options.table} is left as it was")
        table = table_lines(options.start, results)
        with open(options.table, "w") as handle:
            handle.write("\n".join(table) + "\n")
        print("\n".join(table))


if __name__ == "__main__":
    main()
