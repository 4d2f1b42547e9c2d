"""Tests of the operating-point hand-over from the wake transient."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

RAW = """Title: settle
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vb1)\tvoltage
\t2\txa.xb.y1\tvoltage
\t3\ti(vcc)\tcurrent
Values:
 0\t1.0e-07
\t1.70
\t1.20
\t-1.0e-02

 1\t2.0e-07
\t1.86
\t1.33
\t-2.0e-02
"""


def test_last_point_is_read(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    values = settle.read_last_point(str(path))
    assert values["v(vb1)"] == pytest.approx(1.86)
    assert values["xa.xb.y1"] == pytest.approx(1.33)
    assert values["time"] == pytest.approx(2e-7)


def test_nodeset_skips_currents_and_time(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    cards = settle.nodeset_lines(settle.read_last_point(str(path)))
    assert ".nodeset v(vb1)=1.86" in cards
    assert ".nodeset v(xa.xb.y1)=1.33" in cards
    assert "vcc" not in cards and "time" not in cards


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW.rsplit("\t1.33", 1)[0])
    with pytest.raises(ValueError):
        settle.read_last_point(str(path))


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text("garbage\n")
    with pytest.raises(ValueError):
        settle.read_last_point(str(path))


def test_empty_voltages_fail():
    with pytest.raises(ValueError):
        settle.nodeset_lines({"time": 1.0, "i(vcc)": 2.0})


def test_code_bits_are_msb_first():
    assert settle.code_bits(16) == [1, 0, 0, 0, 0]
    assert settle.code_bits(31) == [1, 1, 1, 1, 1]
    assert settle.code_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        settle.code_bits(32)


def test_state_sources_hold_each_state_for_one_step():
    states = [(16, 0.0, 0, 1), (16, 0.25, 0, 1), (16, 0.25, 1, 1), (16, 0.25, 0, 0)]
    cards = settle.state_sources(states)
    assert cards["vctl"] == "pwl(0 0 900n 0 904n 0.25 980n 0.25 984n 0.25 1060n 0.25 1064n 0.25)"
    assert cards["b4"] == "pwl(0 0 100n {vddd})"
    assert cards["cal"].split()[-3:] == ["{vddd}", "1064n", "0)"]
    assert cards["en"].startswith("pwl(0 0 200n 0 200.1n {vddd}")
    assert cards["en"].endswith("1060n {vddd} 1064n 0)")
    assert settle.sample_times_ns(states) == [900, 980, 1060, 1140]


def test_a_new_code_is_set_while_powered_down():
    states = [(16, 0.0, 0, 1), (15, 0.0, 0, 1), (15, 0.25, 0, 1)]
    cards = settle.state_sources(states)
    assert settle.sample_times_ns(states) == [900, 1200, 1280]
    assert cards["en"] == ("pwl(0 0 200n 0 200.1n {vddd} 900n {vddd} 904n 0 1000n 0 1004n {vddd} "
                           "1200n {vddd} 1204n {vddd})")
    assert cards["b4"] == "pwl(0 0 100n {vddd} 982n {vddd} 986n 0)"
    assert cards["b3"] == "pwl(0 0 100n 0 974n 0 978n {vddd})"
    assert cards["b0"] == "pwl(0 0 100n 0 950n 0 954n {vddd})"


def test_no_state_fails():
    with pytest.raises(ValueError):
        settle.state_sources([])


GRID = """Title: settle
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(xa.vb1)\tvoltage
Values:
 0\t8.95e-07
\t1.80
 1\t9.00e-07
\t1.85
 2\t9.05e-07
