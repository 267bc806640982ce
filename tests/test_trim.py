import numpy as np
import pytest

from pa60meas.errors import MeasurementError
from pa60meas.trim import first_rise, read_code, window_mean


def test_first_rise_interpolates_the_edge():
    t = np.linspace(0, 10e-9, 11)
    v = np.where(t < 4e-9, 0.0, 1.2)
    v[4] = 0.3
    v[5] = 0.9
    assert first_rise(t, v, 0.6) == pytest.approx(4.5e-9)


def test_first_rise_ignores_a_falling_edge_and_finds_none():
    t = np.linspace(0, 10e-9, 11)
    assert first_rise(t, np.zeros(11), 0.6) is None
    with pytest.raises(MeasurementError):
        first_rise(t, np.full(11, 1.2), 0.6)


def test_window_mean_of_a_step():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert window_mean(t, y, 0.6e-6, 0.9e-6) == pytest.approx(3e-3)
    assert window_mean(t, y, 0.0, 1e-6) == pytest.approx(2e-3, rel=2e-3)


def test_window_mean_refuses_an_empty_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        window_mean(t, np.ones(11), 0.31e-6, 0.32e-6)
    with pytest.raises(MeasurementError):
        window_mean(t, np.ones(11), 0.5e-6, 0.4e-6)


def test_read_code_bit_order():
    assert read_code([1.2, 0, 0, 0, 0], 1.2) == 1
    assert read_code([0, 0, 0, 0, 1.2], 1.2) == 16
    assert read_code([1.19, 1.2, 0.01, 1.2, 0], 1.2) == 11


def test_read_code_fails_between_levels():
    with pytest.raises(MeasurementError):
        read_code([1.2, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(MeasurementError):
        read_code([1.2, float("nan"), 0, 0, 0], 1.2)
