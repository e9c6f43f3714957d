#!/usr/bin/env python3
"""Datasheet of the macro from a sign-off run's values.csv, the abs-max record and a template."""

import argparse
import csv
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib

HEADER = ["row", "where", "value", "unit", "netlist"]

# what signoff's netlist label means for this macro
SOURCES = {
    "schematic": "extraction, schematic top",
    "configured": "extraction, block alone",
}

PLACEHOLDER = re.compile(r"\{([A-Za-z0-9_.:-]*)\}")


class DatasheetError(ValueError):
    pass


# RUN NAME

def run_name(folder):
    """The run folder and, when it sits in a git clone, the clone's commit."""
    folder = os.path.abspath(folder)
    try:
        commit = subprocess.run(["git", "-C", folder, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return folder
    changed = subprocess.run(["git", "-C", folder, "diff", "--quiet", "HEAD"]).returncode != 0
    top = subprocess.run(["git", "-C", folder, "rev-parse", "--show-toplevel"],
                         capture_output=True, text=True).stdout.strip()
    where = os.path.relpath(folder, top) if top else folder
    return f"{where} of commit {commit}{' with uncommitted changes' if changed else ''}"


def png_text(path):
    """The text chunks of a PNG, where tools/plots.py leaves each plot's title and run."""
    try:
        blob = open(path, "rb").read()
    except OSError:
        raise DatasheetError(f"{path}: no such plot") from None
    if blob[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path}: not a PNG")
    texts = {}
    position = 8
    while position + 8 <= len(blob):
        length, kind = struct.unpack(">I4s", blob[position:position + 8])
        data = blob[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, text = data.partition(b"\0")
            texts[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = data.partition(b"\0")
            texts[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        position += 12 + length
    return texts


def figure(path):
    """Image link and caption naming the run that made the plot."""
    texts = png_text(path)
    if "Source" not in texts or "Title" not in texts:
        raise DatasheetError(f"{path}: the plot names no title or run")
    name = os.path.basename(path)
    return f"![{texts['Title']}]({name})\n\n*{texts['Title']}. From the {texts['Source']}.*"


# SPECIFICATION ROWS

def config_rows(path):
    """Spec rows and corner names of a configuration and the files it includes."""
    rows, corners = {}, []
    pending = [path]
    while pending:
        name = pending.pop()
        try:
            with open(name, "rb") as handle:
                config = tomllib.load(handle)
        except OSError:
            raise DatasheetError(f"{name}: cannot read the configuration") from None
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
        corners += [corner["name"] for corner in config.get("corner", [])]
        if "include" in config:
            pending.append(config["include"])
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return rows, corners


def expected_wheres(spec, corners):
    """The 'where' entries that a complete run writes for a row."""
    row_corners = spec.get("corners", corners)
    if "samples" in spec:
        return [f"{corner} sample {index}" for corner in row_corners[:1]
                for index in range(1, spec["samples"] + 1)]
    settings = spec.get("at", {})
    if settings:
        combos = [""]
        for name, values in settings.items():
            values = values if isinstance(values, list) else [values]
            combos = [f"{combo} {name}={value:g}".strip() for combo in combos for value in values]
        return [f"{corner} {combo}" for corner in row_corners for combo in combos]
    return list(row_corners)


# VALUES

def read_values(path, corners):
    """values.csv as {row: {where: (value, unit, netlist)}}."""
    try:
        handle = open(path, newline="")
    except OSError:
        raise DatasheetError(f"{path}: no values from the run") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(HEADER)}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields instead of {len(HEADER)}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            corner = where.split()[0] if where else ""
            rest = where[len(corner):].strip()
            if corner not in corners:
                raise DatasheetError(f"{path}:{number}: unknown corner '{corner}' in '{where}'")
            if rest and not (re.fullmatch(r"sample \d+", rest) or re.fullmatch(r"(\w+=\S+ ?)+", rest)):
                raise DatasheetError(f"{path}:{number}: unreadable place '{where}'")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise DatasheetError(f"{path}:{number}: '{text}' is not a finite number")
            if netlist not in SOURCES:
                raise DatasheetError(f"{path}:{number}: unknown netlist label '{netlist}'")
            if where in values.setdefault(row, {}):
                raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
            values[row][where] = (value, unit, netlist)
    return values


def number(value):
    return f"{value:.4g}"


def row_keys(name, spec, entries, corners):
    """min, typ, max, unit, limit, source and worst of one row, checked for completeness."""
    wanted = expected_wheres(spec, corners)
    missing = [where for where in wanted if where not in entries]
    if missing:
        raise DatasheetError(f"row {name} has no value at {', '.join(missing)}")
    picked = [(entries[where][0], where) for where in wanted]
    units = {entries[where][1] for where in wanted}
    sources = {SOURCES[entries[where][2]] for where in wanted}
    if len(units) != 1 or len(sources) != 1:
        raise DatasheetError(f"row {name} mixes units {sorted(units)} or sources {sorted(sources)}")
    low = min(picked)
    high = max(picked)
    typical = [value for value, where in picked if where.split()[0] == "typ" and "sample" not in where]
    limit = []
    if "min" in spec:
        limit.append(f"at least {number(spec['min'])}")
    if "max" in spec:
        limit.append(f"at most {number(spec['max'])}")
    worst = high if "max" in spec else low
    keys = {
        "min": number(low[0]),
        "max": number(high[0]),
        "min_at": low[1],
        "max_at": high[1],
        "worst": number(worst[0]),
        "worst_at": worst[1],
        "unit": units.pop(),
        "limit": ", ".join(limit),
        "source": sources.pop(),
    }
    if len(typical) == 1:
        keys["typ"] = number(typical[0])
    for where in wanted:
        keys[where.replace(" ", "_")] = number(entries[where][0])
    return {f"{name}.{key}": text for key, text in keys.items()}


# ABSOLUTE MAXIMUM RECORD

def read_abs_max(path):
    """Table lines and the rating of build/sweeps/abs_max.txt as written by tools/abs_max.py."""
    try:
        text = open(path).read()
    except OSError:
        raise DatasheetError(f"{path}: no abs-max record (make abs-max)") from None
    rating = re.search(r"^\* lv rating ([0-9.]+) V$", text, re.M)
    verdict = re.search(r"^abs_max_dbm = (-?[0-9.]+)$", text, re.M)
    if not rating or not verdict:
        raise DatasheetError(f"{path}: no rating or no abs_max_dbm line")
    rows = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 11 or not re.fullmatch(r"-?\d+(\.\d+)?", cells[0]):
            continue
        if cells[3] == "no result" or "superseded" in cells[9]:
            continue
        rows.append(cells)
    if not rows:
        raise DatasheetError(f"{path}: no results in the table")
    keys = {"abs_max.dbm": number(float(verdict.group(1))), "abs_max.rating_v": rating.group(1)}
    table = ["| Input power | Corner | Output | Worst lv terminal voltage | Bank's worst | Settled |",
             "|---|---|---|---|---|---|"]
    for power, corner, _, vout, _, stress, _, _, bank, settled, _ in rows:
        vout, stress, bank = (f"{float(text):.3f}" for text in (vout, stress, bank))
        table.append(f"| {number(float(power))} dBm | {corner} | {vout} V | {stress} V | {bank} V | {settled} |")
        keys[f"abs_max.{corner}_{power}.vout"] = vout
        keys[f"abs_max.{corner}_{power}.stress"] = stress
        keys[f"abs_max.{corner}_{power}.bank"] = bank
    at_rating = [(float(cells[5]), cells[1]) for cells in rows if float(cells[0]) == float(verdict.group(1))]
    if not at_rating:
        raise DatasheetError(f"{path}: no run at the rated power")
    worst = max(at_rating)
    keys["abs_max.rated.stress"] = f"{worst[0]:.3f}"
    keys["abs_max.rated.stress_at"] = worst[1]
    keys["abs_max.table"] = "\n".join(table)
    return keys


# TEMPLATE

def fill(template, keys, provisional=None):
    """Replace every placeholder; one without a value stops the generator."""
    missing = []

    def replace(match):
        key = match.group(1)
        if key in keys:
            return keys[key]
        if provisional is not None and key.startswith("model_"):
            return provisional
        missing.append(key)
        return match.group(0)

    text = PLACEHOLDER.sub(replace, template)
    if missing:
        raise DatasheetError("placeholders without a value: " + ", ".join(sorted(set(missing))))
    return text


def figure_keys(folder, template):
    """Every plot the template names as {figure:NAME}, and each model plot that exists."""
    keys = {}
    for name in set(re.findall(r"\{figure:([A-Za-z0-9_]+)\}", template)):
        keys[f"figure:{name}"] = figure(os.path.join(folder, f"{name}.png"))
    for name in set(re.findall(r"\{(model_figure_[A-Za-z0-9_]+)\}", template)):
        path = os.path.join(folder, f"lobrect_{name[len('model_figure_'):]}.png")
        if os.path.exists(path):
            keys[name] = figure(path)
    return keys


def build(run, template_path, config, abs_max, out, settings, provisional=None, figures=None):
    rows, corners = config_rows(config)
    values = read_values(os.path.join(run, "spec", "values.csv"), corners)
    try:
        template = open(template_path).read()
    except OSError:
        raise DatasheetError(f"{template_path}: no template") from None

    keys = {"run": run_name(run)}
    used = {key.split(".")[0] for key in PLACEHOLDER.findall(template) if "." in key}
    for name in sorted(used & set(rows)):
        if name not in values:
            raise DatasheetError(f"row {name} is not in the run's values.csv")
        keys.update(row_keys(name, rows[name], values[name], corners))
    unknown = sorted(used - set(rows) - {"abs_max"})
    if unknown:
        raise DatasheetError(f"the template names rows that the configuration lacks: {', '.join(unknown)}")
    if "abs_max" in used:
        keys.update(read_abs_max(abs_max))
    keys.update(figure_keys(figures or os.path.dirname(os.path.abspath(out)), template))
    for setting in settings:
        key, _, text = setting.partition("=")
        if not key.startswith("model_") or not text:
            raise DatasheetError(f"--set takes model_NAME=TEXT, not '{setting}'")
        keys[key] = text

    record = f", the abs-max record {os.path.relpath(abs_max)}" if "abs_max" in used else ""
    banner = (f"<!-- Generated by tools/datasheet.py from {os.path.relpath(template_path)}{record} and "
              f"the sign-off run {keys['run']}. Edit the template, not this file. -->\n")
    text = banner + fill(template, keys, provisional)
    with open(out, "w") as handle:
        handle.write(text)
    return keys["run"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder (build/signoff/lobrect)")
    parser.add_argument("--template", default="doc/datasheet.md.in")
    parser.add_argument("--config", default="signoff/lobrect.toml")
    parser.add_argument("--abs-max", default="build/sweeps/abs_max.txt")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--figures", help="folder of the plots (default: the output's folder)")
    parser.add_argument("--set", action="append", default=[], metavar="model_NAME=TEXT")
    parser.add_argument("--provisional", metavar="TEXT",
                        help="fill every model placeholder still open with TEXT")
    options = parser.parse_args(argv)
    try:
        run = build(options.run, options.template, options.config, options.abs_max, options.out,
                    options.set, options.provisional, options.figures)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: {options.out} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
