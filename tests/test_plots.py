import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import plots  # noqa: E402


def test_efficiency_points_signs_and_order(tmp_path):
    (tmp_path / "post.log").write_text(
        "eff_pct_m12 = 49.5\neff_pct_m20 = 18.4\niout_err_ua_m20 = 0.0002\neff_pct_p2 = 30.25\npeak_pct = 49.5\n")
    assert plots.efficiency_points(str(tmp_path)) == [(-20.0, 18.4), (-12.0, 49.5), (2.0, 30.25)]


def test_efficiency_points_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.efficiency_points(str(tmp_path))


def test_model_table_needs_its_file_and_header(tmp_path):
    with pytest.raises(plots.PlotError, match="missing, the model plots need it"):
        plots.read_table(str(tmp_path / "curves.csv"), plots.CURVES_HEADER)
    (tmp_path / "code.csv").write_text("code,vout,s11_db\n0,0.9,-12\n1,0.91,-13\n")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_table(str(tmp_path / "code.csv"), plots.CODE_HEADER)
    (tmp_path / "code.csv").write_text("code,vout_v,s11_db\n0,0.9,-12\n1,0.9x1,-13\n")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_table(str(tmp_path / "code.csv"), plots.CODE_HEADER)


def test_model_table_sorted_by_first_column(tmp_path):
    (tmp_path / "code.csv").write_text("code,vout_v,s11_db\n2,0.93,-14\n0,0.9,-12\n1,0.91,-13\n")
    table = plots.read_table(str(tmp_path / "code.csv"), plots.CODE_HEADER)
    assert table[:, 0].tolist() == [0, 1, 2]
    assert table[:, 1].tolist() == [0.9, 0.91, 0.93]


def test_load_pulse_from_deck(tmp_path):
    (tmp_path / "run.sp").write_text("title\niload vout 0 pulse(0 20u 0 1n 1n 9n {pulse_period})\n")
    fields = plots.load_pulse(str(tmp_path), {"pulse_period": 1e-7})
    assert fields == pytest.approx([0, 20e-6, 0, 1e-9, 1e-9, 9e-9, 1e-7])
    time = np.array([0.5e-9, 5e-9, 10.5e-9, 20e-9, 105e-9])
    wave = plots.pulse_wave(time, *fields)
    assert wave == pytest.approx([10e-6, 20e-6, 10e-6, 0, 20e-6])


def test_load_pulse_missing_source_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nrload vout 0 100k\n")
    with pytest.raises(plots.PlotError, match="no iload pulse"):
        plots.load_pulse(str(tmp_path), {})
