import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import crossings  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

# SIGNOFF OUTPUT
# lines as signoff sim printed them for sweeps/crossings.toml at fast_cold

SENSITIVITY = """\
sensitivity fast_cold: iout_ua=16.004, iout_w1=16.006, iout_w2=16.004, iout_w3=16.004, iout_err_ua=0.0006547
sensitivity fast_cold pin_dbm=-17: iout_ua=8.8128, iout_w1=8.8141, iout_w2=8.8133, iout_w3=8.8128, iout_err_ua=0.00043658
row sensitivity, met on the schematic: 16.0036 uA (at least 10) at fast_cold
row sensitivity_17, missed on the schematic: 8.81281 uA (at least 10) at fast_cold pin_dbm=-17
Not a sign-off. Schematic of lobrect_storage; runs in build/try/sens/spec
"""

MATCH = """\
match fast_cold code=7.0: s11_db=-12.476, s11_w1=-12.506, s11_w2=-12.489, s11_w3=-12.476, s11_err_db=0.044216, zin_re_ohm=42.914, zin_im_ohm=-21.544, vout_v=0.93353
row s11, met on the schematic: -12.4763 dB (at most -10) at fast_cold code=7.0
Not a sign-off. Schematic of lobrect_storage; runs in build/try/match/spec
"""

STARTUP = """\
startup fast_cold: t_us=0.64045, vout_end_v=1.2073, vout_slope_v_per_us=0.068213, vout_at_stop_v=1.2073
row startup, met on the schematic: 0.640451 us (at most 5) at fast_cold
Not a sign-off. Schematic of lobrect_storage; runs in build/try/start/spec
"""


class Completed:
    def __init__(self, stdout):
        self.stdout = stdout
        self.stderr = ""


def test_sensitivity_keeps_each_variant_apart():
    figures, rows = crossings.parse(SENSITIVITY, "sensitivity", "fast_cold")
    assert figures[()]["iout_ua"] == 16.004
    assert figures[(("pin_dbm", -17.0),)]["iout_ua"] == 8.8128
    assert rows[()] == ["sensitivity: met on the schematic (at least 10)"]
    assert rows[(("pin_dbm", -17.0),)] == ["sensitivity_17: missed on the schematic (at least 10)"]


def test_other_corner_or_bench_is_not_read():
    assert crossings.parse(SENSITIVITY, "sensitivity", "fast") == ({}, {})
    assert crossings.parse(MATCH, "sensitivity", "fast_cold")[0] == {}


def test_match_at_a_neighbour_code(monkeypatch, tmp_path):
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        return Completed(MATCH)
    monkeypatch.setattr(subprocess, "run", fake)
    figures, rows, reason = crossings.run("config", "fast_cold", "match", 7, "code=7", str(tmp_path))
    assert reason is None
    assert figures[(("code", 7.0),)]["s11_db"] == -12.476
    assert figures[(("code", 7.0),)]["vout_v"] == 0.93353
    assert commands[0][commands[0].index("--at") + 1] == "code=7"
    assert "--samples" not in commands[0]


def test_sensitivity_leaves_out_the_samples(monkeypatch, tmp_path):
    commands = []

    def fake(command, **kwargs):
        commands.append(command)
        return Completed(SENSITIVITY)
    monkeypatch.setattr(subprocess, "run", fake)
    _, _, reason = crossings.run("config", "fast_cold", "sensitivity", 8, None, str(tmp_path))
    assert reason is None
    assert commands[0][commands[0].index("--samples") + 1] == "0"


@pytest.mark.parametrize("text, variant", [
    (MATCH, None),
    (MATCH, "code=8"),
    (MATCH.replace("fast_cold", "slow_hot"), "code=7"),
    ("", "code=7"),
    ("match fast_cold code=7.0: post failed\n", "code=7"),
])
def test_run_without_its_figures_has_a_reason(monkeypatch, tmp_path, text, variant):
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: Completed(text))
    _, _, reason = crossings.run("config", "fast_cold", "match", 7, variant, str(tmp_path))
    assert reason


