#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import WaveformError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ["model/lobrect.sv"]
WINDOW_CYCLES = 10
AGREEMENT_POWERS = (-20, -10, 1)


class BenchError(Exception):
    pass


# DECKS

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def run_deck(deck, folder, header, netlist, params=None):
    """Runs a bench deck with the corner's models and cells in front, in the run folder."""
    source = os.path.join(ROOT, deck)
    lines = open(source).read().splitlines()
    name = os.path.splitext(os.path.basename(deck))[0]
    body = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    if params:
        # later definitions win, as with signoff's own overrides
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
        body[end:end] = [f".param {key} = {value}" for key, value in params.items()]
    wrapper = os.path.join(folder, f"{name}.sp")
    with open(wrapper, "w") as handle:
        handle.write("\n".join(body) + "\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", wrapper], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    failure = re.search(r"(?im)^.*(error|timestep too small|simulation interrupted|aborted).*$",
                        text)
    if result.returncode != 0 or failure:
        found = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({found}), see {log}")
    return text


def read_runs(path):
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError:
        raise BenchError(f"{path}: the deck wrote no list of its runs") from None
    return rows


def step_windows(time, f0, step_cycles, count):
    """Two windows of WINDOW_CYCLES at the end of each amplitude step."""
    period = 1.0 / f0
    end = time[-1]
    steps = int(round(end / (step_cycles * period)))
    if steps < count:
        raise WaveformError(f"run of {steps} steps, {count} expected")
    edges = []
    for step in range(count):
        stop = (step + 1) * step_cycles * period
        edges.append([(stop - 2 * WINDOW_CYCLES * period, stop - WINDOW_CYCLES * period),
                      (stop - WINDOW_CYCLES * period, stop)])
    return edges


def admittance(wave, time, f0, edge, source):
    voltage = (rfmeas.signal(wave, "v(rfp)") - rfmeas.signal(wave, "v(rfn)"))
    # ngspice's source current flows from + to - inside it, so the load takes its negative
    current = -rfmeas.signal(wave, f"i({source})")
    v1 = rfmeas.phasor(time, voltage, f0, *edge)
    i1 = rfmeas.phasor(time, current, f0, *edge)
    if abs(v1) == 0:
        raise WaveformError("no drive in a window")
    y = i1 / v1
    return abs(v1), y.real, y.imag / (2 * math.pi * f0)


def check_sign(points, what):
    """A load takes power at its largest swing; a small swing may read a conductance near zero
    of either sign while a gate node still moves."""
    if points[-1][1] <= 0:
        raise WaveformError(f"{what} takes no power at its largest swing; the current's sign is wrong")
    return points


# CHARACTERISATION

