#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rfmeas  # noqa: E402
from rfmeas import WaveformError  # noqa: E402

TOP = "xdut lobrect"


def read_params(folder):
    path = os.path.join(folder, "params.txt")
    try:
        text = open(path).read()
    except OSError:
        raise WaveformError(f"{path}: the deck wrote no parameters") from None
    params = {}
    for line in text.replace("\r", "\n").splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise WaveformError(f"{path}: unreadable line '{line}'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}: '{fields[1]}' is not a number") from None
    return params


def need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise WaveformError(f"params.txt lacks {', '.join(missing)}")
    return [params[name] for name in names]


def windows(time, params, count=3):
    f0, cycles = need(params, "f0", "window_cycles")
    return rfmeas.last_windows(time, 1.0 / f0, int(cycles), count)


def settled(label, values, scale, unit):
    """Figures over the last three windows and the extrapolated remaining error."""
    figures = {f"{label}_w{k + 1}": value * scale for k, value in enumerate(values)}
    figures[f"{label}_err_{unit}"] = rfmeas.remaining_error(values) * scale
    return figures


def lv_devices(folder):
    path = os.path.join(folder, "cells.spice")
    try:
        cells = rfmeas.parse_subcircuits(open(path).read())
    except OSError:
        raise WaveformError(f"{path}: no cell netlist beside the run") from None
    extra = os.path.join(os.path.dirname(__file__), "..", "spice", "lobrect.spice")
    cells.update(rfmeas.parse_subcircuits(open(extra).read()))
    devices = rfmeas.mos_devices(cells, "xdut rfp rfn vout 0 code0 code1 code2 code3 code4 lobrect")
    if not devices:
        raise WaveformError("no lv device found below xdut")
    return devices


def stress_figures(wave, devices, edges):
    """Worst terminal voltages over the last three windows, with each window's worst and its settling."""
    worst = rfmeas.worst_stress(wave, devices, edges[0][0], edges[-1][1])
    figures = {}
    for label, (device, value) in worst.items():
        figures[f"stress_{label}_v"] = value
        figures[f"stress_{label}_at"] = device
    figures["stress_v"] = max(value for _, value in worst.values())
    per_window = [max(value for _, value in rfmeas.worst_stress(wave, devices, *edge).values()) for edge in edges]
    figures.update({f"stress_w{k + 1}": value for k, value in enumerate(per_window)})
    figures["stress_err_mv"] = rfmeas.remaining_error(per_window) * 1e3

    # the bank on its own, since an on switch has its gate at vout over a middle node near vss
    bank = [(path, nets) for path, nets in devices if path.startswith("xdut.xbank.")]
    if not bank:
        raise WaveformError("no lv device found below xdut.xbank")
    bank_worst = rfmeas.largest(list(rfmeas.worst_stress(wave, bank, edges[0][0], edges[-1][1]).values()))
    figures["stress_bank_v"] = bank_worst[1]
    figures["stress_bank_at"] = bank_worst[0]
    return figures


SWITCH_GATES = {"xdut.xrect.gn1": "n", "xdut.xrect.gn2": "n", "xdut.gp1": "p", "xdut.gp2": "p"}


def gate_drive(wave, devices, start):
    """Peak |Vgs| of the four switches, taking the lower (NMOS) or higher (PMOS) channel end as source.

    The switches are found by their nets (gate on a switch gate node, channel on a leg), because an
    extracted netlist names its devices afresh and splits them into fingers."""
    time = rfmeas.time_axis(wave)
    keep = time >= start
    drives = []
    gates = set()
    for path, nets in devices:
        kind = SWITCH_GATES.get(nets["g"])
        if kind is None or not {nets["d"], nets["s"]} & {"rfp", "rfn"}:
            continue
        gate = rfmeas.node_voltage(wave, nets["g"])
        drain = rfmeas.node_voltage(wave, nets["d"])
        source = rfmeas.node_voltage(wave, nets["s"])
        if kind == "n":
            drive = gate - np.minimum(drain, source)
        else:
            drive = np.maximum(drain, source) - gate
        drives.append((path, float(max(drive[keep]))))
        gates.add(nets["g"])
    if gates != set(SWITCH_GATES):
        missing = ", ".join(sorted(set(SWITCH_GATES) - gates))
        raise WaveformError(f"no rectifier switch found on {missing}")
    return rfmeas.largest(drives)


