#!/usr/bin/env python3
"""Settling of the detector and the steering nodes from the cal_settle bench's waveforms."""
import argparse
import math
import os
import sys

import numpy as np

from wake_figures import read_vectors

NAMES = ["cal", "det_a", "det_b", "vsteer_p", "vsteer_n", "vb1", "vb2", "hold_n_b", "hold_p_b", "pre2_p", "pre2_n"]
RUNS = [(0, 0), (0, 1), (2, 0), (2, 1)]
WINDOWS = ["wake", "bit3", "bit2", "bit1", "bit0"]
PILOT_PERIOD = 250e-12
FINAL = 5e-9
QUANTITIES = ["diff", "vd", "det_a", "det_b", "hold_b", "vb1", "vb2"]
# 0.3 mV of det_b - det_a is 0.02 dB at the lowest slope of 14 mV/dB. The common mode of the
# detector reaches the decision only through the comparator's rejection and the channels' mismatch,
# so 3 mV of it is well below that.
DETECTOR_TOLERANCE = 0.3e-3
COMMON_TOLERANCE = 3e-3
BIAS_TOLERANCE = 0.3e-3
VD_TOLERANCE_LSB = 0.125
CODE_STEPS = 15
PERIOD = 25e-9
FIRST_EDGE = 5e-9
# The comparator's latch and reset kick the detector outputs for about a nanosecond after each
# clock edge. The kick that follows a latch comes after its decision and is gone before the next.
KICK = 2e-9
# The code leaves its flop 0.4 ns after the rising edge and the comparator latches half a period
# after a rising edge.
LATCH_LEAD = PERIOD / 2 + 0.4e-9


def read_run(path):
    """Signals of one run by name, each sampled at the simulator's own time points."""
    time, vectors = read_vectors(path, len(NAMES))
    return time, dict(zip(NAMES, vectors))


def smooth(time, signal, width):
    """Mean of the signal over width centred on every time point, from its running integral."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    start = np.maximum(time - width / 2, time[0])
    stop = np.minimum(time + width / 2, time[-1])
    span = stop - start
    mean = (np.interp(stop, time, integral) - np.interp(start, time, integral)) / np.where(span > 0, span, 1.0)
    return np.where(span > 0, mean, signal)


def quiet_points(time):
    """Time points clear of the comparator's kick-back, which follows every clock edge."""
    since_edge = np.mod(time - FIRST_EDGE, PERIOD / 2)
    return since_edge >= KICK


def settle(time, signal, start, stop, tolerance, quiet=None):
    """Final value over the last FINAL of the window and the time after start from which the signal stays
    within tolerance of it, judged on the quiet points when they are given. A window that still
    drifts by more than half the tolerance over its end is too short to give a figure."""
    inside = (time >= start) & (time <= stop)
    if quiet is not None:
        # The step itself starts on a clock edge, so its first nanoseconds are always kept.
        inside &= quiet | (time < start + KICK)
    if np.count_nonzero(inside) < 20:
        raise ValueError(f"too few time points between {start:.4g} s and {stop:.4g} s")
    last = inside & (time > stop - FINAL)
    before = inside & (time > stop - 2 * FINAL) & (time <= stop - FINAL)
    if not last.any() or not before.any():
        raise ValueError(f"no time point in the end of the window at {stop:.4g} s")
    final = float(np.mean(signal[last]))
    drift = abs(final - float(np.mean(signal[before])))
    if drift > tolerance / 2:
        raise ValueError(f"still drifting by {drift:.3g} V at the end of the window at {stop:.4g} s")
    times, values = time[inside], signal[inside]
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if len(outside) == 0:
        return final, 0.0
    if outside[-1] == len(values) - 1:
        raise ValueError(f"not settled at {stop:.4g} s")
    return final, float(times[outside[-1] + 1] - start)


def cycles_needed(settle_time):
    """Whole clock cycles from the edge that sets the code to the falling edge that can latch it."""
    return max(1, math.ceil((settle_time + LATCH_LEAD) / PERIOD - 1e-9))


