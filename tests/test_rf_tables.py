"""Tests of the datasheet RF tables."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import rf_tables  # noqa: E402

FREQ = np.logspace(8, 11, 301)
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "rf_tables.py")


def network(gain=2.0, delay=50e-12, phase_deg=0.0, s11=0.2, s12=0.01, s22=0.1):
    """A two-port whose S21 is a pure delay with a fixed extra phase."""
    ones = np.ones_like(FREQ, dtype=complex)
    s21 = gain * np.exp(-2j * np.pi * FREQ * delay + 1j * np.radians(phase_deg))
    return FREQ, s11 * ones, s21, s12 * ones, s22 * ones


def write(folder, code, vctrl, sweep):
    freq, *parameters = sweep
    columns = []
    for value in parameters:
        columns += [freq, value.real, freq, value.imag]
    np.savetxt(os.path.join(folder, f"ac_{code}_{vctrl:g}.txt"), np.column_stack(columns))


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_mu_of_known_two_ports():
    # Unilateral: mu = (1 - |S11|^2) / |S22 - Delta S11*| = 0.75 / 0.375.
    mu, mu_prime = rf_tables.mu_factors(0.5, 2.0, 0.0, 0.5)
    assert mu == pytest.approx(2.0)
    assert mu_prime == pytest.approx(2.0)
    # Matched with feedback: mu = 1 / |S12 S21| = 1 / 1.2, potentially unstable.
    mu, mu_prime = rf_tables.mu_factors(0.0, 2.0, 0.6, 0.0)
    assert mu == pytest.approx(1 / 1.2)
    assert mu_prime == pytest.approx(1 / 1.2)
    # Input and output sides differ when S11 and S22 differ.
    mu, mu_prime = rf_tables.mu_factors(0.6, 2.0, 0.0, 0.2)
    assert mu == pytest.approx(0.64 / (0.2 * 0.64))
    assert mu_prime == pytest.approx(0.96 / (0.6 * 0.96))


def test_group_delay_and_phase_of_a_delay():
    row = rf_tables.state_row(network(delay=60e-12, phase_deg=-30.0))
    assert row["gd_min_ps"] == pytest.approx(60.0, abs=0.1)
    assert row["gd_max_ps"] == pytest.approx(60.0, abs=0.1)
    expected = (-360 * 4e9 * 60e-12 - 30.0 + 180) % 360 - 180
    assert row["phase_4g_deg"] == pytest.approx(expected, abs=0.5)
    assert row["s21_4g_db"] == pytest.approx(6.02, abs=0.01)
    assert row["s22_worst_db"] == pytest.approx(-20.0, abs=0.01)


def test_phase_spread_across_the_wrap():
    assert rf_tables.spread_deg([175.0, -175.0, 170.0], 175.0) == pytest.approx(15.0)
    assert rf_tables.spread_deg([-175.0, 175.0, 170.0], 175.0) == pytest.approx(15.0)


@pytest.mark.parametrize("order", [(0, 16, 31), (31, 16, 0)])
def test_worst_over_states_in_both_orders(tmp_path, order):
    shapes = {
        0: dict(delay=40e-12, phase_deg=10.0, s22=0.3, s12=0.01),
        16: dict(delay=50e-12, phase_deg=0.0, s22=0.1, s12=0.01),
        31: dict(delay=70e-12, phase_deg=-5.0, s22=0.05, s12=0.3),
    }
    for code in order:
        write(tmp_path, code, 0.0, network(**shapes[code]))
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}
    assert printed["gd_min_ps"] == pytest.approx(40.0, abs=0.1)
    assert printed["gd_max_ps"] == pytest.approx(70.0, abs=0.1)
    assert printed["s22_worst_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)
    # Code 31 has the large feedback, so its output side sets the least mu.
    _, s11, s21, s12, s22 = network(**shapes[31])
    mu, mu_prime = rf_tables.mu_factors(s11, s21, s12, s22)
    assert printed["mu_min"] == pytest.approx(min(mu.min(), mu_prime.min()), rel=1e-3)
    assert printed["mu_min"] < 1.25
    assert printed["phase_spread_4g_deg"] == pytest.approx(
        rf_tables.spread_deg([-360 * 4e9 * 40e-12 + 10, -360 * 4e9 * 70e-12 - 5], -360 * 4e9 * 50e-12), abs=0.5)
    assert (tmp_path / "rf_table.txt").exists()


def test_usable_states_leave_out_the_deep_ones(tmp_path):
    write(tmp_path, 16, 0.0, network(delay=50e-12))
    write(tmp_path, 16, 1.0, network(gain=0.5, delay=55e-12, phase_deg=3.0))
    write(tmp_path, 16, 2.0, network(gain=0.01, delay=90e-12, phase_deg=40.0))
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}
    assert printed["gd_max_usable_ps"] == pytest.approx(55.0, abs=0.1)
    assert printed["gd_max_ps"] == pytest.approx(90.0, abs=0.1)
    assert printed["phase_spread_4g_usable_deg"] == pytest.approx(abs(3.0 - 360 * 4e9 * 5e-12), abs=0.5)
    assert printed["phase_spread_4g_deg"] == pytest.approx(abs(40.0 - 360 * 4e9 * 40e-12), abs=0.5)


def test_missing_reference_state_fails(tmp_path):
    write(tmp_path, 0, 0.0, network())
    run = run_script(tmp_path)
    assert run.returncode != 0
    assert "mu_min" not in run.stdout


def test_empty_folder_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_sweep_fails(tmp_path):
    write(tmp_path, 16, 0.0, network())
    path = tmp_path / "ac_16_0.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1e9 nan"] + lines[101:]) + "\n")
    assert run_script(tmp_path).returncode != 0
