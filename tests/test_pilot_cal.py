"""Tests of the cal bench's deck and configuration at another pilot level."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pilot_cal  # noqa: E402


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_the_nominal_pilot_gives_the_committed_deck():
    assert pilot_cal.pilot_deck(read(pilot_cal.DECK), -20.0) == read(pilot_cal.DECK)


def test_a_higher_pilot_keeps_the_probe_at_minus_40_dbm():
    deck = pilot_cal.pilot_deck(read(pilot_cal.DECK), -14.0)
    print([line for line in deck.splitlines() if line.startswith(("Vs ", "Vstep "))])
    assert "Vs src mid sin(0 126.191m 4g)" in deck
    assert "Vstep mid 0 sin(0 -119.867m 4g 470n)" in deck
    assert 126.191 - 119.867 == pytest.approx(6.32456, abs=1e-3)


def test_the_configuration_moves_only_the_cal_bench():
    text = read(pilot_cal.CONFIG)
    config = pilot_cal.pilot_config(text, -26.0, "build/pilot/m26/cal.sp")
    assert 'deck = "build/pilot/m26/cal.sp"' in config
    assert "--pilot-vpk 0.0316979 --probe-vpk 0.00632456" in config
    assert 'deck = "benches/wake.sp"' in config
    changed = [(old, new) for old, new in zip(text.splitlines(), config.splitlines()) if old != new]
    assert len(changed) == 2


def test_a_changed_deck_fails():
    deck = read(pilot_cal.DECK).replace("Vstep mid 0", "Vprobe mid 0")
    with pytest.raises(ValueError):
        pilot_cal.pilot_deck(deck, -26.0)
    with pytest.raises(ValueError):
        pilot_cal.pilot_config("[[bench]]\nname = \"ac\"\n", -26.0, "build/pilot/cal.sp")
