#!/usr/bin/env python3
"""Calibrated small-signal gain, code and trip point from the cal bench's waveforms."""
import argparse
import os
import sys

import numpy as np

from wake_figures import edges, envelope, read_vectors

BITS = 5
SETTLED = 5e-9
LATCH_LEAD = 14e-9
# The code is marked valid three cycles after the last decision.
CHECK = 75e-9
EDGE_SLACK = 2e-9
HOLD_OFF = 20e-9
# The chain is linear once the pilot has stepped down and the detector is off, so the small-signal
# gain is read from 10 ns after the step (within 0.001 dB of the read from 20 to 50 ns after it).
PROBE_HOLD_OFF = 10e-9
GLITCH = 5e-9


def read_waves(path):
    """Time, rf_out, en, done, the five code bits (top bit first) and rf_in from one wrdata file."""
    time, vectors = read_vectors(path, 4 + BITS)
    return time, vectors[0], vectors[1], vectors[2], vectors[3:3 + BITS], vectors[3 + BITS]


def decode(bits, threshold):
    """Code at every time point from the bit waveforms, top bit first."""
    code = np.zeros(bits.shape[1], dtype=int)
    for bit in bits:
        code = 2 * code + (bit > threshold)
    return code


def code_changes(time, code, start, stop):
    """Times and new values of the code between start and stop, ignoring short glitches."""
    changes = []
    index = np.flatnonzero(np.diff(code) != 0) + 1
    for position, i in enumerate(index):
        if not start < time[i] < stop:
            continue
        end = time[index[position + 1]] if position + 1 < len(index) else time[-1]
        if end - time[i] >= GLITCH:
            if not changes or changes[-1][1] != code[i]:
                changes.append((float(time[i]), int(code[i])))
    return changes


def tested_codes(final):
    """Code under test for bits 4 down to 0 of a successive-approximation search that ended at final."""
    return [(final >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in range(BITS - 1, -1, -1)]


def decision_times(changes, final, done_at):
    """Time of each bit's decision, checked against the sequence the search must show.

    Bits 4 to 1 are decided where the code moves on to the next trial. Bit 0 moves the code only
    when it is cleared, so its decision is taken from done, which follows it by the valid window.
    """
    tested = tested_codes(final)
    expected = tested[1:] + ([final] if final != tested[-1] else [])
    if [value for _, value in changes] != expected:
        raise ValueError(f"code sequence {[value for _, value in changes]} does not lead to code {final}")
    last = done_at - CHECK
    if len(changes) == BITS and abs(changes[-1][0] - last) > EDGE_SLACK:
        raise ValueError(f"bit 0 was decided {(done_at - changes[-1][0]) * 1e9:.1f} ns before done, "
                         f"not {CHECK * 1e9:.0f} ns")
    times = [time for time, _ in changes[:BITS - 1]] + [last]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the decisions are not in order")
    return times


def mean_gain(centres, gain_db, start, stop):
    """Mean of the gain envelope over one window."""
    span = (centres >= start) & (centres <= stop)
    if not span.any():
        raise ValueError(f"no envelope point between {start:.3g} s and {stop:.3g} s")
    return float(np.mean(gain_db[span]))


def trip_point(gains, kept):
    """Middle of the tightest bracket of pilot gains that the comparator called low and high.

    A search whose calls all went one way, or that called a higher gain low than a gain it called
    high, brackets no trip point.
    """
    low = [gain for gain, bit_kept in zip(gains, kept) if bit_kept]
    high = [gain for gain, bit_kept in zip(gains, kept) if not bit_kept]
    if not low or not high or max(low) > min(high):
        return None
    return (max(low) + min(high)) / 2


def figures(time, rf_out, en, done, bits, pilot_vpk, probe_vpk, step, freq, vddd, rf_in=None):
    """Small-signal gain after calibration, code, gain at code 16 and trip point.

    With rf_in, the trip point is also given as the detector's own ratio of rf_out to rf_in, and
    the input's share of the gain, 20 log10 |1 + Gamma_in|, at the pilot.
    """
    rises = edges(time, en, vddd / 2, rising=True)
    if len(rises) != 1:
        raise ValueError("en must rise exactly once")
    done_rises = [t for t in edges(time, done, vddd / 2) if t > rises[0]]
    if not done_rises or done_rises[0] > step - HOLD_OFF - SETTLED:
        raise ValueError("done did not rise in time before the pilot steps down")
    code = decode(bits, vddd / 2)
    final = int(code[np.searchsorted(time, done_rises[0] + 5e-9)])

    centres, amplitude = envelope(time, rf_out, freq)
    source = np.where(centres < step, pilot_vpk, probe_vpk)
    gain_db = 20 * np.log10(np.maximum(2 * amplitude / source, 1e-12))

    decided = decision_times(code_changes(time, code, rises[0], done_rises[0]), final, done_rises[0])
    pilot_gains = [mean_gain(centres, gain_db, t - LATCH_LEAD - SETTLED, t - LATCH_LEAD) for t in decided]
    kept = [bool(final >> bit & 1) for bit in range(BITS - 1, -1, -1)]
    values = {
        "gain_db": mean_gain(centres, gain_db, step + PROBE_HOLD_OFF, time[-1]),
        "code": final,
        "gain_code16_db": pilot_gains[0],
        "pilot_gain_db": mean_gain(centres, gain_db, done_rises[0] + HOLD_OFF, step - 1e-9),
        "t_done_us": (done_rises[0] - rises[0]) * 1e6,
    }
    trip = trip_point(pilot_gains, kept)
    if trip is not None:
        values["trip_db"] = trip

    # Split the trip point into the detector's ratio and the input match
    if rf_in is not None:
        _, amplitude_in = envelope(time, rf_in, freq)
        match_db = 20 * np.log10(np.maximum(2 * amplitude_in / source, 1e-12))
        pilot_match = [mean_gain(centres, match_db, t - LATCH_LEAD - SETTLED, t - LATCH_LEAD) for t in decided]
        ratio_trip = trip_point([g - m for g, m in zip(pilot_gains, pilot_match)], kept)
        values["match_db"] = float(np.mean(pilot_match))
        if ratio_trip is not None:
            values["trip_ratio_db"] = ratio_trip
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.txt"))
    parser.add_argument("--pilot-vpk", type=float, required=True)
    parser.add_argument("--probe-vpk", type=float, required=True)
    parser.add_argument("--step", type=float, required=True)
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    args = parser.parse_args()
    print(f"cal_figures: reading {args.file}", file=sys.stderr)
    try:
        time, rf_out, en, done, bits, rf_in = read_waves(args.file)
        values = figures(time, rf_out, en, done, bits, args.pilot_vpk, args.probe_vpk, args.step, args.freq,
                         args.vddd, rf_in)
    except (OSError, ValueError, IndexError) as error:
        print(f"cal_figures: {error}", file=sys.stderr)
        return 1
    if "trip_db" not in values:
        print("cal_figures: the decisions bracket no trip point, so none is printed", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
