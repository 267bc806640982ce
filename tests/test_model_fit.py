import math

import numpy as np
import pytest

from pa60meas import model_fit
from pa60meas.errors import MeasurementError
from pa60meas.fourier import power_dbm


def test_rapp_fit_recovers_a_known_stage():
    a_in = np.geomspace(1e-3, 0.6, 12)
    a_out = model_fit.rapp(a_in, 5.0, 0.8, 1.5)
    fit = model_fit.fit_rapp(a_in, a_out)
    assert fit["gain"] == pytest.approx(5.0, rel=0.02)
    assert fit["saturation"] == pytest.approx(0.8, rel=0.02)
    assert fit["smoothness"] == pytest.approx(1.5, rel=0.03)
    assert fit["rms_db"] < 0.01


def staircase_shift():
    return np.concatenate((np.linspace(0, 0.012, 10), np.linspace(-0.002, -0.03, 10)))


def test_driver_fit_recovers_a_known_stage():
    a_in = np.tile(np.geomspace(3e-3, 0.2, 10), 2)
    shift = staircase_shift()
    known = dict(gain=4.0, saturation=1.2, smoothness=1.5, expansion=0.08, expansion_knee=0.03, gain_slope=-3.0)
    fit = model_fit.fit_driver(a_in, shift, model_fit.driver_amplitude(a_in, shift, **known))
    assert fit["rms_db"] < 0.005
    for key in ("gain", "saturation", "smoothness", "expansion"):
        assert fit[key] == pytest.approx(known[key], rel=0.05), key
    assert fit["gain_slope"] == pytest.approx(-3.0, abs=0.3)


def test_pair_fit_recovers_a_known_stage():
    a_in = np.tile(np.geomspace(0.01, 0.7, 10), 2)
    shift = staircase_shift()
    known = dict(gain=3.0, knee=0.25, smoothness=1.5, slope=0.3, gain_slope=4.0, knee_slope=12.0, saturation=0.9,
                 hardness=5.0)
    fit = model_fit.fit_pair(a_in, shift, model_fit.pair_amplitude(a_in, shift, **known), 12.0)
    assert fit["rms_db"] < 0.005
    for key in ("gain", "knee", "slope", "saturation"):
        assert fit[key] == pytest.approx(known[key], rel=0.05), key
    assert fit["gain_slope"] == pytest.approx(4.0, abs=0.5)
    with pytest.raises(MeasurementError):
        model_fit.fit_pair(a_in, shift, model_fit.pair_amplitude(a_in, shift, **known), math.nan)


def test_rapp_fit_rejects_a_bad_input():
    with pytest.raises(MeasurementError):
        model_fit.fit_rapp([0.1, 0.2, np.nan, 0.4], [1, 2, 3, 4])
    with pytest.raises(MeasurementError):
        model_fit.fit_rapp([0.1, 0.2, 0.3], [1, 2, 3])


@pytest.mark.parametrize("smoothness", [0.8, 1.0, 2.0])
def test_compression_point_of_a_rapp_stage(smoothness):
    gain, saturation = 10.0, 1.0
    pin = np.arange(-80.0, 10.0, 0.05)
    a_in = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    pout = [power_dbm(a) for a in model_fit.rapp(a_in, gain, saturation, smoothness)]
    # closed form: (1 + u^(2p))^(1/(2p)) = 10^(1/20) with u = g a / a_sat
    u = (10 ** (2 * smoothness / 20) - 1) ** (1 / (2 * smoothness))
    expected = power_dbm(saturation * u * 10 ** (-1 / 20))
    ip1, op1 = model_fit.compression_point(pin, pout)
    assert op1 == pytest.approx(expected, abs=0.02)
    assert ip1 == pytest.approx(op1 - 20 + 1, abs=0.02)


def test_compression_point_needs_a_crossing():
    pin = np.linspace(-40, -10, 7)
    with pytest.raises(MeasurementError):
        model_fit.compression_point(pin, pin + 20)
    with pytest.raises(MeasurementError):
        model_fit.compression_point(pin, np.concatenate((pin[:-1] + 20, [np.nan])))
    with pytest.raises(MeasurementError):
        model_fit.compression_point(pin[::-1], pin[::-1] + 20)


def cubic_two_tone(a1, a3, amplitude, points=4096):
    t = np.arange(points) / points
    x = amplitude * (np.cos(2 * np.pi * 20 * t) + np.cos(2 * np.pi * 21 * t))
    return t, a1 * x - a3 * x ** 3


