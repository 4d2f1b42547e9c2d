"""Readers of the model's block benches."""
import re

import numpy as np

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", re.M)
PORT_BLOCKS = ("stage1", "stage2", "input", "interstage", "output", "detector")


def read_figures(text):
    """Every 'name = number' line of an ngspice log, the last one of each name."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"{name}: unreadable value {value!r}") from error
    return figures


def read_staircase(path, times_s):
    """Vd in VT, VT and vsteer_p at each sample time, from the converter bench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected six finite columns and several rows")
    rows = []
    for time in times_s:
        row = int(np.argmin(np.abs(data[:, 0] - time)))
        if abs(data[row, 0] - time) > 1e-9:
            raise ValueError(f"{path}: no point at {time * 1e9:g} ns")
        rows.append((data[row, 1], data[row, 3], data[row, 5]))
    return np.array(rows)


def admittance_matrices(figures):
    """The 2 by 2 admittance matrix of each block from its printed port currents."""
    blocks = {}
    for block in PORT_BLOCKS:
        matrix = np.empty((2, 2), dtype=complex)
        for row in (1, 2):
            for column in (1, 2):
                key = f"y_{block}_{row}{column}"
                try:
                    matrix[row - 1, column - 1] = complex(figures[f"{key}_re"], figures[f"{key}_im"])
                except KeyError as error:
                    raise ValueError(f"no {error.args[0]} in the stage bench's log") from error
        if not np.all(np.isfinite(matrix)):
            raise ValueError(f"{block}: non-finite admittance")
        blocks[block] = matrix
    return blocks


def read_sweep(path, names):
    """The swept source's values and each named vector from a wrdata file of a DC sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * len(names)} finite columns and several rows")
    columns = {"sweep": data[:, 0]}
    for index, name in enumerate(names):
        if not np.allclose(data[:, 2 * index], data[:, 0]):
            raise ValueError(f"{path}: the sweep columns differ")
        columns[name] = data[:, 2 * index + 1]
    return columns
