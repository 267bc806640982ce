from .fourier import MeasurementError


def loop_gain(injected_step, total_step):
    """Loop gain of a positive-feedback bias loop from a current step.

    A step injected into the reference node grows to injected / (1 - T)
    in the reference device, so T = 1 - injected / total.
    """
    if injected_step == 0:
        raise MeasurementError("injected step is zero")
    ratio = total_step / injected_step
    if ratio <= 0:
        raise MeasurementError("reference current moved against the injected step")
    return 1.0 - 1.0 / ratio


def settling_time(t, v, t_step, band=0.1):
    """Time after t_step until v stays within band of its final change."""
    import numpy as np
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or t.shape != v.shape:
        raise MeasurementError("trace too short or misshapen")
    if not t[0] < t_step < t[-1]:
        raise MeasurementError("step lies outside the trace")
    before = np.interp(t_step, t, v)
    final = v[-1]
    change = final - before
    if change == 0:
        raise MeasurementError("the node did not move")
    tail = v[t >= t[-1] - 0.2 * (t[-1] - t_step)]
    if np.ptp(tail) > 0.5 * band * abs(change):
        raise MeasurementError("the node had not settled by the end of the trace")
    outside = np.abs(v - final) > band * abs(change)
    outside &= t >= t_step
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= t.size:
        raise MeasurementError("the node had not settled by the end of the trace")
    return float(t[last + 1] - t_step)
