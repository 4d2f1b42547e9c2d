"""Tests of the small-signal figures."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ac_figures  # noqa: E402

FREQ = np.linspace(1e9, 20e9, 191)


def write(folder, code, vctrl, s21, s11):
    rows = np.column_stack([FREQ, s21, FREQ, s11])
    np.savetxt(os.path.join(folder, f"ac_{code}_{vctrl}.txt"), rows)


def test_flatness_of_a_tilt(tmp_path):
    # Gain rises 0.2 dB per GHz from 9 dB at 4 GHz, so 12 GHz is 1.6 dB above.
    s21 = 9 + 0.2 * (FREQ - 4e9) / 1e9
    assert ac_figures.flatness_db(FREQ, s21) == pytest.approx(1.6, abs=1e-6)


def test_flatness_of_a_droop_at_the_low_edge():
    s21 = np.where(FREQ < 3e9, 7.0, 9.0)
    assert ac_figures.flatness_db(FREQ, s21) == pytest.approx(2.0)


def test_return_loss_takes_the_worst_point_in_band():
    s11 = np.full_like(FREQ, -15.0)
    s11[FREQ == 20e9] = -2.0
    s11[np.argmin(abs(FREQ - 6e9))] = -9.5
    assert ac_figures.worst_return_loss_db(FREQ, s11) == pytest.approx(9.5)


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_worst_over_codes_in_both_orders(tmp_path, order):
    folder = str(tmp_path)
    for code in order:
        top = 9.0 if code == 0 else 12.0
        for vctrl in (0.0, 2.0):
            level = top if vctrl == 0.0 else top - (18.0 if code == 0 else 25.0)
            tilt = 0.5 if code == 31 else 0.1
            write(folder, code, vctrl, level + tilt * (FREQ - 4e9) / 1e9, np.full_like(FREQ, -10.0 if code == 0 else -14.0))
    values = ac_figures.figures(ac_figures.load(folder))
    assert values["range_8g_db"] == pytest.approx(18.0)
    assert values["flatness_db"] == pytest.approx(4.0)
    assert values["rl_in_db"] == pytest.approx(10.0)
    assert values["gain_code0_db"] == pytest.approx(9.0)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ValueError):
        ac_figures.load(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ac_16_0.0.txt"
    path.write_text("1e9 3.0\n2e9 nan\n")
    with pytest.raises(ValueError):
        ac_figures.load(str(tmp_path))


def test_non_finite_value_fails(tmp_path):
    s21 = np.full_like(FREQ, 9.0)
    s21[5] = np.nan
    write(str(tmp_path), 16, 0.0, s21, np.full_like(FREQ, -12.0))
    with pytest.raises(ValueError):
        ac_figures.load(str(tmp_path))


def test_main_exits_non_zero_without_data(tmp_path, capsys):
    sys.argv = ["ac_figures.py", str(tmp_path)]
    assert ac_figures.main() == 1
    assert " = " not in capsys.readouterr().out


def write_grid(folder, codes, drop=None):
    """A nine-state sweep a code, gain falling 4 dB per step of 0.25 V from its top."""
    for code in codes:
        for step in range(9):
            vctrl = 0.25 * step
            if (code, step) == drop:
                continue
            level = 9.0 + 0.1 * code - 4.0 * step - (0.5 if code == 0 else 0.0) * step
            write(folder, code, f"{vctrl:g}", np.full_like(FREQ, level) + 0.05 * (FREQ - 4e9) / 1e9,
                  np.full_like(FREQ, -9.0 - 0.5 * step))


def test_range_spans_every_state_of_the_grid(tmp_path):
    write_grid(str(tmp_path), (0, 16, 31))
    values = ac_figures.figures(ac_figures.load(str(tmp_path)))
    # 32 dB from 0 V to 2 V at codes 16 and 31, 36 dB at code 0
    assert values["range_8g_db"] == pytest.approx(32.0)
    assert values["rl_in_db"] == pytest.approx(9.0)
    assert values["flatness_db"] == pytest.approx(0.4)
    assert values["gain_code31_db"] == pytest.approx(12.1)


def test_return_loss_is_worst_over_middle_states(tmp_path):
    folder = str(tmp_path)
    write_grid(folder, (0, 16, 31))
    s11 = np.full_like(FREQ, -20.0)
    s11[np.argmin(abs(FREQ - 5e9))] = -7.5
    write(folder, 16, "1.25", np.full_like(FREQ, -11.0), s11)
    assert ac_figures.figures(ac_figures.load(folder))["rl_in_db"] == pytest.approx(7.5)


def test_a_missing_state_fails(tmp_path):
    write_grid(str(tmp_path), (0, 16, 31), drop=(31, 4))
    with pytest.raises(ValueError):
        ac_figures.figures(ac_figures.load(str(tmp_path)))


def test_file_names_of_the_grid_parse_back(tmp_path):
    write_grid(str(tmp_path), (16,))
    assert sorted(v for _, v in ac_figures.load(str(tmp_path))) == [0.25 * step for step in range(9)]
