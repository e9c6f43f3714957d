import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import post  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import WaveformError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 900e6


def write_raw(path, names, columns, binary=True):
    points = len(columns[0])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack(columns)
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            body = "".join(f" {k}\t" + "\n\t".join(f"{value:.12e}" for value in row) + "\n"
                           for k, row in enumerate(data))
            handle.write(("\n".join(lines) + "\nValues:\n" + body).encode())


def write_start(folder, vout=1.0, gate_nmos=0.27):
    """A precharged first point as the decks write it: output 1.0 V, legs 0.5 V, gates 0.27 V from their rails."""
    names = ["time"] + list(post.START_NODES)
    values = {"v(vout)": vout, "v(rfp)": 0.5, "v(rfn)": 0.5, "v(xdut.gp1)": 0.73,
              "v(xdut.gp2)": 0.73, "v(xdut.xrect.gn1)": gate_nmos, "v(xdut.xrect.gn2)": 0.27}
    time = np.array([0.0, 1e-11])
    write_raw(folder / "start.raw", names, [time] + [np.full(2, values[name]) for name in names[1:]])
    (folder / "start.txt").write_text("1 0.5 0.73 0.27\n")


def figure(text, name):
    for line in text.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise AssertionError(f"{name} not printed in {text!r}")


# PORT ON A RESISTOR, SIMULATED

@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    runs = {}
    for rload in (25, 200):
        folder = tmp_path_factory.mktemp(f"r{rload}")
        deck = open(os.path.join(CASES, "port_resistor.sp")).read()
        deck = deck.replace(".param rload = 200", f".param rload = {rload}")
        (folder / "deck.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True,
                       capture_output=True, timeout=120)
        runs[rload] = rfmeas.read_raw(str(folder / "port_resistor.raw"))
    return runs


@pytest.mark.parametrize("rload", [25, 200])
def test_resistor_port(resistor_runs, rload):
    wave = resistor_runs[rload]
    time = rfmeas.time_axis(wave)
    edge = rfmeas.last_windows(time, 1 / F0, 8)[0]
    voltage = rfmeas.phasor(time, wave["v(port)"], F0, *edge)
    current = rfmeas.phasor(time, wave["i(vport)"], F0, *edge)
    result = rfmeas.port(voltage, current)
    gamma = (rload - 50) / (rload + 50)
    assert result["zin"].real == pytest.approx(rload, rel=1e-3)
    assert abs(result["zin"].imag) < 1e-3 * rload
    assert result["gamma"].real == pytest.approx(gamma, abs=1e-3)
    assert result["s11_db"] == pytest.approx(20 * math.log10(abs(gamma)), abs=0.01)
    vs_peak = rfmeas.source_amplitude(-17, 50)
    delivered = 0.5 * (vs_peak / (50 + rload)) ** 2 * rload
    assert result["p_in"] == pytest.approx(delivered, rel=1e-3)
    mismatch = 1 - abs(gamma) ** 2
    assert result["p_in"] == pytest.approx(rfmeas.dbm_to_watt(-17) * mismatch, rel=1e-3)


def test_swapped_current_sign_fails(resistor_runs):
    wave = resistor_runs[200]
    time = rfmeas.time_axis(wave)
    edge = rfmeas.last_windows(time, 1 / F0, 8)[0]
    voltage = rfmeas.phasor(time, wave["v(port)"], F0, *edge)
    current = rfmeas.phasor(time, -wave["i(vport)"], F0, *edge)
    with pytest.raises(WaveformError, match="negative power"):
        rfmeas.port(voltage, current)


# KNOWN SINUSOID

