import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))

import cold_start  # noqa: E402
import post  # noqa: E402
import trim_sweep  # noqa: E402
from rfmeas import WaveformError  # noqa: E402
from test_rfmeas import F0, figure, write_raw, write_start  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_trim(folder, code, levels, params=None):
    """A trim run folder: precharge, parameters and one run per code in levels."""
    write_start(folder)
    time = np.linspace(0, 40 / F0, 4001)
    for offset, tag in ((-1, "below"), (0, "chosen"), (1, "above")):
        if code + offset in levels:
            write_raw(folder / f"run_{tag}.raw", ["time", "v(vout)"],
                      [time, np.full_like(time, levels[code + offset])])
    text = params if params is not None else f"f0 9e8\nwindow_cycles 10\ncode {code}\n"
    (folder / "params.txt").write_text(text)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post.py", "trim"])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# TRIM POST

@pytest.mark.parametrize("levels, margin, vertex", [
    ({11: 0.80, 12: 0.83, 13: 0.81}, 20.0, 12.1),
    ({11: 0.81, 12: 0.83, 13: 0.80}, 20.0, 11.9),
    ({11: 0.80, 12: 0.82, 13: 0.83}, -10.0, 13.5),
    ({11: 0.84, 12: 0.80, 13: 0.83}, -40.0, None),
])
def test_trim_interior_code(tmp_path, monkeypatch, capsys, levels, margin, vertex):
    write_trim(tmp_path, 12, levels)
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figure(out, "margin_mv") == pytest.approx(margin, abs=1e-6)
    for tag, code in (("below", 11), ("chosen", 12), ("above", 13)):
        assert figure(out, f"code_{tag}") == code
        assert figure(out, f"vout_{tag}_v") == pytest.approx(levels[code], abs=1e-9)
    if vertex is None:
        assert "vertex_code" not in out
    else:
        assert figure(out, "vertex_code") == pytest.approx(vertex, abs=1e-6)


@pytest.mark.parametrize("code, levels, side", [
    (0, {0: 0.9871, 1: 0.9839}, "below"),
    (31, {30: 0.9010, 31: 0.9100}, "above"),
])
def test_trim_end_code_fails(tmp_path, monkeypatch, capsys, code, levels, side):
    """An end code beating its one neighbour is still not shown to be the best."""
    write_trim(tmp_path, code, levels)
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "margin_mv" not in out
    assert f"code {code} is an end of the range with no code {side} it" in err
    for neighbour, level in levels.items():
        assert f"{neighbour}: {level:.4f} V" in err


@pytest.mark.parametrize("missing", ["below", "chosen", "above"])
def test_trim_missing_run_fails(tmp_path, monkeypatch, capsys, missing):
    write_trim(tmp_path, 12, {11: 0.80, 12: 0.83, 13: 0.81})
    (tmp_path / f"run_{missing}.raw").unlink()
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert f"run_{missing}.raw" in err


