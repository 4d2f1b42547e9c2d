"""Noise figure from ngspice .noise and from cascaded stages.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here comes from small-signal .noise at one operating point.
"""
import numpy as np

T0 = 290.0


def noise_figure_db(output_noise_v2, source_noise_v2, kelvin):
    """NF from the total output noise and the source resistor's share of it, with the source's
    noise referred to 290 K."""
    if output_noise_v2 <= 0 or source_noise_v2 <= 0 or kelvin <= 0:
        raise ValueError("noise powers and temperature must be positive")
    if output_noise_v2 < source_noise_v2 * (1 - 1e-9):
        raise ValueError("output noise below the source's own share")
    return float(10 * np.log10(1 + (output_noise_v2 - source_noise_v2) / (source_noise_v2 * T0 / kelvin)))


def available_gain(network):
    """Available power gain of a two-port fed from its reference impedance, where the output
    reflection is S22 alone."""
    s = network.s[0]
    return float(np.abs(s[1, 0]) ** 2 / (1 - np.abs(s[1, 1]) ** 2))


def passive_noise_figure_db(network):
    """NF of a passive two-port at 290 K, the inverse of its available gain."""
    gain = available_gain(network)
    if not 0 < gain <= 1 + 1e-9:
        raise ValueError("not a passive network")
    return float(-10 * np.log10(gain))


def cascade_noise_figure_db(stages):
    """Friis cascade of (noise figure in dB, available gain in dB) pairs, first stage first."""
    if not stages:
        raise ValueError("no stage")
    factor, gain = 0.0, 1.0
    for index, (figure_db, gain_db) in enumerate(stages):
        stage_factor = 10 ** (figure_db / 10)
        factor += stage_factor if index == 0 else (stage_factor - 1) / gain
        gain *= 10 ** (gain_db / 10)
    return float(10 * np.log10(factor))