@pytest.mark.parametrize("phase", [0.0, 0.7, -2.0])
def test_phasor_amplitude_and_phase(phase):
    time = np.sort(np.concatenate((np.linspace(0, 20 / F0, 4001), np.random.default_rng(1).uniform(0, 20 / F0, 500))))
    values = 0.3 + 0.8 * np.cos(2 * math.pi * F0 * time + phase) + 0.1 * np.cos(4 * math.pi * F0 * time)
    edge = rfmeas.last_windows(time, 1 / F0, 10)[0]
    result = rfmeas.phasor(time, values, F0, *edge)
    assert abs(result) == pytest.approx(0.8, rel=1e-4)
    assert math.remainder(np.angle(result) - phase, 2 * math.pi) == pytest.approx(0, abs=1e-3)
    assert rfmeas.mean(time, values, *edge) == pytest.approx(0.3, abs=1e-4)


def test_window_not_whole_cycles_fails():
    time = np.linspace(0, 10 / F0, 2001)
    with pytest.raises(WaveformError, match="whole number"):
        rfmeas.phasor(time, np.cos(2 * math.pi * F0 * time), F0, 0, 2.5 / F0)


def test_efficiency_of_known_power():
    vs_peak = rfmeas.source_amplitude(-15, 50)
    assert rfmeas.available_power(vs_peak, 50) == pytest.approx(31.62e-6, rel=1e-3)
    assert rfmeas.efficiency_pct(10e-6, vs_peak, 50) == pytest.approx(31.62, rel=1e-3)


# SETTLING AND PICKING

def test_remaining_error_geometric():
    assert rfmeas.remaining_error([1.0, 1.5, 1.75]) == pytest.approx(0.25)
    assert rfmeas.remaining_error([1.75, 1.5, 1.0]) == math.inf
    assert rfmeas.remaining_error([2.0, 2.0, 2.0]) == 0.0
    assert rfmeas.remaining_error([1.0, 1.1, 1.2]) == math.inf
    assert rfmeas.remaining_error([16.1731, 16.1731 + 1e-9, 16.1731 + 3e-9]) == pytest.approx(2e-9)


@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_largest_either_order(items):
    assert rfmeas.largest(items) == ("b", 2.0)