\t1.86
"""


def test_points_are_read_at_the_sample_times(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(GRID)
    points = settle.read_points(str(path), [900, 905])
    assert points[0]["v(xa.vb1)"] == pytest.approx(1.85)
    assert points[1]["v(xa.vb1)"] == pytest.approx(1.86)


def test_a_sample_time_off_the_grid_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(GRID)
    with pytest.raises(ValueError):
        settle.read_points(str(path), [980])


def test_every_state_starts_with_plain_newton(tmp_path, monkeypatch):
    tried = []

    def fake_run(folder, deck, log, timeout=3600):
        text = (tmp_path / deck).read_text()
        tried.append(text)
        if text != settle.OP_METHODS[3][0] + settle.OP_METHODS[3][1]:
            (tmp_path / log).write_text("no convergence")
            raise RuntimeError("no convergence")
        return "converged"

    monkeypatch.setattr(settle, "run_ngspice", fake_run)
    log, method = settle.run_operating_point(str(tmp_path), "state", lambda options, control: options + control)
    assert (log, method) == ("converged", 4)
    assert tried[0] == settle.OP_METHODS[0][0] + settle.OP_METHODS[0][1]
    assert len(tried) == 4
    assert (tmp_path / "state.try1.log").exists() and not (tmp_path / "state.try4.log").exists()


def test_the_first_method_has_no_aid():
    options, control, cascode = settle.OP_METHODS[0]
    assert "rshunt" not in options and options == "gmin=1e-12"
    assert control.split()[1:4] == ["1", "0", "0"] and not cascode


def test_the_second_method_is_plain_newton_with_the_cascode_collectors_free(tmp_path, monkeypatch):
    assert settle.OP_METHODS[1] == settle.OP_METHODS[0][:2] + (True,)
    assert not any(cascode for _, _, cascode in settle.OP_METHODS[2:])
    written = []

    def fake_run(folder, deck, log, timeout=3600):
        if len(written) < 2:
            (tmp_path / log).write_text("no convergence")
            raise RuntimeError("no convergence")
        return "converged"

    monkeypatch.setattr(settle, "run_ngspice", fake_run)
    log, method = settle.run_operating_point(str(tmp_path), "state", lambda options, control: options, written.append)
    assert written == [False, True] and method == 2


def test_no_method_fails(tmp_path, monkeypatch):
    def fake_run(folder, deck, log, timeout=3600):
        (tmp_path / log).write_text("no convergence")
        raise RuntimeError("no convergence")

    monkeypatch.setattr(settle, "run_ngspice", fake_run)
    with pytest.raises(RuntimeError):
        settle.run_operating_point(str(tmp_path), "state", lambda options, control: options)


DEVICES = {
    "q.xa.x1.xq3a.qnpn13g2": ("xa.x1.out", "xa.vsteer_p", "xa.x1.s"),
    "q.xa.xt.xqin0_a.qnpn13g2": ("xa.xt.casc_n_a", "xa.xt.in_a", "xa.xt.tail_a"),
    "q.xa.xp.xqg.qnpn13g2": ("xa.xp.ng", "xa.xp.ng", "0"),
}


def settled(vbe_in, vbe_g):
    return {"time": 1e-6, "v(xa.x1.out)": 2.2, "v(xa.vsteer_p)": 2.0, "v(xa.x1.s)": 1.1,
            "v(xa.xt.casc_n_a)": 0.0, "v(xa.xt.in_a)": vbe_in, "v(xa.xt.tail_a)": 0.0,
            "v(xa.xp.ng)": vbe_g, "v(xa.xt.xcin_a.1)": 0.0, "v(xa.x1.xq3a.s1)": 1e-9,
            "v(xa.x1.xq3a.t)": 0.0, "v(xa.x1.xre.dt)": 0.0, "v(xa.xb.s1)": 1.9, "i(vcc)": -0.02}


def test_cut_off_devices_keep_one_terminal_free():
    cards = settle.nodeset_lines(settled(0.0, 0.0), DEVICES)
    assert "v(xa.xt.tail_a)" not in cards
    assert ".nodeset v(xa.xt.in_a)=0" in cards and ".nodeset v(xa.xt.casc_n_a)=0" in cards
    assert "v(xa.xp.ng)" not in cards
    assert ".nodeset v(xa.x1.s)=1.1" in cards and ".nodeset v(xa.vsteer_p)=2" in cards


def test_conducting_devices_keep_every_terminal():
    cards = settle.nodeset_lines(settled(0.85, 0.8), DEVICES)
    assert ".nodeset v(xa.xt.tail_a)=0" in cards and ".nodeset v(xa.xp.ng)=0.8" in cards


def test_nodes_inside_kit_devices_stay_free():
    cards = settle.nodeset_lines(settled(0.85, 0.8), DEVICES)
    for inner in ("xcin_a.1", "xq3a.s1", "xq3a.t", "xre.dt"):
        assert inner not in cards
    assert ".nodeset v(xa.xb.s1)=1.9" in cards
    assert "i(vcc)" not in cards and "time" not in cards


def test_a_device_without_a_settled_voltage_fails():
    voltages = settled(0.85, 0.8)
    del voltages["v(xa.xt.in_a)"]
    with pytest.raises(ValueError):
        settle.nodeset_lines(voltages, DEVICES)


def test_later_methods_are_counted():
    assert settle.later_methods_line("ac", [1, 1, 1]) == "ac: 0 of 3 states needed a later method"
    assert settle.later_methods_line("ac", [1, 2, 1, 5]) == "ac: 2 of 4 states needed a later method (states 2, 4)"


CASCODE = dict(DEVICES, **{"q.xa.xt.xqcas_n_a.qnpn13g2": ("xa.xt.out_n_a", "xa.xt.vcas", "xa.xt.casc_n_a")})


def cascode_settled(vbe_in):
    voltages = settled(vbe_in, 0.8)
    voltages.update({"v(xa.xt.out_n_a)": 1e-6, "v(xa.xt.vcas)": vbe_in + 0.9 if vbe_in else 0.0})
    return voltages


def test_a_cut_off_cascode_frees_its_collector():
    assert "v(xa.xt.out_n_a)" in settle.nodeset_lines(cascode_settled(0.0), CASCODE)
    cards = settle.nodeset_lines(cascode_settled(0.0), CASCODE, cascode_collectors=True)
    assert ".nodeset v(xa.xt.casc_n_a)=0" in cards
    assert "v(xa.xt.out_n_a)" not in cards and "v(xa.xt.tail_a)" not in cards
    assert ".nodeset v(xa.xt.vcas)=0" in cards and ".nodeset v(xa.xt.in_a)=0" in cards


def test_a_conducting_cascode_keeps_every_terminal():
    cards = settle.nodeset_lines(cascode_settled(0.85), CASCODE, cascode_collectors=True)
    for node in ("casc_n_a", "out_n_a", "tail_a", "vcas"):
        assert f"v(xa.xt.{node})" in cards


def test_a_cut_off_device_under_a_supply_collector_frees_its_emitter():
    devices = {"q.a": ("x.c", "x.b", "x.m"), "q.b": ("vcc", "x.b2", "x.c")}
    voltages = {"v(x.c)": 0.0, "v(x.b)": 0.0, "v(x.m)": 0.0, "v(x.b2)": 0.0, "v(vcc)": 2.5}
    assert settle.free_nodes(voltages, devices, cascode_collectors=True) == {"x.m", "x.c"}


def test_short_steps_are_counted():
    assert settle.short_step_line("headroom", [], 6) == "headroom: 0 of 6 settle runs needed a step under 5 ns"
    line = settle.short_step_line("ac", [("settle_16.log", 1), ("settle_31.log", 0.2)], 3)
    assert line == "ac: 2 of 3 settle runs needed a step under 5 ns (settle_16.log 1 ns, settle_31.log 0.2 ns)"


def fake_settle_runs(tmp_path, monkeypatch, outcomes):
    steps = []

    def fake_run(folder, deck, log):
        text = open(os.path.join(folder, deck)).read()
        steps.append(text.split("tran ")[1].split()[3])
        outcome = outcomes[len(steps) - 1]
        (tmp_path / log).write_text(outcome)
        if outcome != "ok":
            raise RuntimeError(outcome)
        (tmp_path / "settle.raw").write_text(RAW.replace("1.0e-07", "0.9e-06").replace("2.0e-07", "0.9e-06"))

    monkeypatch.setattr(settle, "run_ngspice", fake_run)
    monkeypatch.setattr(settle, "read_points", lambda path, times: [{"v(a)": 1.0}])
    monkeypatch.setattr(settle, "stdcell_netlist", lambda: "cells.spice")
    return steps


def test_a_stalled_settle_is_rerun_with_shorter_steps(tmp_path, monkeypatch):
    root = os.path.join(os.path.dirname(__file__), "..")
    steps = fake_settle_runs(tmp_path, monkeypatch, ["Timestep too small", "doAnalyses: TRAN:  Timestep too small", "ok"])
    short = []
    settle.settle(str(tmp_path), root, "h", "n", [(16, 0.0, 1, 1)], short_steps=short)
    assert steps == ["5n", "1n", "0.2n"]
    assert short == [(os.path.join(tmp_path.name, "settle.log"), 0.2)]


def test_a_settle_at_the_first_step_is_not_counted(tmp_path, monkeypatch):
    root = os.path.join(os.path.dirname(__file__), "..")
    steps = fake_settle_runs(tmp_path, monkeypatch, ["ok"])
    short = []
    settle.settle(str(tmp_path), root, "h", "n", [(16, 0.0, 1, 1)], short_steps=short)
    assert steps == ["5n"] and short == []


def test_a_settle_that_fails_otherwise_is_not_rerun(tmp_path, monkeypatch):
    root = os.path.join(os.path.dirname(__file__), "..")
    steps = fake_settle_runs(tmp_path, monkeypatch, ["singular matrix", "ok"])
    with pytest.raises(RuntimeError):
        settle.settle(str(tmp_path), root, "h", "n", [(16, 0.0, 1, 1)])
    assert steps == ["5n"]


def test_a_settle_stalled_at_every_step_fails(tmp_path, monkeypatch):
    root = os.path.join(os.path.dirname(__file__), "..")
    fake_settle_runs(tmp_path, monkeypatch, ["Timestep too small"] * 3)
    with pytest.raises(RuntimeError):
        settle.settle(str(tmp_path), root, "h", "n", [(16, 0.0, 1, 1)])