def load(folder, name):
    return rfmeas.read_raw(os.path.join(folder, name))


START_NODES = {
    "v(vout)": 0,
    "v(rfp)": 1,
    "v(rfn)": 1,
    "v(xdut.gp1)": 2,
    "v(xdut.gp2)": 2,
    "v(xdut.xrect.gn1)": 3,
    "v(xdut.xrect.gn2)": 3,
}
START_TOLERANCE = 1e-3


def check_precharge(folder):
    """The run's first point must be the precharge that start.inc sets.

    start.txt holds the output, leg, PMOS gate and NMOS gate levels; start.raw the first point."""
    path = os.path.join(folder, "start.txt")
    try:
        fields = open(path).read().split()
    except OSError:
        raise WaveformError(f"{path}: the deck wrote no precharge levels") from None
    try:
        levels = [float(field) for field in fields]
    except ValueError:
        raise WaveformError(f"{path}: unreadable precharge levels {fields}") from None
    if len(levels) != 4:
        raise WaveformError(f"{path}: {len(levels)} precharge levels instead of 4")
    wave = load(folder, "start.raw")
    wrong = []
    for node, index in START_NODES.items():
        first = float(rfmeas.signal(wave, node)[0])
        if abs(first - levels[index]) > START_TOLERANCE:
            wrong.append(f"{node} {first:.4f} V instead of {levels[index]:.4f} V")
    if wrong:
        raise WaveformError("the run did not start from its precharge: " + ", ".join(wrong))


def open_run(folder):
    """Parameters, waveforms and time axis of a bench's single run."""
    params = read_params(folder)
    wave = load(folder, "run.raw")
    return params, wave, rfmeas.time_axis(wave)


# BENCHES

def output_level(folder):
    """Output on a resistive load: function and clamp."""
    check_precharge(folder)
    params, wave, time = open_run(folder)
    vout = rfmeas.signal(wave, "v(vout)")
    edges = windows(time, params)
    values = [rfmeas.mean(time, vout, *edge) for edge in edges]
    figures = {"vout_v": values[-1]}
    figures.update(settled("vout", values, 1.0, "mv"))
    figures["vout_err_mv"] *= 1e3
    devices = lv_devices(folder)
    figures.update(stress_figures(wave, devices, edges))
    device, drive = gate_drive(wave, devices, edges[0][0])
    figures["gate_drive_v"] = drive
    figures["gate_drive_at"] = device
    return figures


def held_current(folder):
    """Current that the macro pushes into the held output: sensitivity.

    ngspice counts a source's current from its + node through it, so current delivered into
    vhold is positive and current drawn from it (leakage) is negative."""
    check_precharge(folder)
    params, wave, time = open_run(folder)
    current = rfmeas.signal(wave, "i(vhold)")
    edges = windows(time, params)
    values = [rfmeas.mean(time, current, *edge) for edge in edges]
    figures = {"iout_ua": values[-1] * 1e6}
    figures.update(settled("iout", values, 1e6, "ua"))
    return figures


def port_at(wave, params, edge):
    time = rfmeas.time_axis(wave)
    f0, = need(params, "f0")
    voltage = rfmeas.phasor(time, rfmeas.signal(wave, "v(port)"), f0, *edge)
    current = rfmeas.phasor(time, rfmeas.signal(wave, "i(vport)"), f0, *edge)
    return rfmeas.port(voltage, current)


