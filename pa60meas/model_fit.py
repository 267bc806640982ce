import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def _finite(name, *arrays):
    out = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != out[0].shape for array in out) or out[0].ndim != 1:
        raise MeasurementError(f"{name}: inputs differ in shape")
    if not all(np.all(np.isfinite(array)) for array in out):
        raise MeasurementError(f"{name}: an input is not a number")
    return out


def rapp(amplitude, gain, saturation, smoothness):
    """Rapp limiter: a_out = g a / (1 + (g a / a_sat)^(2p))^(1/(2p))."""
    drive = gain * np.asarray(amplitude, dtype=float)
    return drive / (1 + (drive / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def least_squares(residual, start, lower, upper, iterations=300):
    """Levenberg-Marquardt within box bounds, with a forward-difference Jacobian."""
    x = np.clip(np.asarray(start, dtype=float), lower, upper)
    lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-7 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e10:
            trial = np.clip(x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient),
                            lower, upper)
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                x, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    if not np.isfinite(cost):
        raise MeasurementError("the fit did not reach a finite residual")
    return x, math.sqrt(cost / r.size)


def _best_fit(residual, starts, lower, upper):
    best = None
    for start in starts:
        try:
            x, rms = least_squares(residual, start, lower, upper)
        except (MeasurementError, np.linalg.LinAlgError, FloatingPointError):
            continue
        if best is None or rms < best[1]:
            best = (x, rms)
    if best is None:
        raise MeasurementError("no start of the fit reached a finite residual")
    return best


def _stage_data(name, amplitude_in, shift, amplitude_out, least):
    a_in, bias, a_out = _finite(name, amplitude_in, shift, amplitude_out)
    if a_in.size < least or np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasurementError(f"{name} needs at least {least} positive amplitudes")
    order = np.argsort(a_in)
    return a_in, bias, a_out, a_out[order[0]] / a_in[order[0]]


def fit_rapp(amplitude_in, amplitude_out):
    """Gain, saturation amplitude and smoothness of a Rapp stage, fitted in dB; and the rms error in dB."""
    a_in, _, a_out, gain0 = _stage_data("Rapp fit", amplitude_in, np.zeros(len(amplitude_in)), amplitude_out, 4)

    def residual(x):
        return 20 * np.log10(rapp(a_in, math.exp(x[0]), math.exp(x[1]), x[2]) / a_out)

    starts = [[math.log(gain0), math.log(k * a_out.max()), p] for k in (1.2, 3.0) for p in (0.5, 1.0, 3.0)]
    x, rms = _best_fit(residual, starts, [math.log(gain0) - 3, math.log(0.1 * a_out.max()), 0.2],
                       [math.log(gain0) + 3, math.log(100 * a_out.max()), 10.0])
    return {"gain": math.exp(x[0]), "saturation": math.exp(x[1]), "smoothness": float(x[2]), "rms_db": rms}


DRIVER_KEYS = ("gain", "saturation", "smoothness", "expansion", "expansion_knee", "gain_slope")


def driver_amplitude(amplitude, shift, gain, saturation, smoothness, expansion, expansion_knee, gain_slope):
    """a_d = rapp(a; g exp(k dv), a_sat, p) (1 + e u / (1 + u)), u = (a / a_e)^2.

    The expansion is the driver's gain rising before it compresses, and dv, the output pair's bias
    shift, loads the interstage.
    """
    u = (np.asarray(amplitude, dtype=float) / expansion_knee) ** 2
    return rapp(amplitude, gain * np.exp(gain_slope * np.asarray(shift)), saturation, smoothness) \
        * (1 + expansion * u / (1 + u))


def fit_driver(amplitude_in, shift, amplitude_out):
    """Parameters of driver_amplitude fitted in dB over every start of a small grid, and the rms error in dB."""
    a_in, bias, a_out, gain0 = _stage_data("driver fit", amplitude_in, shift, amplitude_out, 8)

    def residual(x):
        return 20 * np.log10(driver_amplitude(a_in, bias, math.exp(x[0]), math.exp(x[1]), x[2], x[3],
                                              math.exp(x[4]), x[5]) / a_out)

    starts = [[math.log(gain0), math.log(k * a_out.max()), p, e, math.log(f * a_in.max()), 0.0]
              for k in (1.0, 2.0, 4.0) for p in (1.0, 2.0, 4.0) for e in (0.05, 0.2) for f in (0.1, 0.3)]
    x, rms = _best_fit(residual, starts,
                       [math.log(gain0) - 3, math.log(0.1 * a_out.max()), 0.2, -0.5, math.log(a_in.min()), -100.0],
                       [math.log(gain0) + 3, math.log(100 * a_out.max()), 10.0, 1.0, math.log(10 * a_in.max()), 100.0])
    values = [math.exp(x[0]), math.exp(x[1]), x[2], x[3], math.exp(x[4]), x[5]]
    return dict(zip(DRIVER_KEYS, (float(v) for v in values)), rms_db=rms)


PAIR_KEYS = ("gain", "knee", "smoothness", "slope", "gain_slope", "knee_slope", "saturation", "hardness")


def pair_amplitude(amplitude, shift, gain, knee, smoothness, slope, gain_slope, knee_slope, saturation, hardness):
    """a_out = rapp(a_k; 1, a_sat, h) with a_k = g v / (1 + (g v / a_knee)^(2p))^(q/(2p)).

    Past its knee the gain falls as v^-q (the current-limited pair), and the Rapp limiter then clips
    the collector swing. Gain and knee grow as exp(k dv) with the bias shift dv.
    """
    shift = np.asarray(shift, dtype=float)
    g = gain * np.exp(gain_slope * shift)
    k = knee * np.exp(knee_slope * shift)
    drive = g * np.asarray(amplitude, dtype=float)
    limited = drive / (1 + (drive / k) ** (2 * smoothness)) ** (slope / (2 * smoothness))
    return rapp(limited, 1.0, saturation, hardness)


def fit_pair(amplitude_in, shift, amplitude_out, knee_slope):
    """Parameters of pair_amplitude fitted in dB over every start of a small grid, and the rms error in dB.

    The knee's bias slope is given, not fitted, because a staircase with the loop closed and one with
    it open shift the bias together with the drive and leave it undetermined.
    """
    a_in, bias, a_out, gain0 = _stage_data("output pair fit", amplitude_in, shift, amplitude_out, 10)
    if not math.isfinite(knee_slope):
        raise MeasurementError("the knee's bias slope is not a number")

    def residual(x):
        return 20 * np.log10(pair_amplitude(a_in, bias, math.exp(x[0]), math.exp(x[1]), x[2], x[3], x[4], knee_slope,
                                            math.exp(x[5]), x[6]) / a_out)

    top = a_out.max()
    starts = [[math.log(gain0), math.log(k * top), p, q, 5.0, math.log(f * top), h]
              for k in (0.3, 1.0) for p in (0.5, 1.0, 2.0) for q in (0.3, 0.6) for f in (1.0, 1.3) for h in (2.0, 6.0)]
    x, rms = _best_fit(residual, starts,
                       [math.log(gain0) - 3, math.log(0.01 * top), 0.2, 0.05, -100.0, math.log(0.5 * top), 0.5],
                       [math.log(gain0) + 3, math.log(100 * top), 10.0, 1.0, 100.0, math.log(10 * top), 20.0])
    values = [math.exp(x[0]), math.exp(x[1]), x[2], x[3], x[4], knee_slope, math.exp(x[5]), x[6]]
    return dict(zip(PAIR_KEYS, (float(v) for v in values)), rms_db=rms)


def fit_even(x, y, scale, constant=False, orders=(2, 4, 6), shift=None):
    """Least-squares c_k of y = c_0 + sum c_k (x / scale)^k over the given even orders, + c_s shift if given.

    Coefficients come in that order: c_0 if constant, each order's, then c_s.
    """
    x, y = _finite("even polynomial fit", x, y)
    if not scale > 0:
        raise MeasurementError("even polynomial fit needs a positive scale")
    columns = ([np.ones_like(x)] if constant else []) + [(x / scale) ** order for order in orders]
    if shift is not None:
        columns.append(_finite("even polynomial fit", x, shift)[1])
    if x.size < len(columns):
        raise MeasurementError(f"even polynomial fit needs at least {len(columns)} points")
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))
    return [float(c) for c in coefficients], rms


