#!/usr/bin/env python3
"""Small-signal figures from the ac bench's sweep files."""
import glob
import os
import re
import sys

import numpy as np

BAND = (2e9, 12e9)
F_GAIN = 4e9
F_RANGE = 8e9
NAME = re.compile(r"ac_(\d+)_([0-9.]+)\.txt$")


def read_sweep(path):
    """Return frequency, |S21| in dB and |S11| in dB from one wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected four columns and several rows")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1], data[:, 3]


def value_at(freq, values, target):
    """Linear interpolation at one frequency inside the sweep."""
    if target < freq[0] or target > freq[-1]:
        raise ValueError(f"{target} Hz is outside the sweep")
    return float(np.interp(target, freq, values))


def flatness_db(freq, s21):
    """Largest distance of |S21| over the band from its 4 GHz value."""
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    if not band.any():
        raise ValueError("no point inside the band")
    return float(np.max(np.abs(s21[band] - value_at(freq, s21, F_GAIN))))


def worst_return_loss_db(freq, s11):
    """Smallest input return loss over the band."""
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    if not band.any():
        raise ValueError("no point inside the band")
    return float(-np.max(s11[band]))


def load(folder):
    """Sweeps keyed by (code, vctrl)."""
    sweeps = {}
    for path in glob.glob(os.path.join(folder, "ac_*.txt")):
        match = NAME.search(path)
        if not match:
            continue
        sweeps[(int(match.group(1)), float(match.group(2)))] = read_sweep(path)
    if not sweeps:
        raise ValueError(f"no sweep files in {folder}")
    return sweeps


def figures(sweeps):
    """Flatness, control range at 8 GHz and input return loss, each worst over codes."""
    codes = sorted({code for code, _ in sweeps})
    grid = sorted(v for c, v in sweeps if c == codes[0])
    for code in codes:
        if sorted(v for c, v in sweeps if c == code) != grid:
            raise ValueError(f"code {code} lacks some of the control voltages of code {codes[0]}")
    result = {}
    flat, ranges, gains = [], [], {}
    for code in codes:
        states = sorted(v for c, v in sweeps if c == code)
        if states[0] != 0.0:
            raise ValueError(f"code {code} has no sweep at vctrl = 0")
        freq, s21, _ = sweeps[(code, 0.0)]
        flat.append(flatness_db(freq, s21))
        gains[code] = value_at(freq, s21, F_GAIN)
        at_8g = [value_at(*sweeps[(code, v)][:2], F_RANGE) for v in states]
        ranges.append(max(at_8g) - min(at_8g))
    result["flatness_db"] = max(flat)
    result["range_8g_db"] = min(ranges)
    result["rl_in_db"] = min(worst_return_loss_db(f, s11) for f, _, s11 in sweeps.values())
    for code in codes:
        result[f"gain_code{code}_db"] = gains[code]
    steps = [abs(gains[b] - gains[a]) for a, b in zip(codes, codes[1:]) if b == a + 1]
    if steps:
        result["largest_lsb_step_db"] = max(steps)
    return result


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"ac_figures: reading sweeps in {folder}", file=sys.stderr)
    try:
        values = figures(load(folder))
    except (OSError, ValueError) as error:
        print(f"ac_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
