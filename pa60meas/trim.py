import numpy as np

from .errors import MeasurementError
from .fourier import _check_trace


def first_rise(t, v, threshold):
    """Time at which v first rises through threshold, interpolated, or None."""
    t, v = _check_trace(t, v)
    above = v > threshold
    if above[0]:
        raise MeasurementError("trace starts above the threshold")
    if not above.any():
        return None
    k = int(np.argmax(above))
    return float(t[k - 1] + (threshold - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def window_mean(t, y, start, end):
    """Time average of y over [start, end], by the trapezoid rule on the samples inside."""
    t, y = _check_trace(t, y)
    if not start < end:
        raise MeasurementError("window ends before it starts")
    mask = (t >= start) & (t <= end)
    if mask.sum() < 3:
        raise MeasurementError(f"fewer than 3 samples between {start:.4g} s and {end:.4g} s")
    ts = t[mask]
    return float(np.trapezoid(y[mask], ts) / (ts[-1] - ts[0]))


def read_code(levels, vdd, margin=0.3):
    """Code from the pin levels of bits 0 upward; fails on a level near mid-rail."""
    code = 0
    for bit, level in enumerate(levels):
        if not np.isfinite(level) or abs(level - vdd / 2) < margin * vdd:
            raise MeasurementError(f"code{bit} sits at {level:.3f} V, not at a logic level")
        code |= int(level > vdd / 2) << bit
    return code
