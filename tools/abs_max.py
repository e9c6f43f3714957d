#!/usr/bin/env python3
"""Output and worst lv terminal voltage of the clamp testbench against input power and corner."""

import argparse
import concurrent.futures
import glob
import math
import os
import subprocess
import sys

CONFIG = "signoff/lobrect.toml"
CORNERS = ("typ", "slow_cold", "fast_hot")
FIGURES = ("vout_v", "vout_w1", "vout_w2", "vout_w3", "vout_err_mv", "stress_v", "stress_w1",
           "stress_w2", "stress_w3", "stress_err_mv", "stress_bank_v", "stress_vgs_v", "stress_vgd_v",
           "stress_vds_v")


def read_post(folder):
    """Figures and labels that tools/post.py printed for the single run below a --out folder."""
    logs = glob.glob(os.path.join(folder, "spec", "clamp", "*", "post.log"))
    if len(logs) != 1:
        return None, f"{len(logs)} post logs below {folder}"
    figures, labels = {}, {}
    for line in open(logs[0], errors="replace").read().splitlines():
        if line.startswith("* ") and ":" in line:
            name, text = line[2:].split(":", 1)
            if text.strip().startswith("no bound"):
                figures[name] = math.inf
            else:
                labels[name] = text.strip()
        elif " = " in line:
            name, text = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                return None, f"{logs[0]}: unreadable line '{line}'"
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return None, f"{logs[0]}: no {', '.join(missing)}"
    start = os.path.join(os.path.dirname(logs[0]), "start.txt")
    try:
        figures["precharge_v"] = float(open(start).read().split()[0])
    except (OSError, ValueError, IndexError):
        return None, f"{start}: no precharge level"
    return (figures, labels), ""


def simulate(config, corner, power, precharge, cycles, folder, reuse):
    """One clamp run, or with reuse the run already in its folder."""
    if not (reuse and glob.glob(os.path.join(folder, "spec", "clamp", "*", "post.log"))):
        command = ["signoff", "sim", config, "clamp", "-j", "1", "--corner", corner,
                   "--at", f"pin_dbm={power:g}", "--at", f"run_cycles={cycles}", "--out", folder]
        if precharge is not None:
            command += ["--at", f"vstart={precharge:.4f}"]
        with open(folder + ".log", "w") as log:
            subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    return read_post(folder)


def worst_device(figures, labels):
    """Extracted instance and terminal pair of the worst lv terminal voltage."""
    pair = max(("vgs", "vgd", "vds"), key=lambda name: figures[f"stress_{name}_v"])
    return f"{labels.get(f'stress_{pair}_at', '?')} ({pair[1:]})"


def settled(figures, tolerance_mv):
    """Both figures within the tolerance by their extrapolated error. A figure whose last two window
    changes do not shrink has no such bound; it counts as settled when each change is below a
    hundredth of the tolerance, because the slowest node, the limiter's gate, relaxes in about 2 us
    and could not carry it 5 mV further at that pace."""
    def within(name):
        if figures[f"{name}_err_mv"] <= tolerance_mv:
            return True
        steps = [abs(figures[f"{name}_w{k + 1}"] - figures[f"{name}_w{k}"]) * 1e3 for k in (1, 2)]
        return max(steps) <= tolerance_mv / 100
    return within("vout") and within("stress")


def projected(figures):
    """Output level that the last three windows tend to."""
    w1, w2, w3 = (figures[f"vout_w{k}"] for k in (1, 2, 3))
    d1, d2 = w2 - w1, w3 - w2
    if d1 != 0 and 0 < d2 / d1 < 1:
        return w3 + d2 * d2 / (d1 - d2)
    return w3


def next_precharge(runs):
    """Precharge for the next run of a point.

    The limiter's gate starts at its level for the precharge and relaxes over microseconds, so
    the output first jumps toward the level that this gate allows and then drifts toward its
    final value. The final value is the precharge that the output would keep, so the last two
    runs' end levels against their precharges give it by the secant rule. A run that ends rising
    puts it above its last window (and below its precharge when it started higher), a falling
    run the other way round, and the secant's answer is held inside those bounds."""
    low, high = 0.5, 2.5
    for figures, _ in runs:
        start, last = figures["precharge_v"], figures["vout_w3"]
        if last >= figures["vout_w2"]:
            low = max(low, last)
            if start > last:
                high = min(high, start)
        else:
            high = min(high, last)
            if start < last:
                low = max(low, start)
    guess = projected(runs[-1][0])
    if len(runs) >= 2:
        (first, _), (second, _) = runs[-2:]
        step = second["precharge_v"] - first["precharge_v"]
        if abs(step) > 1e-4:
            slope = (second["vout_w3"] - first["vout_w3"]) / step
            if slope < 1:
                guess = (second["vout_w3"] - slope * second["precharge_v"]) / (1 - slope)
    if low >= high:
        return min(max(guess, 0.5), 2.5)
    return min(max(guess, low), high)


