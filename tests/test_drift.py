"""kowgain.drift: reading the run logs of the drift target."""
import shutil
from pathlib import Path

import pytest

from kowgain import drift

CASES = Path(__file__).parent / "cases"


def test_reads_echoed_figures():
    figs = drift.read_figures(CASES / "drift_run.log")
    assert figs["gain5"] == pytest.approx(4.9785)
    assert figs["trim_code"] == 15
    # a meas line ('name = value at= ...') is not an echoed figure
    assert "col_a0" not in figs


def test_missing_log_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.read_figures(tmp_path / "run.log")


def test_missing_figure_fails():
    figs = drift.read_figures(CASES / "drift_run.log")
    with pytest.raises(drift.DriftError):
        drift.need(figs, "gain1", CASES)


def test_run_folder_names(tmp_path):
    spec = tmp_path / "spec"
    for name in ("ss_hot_trim_15.0_sample_2", "ss_hot_trim_15.0", "ss_cold_sample_2"):
        folder = spec / ("gain_read" if "trim" in name else "cal") / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / "drift_run.log", folder / "run.log")
    assert drift.run_folder(spec, "gain_read", "ss_hot", 2, 15).name == "ss_hot_trim_15.0_sample_2"
    assert drift.run_folder(spec, "gain_read", "ss_hot", 0, 15).name == "ss_hot_trim_15.0"
    assert drift.run_folder(spec, "cal", "ss_cold", 2).name == "ss_cold_sample_2"
    with pytest.raises(drift.DriftError):
        drift.run_folder(spec, "gain_read", "ss_hot", 3, 15)
