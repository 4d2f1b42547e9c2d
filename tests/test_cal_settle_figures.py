"""Tests of the settling measurement of the calibration search."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal_settle_figures as settle_figures  # noqa: E402

EDGES = [105.4e-9, 255.4e-9, 305.4e-9, 355.4e-9, 405.4e-9, 455.4e-9]
STEP = 20e-12


def exponential(time, edges, levels, tau):
    """Levels joined by first-order steps at the edges, the first level holding before them."""
    signal = np.full_like(time, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        signal = np.where(time >= edge, after + (before - after) * np.exp(-(time - edge) / tau), signal)
    return signal


def synthetic_run(tau_diff, tau_vd, down=False, ripple=0.0):
    """One run in the bench's column order, with a known time constant for the detector and for Vd."""
    time = np.arange(0, EDGES[-1] + STEP / 2, STEP)
    codes = [31, 16, 8, 4, 2, 1] if down else [0, 16, 24, 28, 30, 31]
    lsb = 1e-3
    vd_levels = [lsb * code for code in codes]
    diff_levels = [0.005 * (code - 16) / 8 for code in codes]
    diff_levels[0] = -0.2
    vd = exponential(time, EDGES, vd_levels, tau_vd)
    diff = exponential(time, EDGES, diff_levels, tau_diff)
    det_a = np.full_like(time, 1.5) + ripple * np.sin(2 * np.pi * 8e9 * time)
    signals = {
        "cal": np.where(time > EDGES[0], 1.2, 0.0),
        "det_a": det_a,
        "det_b": det_a + diff,
        "vsteer_p": 2.0 + vd / 2,
        "vsteer_n": 2.0 - vd / 2,
        "vb1": np.full_like(time, 1.9),
        "vb2": np.full_like(time, 1.8),
        "hold_n_b": det_a + diff,
        "hold_p_b": det_a + diff,
        "pre2_p": np.full_like(time, 0.8),
        "pre2_n": np.full_like(time, 0.8),
    }
    return time, signals


def write_run(path, time, signals):
    columns = []
    for name in settle_figures.NAMES:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def test_first_order_step_settles_in_tau_log_ratio():
    time = np.arange(0, 100e-9, STEP)
    signal = exponential(time, [10e-9], [0.0, 0.01], 2e-9)
    final, taken = settle_figures.settle(time, signal, 10e-9, 100e-9, 0.3e-3)
    assert final == pytest.approx(0.01, abs=1e-5)
    assert taken == pytest.approx(2e-9 * math.log(0.01 / 0.3e-3), abs=2 * STEP)


def test_falling_step_settles_like_a_rising_one():
    time = np.arange(0, 100e-9, STEP)
    rising = exponential(time, [10e-9], [0.0, 0.01], 3e-9)
    falling = exponential(time, [10e-9], [0.01, 0.0], 3e-9)
    _, up = settle_figures.settle(time, rising, 10e-9, 100e-9, 0.3e-3)
    _, down = settle_figures.settle(time, falling, 10e-9, 100e-9, 0.3e-3)
    assert up == pytest.approx(down, abs=2 * STEP)
    assert up == pytest.approx(3e-9 * math.log(0.01 / 0.3e-3), abs=2 * STEP)


def test_window_that_still_drifts_gives_no_figure():
    time = np.arange(0, 100e-9, STEP)
    signal = exponential(time, [10e-9], [0.0, 0.05], 30e-9)
    with pytest.raises(ValueError, match="drifting"):
        settle_figures.settle(time, signal, 10e-9, 100e-9, 0.3e-3)


def test_smoothing_removes_pilot_ripple_and_keeps_the_level():
    time = np.arange(0, 20e-9, 5e-12)
    signal = 1.0 + 0.01 * np.sin(2 * np.pi * 8e9 * time)
    mean = settle_figures.smooth(time, signal, 250e-12)
    assert np.max(np.abs(mean[(time > 1e-9) & (time < 19e-9)] - 1.0)) < 2e-4