def test_trim_garbled_run_fails(tmp_path, monkeypatch, capsys):
    write_trim(tmp_path, 12, {11: 0.80, 12: 0.83, 13: 0.81})
    blob = (tmp_path / "run_above.raw").read_bytes()
    (tmp_path / "run_above.raw").write_bytes(blob[: len(blob) // 2])
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "run_above.raw" in err


def test_trim_output_not_a_number_fails(tmp_path, monkeypatch, capsys):
    write_trim(tmp_path, 12, {11: 0.80, 12: float("nan"), 13: 0.81})
    status, _, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "run_chosen.raw" in err and "NaN" in err


@pytest.mark.parametrize("params, message", [
    ("f0 9e8\nwindow_cycles 10\n", "lacks code"),
    ("f0 9e8\nwindow_cycles 10\ncode seven\n", "not a number"),
    ("f0 9e8\nwindow_cycles 10\ncode 12.5\n", "not a code of the bank"),
    ("f0 9e8\nwindow_cycles 10\ncode 32\n", "not a code of the bank"),
    ("f0 9e8\nwindow_cycles 10\ncode -1\n", "not a code of the bank"),
    ("f0 9e8\ncode 12\n", "lacks window_cycles"),
])
def test_trim_bad_parameters_fail(tmp_path, monkeypatch, capsys, params, message):
    write_trim(tmp_path, 12, {11: 0.80, 12: 0.83, 13: 0.81}, params=params)
    status, out, err = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert message in err
    assert "margin_mv" not in out


# TRIM SEARCH

def bench_line(corner, centre, curve):
    fields = []
    for offset, tag in ((-1, "below"), (0, "chosen"), (1, "above")):
        fields += [f"code_{tag}={centre + offset}", f"vout_{tag}_v={curve(centre + offset):.6f}"]
    return f"trim {corner}: margin_mv=1, " + ", ".join(fields)


def fake_bench(monkeypatch, curve, calls):
    def run(config, corner, scale, centre):
        calls.append((corner, scale, centre))
        assert 1 <= centre <= 30
        return {code: curve(code) for code in (centre - 1, centre, centre + 1)}
    monkeypatch.setattr(trim_sweep, "run", run)


def peak(at):
    return lambda code: 0.94 - 0.003 * (code - at) ** 2


def search(curve, start, width=1):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return trim_sweep.search(pool, "config", "typ", 1.0, start, width)


@pytest.mark.parametrize("at, start, width", [(7, 7, 1), (7, 12, 1), (7, 2, 1), (20, 7, 3), (1, 9, 2), (30, 25, 1)])
def test_search_finds_interior_peak(monkeypatch, at, start, width):
    calls = []
    fake_bench(monkeypatch, peak(at), calls)
    outputs, best, result, count = search(peak(at), start, width)
    assert (best, result) == (at, "met")
    assert {at - 1, at, at + 1} <= set(outputs)
    assert count == len(calls) <= trim_sweep.CALLS


@pytest.mark.parametrize("at, start, code, side", [(-3, 6, 0, "below"), (0, 1, 0, "below"),
                                                   (34, 25, 31, "above"), (31, 30, 31, "above")])
def test_search_end_code_is_a_miss(monkeypatch, at, start, code, side):
    fake_bench(monkeypatch, peak(at), [])
    outputs, best, result, _ = search(peak(at), start)
    assert best == code
    assert result == f"miss: end of the range, no code {side}"
    neighbour = 1 if code == 0 else 30
    assert neighbour in outputs and outputs[neighbour] < outputs[code]


def test_search_error_is_kept(monkeypatch):
    def run(config, corner, scale, centre):
        raise trim_sweep.BenchError("no output")
    monkeypatch.setattr(trim_sweep, "run", run)
    outputs, best, result, _ = search(peak(7), 7)
    assert best is None and result == "error: no output"


def test_search_stops_after_its_calls(monkeypatch):
    calls = []
    fake_bench(monkeypatch, peak(40), calls)
    outputs, best, result, count = search(peak(40), 1)
    assert result == f"unsettled after {trim_sweep.CALLS} calls"
    assert count == len(calls) == trim_sweep.CALLS
    assert best == max(outputs) == 3 * trim_sweep.CALLS - 1


@pytest.mark.parametrize("start, scale, code", [(7, 1.0, 7), (7, 0.9, 11), (5, 1.1, 1), (8, 1.1, 4),
                                                (29, 0.9, 30), (0, 1.0, 1)])
def test_predicted_start(start, scale, code):
    assert trim_sweep.predicted(start, scale) == code


class Completed:
    def __init__(self, stdout):
        self.stdout = stdout
        self.stderr = ""


def test_run_reads_bench_line(monkeypatch):
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        return Completed("Not a sign-off.\n" + bench_line("slow_cold", 9, peak(7)) + "\n")
    monkeypatch.setattr(subprocess, "run", fake)
    found = trim_sweep.run("config", "slow_cold", 0.9, 9)
    assert found == {code: pytest.approx(peak(7)(code)) for code in (8, 9, 10)}
    assert "coil_scale=0.9" in commands[0] and "code=9" in commands[0]


def test_run_reads_signoff_output(monkeypatch):
    """The bench line as signoff prints it for one call, trim typ at code 7."""
    stdout = open(os.path.join(CASES, "trim_typ_7.txt")).read()
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: Completed(stdout))
    assert trim_sweep.run("config", "typ", 1.0, 7) == {6: 0.93559, 7: 0.93862, 8: 0.93122}
    with pytest.raises(trim_sweep.BenchError):
        trim_sweep.run("config", "typ", 1.0, 8)
    with pytest.raises(trim_sweep.BenchError):
        trim_sweep.run("config", "fast_hot", 1.0, 7)


def test_record_gives_the_largest_remaining_error(monkeypatch):
    stdout = open(os.path.join(CASES, "trim_typ_7.txt")).read()
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: Completed(stdout))
    monkeypatch.setattr(trim_sweep, "ERRORS", {})
    outputs = trim_sweep.run("config", "typ", 1.0, 7)
    lines = trim_sweep.record_lines(1.0, "typ", 7, outputs, 7, "met", 1)
    assert lines[-1] == "    largest remaining error of the three codes 0.046 mV"