def test_reason_is_the_post_message(monkeypatch, tmp_path):
    log = tmp_path / "fast_cold" / "startup" / "spec" / "startup" / "fast_cold" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("post startup: output ends at 0.664 V, below 0.90 V, after 5.00 us (highest 0.664 V)\n")
    monkeypatch.setattr(subprocess, "run", lambda command, **kwargs: Completed("Not a sign-off.\n"))
    _, _, reason = crossings.run("config", "fast_cold", "startup", 8, None, str(tmp_path))
    assert reason.startswith("post startup: output ends at 0.664 V")


# TRIM TABLE

def test_codes_of_the_committed_table():
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    assert set(codes) == {0, 1, 2}
    assert all(0 <= code <= 31 for code in codes.values())


@pytest.mark.parametrize("line, codes", [
    (".param code = {corner_id == 1 ? 6 : corner_id == 2 ? 8 : 7}", {0: 7, 1: 6, 2: 8}),
    (".param code = {corner_id == 2 ? 12 : corner_id == 1 ? 3 : 9}", {0: 9, 1: 3, 2: 12}),
])
def test_codes_by_corner_id(tmp_path, line, codes):
    table = tmp_path / "trim_table.inc"
    table.write_text(f"* header\n{line}\n.param vtrim = 0.9\n")
    assert crossings.trim_codes(str(table)) == codes


@pytest.mark.parametrize("text", [
    "",
    ".param code = 7\n",
    ".param code = {corner_id == 1 ? 6 : corner_id == 2 ? x : 7}\n",
    ".param code = {corner_id == 1 ? 6 : corner_id == 2 ? 8 : 7 + 1}\n",
])
def test_unreadable_code_line_fails(tmp_path, text):
    table = tmp_path / "trim_table.inc"
    table.write_text(text)
    with pytest.raises(crossings.SetupError):
        crossings.trim_codes(str(table))


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.SetupError):
        crossings.trim_codes(str(tmp_path / "none.inc"))


# CORNERS

def test_crossings_configuration():
    config = os.path.join(ROOT, "sweeps", "crossings.toml")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        own, main = crossings.corners(config)
    finally:
        os.chdir(cwd)
    assert main == {0: "typ", 1: "slow_cold", 2: "fast_hot"}
    processes = {corner["name"]: (corner["process"], corner["params"]["corner_id"]) for corner in own}
    assert all((process == "ss") == (identity == 1) for process, identity in processes.values())
    assert len(own) == 4


def test_corner_without_a_main_corner_fails(tmp_path):
    (tmp_path / "main.toml").write_text('[[corner]]\nname = "typ"\nparams = {corner_id = 0}\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "main.toml"}"\n'
                                       '[[corner]]\nname = "odd"\nparams = {corner_id = 4}\n')
    with pytest.raises(crossings.SetupError):
        crossings.corners(str(tmp_path / "top.toml"))


# BEST CODE

@pytest.mark.parametrize("order", [(5, 6, 7), (7, 6, 5)])
def test_best_codes_in_either_order(order):
    s11 = {5: -14.0, 6: -16.5, 7: -15.0}
    vout = {5: 0.931, 6: 0.935, 7: 0.937}
    match = {code: {"s11_db": s11[code], "vout_v": vout[code]} for code in order}
    assert crossings.best(match) == (6, 7)
    text = crossings.best_codes(match)
    assert text.startswith("Best S11 at code 6 (-16.50 dB), best output at code 7 (0.9370 V).")
    assert "Code 7 is an end of the codes run" in text
    assert "Code 6 is an end" not in text
    assert crossings.beyond(match) == [8]


def test_best_code_needs_every_run():
    match = {5: {"s11_db": -14.0, "vout_v": 0.93}, 6: None, 7: {"s11_db": -15.0, "vout_v": 0.94}}
    assert crossings.best_codes(match) == "Best code not found: no match result at code 6."
    assert crossings.beyond(match) == []


@pytest.mark.parametrize("codes, s11_at, vout_at, outward", [
    ((5, 6, 7), 5, 7, [4, 8]),
    ((5, 6, 7), 6, 6, []),
    ((0, 1, 2), 0, 1, []),
    ((29, 30, 31), 30, 31, []),
])
def test_beyond_walks_out_of_an_end(codes, s11_at, vout_at, outward):
    match = {code: {"s11_db": -20.0 if code == s11_at else -15.0, "vout_v": 0.95 if code == vout_at else 0.93}
             for code in codes}
    assert crossings.beyond(match) == outward