def run_figures(time, signals, edges):
    """Settling time of every observed quantity in every window of one run, in seconds, and the
    trim LSB seen on the steering nodes in volts. A quantity that does not settle in a window is
    left out, except the two that the comparator's decision rests on."""
    smoothed = {name: smooth(time, signals[name], PILOT_PERIOD) for name in NAMES[1:]}
    diff = smoothed["det_b"] - smoothed["det_a"]
    quiet = quiet_points(time)
    vd = smoothed["vsteer_p"] - smoothed["vsteer_n"]
    others = {
        "det_a": (smoothed["det_a"], COMMON_TOLERANCE),
        "det_b": (smoothed["det_b"], COMMON_TOLERANCE),
        "hold_b": ((smoothed["hold_n_b"] + smoothed["hold_p_b"]) / 2, COMMON_TOLERANCE),
        "vb1": (smoothed["vb1"], BIAS_TOLERANCE),
        "vb2": (smoothed["vb2"], BIAS_TOLERANCE),
    }

    # Take the LSB from the steering nodes, 15 steps from code 16 to 31 or to 1
    vd_16, _ = settle(time, vd, edges[0], edges[1] - PILOT_PERIOD, 1.0)
    vd_end, _ = settle(time, vd, edges[-2], edges[-1] - PILOT_PERIOD, 1.0)
    lsb = abs(vd_end - vd_16) / CODE_STEPS
    if not lsb > 0:
        raise ValueError("the code does not move the steering nodes")

    # Time every quantity in every window
    times = {}
    for index, window in enumerate(WINDOWS):
        start, stop = edges[index], edges[index + 1] - PILOT_PERIOD
        _, times[(window, "diff")] = settle(time, diff, start, stop, DETECTOR_TOLERANCE, quiet)
        _, times[(window, "vd")] = settle(time, vd, start, stop, VD_TOLERANCE_LSB * lsb)
        for name, (signal, tolerance) in others.items():
            try:
                _, times[(window, name)] = settle(time, signal, start, stop, tolerance, quiet)
            except ValueError as error:
                print(f"cal_settle_figures: {name} in the {window} window: {error}", file=sys.stderr)
    return times, lsb


def figures(runs, edges):
    """Worst settling time over the runs for each window and quantity, in ns, with the clock cycles
    that the worst of the detector difference and the steering nodes needs. A quantity that did not
    settle in some run has no figure in that window."""
    worst = {}
    missing = set()
    lsbs = []
    for label, (time, signals) in runs.items():
        times, lsb = run_figures(time, signals, edges)
        lsbs.append(lsb)
        for window in WINDOWS:
            for name in QUANTITIES:
                if (window, name) not in times:
                    missing.add((window, name))
        for key, value in times.items():
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, label)
    for key in missing:
        worst.pop(key, None)
    values = {}
    for window in WINDOWS:
        for name in QUANTITIES:
            if (window, name) in worst:
                values[f"{window}_{name}_ns"] = worst[(window, name)][0] * 1e9
        values[f"{window}_cycles"] = cycles_needed(max(worst[(window, "diff")][0], worst[(window, "vd")][0]))
    values["vd_lsb_mv"] = min(lsbs) * 1e3
    return values, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--edges", required=True,
                        help="times of cal, of bits 3 to 0 and of the end, in seconds, comma separated")
    args = parser.parse_args()
    try:
        edges = [float(text) for text in args.edges.split(",")]
        if len(edges) != len(WINDOWS) + 1 or any(b <= a for a, b in zip(edges, edges[1:])):
            raise ValueError("--edges needs six increasing times")
        runs = {}
        for level, down in RUNS:
            path = os.path.join(args.folder, f"settle-{level}-{down}.txt")
            print(f"cal_settle_figures: reading {path}", file=sys.stderr)
            runs[f"vctrl {level} V, {'down' if down else 'up'}"] = read_run(path)
        values, worst = figures(runs, edges)
    except (OSError, ValueError) as error:
        print(f"cal_settle_figures: {error}", file=sys.stderr)
        return 1
    for (window, name), (value, label) in sorted(worst.items()):
        print(f"cal_settle_figures: {window} {name} {value * 1e9:.2f} ns ({label})", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
