"""Tests of the compression-point measurement."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import compress_figures  # noqa: E402

FREQ = 4e9
START = 50e-9
HOLD = 3e-9
FIRST = -30
STEPS = 31
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "compress_figures.py")


def cubic_for(ip1db_dbm):
    """Cubic term that puts the 1 dB point of (u - b u^3) at ip1db_dbm of source power."""
    return 4 * (1 - 10 ** (-1 / 20)) / (3 * compress_figures.source_vpk(ip1db_dbm) ** 2)


def sweep(gain_db, cubic, step=20e-12, levels=None):
    """Waveforms of the bench with a memoryless chain: rf_out = g/2 (u - b u^3) of the source EMF u."""
    time = np.arange(0, START + STEPS * HOLD + step / 2, step)
    index = np.clip(np.floor((time - START) / HOLD).astype(int), 0, STEPS - 1)
    levels = levels if levels is not None else compress_figures.step_levels(FIRST, STEPS)
    amplitude = np.array([compress_figures.source_vpk(level) for level in levels])[index] * (time >= START)
    source = amplitude * np.sin(2 * np.pi * FREQ * time)
    gain = 10 ** (gain_db / 20)
    rf_in = source / 2
    rf_out = 2.1 + gain / 2 * (source - cubic * source ** 3)
    b2 = 1.9 + 3 * rf_in
    waves = [rf_in, rf_out, b2, rf_out, np.full_like(time, 1.12), np.full_like(time, 0.07), np.full_like(time, 2.3)]
    return time, waves


def measure(time, waves):
    rows = compress_figures.step_rows(time, waves, FREQ, START, HOLD, compress_figures.step_levels(FIRST, STEPS))
    return compress_figures.compression_point(rows), rows


def write(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, "--file", str(path), "--freq", str(FREQ), "--start", str(START),
                           "--hold", str(HOLD), "--first-dbm", str(FIRST), "--steps", str(STEPS)],
                          capture_output=True, text=True)


def test_source_voltage_of_the_pilot():
    assert compress_figures.source_vpk(-20) == pytest.approx(0.0632456, rel=1e-5)


@pytest.mark.parametrize("target", [-14.0, -6.5])
def test_known_compression_point(target):
    values, rows = measure(*sweep(9.0, cubic_for(target)))
    print(f"cubic chain with its 1 dB point at {target} dBm reads {values['ip1db_dbm']:.3f} dBm")
    assert values["gain_db"] == pytest.approx(9.0, abs=0.03)
    assert values["ip1db_dbm"] == pytest.approx(target, abs=0.1)
    assert values["op1db_dbm"] == pytest.approx(target + 8.0, abs=0.1)
    assert rows[0]["stage1_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert rows[0]["vce_q2_v"] == pytest.approx(1.05)
    assert rows[-1]["vce_q3_v"] < rows[0]["vce_q3_v"] < 2.1 - 1.12


def test_earlier_of_two_crossings():
    # The gain dips 1 dB at -22 dBm and recovers before it compresses for good.
    time, waves = sweep(9.0, cubic_for(-8.0))
    dip = (time >= START + 8 * HOLD) & (time < START + 9 * HOLD)
    waves[1] = np.where(dip, 2.1 + (waves[1] - 2.1) * 10 ** (-1.5 / 20), waves[1])
    values, _ = measure(time, waves)
    assert -23.0 < values["ip1db_dbm"] < -22.0


def test_no_compression_fails():
    with pytest.raises(ValueError):
        measure(*sweep(9.0, 0.0))


def test_sweep_that_starts_compressed_fails():
    with pytest.raises(ValueError):
        measure(*sweep(9.0, cubic_for(-27.0)))


def test_script_prints_the_figure(tmp_path):
    path = tmp_path / "compress.txt"
    write(path, *sweep(9.5, cubic_for(-12.0)))
    run = run_script(path)
    print(run.stderr.splitlines()[-1])
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["ip1db_dbm"]) == pytest.approx(-12.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    run = run_script(tmp_path / "compress.txt")
    assert run.returncode != 0
    assert "ip1db_dbm" not in run.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "compress.txt"
    time, waves = sweep(9.5, cubic_for(-12.0))
    write(path, time, waves)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:5000] + ["0.1 0.2 nonsense"] + text[5001:]) + "\n")
    assert run_script(path).returncode != 0
    write(path, time[:2000], [wave[:2000] for wave in waves])
    assert run_script(path).returncode != 0
