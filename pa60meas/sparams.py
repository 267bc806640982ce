import numpy as np

from .fourier import MeasurementError


def mixed_mode(s4):
    """Differential and common-mode two-ports of a four-port.

    Ports 1 and 2 are the input pair and 3 and 4 the output pair, so the
    differential input is (1 - 2) / sqrt 2. s4 has shape (n, 4, 4).
    """
    s4 = np.asarray(s4, dtype=complex)
    if s4.ndim != 3 or s4.shape[1:] != (4, 4):
        raise MeasurementError("four-port data must have shape (n, 4, 4)")
    r = np.sqrt(0.5)
    m = np.array([[r, -r, 0, 0],
                  [0, 0, r, -r],
                  [r, r, 0, 0],
                  [0, 0, r, r]])
    smm = m @ s4 @ m.T
    return smm[:, 0:2, 0:2], smm[:, 2:4, 2:4]


def rollett_k(s2):
    s2 = np.asarray(s2, dtype=complex)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denom = 2 * np.abs(s12 * s21)
    if np.any(denom == 0):
        raise MeasurementError("s12 s21 is zero, so K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / denom


def mu_factor(s2):
    """Edwards-Sinsky mu, seen from the output port."""
    s2 = np.asarray(s2, dtype=complex)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst(values, labels):
    """Least value and its label; fails on an empty or non-finite set."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(labels):
        raise MeasurementError("no values to judge")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    i = int(np.argmin(values))
    return float(values[i]), labels[i]
