#!/usr/bin/env python3
"""Detector trip point in gain, ratio and match terms from the cal_ratio bench's waveforms."""
import argparse
import os
import sys

import numpy as np

from wake_figures import envelope, read_vectors

GAIN_WINDOW = 10e-9
LEVEL_WINDOW = 4e-9
END_GAP = 1e-9


def step_ends(first_end, spacing, count):
    """End time of each code step."""
    return [first_end + spacing * index for index in range(count)]


def step_values(time, rf_out, rf_in, det_a, det_b, ends, source_vpk, freq):
    """Gain, match, ratio (all in dB) and det_b - det_a (mV) at the end of each code step."""
    centres, amplitude_out = envelope(time, rf_out, freq)
    _, amplitude_in = envelope(time, rf_in, freq)
    gain_db = 20 * np.log10(np.maximum(2 * amplitude_out / source_vpk, 1e-12))
    match_db = 20 * np.log10(np.maximum(2 * amplitude_in / source_vpk, 1e-12))
    rows = []
    for end in ends:
        span = (centres > end - GAIN_WINDOW - END_GAP) & (centres < end - END_GAP)
        level = (time > end - LEVEL_WINDOW - END_GAP) & (time < end - END_GAP)
        if not span.any() or not level.any():
            raise ValueError(f"no points in the step that ends at {end:.3g} s")
        gain, match = float(np.mean(gain_db[span])), float(np.mean(match_db[span]))
        rows.append((gain, match, gain - match, float(np.mean(det_b[level] - det_a[level])) * 1e3))
    return rows


def trip(rows):
    """Gain, ratio, match and slope where det_b - det_a crosses zero, between the steps around it.

    The difference must cross zero exactly once, from below, over the sweep.
    """
    difference = np.array([row[3] for row in rows])
    if np.any(np.diff(difference) <= 0):
        raise ValueError("det_b - det_a does not rise with the code")
    above = np.flatnonzero(difference >= 0)
    if len(above) == 0 or above[0] == 0:
        raise ValueError("det_b - det_a does not cross zero inside the sweep")
    low, high = rows[above[0] - 1], rows[above[0]]
    share = -low[3] / (high[3] - low[3])
    gain, match, ratio = (low[k] + share * (high[k] - low[k]) for k in range(3))
    return {
        "trip_gain_db": gain,
        "trip_ratio_db": ratio,
        "trip_match_db": match,
        "slope_mv_db": (high[3] - low[3]) / (high[2] - low[2]),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal_ratio.txt"))
    parser.add_argument("--source-vpk", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--first-end", type=float, required=True)
    parser.add_argument("--spacing", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    args = parser.parse_args()
    print(f"cal_ratio_figures: reading {args.file}", file=sys.stderr)
    try:
        time, (rf_out, rf_in, det_a, det_b) = read_vectors(args.file, 4)
        rows = step_values(time, rf_out, rf_in, det_a, det_b,
                           step_ends(args.first_end, args.spacing, args.steps), args.source_vpk, args.freq)
        values = trip(rows)
    except (OSError, ValueError, IndexError) as error:
        print(f"cal_ratio_figures: {error}", file=sys.stderr)
        return 1
    for index, (gain, match, ratio, difference) in enumerate(rows):
        print(f"step {index}: gain {gain:.3f} dB, match {match:.3f} dB, ratio {ratio:.3f} dB, "
              f"det_b - det_a {difference:.2f} mV", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
