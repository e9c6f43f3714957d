#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas  # noqa: E402
from datasheet import run_name  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100

CURVES_HEADER = ["pin_dbm", "eff_pct", "vout_held_v", "vout_100k_v", "s11_db"]
CODE_HEADER = ["code", "vout_v", "s11_db"]
AGREEMENT_HEADER = ["pin_dbm", "transistor_pct", "model_pct"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(ValueError):
    pass


# READING THE RUN

def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no run of {bench} at {corner}")
    return folder


def read_params(folder):
    path = os.path.join(folder, "params.txt")
    try:
        lines = open(path).read().splitlines()
    except OSError:
        raise PlotError(f"{path}: missing") from None
    params = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            params[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise PlotError(f"{path}: unreadable line '{line}'") from None
    return params


def spice_number(text, params):
    text = text.strip().lower()
    braced = re.fullmatch(r"\{(\w+)\}", text)
    if braced:
        if braced.group(1) not in params:
            raise PlotError(f"no value for {text}")
        return params[braced.group(1)]
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", text)
    if not match:
        raise PlotError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def load_pulse(folder, params):
    """The ripple bench's load pulse, read back from the deck that ran."""
    path = os.path.join(folder, "run.sp")
    try:
        deck = open(path).read()
    except OSError:
        raise PlotError(f"{path}: missing") from None
    match = re.search(r"^iload\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", deck, re.M | re.I)
    if not match:
        raise PlotError(f"{path}: no iload pulse source")
    fields = match.group(1).split()
    if len(fields) != 7:
        raise PlotError(f"{path}: the iload pulse has {len(fields)} fields instead of 7")
    return [spice_number(field, params) for field in fields]


def pulse_wave(time, low, high, delay, rise, fall, width, period):
    phase = np.mod(time - delay, period)
    wave = np.where(phase < rise, low + (high - low) * phase / rise, high)
    wave = np.where(phase >= rise + width, high - (high - low) * (phase - rise - width) / fall, wave)
    wave = np.where(phase >= rise + width + fall, low, wave)
    return np.where(time < delay, low, wave)


def efficiency_points(folder):
    """Input power and efficiency of each point that the efficiency post printed."""
    path = os.path.join(folder, "post.log")
    try:
        text = open(path).read()
    except OSError:
        raise PlotError(f"{path}: missing") from None
    points = []
    for sign, power, value in re.findall(r"^eff_pct_([mp]?)(\d+(?:\.\d+)?) = (\S+)$", text, re.M):
        try:
            points.append((-float(power) if sign == "m" else float(power), float(value)))
        except ValueError:
            raise PlotError(f"{path}: unreadable efficiency '{value}'") from None
    if len(points) < 2:
        raise PlotError(f"{path}: {len(points)} efficiency points")
    return sorted(points)


def read_table(path, header):
    try:
        handle = open(path, newline="")
    except OSError:
        raise PlotError(f"{path}: missing, the model plots need it") from None
    with handle:
        reader = csv.reader(handle)
        found = next(reader, None)
        if found != header:
            raise PlotError(f"{path}: header {found} is not {','.join(header)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PlotError(f"{path}:{number}: unreadable line {fields}") from None
            if len(fields) != len(header):
                raise PlotError(f"{path}:{number}: {len(fields)} fields instead of {len(header)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows")
    return np.array(sorted(rows))


# PLOTS

def save(figure, path, source):
    """The PNG carries its title and run, which the datasheet's caption repeats."""
    figure.tight_layout()
    title = figure.axes[0].get_title()
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Source": source})
    plt.close(figure)
    print(f"plots.py: {path}")


def ripple(run, out, source, corner="typ"):
    folder = bench_folder(run, "ripple", corner)
    params = read_params(folder)
    wave = rfmeas.read_raw(os.path.join(folder, "run.raw"))
    time = rfmeas.time_axis(wave)
    vout = rfmeas.signal(wave, "v(vout)")
    low, high, delay, rise, fall, width, period = load_pulse(folder, params)
    load = pulse_wave(time, low, high, delay, rise, fall, width, period)
    start = time[0]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time - start) * 1e9, vout * 1e3, color="tab:blue")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vout (mV)", color="tab:blue")
    axis.grid(alpha=0.3)
    pulses = axis.twinx()
    pulses.plot((time - start) * 1e9, load * 1e6, color="tab:orange", linewidth=1)
    pulses.set_ylabel("load pulse (uA)", color="tab:orange")
    pulses.set_ylim(-2 * high * 1e6, 4 * high * 1e6)
    axis.set_title(f"Output at -15 dBm on 100 kOhm with load pulses, {corner}")
    save(figure, os.path.join(out, "lobrect_ripple.png"), f"{source}, ripple bench at {corner}")


def startup(run, out, source):
    figure, axis = plt.subplots(figsize=SIZE)
    level = None
    for corner in CORNERS:
        folder = bench_folder(run, "startup", corner)
        level = read_params(folder).get("level", level)
        wave = rfmeas.read_raw(os.path.join(folder, "run.raw"))
        time = rfmeas.time_axis(wave)
        axis.plot(time * 1e6, rfmeas.signal(wave, "v(vout)"), color=COLOURS[corner], label=corner)
    if level is None:
        raise PlotError("the startup runs name no level")
    axis.axhline(level, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Start-up at -15 dBm on 100 kOhm, code pins fed from vout")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, os.path.join(out, "lobrect_startup.png"), f"{source}, startup bench")


def efficiency(run, out, source, model):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = np.array(efficiency_points(bench_folder(run, "efficiency", corner)))
        axis.plot(points[:, 0], points[:, 1], "o", color=COLOURS[corner], label=f"{corner}, extraction")
        if model:
            curves = read_table(os.path.join(run, "spec", "model", corner, "curves.csv"), CURVES_HEADER)
            axis.plot(curves[:, 0], curves[:, 1], "-", color=COLOURS[corner], label=f"{corner}, model")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("efficiency at a held 1.0 V (%)")
    axis.set_title("Efficiency against input power")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    what = "efficiency bench and model bench" if model else "efficiency bench"
    save(figure, os.path.join(out, "lobrect_efficiency.png"), f"{source}, {what}")


def output_power(run, out, source):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curves = read_table(os.path.join(run, "spec", "model", corner, "curves.csv"), CURVES_HEADER)
        axis.plot(curves[:, 0], curves[:, 3], color=COLOURS[corner], label=corner)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("vout on 100 kOhm (V)")
    axis.set_title("Output against input power, model")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, os.path.join(out, "lobrect_vout_power.png"), f"{source}, model bench")


def code_sweep(run, out, source):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(run, "spec", "model", corner, "code.csv"), CODE_HEADER)
        upper.plot(table[:, 0], table[:, 1], ".-", color=COLOURS[corner], label=corner)
        lower.plot(table[:, 0], table[:, 2], ".-", color=COLOURS[corner], label=corner)
    upper.set_ylabel("vout (V)")
    lower.set_ylabel("S11 (dB)")
    lower.set_xlabel("trim code")
    upper.set_title("Output and S11 against code at -17 dBm on 100 kOhm, model")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.legend(fontsize="small")
    save(figure, os.path.join(out, "lobrect_code.png"), f"{source}, model bench")