def rectifier_table(folder, steps):
    runs = read_runs(os.path.join(folder, "rectifier_runs.txt"))
    settings = {row[0]: float(row[1]) for row in runs}
    f0, step_cycles = settings["f0"], settings["step_cycles"]
    levels = sorted((int(key.split("_")[1]), value) for key, value in settings.items()
                    if key.startswith("vhold_"))
    if not levels:
        raise BenchError("the rectifier deck ran no output level")
    rows = []
    settle_g = 0.0
    settle_c = 0.0
    for index, vhold in levels:
        wave = rfmeas.read_raw(os.path.join(folder, f"rectifier_{index}.raw"))
        time = rfmeas.time_axis(wave)
        hold = rfmeas.signal(wave, "i(vhold)")
        points = []
        for step, edges in enumerate(step_windows(time, f0, step_cycles, steps)):
            if step == 0:
                # the idle step has no swing to take an admittance from; the first driven
                # step's stands in for it
                points.append([0.0, None, None, rfmeas.mean(time, hold, *edges[1])])
                continue
            figures = []
            for edge in edges:
                amplitude, g, c = admittance(wave, time, f0, edge, "bdrive")
                figures.append((amplitude, g, c, rfmeas.mean(time, hold, *edge)))
            (_, g1, c1, i1), last = figures
            # settling is judged where the rectifier conducts
            if abs(last[3]) > 1e-6:
                settle_g = max(settle_g, abs(last[1] - g1) / abs(last[1]))
                settle_c = max(settle_c, abs(last[2] - c1))
            points.append(list(last))
        points[0][1:3] = points[1][1:3]
        rows.append((vhold, check_sign(points, f"the rectifier side at {vhold} V")))
    lines = [f"{len(rows)} {steps}"]
    for vhold, points in rows:
        lines.append(f"{vhold:.6g}")
        lines += [f"{a:.9e} {g:.9e} {c:.9e} {i:.9e}" for a, g, c, i in points]
    with open(os.path.join(folder, "rectifier.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return rows, {"settle_g_pct": 100 * settle_g, "settle_c_ff": settle_c * 1e15}


def bank_table(folder):
    runs = read_runs(os.path.join(folder, "bank_runs.txt"))
    f0 = float(runs[0][1])
    step_cycles = float(runs[1][1])
    drives = {"1": "tester", "0": "fuse"}
    swings = {}
    for row in runs[2:]:
        swings.setdefault(drives[row[1]], []).append((float(row[2]), int(row[0].split("_")[1])))
    counts = {len(found) for found in swings.values()}
    if sorted(swings) != ["fuse", "tester"] or len(counts) != 1:
        raise BenchError("the bank deck did not run the same swings under both drives")
    table = {}
    settle_c = 0.0
    for drive in ("tester", "fuse"):
        for swing, index in sorted(swings[drive]):
            wave = rfmeas.read_raw(os.path.join(folder, f"bank_{index}.raw"))
            time = rfmeas.time_axis(wave)
            points = []
            for edges in step_windows(time, f0, step_cycles, 32):
                first, last = (admittance(wave, time, f0, edge, "bdrive_p") for edge in edges)
                settle_c = max(settle_c, abs(last[2] - first[2]))
                points.append(last)
            table[(drive, swing)] = check_sign(points, f"the bank at a swing of {swing} V")
    lines = [f"{counts.pop()}"]
    for drive in ("tester", "fuse"):
        for code in range(32):
            for swing, _ in sorted(swings[drive]):
                a, g, c = table[(drive, swing)][code]
                lines.append(f"{a:.9e} {g:.9e} {c:.9e}")
    with open(os.path.join(folder, "bank.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return table, {"bank_settle_c_ff": settle_c * 1e15}


def limiter_table(folder):
    path = os.path.join(folder, "limiter_dc.txt")
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10:
        raise BenchError(f"{path}: too few points")
    lines = [f"{data.shape[0]}"] + [f"{v:.6e} {i:.9e}" for v, i in data[:, :2]]
    with open(os.path.join(folder, "limiter.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return data


def deck_param(deck, name):
    text = open(os.path.join(ROOT, deck)).read()
    found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{deck} sets no {name}")
    return float(found.group(1))


def characterise(folder, header, netlist):
    figures = {}
    run_deck("benches/char_limiter.sp", folder, header, netlist)
    limiter_table(folder)
    run_deck("benches/char_bank.sp", folder, header, netlist)
    bank, settle = bank_table(folder)
    figures.update(settle)
    run_deck("benches/char_rectifier.sp", folder, header, netlist)
    rows, settle = rectifier_table(folder, int(deck_param("benches/char_rectifier.sp", "steps")))
    figures.update(settle)
    run_deck("benches/char_fixed.sp", folder, header, netlist)
    return figures, bank, rows


def macro_point(folder):
    """Swing, output and leg capacitance of the whole macro at the trim condition."""
    runs = {row[0]: float(row[1]) for row in read_runs(os.path.join(folder, "fixed_runs.txt"))}
    f0, cycles = runs["f0"], int(runs["window_cycles"])
    wave = rfmeas.read_raw(os.path.join(folder, "fixed.raw"))
    time = rfmeas.time_axis(wave)
    voltage = rfmeas.signal(wave, "v(rfp)") - rfmeas.signal(wave, "v(rfn)")
    current = (rfmeas.signal(wave, "i(lcoil_p)") - rfmeas.signal(wave, "i(lcoil_n)")) / 2
    values = []
    for edge in rfmeas.last_windows(time, 1.0 / f0, cycles, 2):
        v1 = rfmeas.phasor(time, voltage, f0, *edge)
        y = rfmeas.phasor(time, current, f0, *edge) / v1
        if y.real <= 0:
            raise WaveformError("the macro's legs take no power; the current's sign is wrong")
        values.append((abs(v1), rfmeas.mean(time, rfmeas.signal(wave, "v(vout)"), *edge),
                       y.imag / (2 * math.pi * f0)))
    return values[-1], abs(values[-1][2] - values[0][2])


def fixed_capacitance(folder, code, lcoil):
    """The macro's leg capacitance at the trim point over what the tables give there."""
    (swing, level, measured), settle = macro_point(folder)
    with open(os.path.join(folder, "fixed.txt"), "w") as handle:
        handle.write("0\n")
    probe, _ = run_model(folder, "model/model_tb.sv",
                         {"tables": folder, "code": code, "lcoil": f"{lcoil:.6e}",
                          "probe_swing": f"{swing:.6f}", "probe_vout": f"{level:.6f}"})
    if "probe_c" not in probe:
        raise BenchError("the model printed no capacitance at the macro's trim point")
    delta = measured - probe["probe_c"]
    with open(os.path.join(folder, "fixed.txt"), "w") as handle:
        handle.write(f"{delta:.6e}\n")
    return {"fixed_swing_v": swing, "fixed_vout_v": level, "fixed_c_ff": measured * 1e15,
            "fixed_delta_c_ff": delta * 1e15, "fixed_settle_c_ff": settle * 1e15}


# COMMITTED SETTINGS

def corner_choice(expression, corner_id):
    """Value of a trim-table parameter written as nested corner_id conditionals."""
    pairs = re.findall(r"corner_id\s*==\s*(\d+)\s*\?\s*([-+.\deE]+)\s*:", expression)
    default = re.search(r":\s*([-+.\deE]+)\s*}\s*$", expression)
    if not default:
        raise BenchError(f"cannot read '{expression}'")
    for key, value in pairs:
        if int(key) == corner_id:
            return float(value)
    return float(default.group(1))


def committed(corner_id):
    table = open(os.path.join(ROOT, "benches/trim_table.inc")).read()
    found = re.search(r"(?m)^\.param\s+code\s*=\s*(\{.*\})\s*$", table)
    if not found:
        raise BenchError("benches/trim_table.inc sets no code")
    code = int(round(corner_choice(found.group(1), corner_id)))
    lcoil = deck_param("benches/coils.inc", "lcoil")
    return code, lcoil


# MODEL RUNS

def run_model(folder, testbench, plusargs):
    binary = os.path.join(folder, os.path.splitext(os.path.basename(testbench))[0] + ".vvp")
    sources = [os.path.join(ROOT, name) for name in MODEL_SOURCES + [testbench]]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                            capture_output=True, text=True)
    with open(binary.replace(".vvp", ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?i)\b(fatal|error)\b", result.stdout + result.stderr):
        raise BenchError(f"{testbench} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, result.stdout


def transistor_sweep(folder, header, netlist):
    first, last, step = AGREEMENT_POWERS
    run_deck("benches/efficiency.sp", folder, header, netlist,
             {"pin_first": first, "pin_last": last, "pin_step": step})
    figures = post.efficiency(folder)
    points = {}
    for key, value in figures.items():
        found = re.match(r"eff_pct_([mp])(\d+)$", key)
        if found:
            points[(-1 if found.group(1) == "m" else 1) * int(found.group(2))] = value
    expected = list(range(first, last + 1, step))
    if sorted(points) != expected:
        raise BenchError(f"transistor sweep gave powers {sorted(points)}, not {expected}")
    return points, figures


def tag(power):
    return f"{power:+d}".replace("+", "p").replace("-", "m")


def largest_error(transistor, model):
    """Power and size of the largest efficiency error, in points."""
    if sorted(transistor) != sorted(model) or not transistor:
        raise BenchError(f"powers differ: transistors {sorted(transistor)}, model {sorted(model)}")
    errors = [(abs(model[power] - transistor[power]), power) for power in sorted(transistor)]
    error, power = max(errors)
    return power, error


def trim_codes(folder):
    path = os.path.join(folder, "trim.csv")
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError:
        raise BenchError(f"{path}: the trim procedure wrote nothing") from None
    names = {"0.90": "coils_m10_code", "1.00": "coils_code", "1.10": "coils_p10_code"}
    figures = {names[row["coil_scale"]]: int(row["code"]) for row in rows}
    if len(figures) != 3:
        raise BenchError(f"{path}: not one code for each of the three coil values")
    return figures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    folder, header, netlist = environment()
    corner_id = int(float(os.environ.get("SIGNOFF_CORNER_ID", "0")))
    code, lcoil = committed(corner_id)

    figures, _, _ = characterise(folder, header, netlist)
    figures.update(fixed_capacitance(folder, code, lcoil))
    common = {"tables": folder, "code": code, "lcoil": f"{lcoil:.6e}"}
    model, _ = run_model(folder, "model/model_tb.sv", common)
    figures.update(model)
    if args.mode == "model":
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        _, printed = run_model(folder, "model/trim_tb.sv",
                               {"tables": folder, "lcoil": f"{lcoil:.6e}", "corner": corner})
        print(printed.strip())
        figures.update(trim_codes(folder))

    if args.mode == "agreement":
        points, transistor = transistor_sweep(folder, header, netlist)
        with open(os.path.join(folder, "agreement_powers.txt"), "w") as handle:
            handle.write("\n".join(str(power) for power in sorted(points)) + "\n")
        swept, _ = run_model(folder, "model/model_tb.sv",
                             dict(common, powers="agreement_powers.txt"))
        modelled = {}
        for power in sorted(points):
            key = f"sweep_eff_pct_{tag(power)}"
            if key not in swept:
                raise BenchError(f"the model printed no efficiency at {power} dBm")
            modelled[power] = swept[key]
            figures[f"transistor_pct_{tag(power)}"] = points[power]
            figures[f"model_pct_{tag(power)}"] = swept[key]
        rows = ["pin_dbm,transistor_pct,model_pct"]
        rows += [f"{power},{points[power]:.4f},{modelled[power]:.4f}" for power in sorted(points)]
        with open(os.path.join(folder, "agreement.csv"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        figures["error_at_dbm"], figures["error_pts"] = largest_error(points, modelled)
        figures.update({key: value for key, value in transistor.items()
                        if key.startswith("iout_err_ua")})

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, WaveformError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
