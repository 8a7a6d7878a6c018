"""Two-port stability and mixed-mode conversion of S-parameters."""

import numpy as np
import skrf

from .measure import MeasurementError


# READING

def read_wrdata(path, ports):
    """S-parameters from ngspice's wrdata of S_1_1 ... S_n_n, row by row (frequency, real, imag each)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 3 * ports * ports or table.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {3 * ports * ports} columns of at least two frequencies")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not increase")
    s = np.empty((freq.size, ports, ports), dtype=complex)
    for index in range(ports * ports):
        row, column = divmod(index, ports)
        s[:, row, column] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return freq, s


# STABILITY

def rollett(s):
    """Rollett K and |delta| at each frequency of a two-port."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError("Rollett K needs a two-port")
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    product = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(product == 0):
        raise MeasurementError("the two-port has no transmission, so K is undefined")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def worst(freq, values, low, high, pick):
    """Least (pick=min) or largest (pick=max) value between low and high, with its frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    band = (freq >= low) & (freq <= high)
    if not np.any(band):
        raise MeasurementError("no frequency lies in the band")
    index = np.nonzero(band)[0][(np.argmin if pick is min else np.argmax)(values[band])]
    return float(values[index]), float(freq[index])


def at(freq, values, target):
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise MeasurementError(f"no point at {target:g} Hz")
    return values[index]


# MIXED MODE

def mixed_mode(freq, s, z0=50.0):
    """Differential and common-mode two-ports of a four-port.

    Ports 1 and 2 are the positive and negative input, 3 and 4 the positive and negative output.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise MeasurementError("mixed mode needs a four-port")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    return network.s[:, :2, :2], network.s[:, 2:, 2:]