def test_end_of_the_bank_is_named():
    match = {code: {"s11_db": -15.0 - code, "vout_v": 0.9 + code / 1000} for code in (29, 30, 31)}
    assert crossings.best_codes(match).endswith("Code 31 is an end of the bank.")


# RECORD

def fake_runs(monkeypatch, missing, peaks=None):
    """Match figures peaked at each corner's trim code, or at the code given in peaks."""
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    own = {"slow_hot": codes[1], "fast_cold": codes[2], "slow_fast_rc": codes[1], "fast_slow_rc": codes[2]}
    own.update(peaks or {})
    calls = []

    def run(config, corner, bench, code, variant, out):
        calls.append((corner, bench, code, variant))
        if (corner, bench, code) in missing:
            return {}, {}, missing[(corner, bench, code)]
        key = crossings.variant_key(variant or "")
        distance = (code - own[corner]) ** 2
        values = {"sensitivity": {"iout_ua": 15.0, "iout_err_ua": 0.001},
                  "match": {"s11_db": -20.0 + distance, "vout_v": 0.94 - 0.001 * distance, "s11_err_db": 0.01},
                  "startup": {"t_us": 0.7, "vout_end_v": 1.2}}[bench]
        return {key: values}, {key: [f"{bench}: met on the schematic (limit)"]}, None
    monkeypatch.setattr(crossings, "run", run)
    return calls


def record(tmp_path, monkeypatch):
    path = tmp_path / "crossings.txt"
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--record", str(path), "--jobs", "2"])
    return path


def test_record_of_every_run(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, {})
    path = record(tmp_path, monkeypatch)
    crossings.main()
    text = path.read_text()
    assert len(calls) == 20
    assert text.count("| sensitivity |") == 4
    assert text.count("| match |") == 12
    assert text.count("| startup |") == 4
    assert text.count("Best S11 at code") == 4
    assert "is an end" not in text


def test_match_walks_to_the_peak(tmp_path, monkeypatch):
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    calls = fake_runs(monkeypatch, {}, {"slow_fast_rc": codes[1] + 2})
    path = record(tmp_path, monkeypatch)
    crossings.main()
    extra = [call for call in calls if call[0] == "slow_fast_rc" and call[1] == "match"]
    assert [call[2] for call in extra] == [codes[1] - 1, codes[1], codes[1] + 1, codes[1] + 2, codes[1] + 3]
    assert f"Best S11 at code {codes[1] + 2} (-20.00 dB), best output at code {codes[1] + 2}" in path.read_text()


def test_match_walk_stops_after_its_rounds(tmp_path, monkeypatch):
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    calls = fake_runs(monkeypatch, {}, {"fast_slow_rc": codes[2] - 10})
    path = record(tmp_path, monkeypatch)
    crossings.main()
    walked = sorted(call[2] for call in calls if call[0] == "fast_slow_rc" and call[1] == "match")
    assert walked == list(range(codes[2] - 1 - crossings.REACH, codes[2] + 2))
    lowest = codes[2] - 1 - crossings.REACH
    assert f"Code {lowest} is an end of the codes run, so the best may lie beyond it." in path.read_text()


def test_run_without_result_is_recorded_and_fails(tmp_path, monkeypatch):
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    fake_runs(monkeypatch, {("slow_hot", "match", codes[1] + 1): "timestep too small"})
    path = record(tmp_path, monkeypatch)
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert "1 runs without a result" in str(stop.value)
    text = path.read_text()
    assert f"| match | {codes[1] + 1} | no result: timestep too small | | no verdict |" in text
    assert f"Best code not found: no match result at code {codes[1] + 1}." in text


def test_startup_not_reached_is_a_result(tmp_path, monkeypatch):
    codes = crossings.trim_codes(os.path.join(ROOT, "benches", "trim_table.inc"))
    reason = "post startup: output ends at 0.664 V, below 0.90 V, after 5.00 us (highest 0.664 V)"
    fake_runs(monkeypatch, {("fast_cold", "startup", codes[2]): reason})
    path = record(tmp_path, monkeypatch)
    crossings.main()
    assert f"| startup | {codes[2]} | not reached: {reason} | | no verdict |" in path.read_text()
