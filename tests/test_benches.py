import glob
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import post  # noqa: E402
import rfmeas  # noqa: E402

WINDOWED = ["function", "clamp", "sensitivity", "efficiency", "match", "trim"]


def deck(name):
    return open(os.path.join(ROOT, "benches", f"{name}.sp")).read()


def params(text):
    found = {}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(.+)$", text):
        found[name] = value.strip().strip("{}")
    return found


def evaluate(expression, values):
    return eval(expression, {"max": max}, dict(values))


# RUN LENGTHS

@pytest.mark.parametrize("name", WINDOWED)
def test_run_follows_f0(name):
    """Run length and saved start are counts of cycles, so the windows fit at any f0."""
    text = deck(name)
    found = params(text)
    values = {"window_cycles": float(found["window_cycles"])}
    values["run_cycles"] = float(found["run_cycles"])
    values["save_cycles"] = evaluate(found["save_cycles"], values)
    assert 3 * values["window_cycles"] < values["save_cycles"] <= values["run_cycles"]
    runs = re.findall(r"(?m)^\s*tran\s+(.*)$", text)
    assert runs and all(run == "10p 10p" or run == "10p $&tstop $&tsave 20p" for run in runs), runs
    assert ".csparam tstop = {run_cycles/f0}" in text
    assert ".csparam tsave = {max(run_cycles-save_cycles,0)/f0}" in text


# STRESS SAVES

def schematic_lv_nets():
    cells = {}
    for path in glob.glob(os.path.join(ROOT, "build", "netlist", "*.spice")):
        cells.update(rfmeas.parse_subcircuits(open(path).read()))
    if len(cells) < 4:
        pytest.fail("no cell netlists in build/netlist; run make netlist")
    cells.update(rfmeas.parse_subcircuits(open(os.path.join(ROOT, "spice", "lobrect.spice")).read()))
    devices = rfmeas.mos_devices(cells, "xdut rfp rfn vout 0 code0 code1 code2 code3 code4 lobrect")
    return {nets[terminal] for _, nets in devices for terminal in "dgs"} - {"0"}


@pytest.mark.parametrize("name", ["function", "clamp"])
def test_stress_saves_every_lv_net(name):
    control = deck(name).split(".control", 1)[1]
    saved = set(re.findall(r"\bv\(([^)]+)\)", control.lower()))
    missing = schematic_lv_nets() - saved
    assert not missing, f"{name}.sp does not save {sorted(missing)}"


# STRESS PER WINDOW

def test_stress_window_stops_at_its_edge():
    time = np.linspace(0, 3e-9, 31)
    wave = {"time": time, "v(a)": np.where(time > 2.05e-9, 1.6, 1.2)}
    devices = [("xm1", {"d": "a", "g": "a", "s": "0", "b": "0"})]
    assert rfmeas.worst_stress(wave, devices, 0, 2e-9)["vds"][1] == pytest.approx(1.2)
    assert rfmeas.worst_stress(wave, devices, 1e-9)["vds"][1] == pytest.approx(1.6)


def test_stress_figures_settle_by_window():
    time = np.linspace(0, 3e-9, 301)
    level = 1.4 - 0.008 * np.exp(-time / 1e-9)
    wave = {"time": time, "v(a)": level}
    wave["v(gate)"] = np.full_like(time, 1.1)
    devices = [("xm1", {"d": "a", "g": "a", "s": "0", "b": "0"}),
               ("xdut.xbank.xms0", {"d": "a", "g": "gate", "s": "0", "b": "0"})]
    edges = [(0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)]
    figures = post.stress_figures(wave, devices, edges)
    assert figures["stress_bank_v"] == pytest.approx(level[-1])
    assert figures["stress_bank_at"] == "xdut.xbank.xms0"
    assert figures["stress_v"] == pytest.approx(level[-1])
    assert figures["stress_w1"] == pytest.approx(1.4 - 0.008 * np.exp(-1))
    assert figures["stress_err_mv"] == pytest.approx(8 * np.exp(-3), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_bank_stress_is_the_bank_devices_worst(order):
    time = np.linspace(0, 3e-9, 31)
    wave = {"time": time, "v(vout)": np.full_like(time, 1.7), "v(mid)": np.full_like(time, 0.1),
            "v(leg)": 0.8 + 0.9 * np.sin(2 * np.pi * time / 1e-9)}
    devices = [("xdut.xrect.xmp1", {"d": "leg", "g": "vout", "s": "vout", "b": "vout"}),
               ("xdut.xbank.xms3", {"d": "mid", "g": "vout", "s": "mid", "b": "0"}),
               ("xdut.xbank.xmop3", {"d": "mid", "g": "0", "s": "0", "b": "0"})][::order]
    edges = [(0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)]
    figures = post.stress_figures(wave, devices, edges)
    assert figures["stress_bank_at"] == "xdut.xbank.xms3"
    assert figures["stress_bank_v"] == pytest.approx(1.6)
    assert figures["stress_v"] > figures["stress_bank_v"]


def test_bank_stress_without_bank_devices_fails():
    time = np.linspace(0, 3e-9, 31)
    wave = {"time": time, "v(a)": np.full_like(time, 1.0)}
    devices = [("xdut.xrect.xmn1", {"d": "a", "g": "a", "s": "0", "b": "0"})]
    with pytest.raises(post.WaveformError):
        post.stress_figures(wave, devices, [(0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)])
