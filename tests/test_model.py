"""Tests of the gain model's equations with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import almgain, blocks, calibration, chain, converter, noise, steering  # noqa: E402


# steering law

def test_ideal_pair_follows_the_closed_form():
    vd = np.linspace(-8, 8, 33)
    expected = 1 / (1 + np.exp(-vd))
    assert steering.steering_fraction(vd, 0.0) == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert steering.rf_fraction(vd, 0.0) == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_pair_is_symmetric_in_vd():
    vd = np.array([-3.0, -0.5, 1.2, 4.0])
    assert steering.steering_fraction(-vd, 1.8) == pytest.approx(1 - steering.steering_fraction(vd, 1.8))


def test_emitter_resistance_satisfies_the_law():
    for vd in (-6.0, -1.0, 0.3, 3.0):
        a = steering.steering_fraction(vd, 1.8)
        assert np.log(a / (1 - a)) + 1.8 * (2 * a - 1) == pytest.approx(vd, abs=1e-9)


def test_emitter_resistance_lifts_the_signal_share_deep_in_attenuation():
    # g = a / (1 + rho a), so for a small a_rf is close to a (1 + rho)
    a = steering.steering_fraction(-12.0, 1.8)
    assert steering.rf_fraction(-12.0, 1.8) == pytest.approx(a * 2.8, rel=1e-3)


def test_steering_fit_recovers_its_values():
    vd = np.linspace(-7, 3, 21)
    ohmic, ideality, misfit = steering.fit_steering(vd, steering.steering_fraction(vd, 1.55, 1.02))
    assert ohmic == pytest.approx(1.55, abs=1e-3)
    assert ideality == pytest.approx(1.02, abs=1e-4)
    assert misfit < 1e-6


def test_steering_fit_refuses_a_fraction_outside_the_pair():
    with pytest.raises(ValueError):
        steering.fit_steering([-1.0, 0.0, 1.0], [0.2, 0.5, 1.2])


# converter

def test_converter_saturates_at_the_half_swing():
    parameters = {"divider_gain": 0.24, "divider_zero_v": 1.0, "degeneration_vt": 2.5, "half_swing_vt": 3.4,
                  "centre_vt": -2.0, "lsb_vt": 0.1, "swing_per_code": 0.0}
    high = converter.steering_voltage_vt(-20.0, 0, 27, parameters)
    low = converter.steering_voltage_vt(20.0, 0, 27, parameters)
    assert high - low == pytest.approx(6.8, abs=1e-3)
    assert converter.steering_voltage_vt(1.0, 10, 27, parameters) == pytest.approx(-1.0)
    parameters["swing_per_code"] = -0.01
    assert converter.steering_voltage_vt(-20.0, 10, 27, parameters) - (-1.0) == pytest.approx(3.4 * 0.9, abs=1e-3)


def test_converter_fit_recovers_its_parameters():
    truth = {"divider_gain": 0.22, "divider_zero_v": 1.1, "degeneration_vt": 2.3, "half_swing_vt": 3.3,
             "centre_vt": -3.9, "lsb_vt": 0.09, "swing_per_code": -3e-4}
    vctrl = np.tile(np.linspace(0, 2, 9), 3)
    code = np.repeat([0, 16, 31], 9)
    vd = converter.steering_voltage_vt(vctrl, code, 27, truth)
    fitted = converter.fit_converter(vctrl, code, vd, 27)
    for key, value in truth.items():
        assert fitted[key] == pytest.approx(value, rel=1e-3, abs=1e-6)


def test_input_fraction_is_odd_and_solves_its_equation():
    x = converter.input_fraction(3.0, 2.0)
    assert 2 * np.arctanh(x) + 2.0 * x == pytest.approx(3.0, abs=1e-9)
    assert converter.input_fraction(-3.0, 2.0) == pytest.approx(-x)


# networks

def test_thru_is_flat():
    thru = chain.series_element(0.0)
    assert chain.gain_db(thru) == pytest.approx(0.0, abs=1e-12)
    assert chain.gain_db(thru ** thru ** thru) == pytest.approx(0.0, abs=1e-12)


def test_series_resistor_from_its_admittance():
    y = np.array([[1 / 50, -1 / 50], [-1 / 50, 1 / 50]])
    assert chain.gain_db(chain.two_port(y)) == pytest.approx(20 * np.log10(100 / 150), abs=1e-9)


def ideal_blocks(gm=0.2):
    stage = np.array([[1 / 50, 0], [gm, 1 / 50]])
    passive = np.array([[1e3, -1e3], [-1e3, 1e3]])
    return {"stage1": stage, "stage2": stage, "input": passive, "interstage": passive, "output": passive,
            "detector": np.zeros((2, 2))}


def steered(share1, share2, leak=0.0):
    blocks = ideal_blocks()
    blocks["stage1"] = chain.steered_stage(blocks["stage1"], 0.2, leak, share1)
    blocks["stage2"] = chain.steered_stage(blocks["stage2"], 0.2, leak, share2)
    return chain.gain_db(chain.chain_network(blocks))


def test_chain_gain_follows_each_cells_share():
    full = chain.gain_db(chain.chain_network(ideal_blocks()))
    assert steered(1.0, 1.0) == pytest.approx(full)
    assert steered(0.5, 1.0) - full == pytest.approx(-6.0206, abs=1e-3)
    assert steered(1.0, 0.1) - full == pytest.approx(-20.0, abs=1e-3)


def test_bridge_adds_in_parallel_with_the_stages():
    blocks = ideal_blocks()
    alone = chain.chain_network(blocks).s[0, 1, 0]
    # a bridge equal to the stages' own forward admittance doubles S21
    stages = (chain.two_port(blocks["stage1"]) ** chain.two_port(blocks["interstage"])
              ** chain.two_port(blocks["stage2"]))
    doubled = chain.chain_network(blocks, stages.y[0][1, 0]).s[0, 1, 0]
    assert abs(doubled / alone) == pytest.approx(2.0, rel=1e-6)


def test_feedthrough_sets_a_floor():
    # with 1% of the raw admittance leaking past each pair, a share of zero leaves 80 dB less gain
    assert steered(0.0, 0.0, leak=0.002) - steered(1.0, 1.0) == pytest.approx(-80.0, abs=0.01)


def test_stage_fit_recovers_raw_gain_feedthrough_and_resistance():
    vd = np.array([1.0, -1.0, -2.5, -4.0, -5.5, -7.0])
    share = steering.rf_fraction(vd, 1.4, 1.02, 1.6)
    y21 = (0.04 - 0.003j) * share + (2e-5 + 1e-5j)
    raw, leak, signal_ohmic, misfit = almgain.fit_stage(vd, y21, 1.4, 1.02)
    assert raw == pytest.approx(0.04 - 0.003j, rel=1e-4)
    assert leak == pytest.approx(2e-5 + 1e-5j, rel=1e-3)
    assert signal_ohmic == pytest.approx(1.6, rel=1e-4)
    assert misfit < 1e-6
    with pytest.raises(ValueError):
        almgain.fit_stage(vd[:2], y21[:2], 1.4, 1.02)


def test_matched_input_has_no_match_term():
    network = chain.chain_network(ideal_blocks())
    assert chain.match_db(network) == pytest.approx(0.0, abs=0.02)


def test_a_garbled_admittance_fails():
    with pytest.raises(ValueError):
        chain.two_port(np.array([[1.0, np.nan], [0.0, 1.0]]))
    with pytest.raises(ValueError):
        chain.two_port(np.ones((3, 3)))


# noise

def attenuator(loss_db):
    k = 10 ** (loss_db / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    return chain.shunt_element(1 / shunt) ** chain.series_element(series) ** chain.shunt_element(1 / shunt)


def test_attenuator_noise_figure_is_its_loss():
    for loss in (3.0, 6.0, 10.0):
        network = attenuator(loss)
        assert chain.gain_db(network) == pytest.approx(-loss, abs=1e-9)
        assert noise.passive_noise_figure_db(network) == pytest.approx(loss, abs=1e-9)


def test_noise_figure_from_noise_powers():
    assert noise.noise_figure_db(1e-18, 1e-18, 290) == pytest.approx(0.0, abs=1e-12)
    assert noise.noise_figure_db(2e-18, 1e-18, 290) == pytest.approx(3.0103, abs=1e-4)
    # a source at 145 K gives half the noise power, so the same added noise counts twice
    assert noise.noise_figure_db(2e-18, 1e-18, 145) == pytest.approx(10 * np.log10(1.5), abs=1e-4)


def test_noise_figure_refuses_less_than_the_source():
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.5e-18, 1e-18, 290)


def test_friis_cascade():
    # 3 dB then 3 dB behind 10 dB: F = 2 + 1 / 10
    assert noise.cascade_noise_figure_db([(3.0103, 10.0), (3.0103, 10.0)]) == pytest.approx(
        10 * np.log10(2.1), abs=1e-4)
    assert noise.cascade_noise_figure_db([(6.0, -6.0), (0.0, 10.0)]) == pytest.approx(6.0, abs=1e-9)


# figures

def test_worst_error_in_both_orders():
    assert almgain.worst_error_db([1.0, 2.0, 3.0], [1.1, 2.5, 3.0]) == pytest.approx(0.5)
    assert almgain.worst_error_db([3.0, 2.0, 1.0], [3.0, 2.5, 1.1]) == pytest.approx(0.5)
    assert almgain.worst_error_db([2.0, 1.0], [1.4, 1.2]) == pytest.approx(0.6)


def test_worst_error_refuses_unequal_or_missing_states():
    with pytest.raises(ValueError):
        almgain.worst_error_db([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        almgain.worst_error_db([], [])
    with pytest.raises(ValueError):
        almgain.worst_error_db([1.0, np.nan], [1.0, 2.0])


def test_straight_line_has_no_linearity_error():
    vctrl = np.linspace(0, 2, 101)
    assert almgain.linearity_db(vctrl, 9 - 16 * vctrl) == pytest.approx(0.0, abs=1e-9)


def test_linearity_sees_a_bump_and_ignores_the_ends():
    vctrl = np.linspace(0, 2, 201)
    gain = 9 - 16 * vctrl + 0.6 * np.exp(-((vctrl - 1.0) / 0.05) ** 2)
    # flat ends outside the central 16 dB do not count
    gain = np.clip(gain, -20, 5)
    value = almgain.linearity_db(vctrl, gain)
    assert 0.45 < value < 0.65


def test_linearity_refuses_a_short_curve():
    with pytest.raises(ValueError):
        almgain.linearity_db(np.linspace(0, 2, 11), np.linspace(9, 0, 11))


# calibration

def test_search_keeps_the_highest_code_below_the_trip():
    gains = 7.0 + 0.1 * np.arange(32)
    assert calibration.searched_code(gains, 9.05) == 20
    assert calibration.searched_code(gains, 6.0) == 0
    assert calibration.searched_code(gains, 20.0) == 31


def test_calibrated_gain_counts_the_compression():
    gains = 7.0 + 0.1 * np.arange(32)
    gain, code = calibration.calibrated_gain_db(gains, 9.05, 0.2)
    assert code == 22 and gain == pytest.approx(9.2)


def test_draws_without_spread_repeat_one_result():
    gains = 7.0 + 0.1 * np.arange(32)
    values, codes = calibration.draws(gains, 9.05, 0.0, 0.0, 0.0, 5)
    assert np.all(codes == 20) and values == pytest.approx(9.0)


def test_spread_of_known_values():
    values = calibration.spread([8.9, 9.0, 9.1])
    assert values["mean"] == pytest.approx(9.0)
    assert values["sigma"] == pytest.approx(0.1)
    assert values["low"] == pytest.approx(8.7)


# block bench readers

def test_figures_are_read_and_a_garbled_value_fails():
    assert blocks.read_figures("chain_s21_re = 1.5\nnoise = 2e-18\n") == {"chain_s21_re": 1.5, "noise": 2e-18}
    with pytest.raises(ValueError):
        blocks.read_figures("chain_s21_re = 1.5x\n")


def test_missing_admittance_fails():
    with pytest.raises(ValueError):
        blocks.admittance_matrices({"y_stage1_11_re": 1.0})


def test_staircase_reader(tmp_path):
    time = np.arange(0, 100e-9, 5e-9)
    rows = np.column_stack([time, time * 1e9, time, 0.0257 + 0 * time, time, 2.0 + 0 * time])
    path = tmp_path / "converter_0.txt"
    np.savetxt(path, rows)
    values = blocks.read_staircase(str(path), [45e-9, 95e-9])
    assert values[:, 0] == pytest.approx([45.0, 95.0])
    assert values[:, 2] == pytest.approx([2.0, 2.0])
    with pytest.raises(ValueError):
        blocks.read_staircase(str(path), [200e-9])
    np.savetxt(path, rows[:, :4])
    with pytest.raises(ValueError):
        blocks.read_staircase(str(path), [45e-9])
    with pytest.raises(OSError):
        blocks.read_staircase(str(tmp_path / "missing.txt"), [45e-9])


def test_sweep_reader(tmp_path):
    sweep = np.linspace(1.9, 2.1, 5)
    path = tmp_path / "split.txt"
    np.savetxt(path, np.column_stack([sweep, sweep * 2, sweep, sweep * 3]))
    columns = blocks.read_sweep(str(path), ["q3", "q4"])
    assert columns["q4"] == pytest.approx(sweep * 3)
    with pytest.raises(ValueError):
        blocks.read_sweep(str(path), ["q3"])
    path.write_text("1.9 0.1 1.9\n2.0 garbled 2.0 0.2\n")
    with pytest.raises(ValueError):
        blocks.read_sweep(str(path), ["q3", "q4"])


# saved parameters and the draws

def test_saved_parameters_must_be_complete(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "blocks": {}}')
    with pytest.raises(ValueError):
        almgain.load_parameters(str(path))
    path.write_text("garbled")
    with pytest.raises(ValueError):
        almgain.load_parameters(str(path))
    with pytest.raises(OSError):
        almgain.load_parameters(str(tmp_path / "missing.json"))
