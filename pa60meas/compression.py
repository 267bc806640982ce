import math

from .errors import MeasurementError


def one_db_point(gain_at, pin_low, pin_high, small_signal_gain, tolerance=0.02, max_steps=12, known=None,
                 accept_known_end=False):
    """Input power where gain_at(pin) is 1 dB below the small-signal gain.

    gain_at returns (gain_db, pout_dbm). The bracket must hold the point:
    less than 1 dB of compression at pin_low and more at pin_high. known
    gives what gain_at returned at the two ends, ((gain, pout) at pin_low,
    (gain, pout) at pin_high), when a sweep has already measured them. With
    accept_known_end, a known end already within the tolerance is the answer,
    with no step; only for a narrow bracket, since the point is then
    interpolated between its ends. Returns (pin_dbm, pout_dbm, steps).
    """
    if not (math.isfinite(small_signal_gain) and math.isfinite(pin_low) and math.isfinite(pin_high)):
        raise MeasurementError("small-signal gain and bracket must be finite")
    if not pin_low < pin_high:
        raise MeasurementError(f"bracket {pin_low}..{pin_high} dBm is empty")

    def drop(pin):
        gain, pout = gain_at(pin)
        if not (math.isfinite(gain) and math.isfinite(pout)):
            raise MeasurementError(f"gain at {pin:.2f} dBm input is not a number")
        return small_signal_gain - gain, pout

    if known is None:
        drop_low, _ = drop(pin_low)
        drop_high, _ = drop(pin_high)
        ends = []
    else:
        try:
            (gain_low, pout_low), (gain_high, pout_high) = known
        except (TypeError, ValueError):
            raise MeasurementError("known must hold (gain, pout) at each end of the bracket") from None
        if not all(math.isfinite(value) for value in (gain_low, pout_low, gain_high, pout_high)):
            raise MeasurementError("the known ends of the bracket are not numbers")
        drop_low, drop_high = small_signal_gain - gain_low, small_signal_gain - gain_high
        ends = [(abs(drop_low - 1.0), pin_low, pout_low), (abs(drop_high - 1.0), pin_high, pout_high)]
    if not drop_low < 1.0:
        raise MeasurementError(f"already {drop_low:.2f} dB compressed at {pin_low} dBm input")
    if not drop_high > 1.0:
        raise MeasurementError(f"only {drop_high:.2f} dB compressed at {pin_high} dBm input")
    within = [end for end in ends if end[0] <= tolerance] if accept_known_end else []
    if within:
        _, pin, pout = min(within)
        return pin, pout, 0
    for step in range(1, max_steps + 1):
        # interpolate on the compression curve, fall back to halving
        pin = pin_low + (1.0 - drop_low) * (pin_high - pin_low) / (drop_high - drop_low)
        if not pin_low < pin < pin_high:
            pin = 0.5 * (pin_low + pin_high)
        if pin_high - pin_low > 0.5 and step % 2 == 0:
            pin = 0.5 * (pin_low + pin_high)
        drop_mid, pout_mid = drop(pin)
        if abs(drop_mid - 1.0) <= tolerance:
            return pin, pout_mid, step
        if drop_mid < 1.0:
            pin_low, drop_low = pin, drop_mid
        else:
            pin_high, drop_high = pin, drop_mid
    raise MeasurementError(f"no 1 dB point within {tolerance} dB after {max_steps} steps")


def at_compression(trials, small_signal_gain, target=1.0):
    """Input and output power where the gain is target dB below small-signal, from measured trials.

    trials holds (pin_dbm, gain_db, pout_dbm) in any order. The point is interpolated linearly in
    compression between the nearest trial on each side of target, so a search that stopped within
    its tolerance still reports the point itself.
    """
    points = []
    for pin, gain, pout in trials:
        if not all(math.isfinite(value) for value in (pin, gain, pout)):
            raise MeasurementError(f"trial at {pin} dBm input is not a number")
        points.append((small_signal_gain - gain, pin, pout))
    if not math.isfinite(small_signal_gain):
        raise MeasurementError("small-signal gain is not a number")
    below = [point for point in points if point[0] <= target]
    above = [point for point in points if point[0] > target]
    if not below or not above:
        raise MeasurementError(f"the trials do not hold {target} dB of compression between them")
    low = max(below, key=lambda point: (point[0], point[1]))
    high = min(above, key=lambda point: (point[0], -point[1]))
    share = (target - low[0]) / (high[0] - low[0])
    return low[1] + share * (high[1] - low[1]), low[2] + share * (high[2] - low[2])


def at_output(trials, target, reach):
    """Figures at an output power, read linearly from the two trials nearest to it.

    trials holds (pout_dbm, figures) pairs, figures a dict of name to number, in any order. The
    nearer of the two must lie within reach dB of target, so that the line is read over a short
    extension at most. Returns a dict of the same names.
    """
    points = []
    for pout, figures in trials:
        values = [pout] + list(figures.values())
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise MeasurementError(f"trial at {pout} dBm output is not a number")
        points.append((abs(pout - target), pout, figures))
    if len(points) < 2:
        raise MeasurementError("two trials are needed to read a figure at an output power")
    if not (math.isfinite(target) and reach > 0):
        raise MeasurementError("target and reach must be finite, reach positive")
    points.sort(key=lambda point: point[0])
    (distance, p0, f0), (_, p1, f1) = points[:2]
    if distance > reach:
        raise MeasurementError(f"the nearest trial is {distance:.3f} dB from {target} dBm, more than {reach}")
    if p0 == p1 or set(f0) != set(f1):
        raise MeasurementError("the two nearest trials have one output power or different figures")
    share = (target - p0) / (p1 - p0)
    return {name: f0[name] + share * (f1[name] - f0[name]) for name in f0}
