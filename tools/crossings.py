#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "sweeps/crossings.toml"
TABLE = "benches/trim_table.inc"
OUT = "build/sweeps/crossings"
TOP = 31

# rounds of one more code outward while a best code lies at an end of the codes run
REACH = 3

# main figures, then settling figures, as the post script prints them
FIGURES = {
    "sensitivity": (("iout_ua",), ("iout_w1", "iout_w2", "iout_w3", "iout_err_ua")),
    "match": (("s11_db", "vout_v"), ("s11_w1", "s11_w2", "s11_w3", "s11_err_db")),
    "startup": (("t_us",), ("vout_end_v", "vout_slope_v_per_us", "vout_at_stop_v")),
}

FIGURE_LINE = re.compile(r"^(\w+) (\S+?)(?: (.+?))?: (\w+=.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): .*\((.+)\) at (\S+)(?: (.+))?$")


class SetupError(Exception):
    pass


def variant_key(text):
    """A variant such as 'code=7.0 pin_dbm=-17' as sorted (name, value) pairs, numbers compared as numbers."""
    pairs = []
    for item in text.split():
        name, _, value = item.partition("=")
        try:
            pairs.append((name, float(value)))
        except ValueError:
            pairs.append((name, value))
    return tuple(sorted(pairs))


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SetupError(f"{path}: {error}") from None


def corners(config):
    """The configuration's own corners, and the included main corners' names by corner_id."""
    top = load(config)
    crossings = top.get("corner", [])
    if not crossings:
        raise SetupError(f"{config} has no corner of its own")
    main = {}
    path = top.get("include")
    while path:
        included = load(path)
        for corner in included.get("corner", []):
            main[corner.get("params", {}).get("corner_id")] = corner["name"]
        path = included.get("include")
    for corner in crossings:
        identity = corner.get("params", {}).get("corner_id")
        if identity not in main:
            raise SetupError(f"corner {corner['name']}: corner_id {identity} belongs to no main corner")
    return crossings, main


def trim_codes(path):
    """Code by corner_id from the trim table's line '.param code = {corner_id == 1 ? A : ... : D}'."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SetupError(f"{path}: {error}") from None
    line = re.search(r"^\.param code = \{(.*)\}\s*$", text, re.MULTILINE)
    if not line:
        raise SetupError(f"{path}: no '.param code' line")
    body = line.group(1)
    codes = {int(identity): int(code) for identity, code in re.findall(r"corner_id == (\d+) \? (\d+) :", body)}
    default = re.search(r": (\d+)$", body)
    if not codes or not default or re.sub(r"corner_id == \d+ \? \d+ : ", "", body) != default.group(1):
        raise SetupError(f"{path}: unreadable code line '{body}'")
    codes[0] = int(default.group(1))
    return codes


def describe(corner):
    parts = [corner["process"], f"{corner['temp']:g} C"]
    parts += [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(parts)


def parse(text, bench, corner):
    """Figure lines and row verdicts of one signoff sim, each keyed by its variant ('' for none)."""
    figures, rows = {}, {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found and found.group(1) == bench and found.group(2) == corner:
            values = {}
            for name, value in re.findall(r"(\w+)=([^,]+)", found.group(4)):
                try:
                    values[name] = float(value)
                except ValueError:
                    values[name] = value.strip()
            figures[variant_key(found.group(3) or "")] = values
            continue
        found = ROW_LINE.match(line)
        if found and found.group(4) == corner:
            rows.setdefault(variant_key(found.group(5) or ""), []).append(
                f"{found.group(1)}: {found.group(2)} ({found.group(3)})")
    return figures, rows


def failure(folder, bench, text):
    """The post's own message, else the simulator's error, else the end of the command's output."""
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "post.log"))):
        lines = [line for line in open(log, errors="replace").read().splitlines() if line.startswith("post ")]
        if lines:
            return lines[-1]
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "run.log"))):
        lines = [line for line in open(log, errors="replace").read().splitlines()
                 if re.search(r"\berror\b", line, re.IGNORECASE)]
        if lines:
            return lines[-1].strip()
    tail = [line for line in text.strip().splitlines() if line.strip()][-3:]
    return " / ".join(tail) if tail else "no output"