def point(options, corner, power):
    """One corner and power: the first run from the deck's own precharge, then longer runs from
    a narrowing precharge until one settles or the passes run out."""
    base = os.path.join(options.out, f"{corner}_{power:g}dBm")
    runs = []
    precharge = None
    for count in range(1, options.passes + 1):
        suffix = "" if count == 1 else "_again" if count == 2 else f"_again{count}"
        cycles = options.first_cycles if count == 1 else options.later_cycles
        result, why = simulate(options.config, corner, power, precharge, cycles, base + suffix,
                               options.reuse)
        if result is None:
            return runs, why
        runs.append(result)
        if settled(result[0], options.tolerance_mv):
            break
        precharge = next_precharge(runs)
    return runs, ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", type=float, nargs="+", default=[-14, -12, -10, -5, 0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--rating", type=float, required=True, help="lv terminal voltage rating in V")
    parser.add_argument("--tolerance-mv", type=float, default=5.0)
    parser.add_argument("--passes", type=int, default=3, help="runs at most for one point")
    parser.add_argument("--first-cycles", type=int, default=900, help="RF cycles of the first run")
    parser.add_argument("--later-cycles", type=int, default=1800, help="RF cycles of each later run")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/abs_max")
    parser.add_argument("--record", required=True)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--reuse", action="store_true", help="keep the runs that an earlier sweep left in --out, and simulate only the rest")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    cases = [(corner, power) for power in options.power for corner in options.corners]
    with concurrent.futures.ThreadPoolExecutor(max(options.jobs, 1)) as pool:
        jobs = [pool.submit(point, options, corner, power) for corner, power in cases]
        results = [job.result() for job in jobs]

    # TABLE
    lines = ["* Clamp testbench against input power, 100 kOhm load, extraction of the drawn blocks,",
             f"* settled when the remaining errors of vout_v and stress_v are {options.tolerance_mv:g} mV or less",
             f"* (or, without a bound, each of the last two window changes {options.tolerance_mv / 100:g} mV or less),",
             f"* lv rating {options.rating:g} V",
             "",
             "| Power dBm | Corner | Precharge V | vout_v | vout_err_mv | stress_v | stress_err_mv | Worst device | Bank worst V | Settled | Within rating |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    within = {}
    for (corner, power), (runs, why) in zip(cases, results):
        for index, (figures, labels) in enumerate(runs):
            final = index == len(runs) - 1
            ok = settled(figures, options.tolerance_mv)
            inside = figures["stress_v"] <= options.rating
            if final:
                within.setdefault(power, []).append(ok and inside)
            lines.append(
                f"| {power:g} | {corner} | {figures['precharge_v']:.3f} | {figures['vout_v']:.4f} | "
                f"{figures['vout_err_mv']:.3g} | {figures['stress_v']:.4f} | {figures['stress_err_mv']:.3g} | "
                f"{worst_device(figures, labels)} | {figures['stress_bank_v']:.4f} | "
                f"{'yes' if ok else 'no'}{'' if final else ' (superseded)'} | {'yes' if inside else 'no'} |")
        if why:
            failed.append(f"{corner} {power:g} dBm: {why}")
            within.setdefault(power, []).append(False)
            lines.append(f"| {power:g} | {corner} | | no result | | | | | | no | no |")

    # RATING
    lines.append("")
    good = [power for power in sorted(within) if all(within[power])
            and all(all(within[lower]) for lower in within if lower < power)]
    if failed:
        lines += [f"no result: {text}" for text in failed]
    if failed:
        lines.append("abs_max_dbm: undecided")
    elif good:
        lines.append(f"abs_max_dbm = {max(good):g}")
    else:
        lines.append(f"abs_max_dbm: below {min(within):g} (no swept power stays within the rating at every corner)")
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(f"abs_max.py: runs without a result, see {options.record}")


if __name__ == "__main__":
    main()
