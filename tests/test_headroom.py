"""Tests of the headroom bench's parsing and its worst-case search."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402

NETLIST = """* two levels
.subckt cell in out vcc gnd
XQ1 c1 in e1 gnd npn13G2 Nx=1 selft=0 ; follower
XR1 e1 gnd gnd rppd w=2u l=4.2u
XQ2a out e1
+ gnd gnd npn13G2 Nx=1 selft=0
.ends cell
.subckt almgain_core rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd gnd
X1 rf_in o1 vcc gnd cell
* XQ9 a b c gnd npn13G2
.ends almgain_core
"""


def flattened(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    subcircuits = headroom.read_subcircuits([str(path)])
    pins = "rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0".split()
    return headroom.flatten_devices(subcircuits, "almgain_core", "xa", pins)


PRINTS = """@q.xa.x1.xq3a.qnpn13g2[ic] = 6.1e-04
@q.xa.x1.xq2.qnpn13g2[ic] = 3.1e-03
"""


def test_devices_are_named_as_ngspice_flattens_them(tmp_path):
    devices = flattened(tmp_path)
    assert devices == {"q.xa.x1.xq1.qnpn13g2": ("xa.x1.c1", "rf_in", "xa.x1.e1"),
                       "q.xa.x1.xq2a.qnpn13g2": ("xa.o1", "xa.x1.e1", "0")}


def test_currents_come_from_the_prints():
    currents = headroom.read_currents(PRINTS)
    assert currents["q.xa.x1.xq2.qnpn13g2"] == pytest.approx(3.1e-3)


def test_extremes_skip_off_devices_for_the_minimum():
    devices = {"q.xa.x1.xq3a.qnpn13g2": ("xa.out", "xa.vsteer_p", "xa.x1.s"),
               "q.xa.x1.xq2.qnpn13g2": ("xa.x1.s", "xa.x1.e2b", "xa.x1.e2")}
    voltages = {"v(xa.out)": 2.3, "v(xa.x1.s)": 1.1, "v(xa.x1.e2)": 0.05}
    currents = {"q.xa.x1.xq3a.qnpn13g2": 0.0, "q.xa.x1.xq2.qnpn13g2": 3e-3}
    high, low = headroom.extremes(devices, currents, voltages, (16, 0.0, 0, 1))
    assert high == (pytest.approx(1.2), "q.xa.x1.xq3a.qnpn13g2")
    assert low == (pytest.approx(1.05), "q.xa.x1.xq2.qnpn13g2")


def test_grounded_bases_are_exempt_in_power_down_only():
    devices = {"q.xa.x1.xq2b.qnpn13g2": ("xa.x1.s", "xa.x1.e2b", "0")}
    voltages = {"v(xa.x1.s)": 1.9}
    currents = {"q.xa.x1.xq2b.qnpn13g2": 0.0}
    high, _ = headroom.extremes(devices, currents, voltages, (16, 0.0, 0, 0))
    assert high is None
    high, _ = headroom.extremes(devices, currents, voltages, (16, 0.0, 0, 1))
    assert high[0] == pytest.approx(1.9)


def test_a_missing_node_fails(tmp_path):
    devices = flattened(tmp_path)
    with pytest.raises(RuntimeError):
        headroom.extremes(devices, {name: 1e-3 for name in devices}, {}, (16, 0.0, 0, 1))


def test_states_cover_the_grid_and_end_in_power_down():
    states = headroom.headroom_states()
    enabled = {state for state in states if state[3]}
    assert len(enabled) == 18
    assert {(code, vctrl, cal) for code, vctrl, cal, _ in enabled} == {
        (code, vctrl, cal) for code in (0, 16, 31) for vctrl in (0.0, 1.0, 2.0) for cal in (0, 1)}
    assert [state for state in states if not state[3]] == [headroom.headroom_groups()[-1][-1]]


def test_each_settle_run_holds_one_code_and_one_cal_level():
    for group in headroom.headroom_groups():
        assert len({(code, cal) for code, _, cal, _ in group}) == 1
        assert all(state[3] for state in group[:-1])


def test_prints_cover_every_device_once():
    devices = {f"q.xa.x{cell}.xq3{unit}.qnpn13g2": () for cell in (1, 2) for unit in "abcdefghij"}
    lines = headroom.current_prints(devices).splitlines()
    named = [word for line in lines for word in line.split()[1:]]
    assert sorted(named) == sorted(f"@{name}[ic]" for name in devices)
    assert all(len(line.split()) <= headroom.PRINT_GROUP + 1 for line in lines)


def test_only_the_grounded_bases_are_exempt():
    assert headroom.exempt_off("xa.x2.e2b")
    assert headroom.exempt_off("xa.b1")
    assert not headroom.exempt_off("xa.vsteer_p")
    assert headroom.exempt_off("xa.xb.b1r1")
    assert not headroom.exempt_off("xa.xb.vcm1")
    assert not headroom.exempt_off("xa.xp.na")


def test_converter_bases_are_never_exempt():
    for base in ("xa.xc.bc", "xa.xc.br", "xa.xc.vtop", "xa.xc.a1", "xa.xc.a2"):
        assert not headroom.exempt_off(base)


def test_extracted_devices_are_exempt_by_their_base():
    devices = {"q.xa.x1.x16.qnpn13g2": ("xa.x1.s", "xa.x1.e2b", "xa.x1.e2")}
    voltages = {"v(xa.x1.s)": 2.4, "v(xa.x1.e2)": 0.0}
    high, _ = headroom.extremes(devices, {"q.xa.x1.x16.qnpn13g2": 0.0}, voltages, (16, 0.0, 0, 0))
    assert high is None
