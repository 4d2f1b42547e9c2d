"""Steering law of the Q3 and Q4 units with their ohmic emitter resistance."""
import numpy as np
from scipy import optimize


def steering_fraction(vd_vt, ohmic_vt, ideality=1.0):
    """DC fraction a of the tail in Q3, from Vd = n VT ln(a / (1 - a)) + Iu RE (2a - 1).

    ohmic_vt is Iu RE / VT, with Iu the unit current when the whole tail flows in one side, and n
    the junction's ideality, which the kit's npn13G2 puts a little above 1.
    """
    vd = np.atleast_1d(np.asarray(vd_vt, dtype=float))
    if ohmic_vt < 0 or ideality <= 0:
        raise ValueError("negative emitter resistance or ideality")
    low, high = np.zeros(vd.shape), np.ones(vd.shape)
    for _ in range(60):
        middle = 0.5 * (low + high)
        inner = np.clip(middle, 1e-300, 1 - 1e-16)
        above = ideality * np.log(inner / (1 - inner)) + ohmic_vt * (2 * middle - 1) > vd
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    result = 0.5 * (low + high)
    return result if np.ndim(vd_vt) else float(result[0])


def emitter_conductance(fraction, ohmic_vt, ideality=1.0):
    """Small-signal conductance of one side, g = 1 / (n VT / I + RE), in units of Iu / VT."""
    fraction = np.asarray(fraction, dtype=float)
    return fraction / (ideality + ohmic_vt * fraction)


def rf_fraction(vd_vt, ohmic_vt, ideality=1.0, signal_ohmic_vt=None):
    """Share of the signal current that reaches the output, a_rf = g3 / (g3 + g4).

    signal_ohmic_vt is the emitter resistance as the signal sees it at 4 GHz, which the base
    resistance over the falling current gain raises above the DC value; by default the DC one.
    """
    fraction = steering_fraction(vd_vt, ohmic_vt, ideality)
    signal = ohmic_vt if signal_ohmic_vt is None else signal_ohmic_vt
    g3 = emitter_conductance(fraction, signal, ideality)
    g4 = emitter_conductance(1 - fraction, signal, ideality)
    return g3 / (g3 + g4)


def differential_conductance(vd_vt, ohmic_vt, ideality=1.0, signal_ohmic_vt=None):
    """Small-signal Q3 current per Vd of the pair, g3 g4 / (g3 + g4), in units of Iu / VT."""
    fraction = steering_fraction(vd_vt, ohmic_vt, ideality)
    signal = ohmic_vt if signal_ohmic_vt is None else signal_ohmic_vt
    g3 = emitter_conductance(fraction, signal, ideality)
    g4 = emitter_conductance(1 - fraction, signal, ideality)
    return g3 * g4 / (g3 + g4)


def fit_steering(vd_vt, fraction):
    """Iu RE / VT and the ideality of one cell from its DC split against Vd, and the worst
    misfit in ln a."""
    vd_vt, fraction = np.asarray(vd_vt, dtype=float), np.asarray(fraction, dtype=float)
    if vd_vt.size < 3 or vd_vt.shape != fraction.shape:
        raise ValueError("too few or unequal steering points")
    if np.any((fraction <= 0) | (fraction >= 1)):
        raise ValueError("a steering fraction outside 0 to 1")

    def residual(values):
        return np.log(steering_fraction(vd_vt, values[0], values[1])) - np.log(fraction)

    result = optimize.least_squares(residual, [1.5, 1.0], bounds=([0.0, 0.8], [10.0, 1.5]))
    if not result.success:
        raise ValueError(f"steering fit failed: {result.message}")
    return float(result.x[0]), float(result.x[1]), float(np.max(np.abs(result.fun)))
