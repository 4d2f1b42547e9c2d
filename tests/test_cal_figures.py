"""Tests of the calibration measurement."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal_figures  # noqa: E402

FREQ = 4e9
PILOT = 0.0632456
PROBE = 0.00632456
STEP = 470e-9
VDDD = 1.2
# Decisions of bits 4 to 0 with unequal waits, as the logic makes them
DECISIONS = [205e-9, 255e-9, 305e-9, 330e-9, 355e-9]
CHECK = 75e-9


def pilot_gain(code):
    return 5.0 + 0.25 * code


def search(trip):
    """Codes held between the decisions of a search against a fixed trip point."""
    code, held = 16, [16]
    for bit in range(4, -1, -1):
        if pilot_gain(code) > trip:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
        held.append(code)
    return held


def scenario(trip, small_signal_db, step=2.5e-12, t_end=520e-9, decisions=DECISIONS):
    time = np.arange(0, t_end, step)
    held = search(trip)
    slot = np.searchsorted(np.array(decisions), time, side="right")
    code = np.array(held)[slot]
    done_at = decisions[-1] + CHECK
    gain = np.where(time < STEP, pilot_gain(code), small_signal_db)
    source = np.where(time < STEP, PILOT, PROBE)
    rf_out = source / 2 * 10 ** (gain / 20) * np.sin(2 * np.pi * FREQ * time + 0.7)
    en = np.where(time > 20e-9, VDDD, 0.0)
    done = np.where(time > done_at, VDDD, 0.0)
    bits = np.array([(code >> bit & 1) * VDDD for bit in range(4, -1, -1)], dtype=float)
    return time, rf_out, en, done, bits


def run(trip, small_signal_db):
    return cal_figures.figures(*scenario(trip, small_signal_db), PILOT, PROBE, STEP, FREQ, VDDD)


def input_wave(time, match_db):
    """rf_in for an input whose 20 log10 |1 + Gamma_in| is match_db."""
    source = np.where(time < STEP, PILOT, PROBE)
    return source / 2 * 10 ** (match_db / 20) * np.sin(2 * np.pi * FREQ * time + 0.2)


def test_known_search_gain_and_trip():
    values = run(9.3, 8.8)
    assert values["code"] == 17
    assert values["gain_db"] == pytest.approx(8.8, abs=0.02)
    assert values["pilot_gain_db"] == pytest.approx(pilot_gain(17), abs=0.02)
    assert values["gain_code16_db"] == pytest.approx(9.0, abs=0.02)
    assert values["trip_db"] == pytest.approx((9.25 + 9.5) / 2, abs=0.02)


def test_trip_split_into_ratio_and_match():
    waves = scenario(9.3, 8.8)
    values = cal_figures.figures(*waves, PILOT, PROBE, STEP, FREQ, VDDD, input_wave(waves[0], -0.3))
    assert values["match_db"] == pytest.approx(-0.3, abs=0.02)
    assert values["trip_ratio_db"] == pytest.approx(values["trip_db"] + 0.3, abs=0.02)


def test_no_ratio_without_input():
    assert "match_db" not in run(9.3, 8.8)


def test_search_that_clears_bit_zero():
    values = run(9.2, 9.1)
    assert values["code"] == 16
    assert values["trip_db"] == pytest.approx((9.0 + 9.25) / 2, abs=0.02)


def test_trip_bracket_in_both_orders():
    assert cal_figures.trip_point([8.0, 10.0, 9.5], [True, False, False]) == pytest.approx(8.75)
    assert cal_figures.trip_point([10.0, 8.0, 8.5], [False, True, True]) == pytest.approx(9.25)


def test_inverted_bracket_has_no_trip():
    assert cal_figures.trip_point([9.2, 8.9], [True, False]) is None
    assert cal_figures.trip_point([8.9, 9.2], [False, True]) is None


def test_one_sided_search_has_no_trip():
    values = run(20.0, 9.0)
    assert values["code"] == 31
    assert "trip_db" not in values


def test_tested_codes_of_a_search():
    assert cal_figures.tested_codes(17) == [16, 24, 20, 18, 17]
    assert cal_figures.tested_codes(0) == [16, 8, 4, 2, 1]


def test_wrong_sequence_fails():
    changes = [(1.0, 24), (2.0, 20), (3.0, 19), (4.0, 17)]
    with pytest.raises(ValueError):
        cal_figures.decision_times(changes, 17, 5.0)


def test_unequal_waits_keep_each_decision_time():
    changes = [(205e-9, 24), (255e-9, 20), (305e-9, 18), (330e-9, 17)]
    times = cal_figures.decision_times(changes, 17, 430e-9)
    assert times == pytest.approx([205e-9, 255e-9, 305e-9, 330e-9, 355e-9])


def test_bit_zero_decision_must_match_done():
    changes = [(205e-9, 24), (255e-9, 20), (305e-9, 18), (330e-9, 17), (355e-9, 16)]
    assert cal_figures.decision_times(changes, 16, 430e-9)[-1] == pytest.approx(355e-9)
    with pytest.raises(ValueError):
        cal_figures.decision_times(changes, 16, 480e-9)


def test_trip_uses_the_gain_before_each_latch():
    values = cal_figures.figures(*scenario(9.3, 8.8, decisions=[205e-9, 230e-9, 280e-9, 305e-9, 330e-9]),
                                 PILOT, PROBE, STEP, FREQ, VDDD)
    assert values["code"] == 17
    assert values["trip_db"] == pytest.approx((9.25 + 9.5) / 2, abs=0.02)


def test_late_done_fails():
    time, rf_out, en, done, bits = scenario(9.3, 8.8)
    done = np.where(time > 460e-9, VDDD, 0.0)
    with pytest.raises(ValueError):
        cal_figures.figures(time, rf_out, en, done, bits, PILOT, PROBE, STEP, FREQ, VDDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cal.txt"
    path.write_text("0 1 2\n1 nan 3\n")
    with pytest.raises(ValueError):
        cal_figures.read_waves(str(path))
