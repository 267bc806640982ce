import numpy as np

from .errors import MeasurementError


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value traces differ in shape")
    if t.size < 4:
        raise MeasurementError("trace has fewer than 4 points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("trace holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, v


def harmonic(t, v, freq, t_end, periods, harmonic_number=1, points_per_period=64):
    """Amplitude and phase (degrees, cosine reference) of one harmonic.

    The window is a whole number of periods ending at t_end, so the
    fundamental of a periodic signal leaks into no other bin.
    """
    t, v = _check_trace(t, v)
    if not (freq > 0 and periods >= 1):
        raise MeasurementError("frequency and period count must be positive")
    t_start = t_end - periods / freq
    if t_start < t[0] - 1e-18 or t_end > t[-1] + 1e-18:
        raise MeasurementError(
            f"window {t_start:.4g}..{t_end:.4g} s lies outside the trace {t[0]:.4g}..{t[-1]:.4g} s")
    count = int(periods * points_per_period)
    grid = t_start + np.arange(count) * (t_end - t_start) / count
    samples = np.interp(grid, t, v)
    omega = 2 * np.pi * harmonic_number * freq
    phasor = 2.0 / count * np.sum(samples * np.exp(-1j * omega * grid))
    return float(abs(phasor)), float(np.degrees(np.angle(phasor)))


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude into a resistor, in dBm."""
    if not (amplitude > 0 and np.isfinite(amplitude)):
        raise MeasurementError(f"amplitude {amplitude} is not a positive number")
    return float(10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3))


def wrap_degrees(angle):
    return float((angle + 180.0) % 360.0 - 180.0)


def largest_tone(t, v, t_start, t_end, f_low, f_high, pad=8):
    """Peak amplitude and frequency of the largest tone in f_low..f_high over a window.

    The window is detrended and Hann-weighted, so bias drift and the DC level
    do not leak into the band; zero padding keeps the scalloping loss small.
    """
    t, v = _check_trace(t, v)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasurementError(f"window {t_start:.4g}..{t_end:.4g} s lies outside the trace")
    span = t_end - t_start
    if f_low < 2.5 / span:
        raise MeasurementError("window too short to resolve the lowest frequency")
    count = max(256, int(np.ceil(span * f_high * 8)))
    grid = t_start + np.arange(count) * span / count
    samples = np.interp(grid, t, v)
    samples = samples - np.polyval(np.polyfit(grid - t_start, samples, 2), grid - t_start)
    window = np.hanning(count)
    spectrum = np.fft.rfft(samples * window, n=pad * count)
    freq = np.fft.rfftfreq(pad * count, span / count)
    band = (freq >= f_low) & (freq <= f_high)
    if not band.any():
        raise MeasurementError("no frequency bin in the band")
    amplitude = 2 * np.abs(spectrum[band]) / window.sum()
    i = int(np.argmax(amplitude))
    return float(amplitude[i]), float(freq[band][i])
