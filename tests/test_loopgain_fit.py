import numpy as np
import pytest

from pa60meas.errors import MeasurementError
from pa60meas.loopgain import fit_step, loop_gain_from_fits

F0 = 60e9
PERIOD = 1 / F0
TAU_OPEN = 0.18e-9
T_ON = 1.2e-9
WINDOW = 3e-9


def uneven_time(stop=5e-9, points=20000, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def loop_response(t, gain, closed, amplitude=1e-3, ripple=2e-4, drift=0.3e6):
    """Emitter of a first-order positive-feedback loop after a current step at T_ON, on rf ripple and a drift."""
    s = np.clip(t - T_ON, 0.0, None)
    if not closed:
        step = -np.expm1(-s / TAU_OPEN)
    elif gain == 1:
        step = s / TAU_OPEN
    else:
        rate = (1 - gain) / TAU_OPEN
        step = -np.expm1(-rate * s) / (rate * TAU_OPEN)
    return 0.9 + amplitude * step + ripple * np.sin(2 * np.pi * F0 * t) + drift * t


def read_gain(gain, **kwargs):
    t = uneven_time()
    opened = fit_step(t, loop_response(t, gain, False, **kwargs), T_ON, WINDOW, PERIOD)
    closed = fit_step(t, loop_response(t, gain, True, **kwargs), T_ON, WINDOW, PERIOD)
    return loop_gain_from_fits(opened, closed), opened, closed


@pytest.mark.parametrize("gain", [0.5, 0.8, 0.95])
def test_first_order_loops_read_within_003(gain):
    measured, opened, closed = read_gain(gain)
    assert measured == pytest.approx(gain, abs=0.03)
    assert opened["tau"] == pytest.approx(TAU_OPEN, rel=0.02)
    assert closed["tau"] == pytest.approx(TAU_OPEN / (1 - gain), rel=0.1)


def test_a_loop_that_holds_or_grows_reads_one_or_more():
    assert read_gain(1.0)[0] == pytest.approx(1.0, abs=0.03)
    assert read_gain(1.2)[0] == pytest.approx(1.2, abs=0.03)


def test_falling_steps_read_the_same_gain():
    measured, opened, _ = read_gain(0.8, amplitude=-1e-3, drift=-0.3e6)
    assert measured == pytest.approx(0.8, abs=0.03)
    assert opened["amplitude"] == pytest.approx(-1e-3, rel=0.02)


def test_amplitude_and_drift_are_read():
    _, opened, _ = read_gain(0.5, amplitude=2e-3)
    assert opened["amplitude"] == pytest.approx(2e-3, rel=0.02)
    assert opened["drift"] == pytest.approx(0.3e6, rel=0.05)


def test_swapped_closed_response_fails():
    t = uneven_time()
    opened = fit_step(t, loop_response(t, 0.5, False), T_ON, WINDOW, PERIOD)
    closed = fit_step(t, loop_response(t, 0.5, True, amplitude=-1e-3), T_ON, WINDOW, PERIOD)
    with pytest.raises(MeasurementError):
        loop_gain_from_fits(opened, closed)


def test_open_and_closed_swapped_reads_negative_gain():
    t = uneven_time()
    opened = fit_step(t, loop_response(t, 0.5, False), T_ON, WINDOW, PERIOD)
    closed = fit_step(t, loop_response(t, 0.5, True), T_ON, WINDOW, PERIOD)
    assert loop_gain_from_fits(closed, opened) == pytest.approx(-1.0, abs=0.05)


def test_response_that_is_not_first_order_fails():
    t = uneven_time()
    opened = fit_step(t, loop_response(t, 0.5, False), T_ON, WINDOW, PERIOD)
    ringing = loop_response(t, 0.5, True) + 1e-3 * np.sin(2 * np.pi * 2e9 * np.clip(t - T_ON, 0, None))
    closed = fit_step(t, ringing, T_ON, WINDOW, PERIOD)
    with pytest.raises(MeasurementError):
        loop_gain_from_fits(opened, closed)


@pytest.mark.parametrize("bad", ["nan", "short", "reverse", "window"])
def test_garbled_or_short_trace_fails(bad):
    t = uneven_time()
    v = loop_response(t, 0.5, True)
    window = WINDOW
    if bad == "nan":
        v[100] = np.nan
    elif bad == "short":
        t, v = t[t < 3e-9], v[t < 3e-9]
    elif bad == "reverse":
        t = t[::-1]
    else:
        window = 3 * PERIOD
    with pytest.raises(MeasurementError):
        fit_step(t, v, T_ON, window, PERIOD)
