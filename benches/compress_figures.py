#!/usr/bin/env python3
"""Input compression point from the compress bench's stepped tone."""
import argparse
import math
import os
import sys

import numpy as np

from wake_figures import read_vectors

NODES = ("rf_in", "rf_out", "b2", "o2", "s2", "e2_2", "c4_2")
SOURCE_OHM = 50.0
WINDOW_PERIODS = 6
HARMONICS = 3
MIN_POINTS = 30
COMPRESSION_DB = 1.0
# The two lowest steps must agree this closely, or the sweep does not start in the linear range.
LINEAR_DB = 0.05


def source_vpk(dbm):
    """Open-circuit peak voltage of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def step_levels(first_dbm, steps):
    """Available source power of each step in dBm."""
    return [first_dbm + index for index in range(steps)]


def fundamental(time, signal, freq, start, stop):
    """Amplitude and mean of the tone at freq between start and stop.

    The fit takes the harmonics with it, on the simulator's own time points, so that the
    distortion near compression does not leak into the fundamental.
    """
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"fewer than {MIN_POINTS} time points between {start:.4g} s and {stop:.4g} s")
    phase = 2 * np.pi * freq * time[inside]
    columns = [np.ones_like(phase)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit = np.linalg.lstsq(np.stack(columns, axis=1), signal[inside], rcond=None)[0]
    return float(np.hypot(fit[1], fit[2])), float(fit[0])


def step_rows(time, waves, freq, start, hold, levels):
    """Gain, each stage's gain and the lowest Vce of the cell 2 devices at the end of every step."""
    nodes = dict(zip(NODES, waves))
    window = WINDOW_PERIODS / freq
    if window >= hold:
        raise ValueError("the fit window is not shorter than a step")
    rows = []
    for index, dbm in enumerate(levels):
        stop = start + (index + 1) * hold
        if stop > time[-1] + 0.5 / freq:
            raise ValueError(f"the waveform ends before the {dbm:g} dBm step")
        amplitude = {name: fundamental(time, nodes[name], freq, stop - window, stop)[0]
                     for name in ("rf_in", "rf_out", "b2")}
        inside = (time >= stop - window) & (time < stop)
        if min(amplitude.values()) <= 0:
            raise ValueError(f"no tone at the {dbm:g} dBm step")
        rows.append({
            "dbm": dbm,
            "gain_db": 20 * math.log10(2 * amplitude["rf_out"] / source_vpk(dbm)),
            "stage1_db": 20 * math.log10(amplitude["b2"] / amplitude["rf_in"]),
            "stage2_db": 20 * math.log10(amplitude["rf_out"] / amplitude["b2"]),
            "vce_q2_v": float(np.min(nodes["s2"][inside] - nodes["e2_2"][inside])),
            "vce_q3_v": float(np.min(nodes["o2"][inside] - nodes["s2"][inside])),
            "vce_q4_v": float(np.min(nodes["c4_2"][inside] - nodes["s2"][inside])),
            "ve_q2_v": float(np.min(nodes["e2_2"][inside])),
        })
    return rows


def compression_point(rows):
    """Input power at which the gain first falls 1 dB below its small-signal value.

    The lowest step is the small-signal gain, and the crossing is interpolated in dBm between the
    two steps around it.
    """
    if len(rows) < 3:
        raise ValueError("fewer than three steps")
    gains = [row["gain_db"] for row in rows]
    if abs(gains[1] - gains[0]) > LINEAR_DB:
        raise ValueError(f"the two lowest steps differ by {abs(gains[1] - gains[0]):.3f} dB")
    target = gains[0] - COMPRESSION_DB
    for low, high in zip(rows, rows[1:]):
        if high["gain_db"] <= target:
            share = (low["gain_db"] - target) / (low["gain_db"] - high["gain_db"])
            ip1db = low["dbm"] + share * (high["dbm"] - low["dbm"])
            return {"ip1db_dbm": ip1db, "op1db_dbm": ip1db + target, "gain_db": gains[0]}
    raise ValueError(f"the gain never falls {COMPRESSION_DB:g} dB below {gains[0]:.3f} dB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "compress.txt"))
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--hold", type=float, required=True)
    parser.add_argument("--first-dbm", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    args = parser.parse_args()
    print(f"compress_figures: reading {args.file}", file=sys.stderr)
    try:
        time, waves = read_vectors(args.file, len(NODES))
        rows = step_rows(time, waves, args.freq, args.start, args.hold, step_levels(args.first_dbm, args.steps))
        values = compression_point(rows)
    except (OSError, ValueError, IndexError) as error:
        print(f"compress_figures: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['dbm']:6.1f} dBm: gain {row['gain_db']:.3f} dB (stage 1 {row['stage1_db']:.3f}, stage 2 "
              f"{row['stage2_db']:.3f}), cell 2 lowest Vce Q2 {row['vce_q2_v']:.3f}, Q3 {row['vce_q3_v']:.3f}, "
              f"Q4 {row['vce_q4_v']:.3f} V, lowest Q2 emitter {row['ve_q2_v']:.3f} V", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
