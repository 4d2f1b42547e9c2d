"""Tests of the supply bench's deck set-up and figure reading."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import supply_command  # noqa: E402


def test_a_printed_figure_is_read_with_its_sign_and_exponent():
    text = "supply: code 0\noff_ua = 4.88876\non_ma = -3.2e-1\n"
    assert supply_command.read_figure(text, "off_ua", "log") == pytest.approx(4.88876)
    assert supply_command.read_figure(text, "on_ma", "log") == pytest.approx(-0.32)


def test_a_missing_figure_fails():
    with pytest.raises(RuntimeError):
        supply_command.read_figure("disabled: vcc 0.04 uA\n", "off_ua", "log")


def test_a_figure_printed_twice_fails():
    with pytest.raises(RuntimeError):
        supply_command.read_figure("off_ua = 1\noff_ua = 2\n", "off_ua", "log")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        supply_command.read_figure("off_ua = 4.8x\n", "off_ua", "log")


def test_the_corner_and_cells_follow_the_title_line(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("title line\nVCC vcc 0 1\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    path = supply_command.write_deck(str(tmp_path), str(folder), "h.spice", "n.spice", "s.spice", "deck.sp")
    lines = open(path).read().splitlines()
    assert lines == ["title line", ".include h.spice", ".include n.spice", ".include s.spice", "VCC vcc 0 1", ".end"]
