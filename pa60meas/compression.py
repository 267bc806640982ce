from .fourier import MeasurementError


def one_db_point(gain_at, pin_low, pin_high, small_signal_gain, tolerance=0.02, max_steps=12):
    """Input power where gain_at(pin) is 1 dB below the small-signal gain.

    gain_at returns (gain_db, pout_dbm). The bracket must hold the point:
    less than 1 dB of compression at pin_low and more at pin_high.
    Returns (pin_dbm, pout_dbm, steps).
    """
    def drop(pin):
        gain, pout = gain_at(pin)
        return small_signal_gain - gain, pout

    drop_low, pout_low = drop(pin_low)
    drop_high, pout_high = drop(pin_high)
    if not drop_low < 1.0:
        raise MeasurementError(f"already {drop_low:.2f} dB compressed at {pin_low} dBm input")
    if not drop_high > 1.0:
        raise MeasurementError(f"only {drop_high:.2f} dB compressed at {pin_high} dBm input")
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
