import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pa60meas.errors import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "lines_rf.py"
spec = importlib.util.spec_from_file_location("lines_rf", SCRIPT)
lines_rf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lines_rf)

FREQ = np.linspace(30e9, 90e9, 241)


def bump(center, top, width=5e9):
    return top - ((FREQ - center) / width) ** 2


def test_peak_between_samples():
    freq, gain = lines_rf.gain_peak(FREQ, bump(55.1e9, 22.4))
    assert freq == pytest.approx(55.1e9, abs=1e6)
    assert gain == pytest.approx(22.4, abs=1e-9)


@pytest.mark.parametrize("low, high, expected", [(18.0, 19.0, 70e9), (19.0, 18.0, 50e9)])
def test_higher_of_two_peaks(low, high, expected):
    gain = np.maximum(bump(50e9, low, 2e9), bump(70e9, high, 2e9))
    freq, peak = lines_rf.gain_peak(FREQ, gain)
    assert freq == pytest.approx(expected, abs=1e6)
    assert peak == pytest.approx(max(low, high), abs=1e-9)


def test_peak_outside_the_band_is_ignored():
    gain = np.maximum(bump(85e9, 30.0, 1e9), bump(60e9, 20.0, 2e9))
    freq, peak = lines_rf.gain_peak(FREQ, gain)
    assert freq == pytest.approx(60e9, abs=1e6)
    assert peak == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("gain", [FREQ / 1e9, -FREQ / 1e9, bump(38e9, 25.0)])
def test_largest_on_the_band_edge_fails(gain):
    with pytest.raises(MeasurementError, match="no peak"):
        lines_rf.gain_peak(FREQ, gain)


def test_garbled_sweeps_fail():
    gain = bump(55e9, 22.0)
    holed = gain.copy()
    holed[100] = np.nan
    with pytest.raises(MeasurementError):
        lines_rf.gain_peak(FREQ, holed)
    with pytest.raises(MeasurementError):
        lines_rf.gain_peak(FREQ, gain[:-1])
    with pytest.raises(MeasurementError):
        lines_rf.gain_peak(FREQ[::-1], gain)
    with pytest.raises(MeasurementError):
        lines_rf.gain_peak([], [])
    with pytest.raises(MeasurementError):
        lines_rf.gain_peak(FREQ[:20], gain[:20])
