"""Gain of the whole chip against vctrl and code, and its figures."""
import numpy as np
from scipy import optimize

from model import chain, converter, steering

CENTRAL_DB = 16.0


def rf_share(vd_vt, parameters, cell):
    """a_rf of one cell at one steering voltage."""
    return steering.rf_fraction(vd_vt, parameters[f"ohmic_{cell}_vt"], parameters[f"ideality_{cell}"],
                                parameters[f"signal_ohmic_{cell}_vt"])


def bridge_admittance(vd_vt, parameters):
    """Forward admittance through the shared steering nodes: the signal base currents of cell 1's
    Q3 and Q4 on their decoupling move cell 2's split, so each side counts with its share of
    cell 1's signal, times cell 2's differential conductance."""
    pair2 = steering.differential_conductance(vd_vt, parameters["ohmic_cell2_vt"], parameters["ideality_cell2"],
                                              parameters["signal_ohmic_cell2_vt"])
    share = rf_share(vd_vt, parameters, "cell1")
    return pair2 * (parameters["bridge_q3"] * share + parameters["bridge_q4"] * (1 - share))


def steered_blocks(vd_vt, parameters):
    """The blocks with both stages at one steering voltage."""
    steered = dict(parameters["blocks"])
    for cell, stage in (("cell1", "stage1"), ("cell2", "stage2")):
        steered[stage] = chain.steered_stage(parameters["blocks"][stage], parameters[f"raw_{cell}"],
                                             parameters[f"leak_{cell}"], rf_share(vd_vt, parameters, cell))
    return steered


def gain_network(vctrl, code, parameters):
    """The chain's network in one gain state."""
    vd_vt = float(converter.steering_voltage_vt(vctrl, code, parameters["temp_c"], parameters["converter"]))
    return chain.chain_network(steered_blocks(vd_vt, parameters), bridge_admittance(vd_vt, parameters))


def gain_db(vctrl, code, parameters):
    """|S21| at 4 GHz in one gain state, G = Graw + 20 log10 a_rf of each cell, with each cell's
    feedthrough added to its steered part."""
    return chain.gain_db(gain_network(vctrl, code, parameters))


def gain_curve_db(vctrl_values, code, parameters):
    """|S21| over a list of control voltages at one code."""
    return np.array([gain_db(vctrl, code, parameters) for vctrl in vctrl_values])


def linearity_db(vctrl_values, gains_db, central_db=CENTRAL_DB):
    """Largest distance of gain in dB from its least-squares straight line in vctrl, over the
    central span of the curve (the middle central_db of its range)."""
    vctrl_values, gains_db = np.asarray(vctrl_values, dtype=float), np.asarray(gains_db, dtype=float)
    if vctrl_values.size != gains_db.size or vctrl_values.size < 3:
        raise ValueError("need three or more points of equal count")
    top, bottom = float(np.max(gains_db)), float(np.min(gains_db))
    if top - bottom < central_db:
        raise ValueError(f"the curve spans {top - bottom:.2f} dB, less than {central_db:g} dB")
    middle = 0.5 * (top + bottom)
    inside = np.abs(gains_db - middle) <= 0.5 * central_db
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three points inside the central span")
    slope, offset = np.polyfit(vctrl_values[inside], gains_db[inside], 1)
    return float(np.max(np.abs(gains_db[inside] - (slope * vctrl_values[inside] + offset))))


def worst_error_db(model_db, chip_db):
    """Largest |model - chip| over matching states."""
    model_db, chip_db = np.asarray(model_db, dtype=float), np.asarray(chip_db, dtype=float)
    if model_db.shape != chip_db.shape or model_db.size == 0:
        raise ValueError("model and chip need the same, non-empty list of states")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(chip_db))):
        raise ValueError("a non-finite gain")
    return float(np.max(np.abs(model_db - chip_db)))


def fit_stage(vd_vt, y21, ohmic_vt, ideality):
    """Raw forward admittance at a_rf = 1, feedthrough and the signal's emitter resistance of one
    stage, from its forward admittance at several steering states, with the DC law fixed."""
    vd_vt, y21 = np.asarray(vd_vt, dtype=float), np.asarray(y21, dtype=complex)
    if vd_vt.size < 3 or vd_vt.shape != y21.shape:
        raise ValueError("too few or unequal stage states")

    def model(values):
        share = steering.rf_fraction(vd_vt, ohmic_vt, ideality, values[4])
        return complex(values[0], values[1]) * share + complex(values[2], values[3])

    def residual(values):
        ratio = np.log(model(values) / y21)
        return np.concatenate([ratio.real, ratio.imag])

    top = int(np.argmax(vd_vt))
    start = [y21[top].real, y21[top].imag, 0.0, 0.0, ohmic_vt]
    result = optimize.least_squares(residual, start, x_scale="jac")
    if not result.success:
        raise ValueError(f"stage fit failed: {result.message}")
    values = result.x
    worst_db = float(np.max(np.abs(20 * np.log10(np.abs(model(values) / y21)))))
    return complex(values[0], values[1]), complex(values[2], values[3]), float(values[4]), worst_db


def fit_bridge(vd_vt, path_s21, parameters):
    """The bridge's two constants from the whole path's S21 at several steering states, with the
    stages as fitted and no detector."""
    vd_vt, path_s21 = np.asarray(vd_vt, dtype=float), np.asarray(path_s21, dtype=complex)
    if vd_vt.size < 3 or vd_vt.shape != path_s21.shape:
        raise ValueError("too few or unequal path states")
    bare = dict(parameters)

    def residual(values):
        bare["bridge_q3"], bare["bridge_q4"] = complex(values[0], values[1]), complex(values[2], values[3])
        ratios = []
        for vd, measured in zip(vd_vt, path_s21):
            blocks = dict(steered_blocks(vd, bare), detector=np.zeros((2, 2)))
            ratios.append(np.log(chain.chain_network(blocks, bridge_admittance(vd, bare)).s[0, 1, 0] / measured))
        ratios = np.array(ratios)
        return np.concatenate([ratios.real, ratios.imag])

    result = optimize.least_squares(residual, [0.0] * 4, x_scale=[1e-3] * 4)
    if not result.success:
        raise ValueError(f"bridge fit failed: {result.message}")
    worst_db = float(np.max(np.abs(result.fun[:vd_vt.size]))) * 20 / np.log(10)
    return complex(result.x[0], result.x[1]), complex(result.x[2], result.x[3]), worst_db


def load_parameters(path):
    """The parameters as the model bench saved them, with complex values and matrices restored."""
    import json

    with open(path) as handle:
        saved = json.load(handle)
    try:
        parameters = dict(saved)
        parameters["blocks"] = {name: np.array([[complex(*item) for item in row] for row in matrix])
                                for name, matrix in saved["blocks"].items()}
        for key in ("raw_cell1", "raw_cell2", "leak_cell1", "leak_cell2", "bridge_q3", "bridge_q4"):
            parameters[key] = complex(*saved[key])
        for block in chain_blocks():
            if parameters["blocks"][block].shape != (2, 2):
                raise ValueError(f"{path}: block {block} is not a 2 by 2 matrix")
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: incomplete model parameters ({error})") from error
    return parameters


def chain_blocks():
    """Names of the blocks that the chain needs."""
    return ("stage1", "stage2", "input", "interstage", "output", "detector")
