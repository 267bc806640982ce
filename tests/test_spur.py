import numpy as np
import pytest

from pa60meas.errors import MeasurementError
from pa60meas.fourier import spur_dbc

F0 = 60e9
T_END = 1.6e-9
CARRIER = 0.63


def trace_time(step=0.25e-12, seed=4):
    """Steps of 0.25 ps with a tenth of them shortened, as after the solver rejects a step."""
    rng = np.random.default_rng(seed)
    steps = np.full(2 * int(T_END / step), step)
    short = rng.random(steps.size) < 0.1
    steps[short] *= rng.uniform(0.2, 0.9, short.sum())
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < T_END - 0.01 * step], T_END)


def amplifier_output(t, tones=()):
    """A compressed 60 GHz carrier with its harmonics, a settling envelope and DC drift, plus tones (dBc, Hz)."""
    envelope = CARRIER * (1 + 0.03 * np.exp(-t / 0.6e-9))
    v = 0.01 * np.exp(-t / 0.6e-9)
    for number, dbc, phase in ((1, 0, 0.3), (2, -22, 1.0), (3, -30, 2.0), (4, -45, 0.5), (5, -50, 1.5)):
        v = v + envelope * 10 ** (dbc / 20) * np.cos(2 * np.pi * number * F0 * t + phase)
    for dbc, freq in tones:
        v = v + CARRIER * 10 ** (dbc / 20) * np.cos(2 * np.pi * freq * t + 0.7)
    return v


def read(t, v, **kwargs):
    return spur_dbc(t, v, F0, T_END, 30, 10e9, 170e9, 10e9, **kwargs)


@pytest.mark.parametrize("dbc, freq", [(-55.0, 37.3e9), (-62.0, 97.0e9), (-58.0, 151.5e9)])
def test_known_tone_beside_the_carrier(dbc, freq):
    t = trace_time()
    level, found = read(t, amplifier_output(t, [(dbc, freq)]))
    assert level == pytest.approx(dbc, abs=1.0)
    assert found == pytest.approx(freq, abs=0.3e9)


@pytest.mark.parametrize("first, second, expected", [(-52.0, -64.0, 40e9), (-64.0, -52.0, 100e9)])
def test_larger_of_two_tones_in_both_orders(first, second, expected):
    t = trace_time()
    level, found = read(t, amplifier_output(t, [(first, 40e9), (second, 100e9)]))
    assert level == pytest.approx(-52.0, abs=1.0)
    assert found == pytest.approx(expected, abs=0.3e9)


@pytest.mark.parametrize("t", [trace_time(), np.arange(0.0, T_END + 1e-16, 0.25e-12)])
def test_harmonics_alone_read_far_down(t):
    level, _ = read(t, amplifier_output(t))
    assert level < -85


def test_tones_in_a_guard_or_outside_the_band_are_left_out():
    t = trace_time()
    level, _ = read(t, amplifier_output(t, [(-30.0, 61e9), (-30.0, 119e9), (-30.0, 1e9), (-30.0, 200e9)]))
    assert level < -85


def test_missing_short_or_garbled_trace_fails():
    t = trace_time()
    v = amplifier_output(t)
    with pytest.raises(MeasurementError):
        read(np.array([]), np.array([]))
    with pytest.raises(MeasurementError):
        read(t[t > 1.2e-9], v[t > 1.2e-9])
    with pytest.raises(MeasurementError):
        read(t[:-1], v)
    garbled = v.copy()
    garbled[-100] = np.nan
    with pytest.raises(MeasurementError):
        read(t, garbled)
    coarse = np.arange(0.0, T_END + 1e-12, 1e-12)
    with pytest.raises(MeasurementError):
        read(coarse, amplifier_output(coarse))


def test_guard_inside_the_main_lobe_fails():
    t = trace_time()
    with pytest.raises(MeasurementError):
        spur_dbc(t, amplifier_output(t), F0, T_END, 30, 10e9, 170e9, 5e9)
    with pytest.raises(MeasurementError):
        spur_dbc(t, amplifier_output(t), F0, T_END, 30, 10e9, 2000e9, 10e9)