NETLIST = """
.subckt inner a b vss
XM1 a g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b g a a sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.ends
.subckt outer p q vss
x1 p q vss inner
XM3 q p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


@pytest.mark.parametrize("order", [(0.2, 1.4), (1.6, 0.2)])
def test_stress_picks_worst_device_in_either_order(order):
    cells = rfmeas.parse_subcircuits(NETLIST)
    devices = rfmeas.mos_devices(cells, "xdut n1 n2 0 outer")
    assert sorted(path for path, _ in devices) == ["xdut.x1.xm1", "xdut.xm3"]
    assert dict(devices)["xdut.x1.xm1"]["g"] == "xdut.x1.g"
    time = np.linspace(0, 1e-9, 11)
    gate_swing, top = order
    wave = {"time": time,
            "v(n1)": np.full_like(time, top),
            "v(n2)": 0.1 * np.ones_like(time),
            "v(xdut.x1.g)": gate_swing * np.sin(2 * math.pi * 1e9 * time)}
    worst = rfmeas.worst_stress(wave, devices)
    assert worst["vds"] == ("xdut.x1.xm1", pytest.approx(top))
    swing = max(abs(gate_swing * np.sin(2 * math.pi * 1e9 * time)))
    expected = ("xdut.xm3", top) if top > swing else ("xdut.x1.xm1", swing)
    assert worst["vgs"] == (expected[0], pytest.approx(expected[1]))


# BROKEN INPUT

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        rfmeas.read_raw(str(tmp_path / "none.raw"))


def test_truncated_binary(tmp_path):
    path = tmp_path / "cut.raw"
    time = np.linspace(0, 1e-9, 50)
    write_raw(path, ["time", "v(vout)"], [time, np.ones_like(time)])
    blob = path.read_bytes()
    path.write_bytes(blob[:-100])
    with pytest.raises(WaveformError, match="truncated"):
        rfmeas.read_raw(str(path))


def test_garbled_ascii(tmp_path):
    path = tmp_path / "bad.raw"
    time = np.linspace(0, 1e-9, 5)
    write_raw(path, ["time", "v(vout)"], [time, np.ones_like(time)], binary=False)
    text = path.read_text().replace("1.000000000000e+00", "1.0x0e+00", 1)
    path.write_text(text)
    with pytest.raises(WaveformError, match="garbled"):
        rfmeas.read_raw(str(path))


def test_ascii_reads_back(tmp_path):
    path = tmp_path / "good.raw"
    time = np.linspace(0, 1e-9, 5)
    write_raw(path, ["time", "v(vout)"], [time, 2 * time], binary=False)
    wave = rfmeas.read_raw(str(path))
    assert np.allclose(wave["v(vout)"], 2 * time)


def test_missing_vector(tmp_path):
    path = tmp_path / "run.raw"
    time = np.linspace(0, 1e-9, 5)
    write_raw(path, ["time", "v(vout)"], [time, time])
    wave = rfmeas.read_raw(str(path))
    with pytest.raises(WaveformError, match="no vector 'i\\(vhold\\)'"):
        rfmeas.signal(wave, "i(vhold)")


def test_post_fails_without_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_start(tmp_path)
    assert post.main(["post.py", "sensitivity"]) == 1
    assert "parameters" in capsys.readouterr().err


def test_post_held_current(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 30 / F0, 30001)
    current = 12e-6 + 2e-6 * np.cos(2 * math.pi * 2 * F0 * time)
    write_raw(tmp_path / "run.raw", ["time", "i(vhold)"], [time, current])
    (tmp_path / "params.txt").write_text("f0 9e8\nwindow_cycles 10\n")
    write_start(tmp_path)
    assert post.main(["post.py", "sensitivity"]) == 0
    assert figure(capsys.readouterr().out, "iout_ua") == pytest.approx(12.0, rel=1e-4)


# PRECHARGE

def test_precharge_kept(tmp_path):
    write_start(tmp_path)
    post.check_precharge(str(tmp_path))


@pytest.mark.parametrize("vout, gate_nmos", [(0.0, 0.27), (0.99, 0.27), (1.0, 0.0)])
def test_precharge_lost_fails(tmp_path, vout, gate_nmos):
    write_start(tmp_path, vout=vout, gate_nmos=gate_nmos)
    with pytest.raises(WaveformError, match="did not start from its precharge"):
        post.check_precharge(str(tmp_path))


def test_precharge_levels_missing_fails(tmp_path):
    write_start(tmp_path)
    (tmp_path / "start.txt").write_text("1 0.5\n")
    with pytest.raises(WaveformError, match="2 precharge levels"):
        post.check_precharge(str(tmp_path))
    (tmp_path / "start.txt").unlink()
    with pytest.raises(WaveformError, match="no precharge levels"):
        post.check_precharge(str(tmp_path))


def test_startup_never_reaching_level_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 5e-6, 101)
    write_raw(tmp_path / "run.raw", ["time", "v(vout)"], [time, 0.7 * time / 5e-6])
    (tmp_path / "params.txt").write_text("level 0.9\nstop_s 5e-6\n")
    assert post.main(["post.py", "startup"]) == 1
    assert "below 0.90 V" in capsys.readouterr().err


def test_startup_counts_the_last_crossing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 5e-6, 501)
    vout = np.interp(time, [0, 1e-6, 1.5e-6, 3e-6, 5e-6], [0, 0.95, 0.85, 1.0, 1.0])
    write_raw(tmp_path / "run.raw", ["time", "v(vout)"], [time, vout])
    (tmp_path / "params.txt").write_text("level 0.9\nstop_s 5e-6\n")
    assert post.main(["post.py", "startup"]) == 0
    assert figure(capsys.readouterr().out, "t_us") == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("fall, fails", [(0.02, False), (0.08, True)])
def test_startup_cut_short_must_stay_above(tmp_path, capsys, monkeypatch, fall, fails):
    """A run cut at 2 us fails when its end slope would bring the output under the level by 5 us."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 2e-6, 401)
    vout = np.interp(time, [0, 1e-6, 2e-6], [0, 1.0, 1.0 - fall])
    write_raw(tmp_path / "run.raw", ["time", "v(vout)"], [time, vout])
    (tmp_path / "params.txt").write_text("level 0.9\nstop_s 5e-6\n")
    assert post.main(["post.py", "startup"]) == (1 if fails else 0)
    captured = capsys.readouterr()
    if fails:
        assert "falling" in captured.err
    else:
        assert figure(captured.out, "vout_at_stop_v") == pytest.approx(1.0 - fall - fall * 3, abs=1e-3)


