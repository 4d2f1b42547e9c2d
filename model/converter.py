"""Steering voltage of db_converter with trim_dac."""
import numpy as np
from scipy import optimize

BOLTZMANN_OVER_Q = 8.617333e-5
CONVERTER_PARAMETERS = ("divider_gain", "divider_zero_v", "degeneration_vt", "half_swing_vt", "centre_vt", "lsb_vt",
                        "swing_per_code")


def thermal_voltage(temp_c):
    """kT/q in volts."""
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + 273.15)


def input_drive_vt(vctrl, temp_c, divider_gain, divider_zero_v):
    """Differential drive of the input pair in VT, from the two level-shifting dividers."""
    return divider_gain * (np.asarray(vctrl, dtype=float) - divider_zero_v) / thermal_voltage(temp_c)


def input_fraction(drive_vt, degeneration_vt):
    """Current imbalance x of the degenerated input pair, from drive = 2 atanh(x) + degeneration x.

    The translinear stage copies x to the output pair, so x also sets the output current split.
    """
    drive = np.atleast_1d(np.asarray(drive_vt, dtype=float))
    if degeneration_vt < 0:
        raise ValueError("negative degeneration")
    low, high = np.full(drive.shape, -1.0), np.full(drive.shape, 1.0)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = 2 * np.arctanh(np.clip(middle, -1 + 1e-15, 1 - 1e-15)) + degeneration_vt * middle > drive
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    result = 0.5 * (low + high)
    return result if np.ndim(drive_vt) else float(result[0])


def steering_voltage_vt(vctrl, code, temp_c, parameters):
    """Vd = vsteer_p - vsteer_n in VT: the output pair's swing on its collector resistors, against
    the offset current on the p side and the trim current on the n side.

    The trim current also lowers the output pair's collectors, so the swing shrinks slightly with
    the code (swing_per_code, a fraction of the half-swing per LSB).
    """
    code = np.asarray(code, dtype=float)
    x = input_fraction(input_drive_vt(vctrl, temp_c, parameters["divider_gain"], parameters["divider_zero_v"]),
                       parameters["degeneration_vt"])
    half_swing = parameters["half_swing_vt"] * (1 + parameters["swing_per_code"] * code)
    return parameters["centre_vt"] + parameters["lsb_vt"] * code - half_swing * x


def steering_voltage(vctrl, code, temp_c, parameters):
    """Vd in volts, proportional to absolute temperature."""
    return thermal_voltage(temp_c) * steering_voltage_vt(vctrl, code, temp_c, parameters)


def fit_converter(vctrl, code, vd_vt, temp_c):
    """Converter parameters from the block bench's Vd against vctrl and code."""
    vctrl, code, vd_vt = (np.asarray(values, dtype=float) for values in (vctrl, code, vd_vt))
    if vctrl.size < len(CONVERTER_PARAMETERS) + 1 or not (vctrl.shape == code.shape == vd_vt.shape):
        raise ValueError("too few or unequal converter points")
    if len(set(code.tolist())) < 2:
        raise ValueError("the converter points need at least two codes")

    # start from a straight line in code and a mid-scale swing
    codes = sorted(set(code.tolist()))
    plateau = [vd_vt[(code == c)][np.argmin(vctrl[code == c])] for c in codes]
    lsb = (plateau[-1] - plateau[0]) / (codes[-1] - codes[0])
    half = 0.5 * (np.max(vd_vt) - np.min(vd_vt) - lsb * (codes[-1] - codes[0]))
    start = [0.24, 1.0, 2.0, max(half, 0.5), float(np.mean(plateau) - lsb * np.mean(codes)) - half, lsb, 0.0]

    def residual(values):
        parameters = dict(zip(CONVERTER_PARAMETERS, values))
        return steering_voltage_vt(vctrl, code, temp_c, parameters) - vd_vt

    bounds = ([0.01, -2.0, 0.0, 0.1, -20.0, -1.0, -0.01], [2.0, 4.0, 20.0, 20.0, 20.0, 1.0, 0.01])
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise ValueError(f"converter fit failed: {result.message}")
    parameters = dict(zip(CONVERTER_PARAMETERS, (float(value) for value in result.x)))
    parameters["fit_rms_vt"] = float(np.sqrt(np.mean(result.fun ** 2)))
    parameters["fit_worst_vt"] = float(np.max(np.abs(result.fun)))
    return parameters