def match(folder):
    check_precharge(folder)
    params, wave, time = open_run(folder)
    edges = windows(time, params)
    results = [port_at(wave, params, edge) for edge in edges]
    figures = {"s11_db": results[-1]["s11_db"]}
    figures.update(settled("s11", [result["s11_db"] for result in results], 1.0, "db"))
    figures["zin_re_ohm"] = results[-1]["zin"].real
    figures["zin_im_ohm"] = results[-1]["zin"].imag
    vout = rfmeas.signal(wave, "v(vout)")
    figures["vout_v"] = rfmeas.mean(time, vout, *edges[-1])
    return figures


def efficiency(folder):
    check_precharge(folder)
    params = read_params(folder)
    powers = sorted(value for key, value in params.items() if key.startswith("pin_"))
    if not powers:
        raise WaveformError("params.txt lists no input power")
    rs, vhold = need(params, "rs", "vhold")
    figures = {}
    table = []
    for index in range(len(powers)):
        pin_dbm, = need(params, f"pin_{index}")
        wave = load(folder, f"run_{index}.raw")
        time = rfmeas.time_axis(wave)
        edges = windows(time, params)
        current = rfmeas.signal(wave, "i(vhold)")
        values = [rfmeas.mean(time, current, *edge) for edge in edges]
        vs_peak = rfmeas.source_amplitude(pin_dbm, rs)
        percent = rfmeas.efficiency_pct(values[-1] * vhold, vs_peak, rs)
        tag = f"{pin_dbm:+.0f}".replace("+", "p").replace("-", "m")
        figures[f"eff_pct_{tag}"] = percent
        figures[f"s11_db_{tag}"] = port_at(wave, params, edges[-1])["s11_db"]
        figures[f"iout_err_ua_{tag}"] = rfmeas.remaining_error(values) * 1e6
        table.append((pin_dbm, percent))
    best = rfmeas.largest([(f"{power:.0f} dBm", percent) for power, percent in table])
    figures["peak_pct"] = best[1]
    figures["peak_at"] = best[0]
    return figures


def ripple(folder):
    check_precharge(folder)
    params, wave, time = open_run(folder)
    vout = rfmeas.signal(wave, "v(vout)")
    period, = need(params, "pulse_period")
    count = 3
    if time[-1] - time[0] < count * period:
        raise WaveformError("run is shorter than three pulse periods")
    values = []
    for k in range(count):
        stop = time[-1] - (count - 1 - k) * period
        inside = (time >= stop - period) & (time <= stop)
        segment = vout[inside]
        values.append(float(segment.max() - segment.min()))
    figures = {"ripple_mv": values[-1] * 1e3}
    figures.update(settled("ripple", values, 1e3, "mv"))
    figures["vmin_v"] = float(vout[time >= time[-1] - period].min())
    return figures


def leakage(folder):
    params, wave, time = open_run(folder)
    start, = need(params, "window")
    edges = [(time[-1] - (3 - k) * start, time[-1] - (2 - k) * start) for k in range(3)]
    if edges[0][0] < time[0]:
        raise WaveformError("run is shorter than three windows")
    figures = {}
    starts = []
    for name in ("rails", "mid"):
        current = -rfmeas.signal(wave, f"i(vhold_{name})")
        values = [rfmeas.mean(time, current, *edge) for edge in edges]
        figures[f"ileak_{name}_na"] = values[-1] * 1e9
        figures.update(settled(f"ileak_{name}", values, 1e9, "na"))
        starts.append((name, values[-1] * 1e9))
    worst = rfmeas.largest(starts)
    figures["ileak_na"] = worst[1]
    figures["ileak_start"] = worst[0]
    return figures


