"""Tests of the datasheet plot script's readers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_cal_samples_are_grouped_by_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "cal_gain,tt sample 1,9.1,dB,configured\ncal_gain,slow_cold sample 1,9.5,dB,configured\n"
                      "flatness,tt,0.13,dB,configured\ncal_gain,fast_hot sample 2,8.6,dB,configured\n"
                      "cal_gain,tt sample 2,8.9,dB,configured\n")
    samples = plots.read_cal_samples(str(values))
    assert samples == {"tt": [9.1, 8.9], "slow_cold": [9.5], "fast_hot": [8.6]}


def test_a_corner_without_samples_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "cal_gain,tt sample 1,9.1,dB,configured\n")
    with pytest.raises(ValueError):
        plots.read_cal_samples(str(values))


def test_a_garbled_sample_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "cal_gain,tt sample 1,nine,dB,configured\n")
    with pytest.raises(ValueError):
        plots.read_cal_samples(str(values))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_cal_samples(str(tmp_path / "none.csv"))


def test_an_incomplete_sparam_run_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.sweeps(str(tmp_path))