def test_worst_run_and_window_are_reported():
    runs = {
        "fast": synthetic_run(1e-9, 1e-9),
        "slow detector": synthetic_run(3e-9, 1e-9, down=True),
        "slow steering": synthetic_run(1e-9, 2.5e-9),
    }
    values, worst = settle_figures.figures(runs, EDGES)
    assert values["bit3_diff_ns"] == pytest.approx(3 * math.log(0.005 / 0.3e-3), abs=0.05)
    assert worst[("bit3", "diff")][1] == "slow detector"
    assert worst[("bit3", "vd")][1] == "slow steering"
    assert values["bit3_vd_ns"] == pytest.approx(2.5 * math.log(8 / 0.125), abs=0.05)
    assert values["wake_diff_ns"] == pytest.approx(3 * math.log(0.2 / 0.3e-3), abs=0.05)
    assert values["vd_lsb_mv"] == pytest.approx(1.0, rel=1e-3)


def test_worst_is_found_in_either_order():
    one = {"a": synthetic_run(1e-9, 1e-9), "b": synthetic_run(2e-9, 1e-9)}
    two = {"b": synthetic_run(2e-9, 1e-9), "a": synthetic_run(1e-9, 1e-9)}
    assert settle_figures.figures(one, EDGES)[0] == settle_figures.figures(two, EDGES)[0]


def test_cycles_count_to_the_latch_edge():
    assert settle_figures.cycles_needed(5e-9) == 1
    assert settle_figures.cycles_needed(12.0e-9) == 1
    assert settle_figures.cycles_needed(12.2e-9) == 2
    assert settle_figures.cycles_needed(40e-9) == 3


def test_main_reads_four_runs_and_prints_figures(tmp_path, capsys, monkeypatch):
    for level, down in settle_figures.RUNS:
        write_run(tmp_path / f"settle-{level}-{down}.txt", *synthetic_run(1e-9, 1e-9, down=bool(down), ripple=2e-3))
    monkeypatch.setattr(sys, "argv", ["cal_settle_figures.py", "--folder", str(tmp_path),
                                      "--edges", ",".join(str(edge) for edge in EDGES)])
    assert settle_figures.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bit0_diff_ns"]) == pytest.approx(math.log(0.005 / 8 / 0.3e-3), abs=0.3)
    assert printed["wake_cycles"] == "1"


def test_missing_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "settle-0-0.txt", *synthetic_run(1e-9, 1e-9))
    monkeypatch.setattr(sys, "argv", ["cal_settle_figures.py", "--folder", str(tmp_path),
                                      "--edges", ",".join(str(edge) for edge in EDGES)])
    assert settle_figures.main() == 1


def test_garbled_run_fails(tmp_path, monkeypatch):
    for level, down in settle_figures.RUNS:
        (tmp_path / f"settle-{level}-{down}.txt").write_text("0 1 2\nnot numbers\n")
    monkeypatch.setattr(sys, "argv", ["cal_settle_figures.py", "--folder", str(tmp_path),
                                      "--edges", ",".join(str(edge) for edge in EDGES)])
    assert settle_figures.main() == 1


def test_kick_after_a_clock_edge_is_not_settling():
    time = np.arange(0, 100e-9, STEP)
    signal = exponential(time, [10.4e-9], [0.0, 0.01], 1e-9)
    kicked = signal + np.where((time > 67.5e-9) & (time < 68.5e-9), 2e-3, 0.0)
    quiet = settle_figures.quiet_points(time)
    _, plain = settle_figures.settle(time, signal, 10.4e-9, 99e-9, 0.3e-3, quiet)
    _, with_kick = settle_figures.settle(time, kicked, 10.4e-9, 99e-9, 0.3e-3, quiet)
    _, unmasked = settle_figures.settle(time, kicked, 10.4e-9, 99e-9, 0.3e-3)
    assert with_kick == pytest.approx(plain, abs=STEP)
    assert unmasked > 55e-9
