"""Tests of the ac bench's state list and operating-point probes."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ac_command  # noqa: E402


def test_states_cover_three_codes_in_quarter_volt_steps():
    states = ac_command.ac_states()
    assert len(states) == 27
    assert {(code, vctrl) for code, vctrl, _, _ in states} == {
        (code, 0.25 * step) for code in (0, 16, 31) for step in range(9)}
    assert all(cal == 0 and enable == 1 for _, _, cal, enable in states)


def test_each_state_starts_next_to_the_one_before():
    states = ac_command.ac_states()
    for before, after in zip(states, states[1:]):
        assert before[0] == after[0] or before[1] == after[1]
        assert (before[0], after[0]) != (31, 0)


def test_probes_sum_the_units_of_q2():
    lines = [f"@{device}[ic] = 1.0e-03" for devices in ac_command.PROBES.values() for device in devices]
    probe = ac_command.read_probes("\n".join(lines))
    assert probe["q2_cell1"] == pytest.approx(4e-3)
    assert probe["q2_cell2"] == pytest.approx(8e-3)


def test_a_missing_probe_fails():
    with pytest.raises(RuntimeError):
        ac_command.read_probes("@q.xa.x1.xq3a.qnpn13g2[ic] = 1e-3")


def test_bias_that_moves_with_the_gain_state_fails():
    steady = [{"q2_cell1": 4e-3, "q2_cell2": 10e-3}] * 5
    ac_command.check_bias(steady)
    with pytest.raises(RuntimeError):
        ac_command.check_bias(steady + [{"q2_cell1": 4.2e-3, "q2_cell2": 10e-3}])