def even_value(x, scale, coefficients, orders=(2, 4, 6)):
    """sum c_k r^k with r = x / scale held at 1 beyond the fitted range, as the model evaluates it."""
    r = np.minimum(np.asarray(x, dtype=float) / scale, 1.0)
    return sum(c * r ** order for c, order in zip(coefficients, orders))


def fit_codes(codes, values, reference):
    """Quadratic in (code - reference) through the values at each code: [c0, c1, c2]."""
    codes, values = _finite("code fit", codes, values)
    if np.unique(codes).size < 3:
        raise MeasurementError("code fit needs three distinct codes")
    offset = codes - reference
    coefficients, *_ = np.linalg.lstsq(np.column_stack((np.ones_like(offset), offset, offset ** 2)), values,
                                       rcond=None)
    return [float(c) for c in coefficients]


def compression_point(pin_dbm, pout_dbm, target=1.0):
    """Input and output power where the gain first falls target dB below the gain at the lowest drive."""
    pin, pout = _finite("compression point", pin_dbm, pout_dbm)
    if pin.size < 3 or np.any(np.diff(pin) <= 0):
        raise MeasurementError("compression point needs a rising drive sweep of at least 3 points")
    drop = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.flatnonzero(drop > target)
    if beyond.size == 0:
        raise MeasurementError(f"the sweep never compresses by {target} dB")
    k = int(beyond[0])
    share = (target - drop[k - 1]) / (drop[k] - drop[k - 1])
    return (float(pin[k - 1] + share * (pin[k] - pin[k - 1])),
            float(pout[k - 1] + share * (pout[k] - pout[k - 1])))


