"""Tests of the wake measurement."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wake_figures  # noqa: E402

FREQ = 4e9
VS = 0.0632
VDDD = 1.2


def scenario(gain_of_time, t_end=1.2e-6, step=5e-12):
    time = np.arange(0, t_end, step)
    gain = np.vectorize(gain_of_time)(time)
    rf_out = VS / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * FREQ * time + 0.3)
    en = np.where((time > 50e-9) & (time < 800e-9) | (time > 900e-9), VDDD, 0.0)
    done = np.where((time > 600e-9) & (time < 800e-9), VDDD, 0.0)
    return time, rf_out, en, done


def wake_gain(t):
    if t < 50e-9 or 800e-9 <= t < 900e-9:
        return -40.0
    if t < 300e-9:
        return 5.0
    if t < 800e-9:
        return 9.0
    return 9.0 if t > 930e-9 else 4.0


def test_known_gain_and_times():
    values = wake_figures.figures(*scenario(wake_gain), VS, FREQ, VDDD)
    assert values["gain_db"] == pytest.approx(9.0, abs=0.02)
    assert values["t_cal_us"] == pytest.approx(0.25, abs=0.002)
    assert values["t_rewake_ns"] == pytest.approx(30.0, abs=1.5)
    assert values["t_done_us"] == pytest.approx(0.55, abs=0.002)


def test_envelope_amplitude_is_not_off_by_two():
    time = np.arange(0, 20e-9, 2e-12)
    centres, amplitude = wake_figures.envelope(time, 0.1 * np.cos(2 * np.pi * FREQ * time), FREQ)
    assert np.allclose(amplitude, 0.1, rtol=1e-3)


def test_edges_keep_their_direction():
    time = np.linspace(0, 10, 101)
    logic = np.where((time > 2) & (time < 6), 1.2, 0.0)
    assert wake_figures.edges(time, logic, 0.6, rising=True) == pytest.approx([2.05], abs=0.06)
    assert wake_figures.edges(time, logic, 0.6, rising=False) == pytest.approx([5.95], abs=0.06)


def test_late_settling_wins_over_early_entry():
    centres = np.arange(0, 100, 1.0)
    gain = np.full_like(centres, 9.0)
    gain[40] = 7.0
    assert wake_figures.settle_time(centres, gain, 0.0, 99.0, 9.0) == pytest.approx(41.0)


def test_unsettled_gain_fails():
    centres = np.arange(0, 10, 1.0)
    gain = np.full_like(centres, 9.0)
    gain[-1] = 5.0
    with pytest.raises(ValueError):
        wake_figures.settle_time(centres, gain, 0.0, 9.0, 9.0)


def test_missing_done_fails():
    time, rf_out, en, done = scenario(wake_gain)
    with pytest.raises(ValueError):
        wake_figures.figures(time, rf_out, en, np.zeros_like(done), VS, FREQ, VDDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("0 1 0 1\n1 2 1 2\n")
    with pytest.raises(ValueError):
        wake_figures.read_waves(str(path))


def test_missing_file_makes_main_fail(tmp_path, capsys):
    sys.argv = ["wake_figures.py", "--file", str(tmp_path / "none.txt"), "--source-vpk", "0.0632", "--freq", "4e9"]
    assert wake_figures.main() == 1
    assert " = " not in capsys.readouterr().out


def test_envelope_of_sparse_uneven_points_is_exact():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(12e-12, 28e-12, 2000))
    centres, amplitude = wake_figures.envelope(time, 0.05 * np.sin(2 * np.pi * FREQ * time + 1.1) + 0.2, FREQ)
    assert np.allclose(amplitude, 0.05, rtol=1e-6)


def test_envelope_needs_enough_points():
    time = np.arange(0, 20e-9, 200e-12)
    with pytest.raises(ValueError):
        wake_figures.envelope(time, np.sin(2 * np.pi * FREQ * time), FREQ)
