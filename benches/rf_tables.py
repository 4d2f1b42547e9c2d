#!/usr/bin/env python3
"""Stability, output match, insertion phase and group delay from the sparam bench's sweeps."""
import glob
import os
import re
import sys

import numpy as np

BAND = (2e9, 12e9)
PHASE_FREQS = (4e9, 8e9)
GAIN_FREQ = 4e9
REFERENCE = (16, 0.0)
# States at least this high in |S21| at 4 GHz get their own phase and delay figures, because the
# deepest states are set by feedthrough and no array steers its beam there.
USABLE_DB = -20.0
NAME = re.compile(r"ac_(\d+)_([0-9.]+)\.txt$")
TABLE = "rf_table.txt"


def read_sweep(path):
    """Frequency and the complex S11, S21, S12 and S22 from one wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 16 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected sixteen columns and many rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    freq = data[:, 0]
    if not np.allclose(data[:, 0::2], freq[:, None]) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: the frequency columns differ or do not rise")
    values = data[:, 1::2]
    s11, s21, s12, s22 = (values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(4))
    return freq, s11, s21, s12, s22


def load(folder):
    """Sweeps keyed by (code, vctrl)."""
    sweeps = {}
    for path in glob.glob(os.path.join(folder, "ac_*.txt")):
        match = NAME.search(path)
        if match:
            sweeps[(int(match.group(1)), float(match.group(2)))] = read_sweep(path)
    if not sweeps:
        raise ValueError(f"no sweep files in {folder}")
    if REFERENCE not in sweeps:
        raise ValueError(f"no sweep at code {REFERENCE[0]} and vctrl {REFERENCE[1]:g} V")
    return sweeps


def mu_factors(s11, s21, s12, s22):
    """Edwards-Sinsky mu (input side) and mu prime (output side); above 1 is unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    return mu, mu_prime


def inside(freq, low, high):
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 2:
        raise ValueError(f"fewer than two points from {low:g} to {high:g} Hz")
    return band


def phase_deg(freq, s21, target):
    """Insertion phase at one frequency, unwrapped along the sweep and wrapped to +-180 deg."""
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz is outside the sweep")
    phase = np.interp(target, freq, np.unwrap(np.angle(s21)))
    return float(np.degrees(np.angle(np.exp(1j * phase))))


def group_delay(freq, s21):
    """Group delay in seconds at every point of the sweep."""
    return -np.gradient(np.unwrap(np.angle(s21)), 2 * np.pi * freq)


def state_row(sweep):
    """Figures of one gain state."""
    freq, s11, s21, s12, s22 = sweep
    band = inside(freq, *BAND)
    mu, mu_prime = mu_factors(s11, s21, s12, s22)
    delay = group_delay(freq, s21)[band]
    return {
        "s21_4g_db": float(20 * np.log10(abs(np.interp(GAIN_FREQ, freq, abs(s21))))),
        "phase_4g_deg": phase_deg(freq, s21, PHASE_FREQS[0]),
        "phase_8g_deg": phase_deg(freq, s21, PHASE_FREQS[1]),
        "gd_min_ps": float(delay.min() * 1e12),
        "gd_max_ps": float(delay.max() * 1e12),
        "s22_worst_db": float(20 * np.log10(abs(s22[band]).max())),
        "mu_min": float(mu.min()),
        "mu_min_ghz": float(freq[np.argmin(mu)] / 1e9),
        "mu_prime_min": float(mu_prime.min()),
        "mu_prime_min_ghz": float(freq[np.argmin(mu_prime)] / 1e9),
    }


def spread_deg(phases, reference):
    """Spread of insertion phases taken about a reference state, so that no state wraps apart."""
    offsets = [(phase - reference + 180) % 360 - 180 for phase in phases]
    return max(offsets) - min(offsets)


def summary(rows):
    """Worst figures over every state."""
    reference = rows[REFERENCE]
    values = {
        "mu_min": min(min(row["mu_min"], row["mu_prime_min"]) for row in rows.values()),
        "s22_worst_db": max(row["s22_worst_db"] for row in rows.values()),
        "gd_min_ps": min(row["gd_min_ps"] for row in rows.values()),
        "gd_max_ps": max(row["gd_max_ps"] for row in rows.values()),
    }
    usable = [row for row in rows.values() if row["s21_4g_db"] >= USABLE_DB]
    if reference not in usable:
        raise ValueError(f"the reference state is below {USABLE_DB:g} dB")
    for freq in PHASE_FREQS:
        key = f"phase_{freq / 1e9:g}g_deg"
        values[f"phase_spread_{freq / 1e9:g}g_deg"] = spread_deg([row[key] for row in rows.values()], reference[key])
        values[f"phase_spread_{freq / 1e9:g}g_usable_deg"] = spread_deg([row[key] for row in usable], reference[key])
    values["gd_min_usable_ps"] = min(row["gd_min_ps"] for row in usable)
    values["gd_max_usable_ps"] = max(row["gd_max_ps"] for row in usable)
    return values


def table(rows, values):
    """The per-state table and its summary as text."""
    lines = ["code vctrl_v s21_4g_db phase_4g_deg phase_8g_deg gd_min_ps gd_max_ps s22_worst_db mu_min mu_min_ghz "
             "mu_prime_min mu_prime_min_ghz"]
    for (code, vctrl), row in sorted(rows.items()):
        lines.append(f"{code} {vctrl:g} " + " ".join(f"{row[key]:.4g}" for key in row))
    lines.append("")
    lines += [f"{name} = {value:.4f}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"rf_tables: reading sweeps in {folder}", file=sys.stderr)
    try:
        rows = {state: state_row(sweep) for state, sweep in load(folder).items()}
        values = summary(rows)
        with open(os.path.join(folder, TABLE), "w") as handle:
            handle.write(table(rows, values))
    except (OSError, ValueError) as error:
        print(f"rf_tables: {error}", file=sys.stderr)
        return 1
    print(f"rf_tables: wrote {os.path.join(folder, TABLE)} with {len(rows)} states", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
