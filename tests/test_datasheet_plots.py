import pytest

from tools.datasheet_plots import printed_t90, sweep_rows
from tools.figures import MeasureError


def test_printed_t90_known(tmp_path):
    (tmp_path / "post.log").write_text("vce_pct = 64.0\nt90_us = 24.9\n")
    assert printed_t90(tmp_path) == pytest.approx(24.9e-6)


def test_printed_t90_absent_is_none(tmp_path):
    (tmp_path / "post.log").write_text("vce_pct = 6.0\n")
    assert printed_t90(tmp_path) is None


def test_printed_t90_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        printed_t90(tmp_path)
    (tmp_path / "post.log").write_text("t90_us = soon\n")
    with pytest.raises(MeasureError):
        printed_t90(tmp_path)


def test_sweep_rows_known(tmp_path):
    (tmp_path / "model_sweep_0.2_1e-7.txt").write_text("model tt: x\nmodel_vout_mv = 469.3\nmodel_pce_pct = 10.7\n")
    (tmp_path / "model_sweep_0.1_1e-8.txt").write_text("model_pce_pct = 4.06\nmodel_vout_mv = 225.6\n")
    assert sweep_rows(tmp_path) == [(0.1, 1e-8, pytest.approx(0.2256), 4.06), (0.2, 1e-7, pytest.approx(0.4693), 10.7)]


def test_sweep_rows_bad_inputs(tmp_path):
    with pytest.raises(MeasureError):
        sweep_rows(tmp_path)
    (tmp_path / "model_sweep_0.2_1e-7.txt").write_text("model_vout_mv = 469.3\n")
    with pytest.raises(MeasureError):
        sweep_rows(tmp_path)
    (tmp_path / "model_sweep_0.2_1e-7.txt").write_text("model_vout_mv = high\nmodel_pce_pct = 1\n")
    with pytest.raises(MeasureError):
        sweep_rows(tmp_path)
