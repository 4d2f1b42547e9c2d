"""Gain error before and after the start-up calibration."""
import numpy as np

TARGET_DB = 9.0
BITS = 5


def gain_error_before_db(gain_code16_db):
    """Distance of the uncalibrated gain, at the reset code 16, from 9 dB."""
    return float(gain_code16_db - TARGET_DB)


def trip_s21_db(trip_ratio_db, match_db):
    """The comparator's trip in S21 terms: the detector's own ratio of rf_out to rf_in, plus the
    input's (1 + Gamma_in), which the detector does not see."""
    return float(trip_ratio_db + match_db)


def searched_code(pilot_gain_db, trip_db):
    """Code that the successive-approximation search keeps: each bit from the top is set and kept
    while the pilot gain stays below the trip (the comparator calls high above it)."""
    if len(pilot_gain_db) != 2 ** BITS:
        raise ValueError(f"need the gain at all {2 ** BITS} codes")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if pilot_gain_db[trial] < trip_db:
            code = trial
    return code


def pilot_gain_db(small_signal_db, compression_db):
    """Gain at the pilot, lower than the small-signal gain by the chain's compression."""
    return np.asarray(small_signal_db, dtype=float) - compression_db


def quantisation_db(gain_by_code_db, code, trip_db):
    """How far the kept code's gain lies below the trip."""
    return float(trip_db - gain_by_code_db[code])


def calibrated_gain_db(gain_by_code_db, trip_db, compression_db):
    """Small-signal gain after calibration: the kept code's gain."""
    code = searched_code(pilot_gain_db(gain_by_code_db, compression_db), trip_db)
    return float(gain_by_code_db[code]), code


def draws(gain_by_code_db, trip_mean_db, trip_sigma_db, raw_sigma_db, compression_db, count, seed=1):
    """Calibrated gain over mismatch draws: each draw moves the whole trim curve by a raw-gain
    error and the trip by a detector error, both normal."""
    if count < 2 or trip_sigma_db < 0 or raw_sigma_db < 0:
        raise ValueError("need two or more draws and non-negative spreads")
    generator = np.random.default_rng(seed)
    curve = np.asarray(gain_by_code_db, dtype=float)
    gains, codes = np.empty(count), np.empty(count, dtype=int)
    for index in range(count):
        shifted = curve + generator.normal(0.0, raw_sigma_db)
        trip = trip_mean_db + generator.normal(0.0, trip_sigma_db)
        gains[index], codes[index] = calibrated_gain_db(shifted, trip, compression_db)
    return gains, codes


def spread(values):
    """Mean, sigma and the mean less and plus three sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("need two or more values")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}