def test_oip3_of_a_cubic_two_tone():
    a1, a3, amplitude = 10.0, 40.0, 2e-3
    t, y = cubic_two_tone(a1, a3, amplitude)
    amplitudes = model_fit.tone_amplitudes(t, y, [20, 21, 19, 22])
    assert amplitudes[2] == pytest.approx(0.75 * a3 * amplitude ** 3, rel=1e-6)
    powers = [power_dbm(a) for a in amplitudes]
    intercept, _ = model_fit.oip3_db(powers[:2], powers[2:])
    # the output intercept amplitude is a1 sqrt(4 a1 / (3 a3))
    assert intercept == pytest.approx(power_dbm(a1 * math.sqrt(4 * a1 / (3 * a3))), abs=0.05)


def test_oip3_of_a_complex_envelope():
    n = np.arange(256)
    x = 0.01 * (np.exp(-2j * np.pi * n / 256) + np.exp(2j * np.pi * n / 256))
    y = 5 * x * (1 - 0.5 * np.abs(x) ** 2)
    amplitudes = model_fit.tone_amplitudes(n, y, [-1 / 256, 1 / 256, -3 / 256, 3 / 256])
    assert amplitudes[0] == pytest.approx(5 * 0.01 * (1 - 0.5 * 3 * 0.01 ** 2), rel=1e-9)
    assert amplitudes[2] == pytest.approx(5 * 0.5 * 0.01 ** 3, rel=1e-9)


@pytest.mark.parametrize("order", ["lower_worse", "upper_worse"])
def test_oip3_takes_the_worse_side(order):
    products = (-60.0, -54.0) if order == "upper_worse" else (-54.0, -60.0)
    intercept, side = model_fit.oip3_db((0.0, 0.0), products)
    assert intercept == pytest.approx(27.0)
    assert side == ("upper" if order == "upper_worse" else "lower")


def test_oip3_rejects_a_missing_tone():
    with pytest.raises(MeasurementError):
        model_fit.oip3_db((0.0, math.nan), (-60.0, -60.0))
    with pytest.raises(MeasurementError):
        model_fit.oip3_db((0.0,), (-60.0, -60.0))


def test_tone_amplitudes_need_whole_periods():
    t, y = cubic_two_tone(1.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        model_fit.tone_amplitudes(t, y, [20.5])
    with pytest.raises(MeasurementError):
        model_fit.tone_amplitudes(t ** 2, y, [20])


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_sign(sign):
    pin = np.linspace(-40, 0, 41)
    phase = -170 + sign * 8 * 10 ** (pin / 10) / 10 ** (0 / 10)
    phase = (phase + 180) % 360 - 180
    shift = model_fit.am_pm_deg(pin, phase, 0.0, -40.0)
    assert shift == pytest.approx(sign * 8, abs=0.01)


def test_am_pm_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        model_fit.am_pm_deg([-40, -30, -20], [0, 1, 2], -10, -40)


def test_code_and_even_fits():
    codes = [8, 12, 16, 20, 24]
    values = [1 + 0.5 * (c - 16) + 0.01 * (c - 16) ** 2 for c in codes]
    assert model_fit.fit_codes(codes, values, 16) == pytest.approx([1, 0.5, 0.01])
    with pytest.raises(MeasurementError):
        model_fit.fit_codes([16, 16, 20], [1, 1, 2], 16)
    x = np.linspace(0, 2, 9)
    coefficients, rms = model_fit.fit_even(x, 0.3 * (x / 2) ** 2 - 0.1 * (x / 2) ** 4, 2.0)
    assert coefficients == pytest.approx([0.3, -0.1, 0.0], abs=1e-9)
    assert rms < 1e-12
    assert model_fit.even_value([1.0, 2.0, 4.0], 2.0, coefficients) == pytest.approx([0.3 / 4 - 0.1 / 16, 0.2, 0.2])
    coefficients, _ = model_fit.fit_even(x, 8e-3 + 0.01 * (x / 2) ** 2 - 0.5 * np.cos(x), 2.0, constant=True,
                                         orders=(2,), shift=np.cos(x))
    assert coefficients == pytest.approx([8e-3, 0.01, -0.5], abs=1e-9)


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# pin_dbm pout_dbm\n-40 -18\n-30 -8.5\n")
    table = model_fit.read_table(path, ["pout_dbm"])
    assert list(table["pout_dbm"]) == [-18, -8.5]


@pytest.mark.parametrize("text", [None, "", "-40 -18\n", "# pin_dbm\n-40\n", "# pin_dbm pout_dbm\n-40 x\n",
                                  "# pin_dbm pout_dbm\n-40\n", "# pin_dbm pout_dbm\n", "# pin_dbm pout_dbm\n-40 nan\n"])
def test_read_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        model_fit.read_table(path, ["pin_dbm", "pout_dbm"])