def run(config, corner, bench, code, variant, out):
    """One signoff sim: (figures of the variant or None, row verdicts, the reason for no figures)."""
    folder = os.path.join(out, corner, bench if variant is None else f"{bench}_code_{code}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder]
    if bench == "sensitivity":
        command += ["--samples", "0"]
    if variant is not None:
        command += ["--at", variant]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures, rows = parse(text, bench, corner)
    key = variant_key(variant or "")
    if key in figures:
        return figures, rows, None
    return figures, rows, failure(folder, bench, text)


def number(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def cells(bench, values, names):
    shown = [f"{name} {number(values[name])}" for name in names if name in values]
    return ", ".join(shown)


def table_rows(bench, code, figures, rows, reason, variant):
    """Table lines of one run: its own variant first, then any other variant that it printed."""
    key = variant_key(variant or "")
    main, settling = FIGURES[bench]
    lines = []
    if reason is not None:
        state = "not reached" if bench == "startup" and "output ends at" in reason else "no result"
        verdict = "; ".join(rows.get(key, [])) or "no verdict"
        lines.append(f"| {bench} | {code} | {state}: {reason} | | {verdict} |")
    for name in sorted(figures, key=lambda name: (name != key, name)):
        values = figures[name]
        label = bench if name == key else f"{bench}, {' '.join(f'{item}={number(value)}' for item, value in name)}"
        verdict = "; ".join(rows.get(name, [])) or "no verdict"
        lines.append(f"| {label} | {code} | {cells(bench, values, main)} | {cells(bench, values, settling)} "
                     f"| {verdict} |")
    return lines


def best(match):
    """Codes of the best S11 and the best output among one corner's match runs, or None while any run lacks figures."""
    if not match or any(figures is None for figures in match.values()):
        return None
    s11 = min(match, key=lambda code: match[code]["s11_db"])
    vout = max(match, key=lambda code: match[code]["vout_v"])
    return s11, vout


def beyond(match):
    """Codes one step outside the codes run where a best code lies at its end, inside the bank."""
    found = best(match)
    if found is None:
        return []
    codes = set()
    for code in found:
        if code == min(match) and code > 0:
            codes.add(code - 1)
        if code == max(match) and code < TOP:
            codes.add(code + 1)
    return sorted(codes)


def best_codes(match):
    """Best S11 and best output among the match runs of one corner, or why there is none."""
    missing = [code for code, figures in sorted(match.items()) if figures is None]
    if missing:
        return f"Best code not found: no match result at code {', '.join(map(str, missing))}."
    s11, vout = best(match)
    text = (f"Best S11 at code {s11} ({match[s11]['s11_db']:.2f} dB), "
            f"best output at code {vout} ({match[vout]['vout_v']:.4f} V).")
    for code in sorted({s11, vout}):
        if code in (0, TOP):
            text += f" Code {code} is an end of the bank."
        elif code in (min(match), max(match)):
            text += f" Code {code} is an end of the codes run, so the best may lie beyond it."
    return text


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record", required=True)
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("jobs must be at least 1")
    try:
        crossings, main_corners = corners(options.config)
        codes = trim_codes(options.table)
    except SetupError as error:
        sys.exit(f"crossings.py: {error}")

    made = revision()
    runs = []
    for corner in crossings:
        code = codes.get(corner["params"]["corner_id"])
        if code is None:
            sys.exit(f"crossings.py: the trim table has no code for {corner['name']}")
        runs.append((corner["name"], "sensitivity", code, None))
        for neighbour in (code - 1, code, code + 1):
            if 0 <= neighbour <= TOP:
                runs.append((corner["name"], "match", neighbour, None if neighbour == code else f"code={neighbour}"))
        runs.append((corner["name"], "startup", code, None))

    def start(batch):
        return [pool.submit(run, options.config, name, bench, code, variant, options.out)
                for name, bench, code, variant in batch]

    def matches(name):
        return {code: (results[(corner, bench, code, variant)][0].get(variant_key(variant or ""))
                       if results[(corner, bench, code, variant)][2] is None else None)
                for corner, bench, code, variant in results if corner == name and bench == "match"}

    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(runs, [job.result() for job in start(runs)]))
        for _ in range(REACH):
            extra = [(corner["name"], "match", code, f"code={code}")
                     for corner in crossings for code in beyond(matches(corner["name"]))]
            if not extra:
                break
            results.update(zip(extra, [job.result() for job in start(extra)]))

    lines = [
        "# Crossings",
        "",
        f"From `tools/crossings.py --config {options.config}` on {made}, one `signoff sim` a run. "
        "The rectifier, bank and limiter run from their extraction and the storage capacitor from its "
        "schematic, which is why signoff's verdicts say 'on the schematic'. Sensitivity is at -15 dBm into "
        "a held 1.0 V, match at -17 dBm on 100 kOhm with the code pins driven by the tester, and "
        "start-up from 0 V to 0.9 V at -15 dBm on 100 kOhm with the code pins fed from the output. "
        "signoff sim also runs the sensitivity bench at -17 dBm for the stretch row sensitivity_17, "
        "which gates nothing. The match runs at the trim code and both its neighbours, and one code "
        f"further out, up to {REACH} times, while the best S11 or the best output lies at an end of the "
        "codes run.",
    ]
    order = {"sensitivity": 0, "match": 1, "startup": 2}
    failed = 0
    for corner in crossings:
        name = corner["name"]
        identity = corner["params"]["corner_id"]
        lines += ["", f"## {name}: {describe(corner)}", "",
                  f"Trim code {codes[identity]}, {main_corners[identity]}'s.", "",
                  "| Bench | Code | Figures | Settling | Rows |", "|---|---|---|---|---|"]
        own = sorted((key for key in results if key[0] == name), key=lambda key: (order[key[1]], key[2]))
        for key in own:
            _, bench, code, variant = key
            figures, rows, reason = results[key]
            lines += table_rows(bench, code, figures, rows, reason, variant)
            if reason is not None and not (bench == "startup" and "output ends at" in reason):
                failed += 1
        lines += ["", best_codes(matches(name))]

    with open(options.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(f"crossings.py: {failed} runs without a result, see {options.record}")


if __name__ == "__main__":
    main()