def agreement(run, out, source):
    table = read_table(os.path.join(run, "spec", "model_agreement", "typ", "agreement.csv"),
                       AGREEMENT_HEADER)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table[:, 0], table[:, 1], "o", color=COLOURS["typ"], label="transistors, extraction")
    axis.plot(table[:, 0], table[:, 2], "-", color=COLOURS["typ"], label="model")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("efficiency at a held 1.0 V (%)")
    axis.set_title("Model against transistors, typ")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    save(figure, os.path.join(out, "lobrect_agreement.png"), f"{source}, model_agreement bench")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="sign-off run folder (build/signoff/lobrect)")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--model", action="store_true",
                        help="require the model bench's curves, which are plotted whenever spec/model exists")
    options = parser.parse_args(argv)

    source = f"sign-off run {run_name(options.run)}"
    print(f"plots.py: run {run_name(options.run)}")
    model = options.model or os.path.isdir(os.path.join(options.run, "spec", "model"))
    try:
        ripple(options.run, options.out, source)
        startup(options.run, options.out, source)
        efficiency(options.run, options.out, source, model)
        if model:
            output_power(options.run, options.out, source)
            code_sweep(options.run, options.out, source)
            agreement(options.run, options.out, source)
        else:
            print(f"plots.py: no model plots, {os.path.join(options.run, 'spec', 'model')} does not exist")
    except (PlotError, rfmeas.WaveformError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