def startup(folder):
    params, wave, time = open_run(folder)
    vout = rfmeas.signal(wave, "v(vout)")
    level, stop = need(params, "level", "stop_s")
    below = vout < level
    if below[-1]:
        raise WaveformError(
            f"output ends at {vout[-1]:.3f} V, below {level:.2f} V, after {time[-1] * 1e6:.2f} us "
            f"(highest {vout.max():.3f} V)")
    if not below.any():
        raise WaveformError("output starts above the level; the run was not from 0 V")
    index = int(np.nonzero(below)[0][-1]) + 1
    t0, t1, v0, v1 = time[index - 1], time[index], vout[index - 1], vout[index]
    crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    figures = {"t_us": crossing * 1e6, "vout_end_v": float(vout[-1])}
    figures.update(stays_above(time, vout, level, stop))
    return figures


def stays_above(time, vout, level, stop, span=0.2e-6):
    """A run cut short of stop must not be falling fast enough to come back under the level by then.

    The slope is taken between the means of the last two halves of span."""
    end = time[-1]
    if end >= stop * (1 - 1e-6):
        return {}
    if end - time[0] < span:
        raise WaveformError(f"run ends {end * 1e6:.3f} us after its start, too soon to judge its slope")
    half = span / 2
    slope = (rfmeas.mean(time, vout, end - half, end) - rfmeas.mean(time, vout, end - span, end - half)) / half
    projected = float(vout[-1]) + min(slope, 0.0) * (stop - end)
    if projected < level:
        raise WaveformError(
            f"run cut at {end * 1e6:.3f} us with the output falling {-slope * 1e-6:.3f} mV/ns, which would "
            f"take it to {projected:.3f} V by {stop * 1e6:.2f} us; run it to the end with --at hold_s={stop}")
    return {"vout_slope_v_per_us": slope * 1e-6, "vout_at_stop_v": projected}


def trim(folder):
    """Chosen code against both neighbours. A code at 0 or 31 lacks one and fails: the tester's
    choice there is an edge of the bank, not a shown maximum."""
    check_precharge(folder)
    params = read_params(folder)
    chosen, = need(params, "code")
    if chosen != int(chosen) or not 0 <= chosen <= 31:
        raise WaveformError(f"code {chosen:g} is not a code of the bank (0 to 31)")
    chosen = int(chosen)
    outputs = {}
    for offset, tag in ((-1, "below"), (0, "chosen"), (1, "above")):
        code = chosen + offset
        if not 0 <= code <= 31:
            continue
        wave = rfmeas.read_raw(os.path.join(folder, f"run_{tag}.raw"))
        time = rfmeas.time_axis(wave)
        vout = rfmeas.signal(wave, "v(vout)")
        values = [rfmeas.mean(time, vout, *edge) for edge in windows(time, params)]
        outputs[tag] = (code, values)
    if len(outputs) < 3:
        side = "below" if chosen == 0 else "above"
        levels = ", ".join(f"{code}: {values[-1]:.4f} V" for code, values in outputs.values())
        raise WaveformError(f"code {chosen} is an end of the range with no code {side} it "
                            f"({levels}), so it is not shown to be the best")

    figures = {}
    for tag, (code, values) in outputs.items():
        figures[f"vout_{tag}_v"] = values[-1]
        figures[f"err_{tag}_mv"] = rfmeas.remaining_error(values) * 1e3
        figures[f"code_{tag}"] = code
    below, level, above = (outputs[tag][1][-1] for tag in ("below", "chosen", "above"))
    figures["margin_mv"] = (level - max(below, above)) * 1e3
    curvature = below - 2 * level + above
    if curvature < 0:
        figures["vertex_code"] = chosen + 0.5 * (below - above) / curvature
    return figures


BENCHES = {
    "function": output_level,
    "clamp": output_level,
    "sensitivity": held_current,
    "match": match,
    "efficiency": efficiency,
    "ripple": ripple,
    "leakage": leakage,
    "startup": startup,
    "trim": trim,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except WaveformError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"* {name}: {value}")
        elif math.isinf(value):
            print(f"* {name}: no bound (the last window changed no less than the one before)")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
