"""Calibrated gain over many mismatch draws at each corner, from the model."""
import glob
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import almgain, calibration, chain  # noqa: E402

DRAWS = 10000
CODES = range(32)
CORNERS = ("tt", "slow_cold", "fast_hot")


def corner_figures(parameters, spread, count=DRAWS, seed=1):
    """Gain before calibration and the calibrated gain's statistics at one corner."""
    gains = np.array([almgain.gain_db(0.0, code, parameters) for code in CODES])
    match = chain.match_db(almgain.gain_network(0.0, 16, parameters))
    trip = calibration.trip_s21_db(spread["trip_ratio_db"], match)
    values, codes = calibration.draws(gains, trip, spread["trip_sigma_db"], spread["raw_sigma_db"],
                                      spread["compression_db"], count, seed)
    return {"gain_code16_db": float(gains[16]), "error_before_db": calibration.gain_error_before_db(gains[16]),
            "trim_low_db": float(gains[0]), "trim_high_db": float(gains[31]), "match_db": match, "trip_db": trip,
            "codes": (int(codes.min()), int(codes.max())), **calibration.spread(values)}


def main():
    if len(sys.argv) < 3:
        print("usage: python3 model/draws.py SPREAD.toml RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1], "rb") as handle:
            spreads = tomllib.load(handle)
        paths = [path for folder in sys.argv[2:]
                 for path in glob.glob(os.path.join(folder, "**", "model_parameters.json"), recursive=True)]
        corners = {almgain.load_parameters(path)["corner"]: path for path in paths}
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise ValueError(f"no model parameters for {', '.join(missing)} under the run folders")
        print("| corner | gain at code 16 | trim range | calibrated mean, sigma | mean less and plus 3 sigma "
              "| codes | cal bench mean, sigma |")
        print("|---|---|---|---|---|---|---|")
        for corner in CORNERS:
            path = corners[corner]
            parameters = almgain.load_parameters(path)
            if corner not in spreads:
                raise ValueError(f"no spreads for corner {corner}")
            print(f"model-draws: {corner}, {DRAWS} draws from {path}", file=sys.stderr)
            figures = corner_figures(parameters, spreads[corner])
            bench = spreads[corner]
            print(f"| {corner} | {figures['gain_code16_db']:.2f} dB | {figures['trim_low_db']:.2f} to "
                  f"{figures['trim_high_db']:.2f} dB | {figures['mean']:.2f} dB, {figures['sigma']:.3f} dB | "
                  f"{figures['low']:.2f} to {figures['high']:.2f} dB | {figures['codes'][0]} to {figures['codes'][1]} | "
                  f"{bench['calibrated_mean_db']:.2f} dB, {bench['calibrated_sigma_db']:.3f} dB |")
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"model-draws: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