def test_cycles_reach_the_bench(monkeypatch):
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        return Completed(bench_line("typ", 9, peak(9)) + "\n")
    monkeypatch.setattr(subprocess, "run", fake)
    monkeypatch.setattr(trim_sweep, "CYCLES", 2700)
    trim_sweep.run("config", "typ", 1.1, 9)
    assert "run_cycles=2700" in commands[0]


@pytest.mark.parametrize("stdout", [
    "",
    "trim slow_cold: post failed\n",
    "trim slow_cold: code_below=8, vout_below_v=0.9, code_chosen=9, vout_chosen_v=0.91\n",
    "trim typ: " + bench_line("typ", 9, peak(7))[len("trim typ: "):] + "\n",
    bench_line("slow_cold", 10, peak(7)) + "\n",
])
def test_run_without_three_codes_fails(monkeypatch, stdout):
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: Completed(stdout))
    with pytest.raises(trim_sweep.BenchError):
        trim_sweep.run("config", "slow_cold", 1.0, 9)


def search_with_table(tmp_path, monkeypatch, curves, starts):
    """Runs the search on made-up output curves and returns the table and record paths."""
    table = tmp_path / "trim_table.inc"
    record = tmp_path / "record.txt"
    monkeypatch.setattr(trim_sweep, "run", lambda config, corner, scale, centre:
                        {code: curves[corner](code) for code in (centre - 1, centre, centre + 1)})
    monkeypatch.setattr(sys, "argv", ["trim_sweep.py", "--start", *map(str, starts), "--table", str(table),
                                      "--record", str(record)])
    return table, record


def test_table_not_written_from_a_miss(tmp_path, monkeypatch, capsys):
    curves = {"typ": peak(7), "slow_cold": peak(-2), "fast_hot": peak(8)}
    table, record = search_with_table(tmp_path, monkeypatch, curves, (7, 5, 8))
    table.write_text("kept\n")
    with pytest.raises(SystemExit, match="missed"):
        trim_sweep.main()
    assert table.read_text() == "kept\n"
    text = record.read_text()
    assert "slow_cold: code 0 miss: end of the range, no code below (-1: outside the bank, 0: 0.9280 V" in text
    assert "typ: code 7 met (6: 0.9370 V, 7: 0.9400 V, 8: 0.9370 V), margin 3.00 mV" in text


def test_table_written_when_every_corner_met(tmp_path, monkeypatch):
    curves = {"typ": peak(7), "slow_cold": peak(4), "fast_hot": peak(9)}
    table, _ = search_with_table(tmp_path, monkeypatch, curves, (7, 5, 8))
    trim_sweep.main()
    text = table.read_text()
    assert ".param code = {corner_id == 1 ? 4 : corner_id == 2 ? 9 : 7}" in text
    assert ".param vtrim = {corner_id == 1 ? 0.9400 : corner_id == 2 ? 0.9400 : 0.9400}" in text


