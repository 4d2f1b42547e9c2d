"""Two-ports of the gain path as scikit-rf networks, and the chain's gain."""
import numpy as np
import skrf
from skrf.network import a2s, y2s

Z0 = 50.0
FREQUENCY_HZ = 4e9


def two_port(y_matrix, frequency_hz=FREQUENCY_HZ, name=""):
    """A network from its 2 by 2 admittance matrix at one frequency."""
    y = np.asarray(y_matrix, dtype=complex)
    if y.shape != (2, 2) or not np.all(np.isfinite(y)):
        raise ValueError(f"{name or 'block'}: admittance matrix is not a finite 2 by 2")
    frequency = skrf.Frequency.from_f([frequency_hz], unit="hz")
    return skrf.Network(frequency=frequency, s=y2s(y[np.newaxis], z0=Z0), z0=Z0, name=name)


def series_element(impedance, frequency_hz=FREQUENCY_HZ, name=""):
    """A series impedance between the two ports, as an ABCD matrix, which also takes zero."""
    frequency = skrf.Frequency.from_f([frequency_hz], unit="hz")
    abcd = np.array([[[1, impedance], [0, 1]]], dtype=complex)
    return skrf.Network(frequency=frequency, s=a2s(abcd, z0=Z0), z0=Z0, name=name)


def shunt_element(admittance, frequency_hz=FREQUENCY_HZ, name=""):
    """A shunt admittance across the line."""
    frequency = skrf.Frequency.from_f([frequency_hz], unit="hz")
    abcd = np.array([[[1, 0], [admittance, 1]]], dtype=complex)
    return skrf.Network(frequency=frequency, s=a2s(abcd, z0=Z0), z0=Z0, name=name)


def steered_stage(y_reference, raw, leak, rf_share):
    """A stage's admittance matrix at one steering state, Y21 = raw a_rf + leak, with the other
    terms as the block bench measured them."""
    y = np.array(y_reference, dtype=complex)
    y[1, 0] = raw * rf_share + leak
    return y


def chain_network(blocks, bridge=0.0):
    """rf_in to rf_out: input network, stage 1, interstage capacitor, stage 2, output network, with
    the powered-down detector's taps across both ports.

    bridge is a forward admittance from stage 1's input to stage 2's output in parallel with the
    two stages, the path through the steering nodes that both cells share.
    """
    stages = two_port(blocks["stage1"]) ** two_port(blocks["interstage"]) ** two_port(blocks["stage2"])
    bridged = two_port(stages.y[0] + np.array([[0, 0], [bridge, 0]], dtype=complex), name="stages")
    path = two_port(blocks["input"], name="input") ** bridged ** two_port(blocks["output"], name="output")
    return two_port(path.y[0] + np.asarray(blocks["detector"], dtype=complex), name="chain")


def gain_db(network):
    """|S21| in dB at the network's one frequency."""
    return float(20 * np.log10(np.abs(network.s[0, 1, 0])))


def match_db(network):
    """20 log10 |1 + Gamma_in|, the input's share of S21 that no on-chip ratio senses."""
    return float(20 * np.log10(np.abs(1 + network.s[0, 0, 0])))


def return_loss_db(network):
    """Input return loss in dB."""
    return float(-20 * np.log10(np.abs(network.s[0, 0, 0])))
