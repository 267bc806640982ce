import numpy as np

from .errors import MeasurementError
from .spice import load_table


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


def read_four_port(path):
    """Frequencies and (n, 4, 4) S-matrix from wrdata of s_1_1 .. s_4_4, row by row."""
    data = load_table(path, "s-parameter")
    if data.shape[1] != 48 or data.shape[0] < 2:
        raise MeasurementError(f"{path} has shape {data.shape}, expected 48 columns of 16 complex traces")
    freq = data[:, 0]
    if np.any(data[:, 0::3] != freq[:, None]):
        raise MeasurementError(f"{path} mixes frequency grids")
    s4 = (data[:, 1::3] + 1j * data[:, 2::3]).reshape(-1, 4, 4)
    if not np.all(np.isfinite(s4)):
        raise MeasurementError(f"{path} holds a non-finite value")
    return freq, s4


def stability_figures(freq, s4, f_low, f_high):
    """Least K and mu, differential and common mode, over f_low..f_high."""
    band = (freq >= f_low) & (freq <= f_high)
    if not band.any():
        raise MeasurementError("no frequency point in the band")
    sdd, scc = mixed_mode(s4[band])
    f = freq[band]
    figures = {}
    for mode, s2 in (("dm", sdd), ("cm", scc)):
        for name, factor in (("k", rollett_k), ("mu", mu_factor)):
            values = factor(s2)
            least, at = worst(values, list(f))
            figures[f"{name}_{mode}_min"] = (least, at)
    return figures
