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


def blackman_harris(count):
    """Four-term Blackman-Harris weights in periodic form, sidelobes 92 dB down and a main lobe 4 bins a side."""
    x = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def cubic_resample(t, v, grid):
    """Values at grid from the Lagrange cubic through the four trace points around each."""
    first = np.clip(np.searchsorted(t, grid, side="right") - 2, 0, t.size - 4)
    out = np.zeros(grid.shape)
    for j in range(4):
        term = v[first + j]
        for m in range(4):
            if m != j:
                term = term * (grid - t[first + m]) / (t[first + j] - t[first + m])
        out += term
    return out


def spur_dbc(t, v, freq, t_end, periods, f_low, f_high, guard, points_per_period=64, pad=8):
    """Largest tone in f_low..f_high away from every harmonic of freq, in dB against the fundamental.

    The window is a whole number of periods ending at t_end. Bins within guard of a harmonic, DC
    included, are left out, so guard must cover the main lobe of the window. Returns the level in
    dBc and the frequency of that tone.
    """
    t, v = _check_trace(t, v)
    if not (freq > 0 and periods >= 1 and guard > 0):
        raise MeasurementError("frequency, period count and guard must be positive")
    span = periods / freq
    if guard < 4 / span:
        raise MeasurementError(f"guard {guard / 1e9:.3g} GHz lies inside the window's main lobe, "
                               f"{4 / span / 1e9:.3g} GHz either side")
    if not 0 < f_low < f_high < points_per_period * freq / 2:
        raise MeasurementError(f"band {f_low:.4g}..{f_high:.4g} Hz is empty or above half the sampling rate")
    t_start = t_end - span
    if t_start < t[0] - 1e-18 or t_end > t[-1] + 1e-18:
        raise MeasurementError(
            f"window {t_start:.4g}..{t_end:.4g} s lies outside the trace {t[0]:.4g}..{t[-1]:.4g} s")
    inside = t[(t >= t_start) & (t <= t_end)]
    if inside.size < 2 or max(np.diff(inside).max(), inside[0] - t_start, t_end - inside[-1]) > 1 / (8 * f_high):
        raise MeasurementError(f"the trace has fewer than 8 points a period at {f_high / 1e9:.4g} GHz in the window")

    # Linear interpolation of a 0.25 ps trace onto another grid leaves beat tones near -70 dBc, so the
    # trace is resampled with cubics. At a whole number of points a period, harmonics beyond half the
    # sampling rate fold onto harmonics.
    count = int(round(periods * points_per_period))
    grid = t_start + np.arange(count) * span / count
    samples = cubic_resample(t, v, grid)
    window = blackman_harris(count)
    samples = samples - np.sum(samples * window) / window.sum()
    spectrum = np.fft.rfft(samples * window, n=pad * count)
    freqs = np.fft.rfftfreq(pad * count, span / count)
    amplitude = 2 * np.abs(spectrum) / window.sum()

    fundamental = amplitude[np.abs(freqs - freq) <= guard].max()
    if not fundamental > 0:
        raise MeasurementError("no fundamental in the window")
    offset = np.abs(freqs - freq * np.round(freqs / freq))
    band = (freqs >= f_low) & (freqs <= f_high) & (offset > guard)
    if not band.any():
        raise MeasurementError("no frequency bin in the band away from the harmonics")
    i = int(np.argmax(amplitude[band]))
    return float(20 * np.log10(amplitude[band][i] / fundamental)), float(freqs[band][i])
