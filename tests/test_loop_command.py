"""Tests of the loop bench's figure reading and its device list."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_command  # noqa: E402

LOG = """bp_fc               =  7.081675e+07
loop gain at 1 kHz 18.6272 dB, crossing at 70.8167 MHz
pm_deg = 81.2051
loop_db = 18.6272
fc_mhz = 70.8167
replica loop 1: gain at 1 kHz 71.9567 dB, crossing at 97.5595 MHz, margin 63.7371 deg
cell_bias_pm_deg = 63.7371
"""

CELLS = """.subckt cell_bias ib1 vd1 vcc gnd
XQ1r1 k1r1 vd1 e1r1 gnd npn13G2 Nx=1 selft=0
XMd1 ib1 ib1 gnd gnd sg13_hv_nmos w=1u l=0.5u
.ends cell_bias
"""

CIRCUIT = """* two loads and one copy
XQbpv1 bpv_cell1 bpv_cell1 0 0 npn13G2 Nx=1 selft=0 ; diode load
XCBv cbv_ib1 cbv_vd1 vcc 0 cell_bias
XMbpv5 bpv_det bpv_det 0 0 sg13_hv_nmos w=4u l=1u
"""


def test_figures_are_read_and_the_meas_lines_skipped():
    figures = loop_command.read_figures(LOG)
    assert figures == {"pm_deg": 81.2051, "loop_db": 18.6272, "fc_mhz": 70.8167, "cell_bias_pm_deg": 63.7371}


def test_a_missing_margin_fails():
    with pytest.raises(RuntimeError, match="cell_bias_pm_deg"):
        loop_command.read_figures(LOG.replace("cell_bias_pm_deg = 63.7371\n", ""))
    with pytest.raises(RuntimeError, match="pm_deg"):
        loop_command.read_figures("")


def test_a_garbled_margin_fails():
    with pytest.raises(RuntimeError, match="unreadable pm_deg"):
        loop_command.read_figures(LOG.replace("pm_deg = 81.2051", "pm_deg = 81.2.051"))


def test_devices_of_the_circuit_and_its_copies(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    circuit = tmp_path / "circuit.inc"
    circuit.write_text(CIRCUIT)
    devices = loop_command.circuit_devices(str(circuit), str(cells))
    assert devices == {"q.xqbpv1.qnpn13g2": ("bpv_cell1", "bpv_cell1", "0"),
                       "q.xcbv.xq1r1.qnpn13g2": ("xcbv.k1r1", "cbv_vd1", "xcbv.e1r1")}


def test_a_circuit_without_devices_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    circuit = tmp_path / "circuit.inc"
    circuit.write_text("XMbpv5 bpv_det bpv_det 0 0 sg13_hv_nmos w=4u l=1u\n")
    with pytest.raises(RuntimeError, match="no npn13G2"):
        loop_command.circuit_devices(str(circuit), str(cells))
    with pytest.raises(OSError):
        loop_command.circuit_devices(str(tmp_path / "missing.inc"), str(cells))