def test_table_gives_each_neighbour_its_own_level(tmp_path, monkeypatch):
    slopes = {"typ": (0.001, 0.004), "slow_cold": (0.002, 0.005), "fast_hot": (0.006, 0.003)}

    def curve(corner, best):
        rise, fall = slopes[corner]
        return lambda code: 0.94 - (rise if code < best else fall) * abs(code - best)

    curves = {"typ": curve("typ", 7), "slow_cold": curve("slow_cold", 5), "fast_hot": curve("fast_hot", 9)}
    table, _ = search_with_table(tmp_path, monkeypatch, curves, (7, 5, 9))
    trim_sweep.main()
    text = table.read_text()
    assert ".param vtrim_below = {corner_id == 1 ? 0.9380 : corner_id == 2 ? 0.9340 : 0.9390}" in text
    assert ".param vtrim_above = {corner_id == 1 ? 0.9350 : corner_id == 2 ? 0.9370 : 0.9360}" in text


@pytest.mark.parametrize("extra", [["--coil-scale", "0.9"], ["--corners", "typ", "fast_hot"]])
def test_table_only_from_every_nominal_corner(tmp_path, monkeypatch, extra):
    monkeypatch.setattr(sys, "argv", ["trim_sweep.py", "--start", "7", "5", "8", *extra,
                                      "--table", str(tmp_path / "t.inc"), "--record", str(tmp_path / "r")])
    with pytest.raises(SystemExit):
        trim_sweep.main()
    assert not (tmp_path / "t.inc").exists()


# COLD START RECORD

def test_cold_start_time_kept():
    state, text = cold_start.outcome("typ", "startup typ: t_us=2.345, vout_end_v=1.012\n", "/nonexistent")
    assert (state, text) == ("reached", "0.9 V after 2.345 us, 1.012 V at the end")


def test_cold_start_keeps_the_post_line(tmp_path):
    run = tmp_path / "spec" / "startup" / "typ_pin_dbm_-17.0"
    run.mkdir(parents=True)
    line = ("post startup: output ends at 0.712 V, below 0.90 V, after 5.00 us (highest 0.713 V)")
    (run / "post.log").write_text(line + "\n")
    state, text = cold_start.outcome("typ", "startup typ: failed\n", str(tmp_path))
    assert state == "not reached"
    assert text == line[len("post startup: "):]


def test_cold_start_other_post_failure_has_no_result(tmp_path):
    run = tmp_path / "spec" / "startup" / "fast_hot_pin_dbm_-17.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("post startup: params.txt lacks stop_s\n")
    state, _ = cold_start.outcome("fast_hot", "startup fast_hot: failed\n", str(tmp_path))
    assert state == "no result"


def test_cold_start_without_verdict_has_no_result(tmp_path):
    state, _ = cold_start.outcome("typ", "startup typ: t_us=2.3\n", str(tmp_path))
    assert state == "no result"


# COILS

def match(tmp_path, text, *args):
    out = tmp_path / "coils.inc"
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "tools", "match.py"),
                             *args, "--out", str(out)], input=text, capture_output=True, text=True)
    return result, out


def test_coils_at_the_factor(tmp_path):
    text = open(os.path.join(CASES, "rectifier_z.txt")).read()
    exact, out = match(tmp_path, text, "--factor", "1")
    assert exact.returncode == 0, exact.stderr
    assert ".param lcoil = 5.6108e-07" in out.read_text()
    result, out = match(tmp_path, text, "--factor", "0.83")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "* Generated by tools/match.py --factor 0.83 from the rectifier_z bench at typ; do not edit."
    assert "* rectifier at -17 dBm: rp 63.43 kOhm, cp 12.84 fF differential" in lines
    assert "* exact match: load Q 9.89, 0.5611 uH per leg, differential shunt" in lines
    assert lines[-1] == ".param lcoil = 4.6570e-07"


@pytest.mark.parametrize("text, args", [
    ("rectifier_z typ: rp_kohm=63.426\n", ["--factor", "0.83"]),
    ("rectifier_z typ: cp_ff=12.839\n", ["--factor", "0.83"]),
    ("", ["--factor", "0.83"]),
    ("rectifier_z typ: rp_kohm=63.426, cp_ff=12.839\n", []),
    ("rectifier_z typ: rp_kohm=63.426, cp_ff=12.839\n", ["--factor", "0.1"]),
    ("rectifier_z typ: rp_kohm=0.5, cp_ff=12.839\n", ["--factor", "0.83"]),
])
def test_coils_from_bad_input_fail(tmp_path, text, args):
    result, out = match(tmp_path, text, *args)
    assert result.returncode != 0
    assert not out.exists()
