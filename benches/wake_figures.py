#!/usr/bin/env python3
"""Gain envelope, calibrated gain and wake times from the wake bench's waveforms."""
import argparse
import os
import sys

import numpy as np

WINDOW_PERIODS = 4
TOLERANCE_DB = 0.5
FINAL_WINDOW = 50e-9
MIN_POINTS = 8


def read_vectors(path, count):
    """Time and count vectors from one wrdata file, which repeats the time before each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 100:
        raise ValueError(f"{path}: expected {2 * count} columns and many rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, data[:, 1::2].T


def read_waves(path):
    """Time, rf_out, en and done from one wrdata file of three vectors."""
    time, (rf_out, en, done) = read_vectors(path, 3)
    return time, rf_out, en, done


def envelope(time, signal, freq):
    """Amplitude of the tone at freq, one value per window of WINDOW_PERIODS periods.

    Each window is a least-squares fit of a sine, a cosine and an offset to the simulator's own
    time points. Interpolating between those points first reads a 4 GHz tone about 0.2 dB low
    at a 20 ps step.
    """
    window = WINDOW_PERIODS / freq
    slot = np.floor((time - time[0]) / window).astype(int)
    count = int(slot[-1])
    if count < 2:
        raise ValueError("waveform shorter than two windows")
    inside = slot < count
    slot, phase, value = slot[inside], 2 * np.pi * freq * time[inside], signal[inside]
    if np.min(np.bincount(slot, minlength=count)) < MIN_POINTS:
        raise ValueError(f"fewer than {MIN_POINTS} time points in a window")
    basis = np.stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    normal = np.zeros((count, 3, 3))
    right = np.zeros((count, 3))
    for row in range(3):
        right[:, row] = np.bincount(slot, basis[row] * value, minlength=count)
        for column in range(3):
            normal[:, row, column] = np.bincount(slot, basis[row] * basis[column], minlength=count)
    fit = np.linalg.solve(normal, right[:, :, None])[:, :, 0]
    centres = time[0] + (np.arange(count) + 0.5) * window
    return centres, np.hypot(fit[:, 0], fit[:, 1])


def edges(time, logic, threshold, rising=True):
    """Times at which a logic waveform crosses its threshold in one direction."""
    above = logic > threshold
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return [float(np.interp(threshold, [logic[i], logic[i + 1]] if rising else [logic[i + 1], logic[i]],
                            [time[i], time[i + 1]] if rising else [time[i + 1], time[i]])) for i in index]


def settle_time(centres, gain_db, start, stop, target):
    """First time after start from which the gain stays within the tolerance of target until stop."""
    span = (centres >= start) & (centres <= stop)
    if not span.any():
        raise ValueError("no envelope point in the span")
    times, values = centres[span], gain_db[span]
    outside = np.flatnonzero(np.abs(values - target) > TOLERANCE_DB)
    if len(outside) == 0:
        return float(times[0] - start)
    if outside[-1] == len(values) - 1:
        raise ValueError("gain is not settled at the end of the span")
    return float(times[outside[-1] + 1] - start)


def figures(time, rf_out, en, done, source_vpk, freq, vddd):
    """Calibrated gain in dB, wake time in us and re-wake time in ns."""
    rises = edges(time, en, vddd / 2, rising=True)
    falls = edges(time, en, vddd / 2, rising=False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError("en must rise, fall and rise again exactly once each")
    done_rises = [t for t in edges(time, done, vddd / 2) if rises[0] < t < falls[0]]
    if not done_rises:
        raise ValueError("done never rose during the first wake")
    centres, amplitude = envelope(time, rf_out, freq)
    gain_db = 20 * np.log10(np.maximum(2 * amplitude / source_vpk, 1e-12))
    final = (centres > falls[0] - FINAL_WINDOW) & (centres < falls[0])
    if not final.any():
        raise ValueError("no envelope point before en falls")
    calibrated = float(np.mean(gain_db[final]))
    t_cal = settle_time(centres, gain_db, rises[0], falls[0], calibrated)
    t_rewake = settle_time(centres, gain_db, rises[1], centres[-1], calibrated)
    return {"gain_db": calibrated, "t_cal_us": t_cal * 1e6, "t_rewake_ns": t_rewake * 1e9,
            "t_done_us": (done_rises[0] - rises[0]) * 1e6}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt"))
    parser.add_argument("--source-vpk", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    args = parser.parse_args()
    print(f"wake_figures: reading {args.file}", file=sys.stderr)
    try:
        values = figures(*read_waves(args.file), args.source_vpk, args.freq, args.vddd)
    except (OSError, ValueError) as error:
        print(f"wake_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