@pytest.mark.parametrize("outputs", [(0.80, 0.83, 0.81), (0.81, 0.83, 0.80)])
def test_trim_margin_against_better_neighbour(tmp_path, capsys, monkeypatch, outputs):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(0, 40 / F0, 4001)
    for tag, level in zip(("below", "chosen", "above"), outputs):
        write_raw(tmp_path / f"run_{tag}.raw", ["time", "v(vout)"], [time, np.full_like(time, level)])
    (tmp_path / "params.txt").write_text("f0 9e8\nwindow_cycles 10\ncode 12\n")
    write_start(tmp_path)
    assert post.main(["post.py", "trim"]) == 0
    assert figure(capsys.readouterr().out, "margin_mv") == pytest.approx(20.0)


def test_held_source_sign_in_ngspice(tmp_path, monkeypatch, capsys):
    """5 uA pushed into a held node reads as +5 uA delivered and -5 uA of leakage."""
    (tmp_path / "deck.sp").write_text(open(os.path.join(CASES, "held_source.sp")).read())
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    (tmp_path / "params.txt").write_text("f0 9e8\nwindow_cycles 10\n")
    write_start(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "sensitivity"]) == 0
    assert figure(capsys.readouterr().out, "iout_ua") == pytest.approx(5.0, rel=1e-6)


# SWITCH GATE DRIVE

def switch_devices():
    return [
        ("xdut.xrect.xa", {"d": "rfp", "g": "xdut.xrect.gn1", "s": "0", "b": "0"}),
        ("xdut.xrect.xb", {"d": "rfn", "g": "xdut.xrect.gn2", "s": "0", "b": "0"}),
        ("xdut.xrect.xc", {"d": "rfp", "g": "xdut.gp1", "s": "vout", "b": "vout"}),
        ("xdut.xrect.xd", {"d": "rfn", "g": "xdut.gp2", "s": "vout", "b": "vout"}),
        ("xdut.xrect.xbias", {"d": "xdut.xrect.gn1", "g": "rfp", "s": "0", "b": "0"}),
    ]


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_drive_found_by_nets(reverse):
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time, "v(rfp)": np.full(11, -0.1), "v(rfn)": np.full(11, 0.0),
            "v(vout)": np.full(11, 1.0), "v(xdut.xrect.gn1)": np.full(11, 0.6),
            "v(xdut.xrect.gn2)": np.full(11, 0.5), "v(xdut.gp1)": np.full(11, 0.4),
            "v(xdut.gp2)": np.full(11, 0.2)}
    devices = switch_devices()
    if reverse:
        devices.reverse()
    device, drive = post.gate_drive(wave, devices, 0.0)
    assert device == "xdut.xrect.xd"
    assert drive == pytest.approx(0.8)


def test_gate_drive_missing_switch_fails():
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time, "v(rfp)": np.zeros(11), "v(rfn)": np.zeros(11), "v(vout)": np.ones(11),
            "v(xdut.xrect.gn1)": np.zeros(11), "v(xdut.xrect.gn2)": np.zeros(11), "v(xdut.gp1)": np.ones(11)}
    with pytest.raises(WaveformError, match="xdut.gp2"):
        post.gate_drive(wave, switch_devices()[:3], 0.0)
