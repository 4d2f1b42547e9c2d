#!/usr/bin/env python3
"""Datasheet plots.

This script generates the PNG curves in doc/ from the benches' outputs. Run it by `make plots`,
which names the run folders it reads; every input it is given must exist, or it stops.
"""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import rf_tables  # noqa: E402
from wake_figures import envelope, read_waves  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = (0, 16, 31)
FREQ = 4e9
SIZE = (5.0, 3.4)
DPI = 110


def stop(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def sweeps(folder):
    """Every state of one sparam run, keyed by code and vctrl, with 27 required."""
    states = rf_tables.load(folder)
    if len(states) != 27:
        raise ValueError(f"{folder}: {len(states)} states, expected 27")
    return states


def db(values):
    return 20 * np.log10(np.abs(values))


def at_frequency(freq, values, target):
    return float(np.interp(target, freq, values))


def save(figure, name, out):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# Plot gain against vctrl at three corners
def plot_gain_vs_vctrl(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    styles = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
    for corner, folder in runs.items():
        states = sweeps(folder)
        for code, colour in zip(CODES, ("C0", "C1", "C2")):
            vctrl = sorted(v for c, v in states if c == code)
            gain = [at_frequency(states[(code, v)][0], db(states[(code, v)][2]), FREQ) for v in vctrl]
            axis.plot(vctrl, gain, styles[corner], color=colour, label=f"{corner}, code {code}")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("|S21| at 4 GHz (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    save(figure, "gain_vs_vctrl.png", out)


# Plot S21, S11 and S22 against frequency at maximum and minimum gain
def plot_sparameters(folder, corner, out):
    states = sweeps(folder)
    figure, axis = plt.subplots(figsize=SIZE)
    for vctrl, label, colour in ((0.0, "maximum gain", "C0"), (2.0, "minimum gain", "C1")):
        freq, s11, s21, _, s22 = states[(16, vctrl)]
        band = freq <= 20e9
        axis.plot(freq[band] / 1e9, db(s21[band]), "-", color=colour, label=f"S21, {label}")
        axis.plot(freq[band] / 1e9, db(s11[band]), "--", color=colour, label=f"S11, {label}")
        axis.plot(freq[band] / 1e9, db(s22[band]), ":", color=colour, label=f"S22, {label}")
    axis.axvspan(2, 12, color="0.92", zorder=0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title(f"code 16, {corner}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "sparameters.png", out)


# Plot insertion phase against gain state
def plot_phase(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        states = sweeps(folder)
        reference = states[(16, 0.0)]
        for target, style in ((4e9, "o"), (8e9, "s")):
            gains, phases = [], []
            for key, (freq, _, s21, _, _) in sorted(states.items()):
                gains.append(at_frequency(freq, db(s21), 4e9))
                turn = np.angle(s21 / reference[2], deg=True)
                phases.append(at_frequency(freq, turn, target))
            axis.plot(gains, phases, style, ms=3, alpha=0.7, label=f"{corner}, {target / 1e9:g} GHz")
    axis.axvline(-20, color="0.6", lw=0.8)
    axis.set_xlabel("|S21| at 4 GHz (dB)")
    axis.set_ylabel("phase from code 16, vctrl 0 (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "phase_vs_gain.png", out)


# Plot the calibrated gain of each sample
def read_cal_samples(values):
    samples = {corner: [] for corner in CORNERS}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "cal_gain":
                continue
            corner = row["where"].split()[0]
            if corner not in samples:
                raise ValueError(f"{values}: cal_gain at unknown corner {row['where']}")
            samples[corner].append(float(row["value"]))
    if any(not gains for gains in samples.values()):
        raise ValueError(f"{values}: no cal_gain sample at some corner")
    return samples


def plot_cal_samples(values, out):
    samples = read_cal_samples(values)
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        gains = np.array(samples[corner])
        axis.plot(np.full(len(gains), index), gains, "o", alpha=0.6)
        mean, sigma = gains.mean(), gains.std(ddof=1)
        axis.errorbar(index + 0.2, mean, yerr=3 * sigma, fmt="s", color="k", capsize=4)
    axis.axhspan(8, 10, color="0.92", zorder=0)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("calibrated |S21| at 4 GHz (dB)")
    axis.set_ylim(7.5, 10.5)
    axis.grid(True, axis="y", alpha=0.3)
    save(figure, "cal_samples.png", out)


# Plot the wake and re-wake envelope
def plot_wake(wake_file, source_vpk, vddd, out):
    time, rf_out, en, done = read_waves(wake_file)
    centres, amplitude = envelope(time, rf_out, FREQ)
    gain = 20 * np.log10(np.maximum(amplitude, 1e-9) / (source_vpk / 2))
    figure, (axis, logic) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    axis.plot(centres * 1e9, gain)
    axis.set_ylim(-10, 14)
    axis.set_ylabel("gain at 4 GHz (dB)")
    axis.grid(True, alpha=0.3)
    logic.plot(time * 1e9, en, color="0.4", lw=0.8, label="en")
    logic.plot(time * 1e9, done, color="C3", lw=0.8, label="done")
    logic.set_ylim(-0.1 * vddd, 1.2 * vddd)
    logic.set_ylabel("V")
    logic.set_xlabel("time (ns)")
    logic.legend(fontsize=6, loc="center left")
    save(figure, "wake.png", out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sparam", nargs=3, metavar="FOLDER", required=True,
                        help="sparam run folders (make rf-tables) at tt, slow_cold and fast_hot")
    parser.add_argument("--wake", required=True, help="wake.txt of a wake run")
    parser.add_argument("--values", required=True, help="values.csv of a whole run with the cal samples")
    parser.add_argument("--source-vpk", type=float, default=0.0632456)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()
    for path in args.sparam + [args.wake, args.values]:
        if not os.path.exists(path):
            stop(f"missing input {path}")
    try:
        runs = dict(zip(CORNERS, args.sparam))
        plot_gain_vs_vctrl(runs, args.out)
        plot_sparameters(runs["tt"], "tt", args.out)
        plot_phase(runs, args.out)
        plot_wake(args.wake, args.source_vpk, args.vddd, args.out)
        plot_cal_samples(args.values, args.out)
    except (OSError, ValueError, KeyError) as error:
        stop(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
