"""Tests of the detector ratio measurement."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal_ratio_figures  # noqa: E402

FREQ = 4e9
SOURCE = 0.0632456
FIRST_END = 130e-9
SPACING = 30e-9
STEPS = 11
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "cal_ratio_figures.py")


def sweep(trip_ratio_db, match_db, slope_mv_db, step=5e-12):
    """Waveforms of a sweep in 0.8 dB steps of ratio from 5 dB, with a detector that trips at trip_ratio_db."""
    time = np.arange(0, FIRST_END + SPACING * (STEPS - 1), step)
    index = np.clip(np.ceil((time - FIRST_END) / SPACING).astype(int), 0, STEPS - 1)
    ratio = 5.0 + 0.8 * index
    rf_in = SOURCE / 2 * 10 ** (match_db / 20) * np.sin(2 * np.pi * FREQ * time + 0.3)
    rf_out = SOURCE / 2 * 10 ** ((match_db + ratio) / 20) * np.sin(2 * np.pi * FREQ * time + 1.1)
    det_a = np.full_like(time, 1.0)
    det_b = det_a + slope_mv_db * 1e-3 * (ratio - trip_ratio_db)
    return time, rf_out, rf_in, det_a, det_b


def figures(*waves):
    ends = cal_ratio_figures.step_ends(FIRST_END, SPACING, STEPS)
    return cal_ratio_figures.trip(cal_ratio_figures.step_values(*waves, ends, SOURCE, FREQ))


def test_trip_in_ratio_and_gain_terms():
    values = figures(*sweep(9.1, -0.4, 18.0))
    assert values["trip_ratio_db"] == pytest.approx(9.1, abs=0.01)
    assert values["trip_match_db"] == pytest.approx(-0.4, abs=0.01)
    assert values["trip_gain_db"] == pytest.approx(8.7, abs=0.01)
    assert values["slope_mv_db"] == pytest.approx(18.0, rel=0.01)


def test_match_of_either_sign():
    low = figures(*sweep(9.3, 0.25, 14.0))
    assert low["trip_gain_db"] == pytest.approx(9.55, abs=0.01)
    assert low["trip_gain_db"] > low["trip_ratio_db"]
    high = figures(*sweep(8.7, -0.25, 14.0))
    assert high["trip_gain_db"] < high["trip_ratio_db"]


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        figures(*sweep(20.0, 0.0, 18.0))
    with pytest.raises(ValueError):
        figures(*sweep(1.0, 0.0, 18.0))


def test_falling_difference_fails():
    time, rf_out, rf_in, det_a, det_b = sweep(9.0, 0.0, 18.0)
    with pytest.raises(ValueError):
        figures(time, rf_out, rf_in, det_b, det_a)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cal_ratio.txt"
    path.write_text("0 1 0 2\nnot a number\n")
    result = subprocess.run([sys.executable, SCRIPT, "--file", str(path), "--source-vpk", str(SOURCE),
                             "--freq", str(FREQ), "--first-end", str(FIRST_END), "--spacing", str(SPACING),
                             "--steps", str(STEPS)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "trip_ratio_db" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--file", str(tmp_path / "none.txt"), "--source-vpk",
                             str(SOURCE), "--freq", str(FREQ), "--first-end", str(FIRST_END), "--spacing",
                             str(SPACING), "--steps", str(STEPS)], capture_output=True, text=True)
    assert result.returncode != 0
