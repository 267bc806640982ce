import math

import numpy as np

from .errors import MeasurementError
from .fourier import _check_trace


def loop_gain(open_step, closed_step):
    """Loop gain of a positive-feedback bias loop from one injected step.

    The same current step is injected with the loop open and closed. Closed,
    the response grows to open / (1 - T), so T = 1 - open / closed.
    """
    if not (math.isfinite(open_step) and math.isfinite(closed_step)):
        raise MeasurementError("step response is not a number")
    if open_step == 0 or closed_step == 0:
        raise MeasurementError("a step response is zero")
    ratio = closed_step / open_step
    if ratio <= 0:
        raise MeasurementError("the closed-loop response moved against the open-loop one")
    return 1.0 - 1.0 / ratio


def period_average(t, v, period, points_per_period=64):
    """Moving average of v over one whole period, centred on each point of a uniform grid."""
    t, v = _check_trace(t, v)
    if period <= 0 or points_per_period < 4:
        raise MeasurementError("period and points per period must be positive")
    if t[-1] - t[0] < 2 * period:
        raise MeasurementError("trace is shorter than two periods")
    step = period / points_per_period
    grid = t[0] + np.arange(int((t[-1] - t[0]) / step) + 1) * step
    values = np.interp(grid, t, v)
    total = np.concatenate(([0.0], np.cumsum(values)))
    means = (total[points_per_period:] - total[:-points_per_period]) / points_per_period
    centres = grid[:means.size] + (points_per_period - 1) * step / 2
    return centres, means


def whole_period_mean(t, v, t_end, periods, period, points_per_period=64):
    """Mean of v over a whole number of periods ending at t_end."""
    t, v = _check_trace(t, v)
    if periods < 1 or period <= 0:
        raise MeasurementError("period count and period must be positive")
    t_start = t_end - periods * period
    if t_start < t[0] - 1e-18 or t_end > t[-1] + 1e-18:
        raise MeasurementError(
            f"window {t_start:.4g}..{t_end:.4g} s lies outside the trace {t[0]:.4g}..{t[-1]:.4g} s")
    count = int(periods * points_per_period)
    grid = t_start + (np.arange(count) + 0.5) * (t_end - t_start) / count
    return float(np.mean(np.interp(grid, t, v)))


def pulse_step(t, v, t_on, t_off, t_end, periods, period):
    """Response of v to a pulse from t_on to t_off, from whole-period means ending at the three times.

    The baseline is the straight line through the windows ending at t_on and t_end, taken at
    t_off, so a linear drift cancels whether or not the pulse and the time after it are equal.
    """
    if not t_on < t_off < t_end:
        raise MeasurementError("pulse times are not in order on, off, end")
    width = periods * period
    if t_off - t_on < width or t_end - t_off < width:
        raise MeasurementError("the pulse or the time after it is shorter than the averaging window")
    before, during, after = (whole_period_mean(t, v, end, periods, period) for end in (t_on, t_off, t_end))
    return during - (before + (after - before) * (t_off - t_on) / (t_end - t_on))


def step_settling(t, v, t_step, t_end, period, lead=0.2e-9):
    """Settling time of the period-averaged v after a step at t_step, judged up to t_end."""
    t, v = _check_trace(t, v)
    if not t[0] < t_step < t_end <= t[-1]:
        raise MeasurementError("step or end of its window lies outside the trace")
    keep = (t >= t_step - lead) & (t <= t_end)
    centres, means = period_average(t[keep], v[keep], period)
    return settling_time(centres, means, t_step)


def settling_time(t, v, t_step, band=0.1):
    """Time after t_step until v stays within band of its final change.

    The final value is the mean of the last fifth of the trace after the step,
    which must itself lie within the band, or the node had not settled.
    """
    t, v = _check_trace(t, v)
    if not t[0] < t_step < t[-1]:
        raise MeasurementError("step lies outside the trace")
    before = np.interp(t_step, t, v)
    tail = t >= t[-1] - 0.2 * (t[-1] - t_step)
    if tail.sum() < 2:
        raise MeasurementError("too few points after the step")
    final = float(np.mean(v[tail]))
    change = final - before
    if change == 0:
        raise MeasurementError("the node did not move")
    spread = float(np.ptp(v[tail]))
    if spread > band * abs(change):
        raise MeasurementError(f"the node had not settled by the end of the trace: its last fifth spans"
                               f" {spread:.3g} against a band of {band * abs(change):.3g}")
    outside = np.abs(v - final) > band * abs(change)
    outside &= t >= t_step
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= t.size:
        raise MeasurementError("the node had not settled by the end of the trace")
    return float(t[last + 1] - t_step)


def largest(values):
    """Name and value of the largest entry of a mapping of figures."""
    if not values:
        raise MeasurementError("no values to compare")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
    name = max(values, key=values.get)
    return name, values[name]
