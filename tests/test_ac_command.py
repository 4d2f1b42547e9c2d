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


DEVICES = {f"q.xa.x1.x{unit}.qnpn13g2": ("xa.x1.s", "xa.x1.e2b", "xa.x1.e2") for unit in (16, 17, 18, 19)}
DEVICES.update({f"q.xa.x2.xq2{unit}.qnpn13g2": ("xa.x2.s", "xa.x2.e2b", "xa.x2.e2") for unit in "abcdefgh"})
DEVICES["q.xa.x1.x12.qnpn13g2"] = ("xa.o1", "xa.vsteer_p", "xa.x1.s")
DEVICES["q.xa.x1.x8.qnpn13g2"] = ("xa.x1.c4", "xa.vsteer_n", "xa.x1.s")
DEVICES["q.xa.x1.xq1.qnpn13g2"] = ("xa.x1.c1", "xa.b1", "xa.x1.e1")


def test_probes_sum_the_units_of_q2():
    groups = ac_command.probe_groups(DEVICES)
    lines = [f"@{device}[ic] = 1.0e-03" for devices in groups.values() for device in devices]
    probe = ac_command.read_probes("\n".join(lines), groups)
    assert probe["q2_cell1"] == pytest.approx(4e-3)
    assert probe["q2_cell2"] == pytest.approx(8e-3)
    assert probe["q3_cell1"] == pytest.approx(1e-3)
    assert probe["q4_cell1"] == pytest.approx(1e-3)


def test_a_missing_probe_fails():
    groups = ac_command.probe_groups(DEVICES)
    with pytest.raises(RuntimeError):
        ac_command.read_probes("@q.xa.x1.x12.qnpn13g2[ic] = 1e-3", groups)


def test_a_netlist_without_a_group_fails():
    devices = {name: nodes for name, nodes in DEVICES.items() if nodes[2] != "xa.x2.e2"}
    with pytest.raises(RuntimeError):
        ac_command.probe_groups(devices)


def test_bias_that_moves_with_the_gain_state_fails():
    steady = [{"q2_cell1": 4e-3, "q2_cell2": 10e-3}] * 5
    ac_command.check_bias(steady)
    with pytest.raises(RuntimeError):
        ac_command.check_bias(steady + [{"q2_cell1": 4.2e-3, "q2_cell2": 10e-3}])
