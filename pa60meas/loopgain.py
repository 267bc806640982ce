import math

import numpy as np

from .errors import MeasurementError
from .fourier import _check_trace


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


def _step_basis(s, rate):
    if rate == 0:
        return s
    return -np.expm1(-rate * s)


def _fit_at_rate(s, y, rate):
    basis = _step_basis(s, rate)
    norm = float(np.sum(basis * basis))
    if norm == 0:
        return 0.0, np.inf
    amplitude = float(np.sum(basis * y)) / norm
    residual = y - amplitude * basis
    return amplitude, float(np.sum(residual * residual))


def fit_step(t, v, t_on, window, period, lead=0.5e-9, drift=True):
    """First-order fit to the period-averaged response of v to a current step at t_on.

    The baseline, and with drift its slope, come from a straight line through the lead before
    the step and are carried across the window. The response above that line is fitted as
    a (1 - exp(-r s)) with s = t - t_on, leaving out the first period, which the average smears
    across the edge. The rate r may be zero or negative, as a loop that holds or grows on its
    own gives. Returns the amplitude a, the rate r in 1/s, the time constant 1/r, the baseline
    and its slope, the initial slope a r of the response, and the fit's rms residual as a share of a.
    """
    t, v = _check_trace(t, v)
    if not (window > 4 * period > 0 and lead > 4 * period):
        raise MeasurementError("the lead and the fitting window must each span more than four periods")
    if not (t[0] <= t_on - lead - period and t_on + window + period <= t[-1] + 1e-18):
        raise MeasurementError(f"fitting window {t_on - lead:.4g}..{t_on + window:.4g} s lies outside the trace")
    keep = (t >= t_on - lead - period) & (t <= t_on + window + period)
    centres, means = period_average(t[keep], v[keep], period)
    s_all = centres - t_on

    before = (s_all >= -lead) & (s_all <= -period / 2)
    if drift:
        slope, baseline = np.polyfit(s_all[before], means[before], 1)
    else:
        slope, baseline = 0.0, float(np.mean(means[before]))
    # four averaged points a period are plenty for a response that is slow against the carrier
    inside = np.flatnonzero((s_all >= period) & (s_all <= window))[::16]
    s = s_all[inside]
    y = means[inside] - baseline - slope * s
    if s.size < 16:
        raise MeasurementError("too few averaged points in the fitting window")

    # coarse grid of rates, from growth through a held ramp to ten times the averaging limit
    span = s[-1]
    grid = np.concatenate((np.linspace(-10.0, 0.0, 101), np.geomspace(0.02, 10 * span / period, 400))) / span
    errors = [_fit_at_rate(s, y, rate)[1] for rate in grid]
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise MeasurementError("the step is faster than the period average resolves")
    if best == 0:
        raise MeasurementError("the response grows faster than the fit follows")
    low, high = grid[best - 1], grid[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _fit_at_rate(s, y, left)[1] < _fit_at_rate(s, y, right)[1]:
            high = right
        else:
            low = left
    rate = (low + high) / 2
    amplitude, error = _fit_at_rate(s, y, rate)
    if amplitude == 0 or not np.isfinite(amplitude):
        raise MeasurementError("the fitted step has no amplitude")
    return {
        "amplitude": amplitude,
        "rate": float(rate),
        "tau": float(1 / rate) if rate else math.inf,
        "initial_slope": float(amplitude * rate if rate else amplitude),
        "baseline": float(baseline),
        "drift": float(slope),
        "rms": float(np.sqrt(error / s.size) / abs(amplitude)),
    }

def loop_gain_from_fits(opened, closed, max_rms=0.05):
    """Loop gain T = 1 - r_closed / r_open of a first-order loop from its two fitted step responses.

    A closed-loop rate of zero or below reads T >= 1, a loop that holds or grows on its own.
    """
    for name, fit in (("open", opened), ("closed", closed)):
        if not all(math.isfinite(fit[key]) for key in ("amplitude", "rate", "rms")):
            raise MeasurementError(f"the {name}-loop fit is not a number")
        if fit["rms"] > max_rms:
            raise MeasurementError(f"the {name}-loop response is not first order: rms residual"
                                   f" {fit['rms']:.3f} of its amplitude")
    if opened["rate"] <= 0:
        raise MeasurementError("the open-loop response does not settle")
    if opened["initial_slope"] * closed["initial_slope"] <= 0:
        raise MeasurementError("the closed-loop response moved against the open-loop one")
    return 1.0 - closed["rate"] / opened["rate"]