def am_pm_deg(pin_dbm, phase_deg, at_dbm, reference_dbm):
    """Phase at one drive less the phase at a reference drive, interpolated on the sweep."""
    pin, phase = _finite("AM-PM", pin_dbm, phase_deg)
    if pin.size < 2 or np.any(np.diff(pin) <= 0):
        raise MeasurementError("AM-PM needs a rising drive sweep")
    for level in (at_dbm, reference_dbm):
        if not pin[0] <= level <= pin[-1]:
            raise MeasurementError(f"{level} dBm lies outside the sweep")
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    return float(np.interp(at_dbm, pin, unwrapped) - np.interp(reference_dbm, pin, unwrapped))


def tone_amplitudes(t, samples, frequencies):
    """Amplitude of each tone over a window of uniform samples holding whole periods of every tone.

    Real samples give the peak of a cosine (twice the phasor); complex envelope samples give the
    magnitude of each exponential.
    """
    t = np.asarray(t, dtype=float)
    samples = np.asarray(samples)
    if t.ndim != 1 or t.shape != samples.shape or t.size < 8:
        raise MeasurementError("two-tone window needs at least 8 samples and matching times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(samples))):
        raise MeasurementError("two-tone window holds a non-finite value")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("two-tone samples are not uniform in time")
    span = t.size * step.mean()
    scale = 1.0 if np.iscomplexobj(samples) else 2.0
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) == 0:
            raise MeasurementError(f"the window does not hold whole periods of {frequency:g}")
        amplitudes.append(scale * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * t))))
    return amplitudes


def oip3_db(fundamental_db, product_db):
    """Output intercept from the lower and upper tones and their third-order products, the worse side.

    fundamental_db and product_db hold (lower, upper) tone powers in dB; the lower product lies at
    2 f_low - f_high next to the lower tone. Returns the intercept and the side it came from.
    """
    values = [float(v) for v in (*fundamental_db, *product_db)]
    if len(values) != 4 or not all(math.isfinite(v) for v in values):
        raise MeasurementError("OIP3 needs two finite tone powers and two finite product powers")
    sides = {"lower": values[0] + (values[0] - values[2]) / 2, "upper": values[1] + (values[1] - values[3]) / 2}
    side = min(sides, key=sides.get)
    return sides[side], side


def read_table(path, columns, kind="model"):
    """Named columns of a plain text table whose first line is '# name name ...'."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing {kind} table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasurementError(f"{kind} table {path} has no header line")
    header = lines[0][1:].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{kind} table {path} lacks columns: {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{kind} table {path}, line {number}: {len(words)} fields, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{kind} table {path}, line {number}: not a number") from None
    if not rows:
        raise MeasurementError(f"{kind} table {path} holds no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{kind} table {path} holds a non-finite value")
    return {name: data[:, header.index(name)] for name in columns}
