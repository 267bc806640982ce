import numpy as np
import pytest

from pa60meas.compression import at_compression, at_output, one_db_point
from pa60meas.errors import MeasurementError
from pa60meas.fourier import harmonic, power_dbm, wrap_degrees
from pa60meas.loopgain import largest, period_average, settling_time, step_settling, whole_period_mean
from pa60meas.sparams import mixed_mode, mu_factor, rollett_k, worst
from pa60meas.spice import read_wrdata, measures

F0 = 60e9


def uneven_time(stop, points=4000, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_harmonic_amplitude_and_phase():
    t = uneven_time(1e-9)
    v = 0.3 + 0.5 * np.cos(2 * np.pi * F0 * t + np.radians(30)) + 0.1 * np.cos(2 * np.pi * 2 * F0 * t)
    amp, phase = harmonic(t, v, F0, 0.9e-9, 20)
    assert amp == pytest.approx(0.5, rel=2e-3)
    assert phase == pytest.approx(30, abs=0.3)
    amp2, _ = harmonic(t, v, F0, 0.9e-9, 20, harmonic_number=2)
    assert amp2 == pytest.approx(0.1, rel=1e-2)


def test_harmonic_sign_of_phase():
    t = uneven_time(1e-9)
    _, lag = harmonic(t, np.sin(2 * np.pi * F0 * t), F0, 1e-9, 10)
    assert lag == pytest.approx(-90, abs=0.3)


def test_harmonic_window_outside_trace_fails():
    t = uneven_time(1e-9)
    with pytest.raises(MeasurementError):
        harmonic(t, np.cos(2 * np.pi * F0 * t), F0, 1e-9, 100)


@pytest.mark.parametrize("bad", ["nan", "reverse", "short"])
def test_harmonic_garbled_trace_fails(bad):
    t = uneven_time(1e-9)
    v = np.cos(2 * np.pi * F0 * t)
    if bad == "nan":
        v[5] = np.nan
    elif bad == "reverse":
        t = t[::-1]
    else:
        t, v = t[:3], v[:3]
    with pytest.raises(MeasurementError):
        harmonic(t, v, F0, t[-1], 1)


def test_power_dbm():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(np.sqrt(2 * 50 * 4e-3)) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        power_dbm(0.0)


def test_wrap_degrees():
    assert wrap_degrees(190) == pytest.approx(-170)
    assert wrap_degrees(-190) == pytest.approx(170)


def rapp_gain(pin, gain=20.0, psat=10.0, smooth=2.0):
    pin_w = 10 ** (pin / 10)
    pout_lin = pin_w * 10 ** (gain / 10)
    psat_w = 10 ** (psat / 10)
    pout = pout_lin / (1 + (pout_lin / psat_w) ** smooth) ** (1 / smooth)
    pout_dbm = 10 * np.log10(pout)
    return pout_dbm - pin, pout_dbm


def test_one_db_point_of_rapp_curve():
    pin, pout, steps = one_db_point(rapp_gain, -30, 0, 20.0, tolerance=0.005)
    # closed form for smooth = 2 in power: (1 + x^2)^(1/2) = 10^(1/10)
    x = np.sqrt(10 ** (2 / 10) - 1)
    expected_pout = 10 + 10 * np.log10(x) - 1
    assert pout == pytest.approx(expected_pout, abs=0.02)
    assert pin == pytest.approx(expected_pout - 19, abs=0.02)
    assert steps <= 12


def test_one_db_point_bad_bracket_fails():
    with pytest.raises(MeasurementError):
        one_db_point(rapp_gain, -30, -25, 20.0)
    with pytest.raises(MeasurementError):
        one_db_point(rapp_gain, 0, 5, 20.0)


def test_one_db_point_uses_known_bracket():
    calls = []

    def counted(pin):
        calls.append(pin)
        return rapp_gain(pin)

    known = (rapp_gain(-30), rapp_gain(0))
    pin, pout, _ = one_db_point(counted, -30, 0, 20.0, tolerance=0.005, known=known)
    assert -30 not in calls and 0 not in calls
    assert pin == pytest.approx(one_db_point(rapp_gain, -30, 0, 20.0, tolerance=0.005)[0], abs=0.05)


def test_one_db_point_known_bracket_in_wrong_order_fails():
    known = (rapp_gain(0), rapp_gain(-30))
    with pytest.raises(MeasurementError):
        one_db_point(rapp_gain, -30, 0, 20.0, known=known)


# input 1 dB point of rapp_gain with its defaults: (1 + x^2)^(1/2) = 10^(1/10), pout = 10 + 10 log x - 1
RAPP_IP1DB = 10 + 10 * np.log10(np.sqrt(10 ** (2 / 10) - 1)) - 1 - 19


@pytest.mark.parametrize("nearer", ["low", "high"])
def test_one_db_point_known_end_within_tolerance_needs_no_step(nearer):
    # ends 0.1 dB and 0.4 dB of input from the point, in both orders; the nearer end is the answer
    low, high = (RAPP_IP1DB - 0.1, RAPP_IP1DB + 0.4) if nearer == "low" else (RAPP_IP1DB - 0.4, RAPP_IP1DB + 0.1)
    calls = []

    def counted(pin):
        calls.append(pin)
        return rapp_gain(pin)

    known = (rapp_gain(low), rapp_gain(high))
    pin, pout, steps = one_db_point(counted, low, high, 20.0, tolerance=0.1, known=known, accept_known_end=True)
    assert calls == [] and steps == 0
    assert pin == (low if nearer == "low" else high)
    assert pout == rapp_gain(pin)[1]
    # without accept_known_end the same bracket takes a step
    assert one_db_point(rapp_gain, low, high, 20.0, tolerance=0.1, known=known)[2] >= 1


def test_one_db_point_known_ends_outside_tolerance_still_step():
    low, high = RAPP_IP1DB - 2.0, RAPP_IP1DB + 2.0
    pin, _, steps = one_db_point(rapp_gain, low, high, 20.0, tolerance=0.01, known=(rapp_gain(low), rapp_gain(high)),
                                 accept_known_end=True)
    assert steps >= 1
    assert pin == pytest.approx(RAPP_IP1DB, abs=0.1)


@pytest.mark.parametrize("known", [(20.0, 19.0), ((20.0, float("nan")), (19.0, 5.0)), ((20.0,), (19.0, 5.0))])
def test_one_db_point_garbled_known_ends_fail(known):
    with pytest.raises(MeasurementError):
        one_db_point(rapp_gain, -30, 0, 20.0, known=known)


@pytest.mark.parametrize("bad", ["nan_gain", "nan_small_signal", "empty_bracket"])
def test_one_db_point_garbled_input_fails(bad):
    gain_at = (lambda pin: (float("nan"), 0.0)) if bad == "nan_gain" else rapp_gain
    small_signal = float("nan") if bad == "nan_small_signal" else 20.0
    low, high = (0, -30) if bad == "empty_bracket" else (-30, 0)
    with pytest.raises(MeasurementError):
        one_db_point(gain_at, low, high, small_signal)


def test_power_dbm_rejects_nan():
    with pytest.raises(MeasurementError):
        power_dbm(float("nan"))


def test_harmonic_rejects_nan_frequency():
    t = uneven_time(1e-9)
    with pytest.raises(MeasurementError):
        harmonic(t, np.cos(2 * np.pi * F0 * t), float("nan"), 1e-9, 10)


def test_period_average_removes_carrier():
    t = uneven_time(2e-9, points=40000)
    level = 0.8 + 0.05 * (t > 1e-9)
    v = level + 0.3 * np.sin(2 * np.pi * F0 * t + 0.4) + 0.1 * np.sin(4 * np.pi * F0 * t)
    centres, means = period_average(t, v, 1 / F0)
    early = (centres > 0.2e-9) & (centres < 0.9e-9)
    late = centres > 1.1e-9
    assert means[early] == pytest.approx(0.8, abs=2e-4)
    assert means[late] == pytest.approx(0.85, abs=2e-4)
    edge = centres[np.argmax(means > 0.825)]
    assert edge == pytest.approx(1e-9, abs=0.1 / F0)


def test_whole_period_mean():
    t = uneven_time(1e-9, points=20000)
    v = 0.5 + 0.2 * np.sin(2 * np.pi * F0 * t + 1.0)
    assert whole_period_mean(t, v, 0.9e-9, 12, 1 / F0) == pytest.approx(0.5, abs=1e-4)
    assert whole_period_mean(t, 2 * v, 0.9e-9, 12, 1 / F0) == pytest.approx(1.0, abs=2e-4)
    with pytest.raises(MeasurementError):
        whole_period_mean(t, v, 1.1e-9, 12, 1 / F0)
    with pytest.raises(MeasurementError):
        whole_period_mean(t, v[:-1], 0.9e-9, 12, 1 / F0)


def test_settling_of_period_averaged_node():
    t = uneven_time(4e-9, points=60000)
    tau = 0.1e-9
    level = np.where(t < 1e-9, 0.9, 0.9 - 0.05 * (1 - np.exp(-(t - 1e-9) / tau)))
    v = level + 0.2 * np.sin(2 * np.pi * F0 * t)
    centres, means = period_average(t, v, 1 / F0)
    settle = settling_time(centres, means, 1e-9)
    assert settle == pytest.approx(tau * np.log(10), abs=0.15 / F0)


@pytest.mark.parametrize("values", [{"up": 0.3, "down": 0.2}, {"down": 0.2, "up": 0.3}])
def test_largest_in_either_order(values):
    assert largest(values) == ("up", 0.3)


@pytest.mark.parametrize("values", [{}, {"a": 0.2, "b": float("nan")}, {"a": None}])
def test_largest_bad_input_fails(values):
    with pytest.raises(MeasurementError):
        largest(values)


@pytest.mark.parametrize("direction", [1, -1])
def test_settling_time_of_exponential(direction):
    t = np.linspace(0, 10e-9, 20001)
    tau = 0.2e-9
    v = np.where(t < 2e-9, 0.0, direction * (1 - np.exp(-(t - 2e-9) / tau)))
    assert settling_time(t, v, 2e-9) == pytest.approx(tau * np.log(10), rel=0.01)


def test_settling_time_with_ripple_on_the_tail():
    t = np.linspace(0, 3e-9, 30001)
    tau = 0.2e-9
    v = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / tau)) + 0.03 * np.sin(2 * np.pi * 48e9 * t)
    settle = settling_time(t, v, 1e-9)
    assert tau * np.log(1 / 0.13) < settle < tau * np.log(1 / 0.07)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("tau", [0.15e-9, 0.3e-9])
def test_step_settling_of_a_carrier_riding_node(direction, tau):
    t = uneven_time(4e-9, points=80000)
    level = np.where(t < 1e-9, 0.9, 0.9 + direction * 0.03 * (1 - np.exp(-(t - 1e-9) / tau)))
    v = level + 0.2 * np.sin(2 * np.pi * F0 * t)
    settle = step_settling(t, v, 1e-9, 3.9e-9, 1 / F0)
    assert settle == pytest.approx(tau * np.log(10), abs=0.15 / F0)


@pytest.mark.parametrize("direction", [1, -1])
def test_step_settling_slow_step_in_a_long_window(direction):
    t = uneven_time(4e-9, points=80000)
    tau = 0.5e-9
    level = np.where(t < 1e-9, 0.9, 0.9 + direction * 0.06 * (1 - np.exp(-(t - 1e-9) / tau)))
    v = level + 0.2 * np.sin(2 * np.pi * F0 * t)
    settle = step_settling(t, v, 1e-9, 3.9e-9, 1 / F0)
    # the tail mean of a window of 5.8 tau still lies 1.2% short of the final value
    assert settle == pytest.approx(tau * np.log(10), rel=0.06)
    assert settle > 1e-9
    with pytest.raises(MeasurementError, match="spans"):
        step_settling(t, v, 1e-9, 1.6e-9, 1 / F0)


def test_step_settling_unsettled_or_garbled_fails():
    t = uneven_time(3e-9, points=60000)
    ramp = np.where(t < 1e-9, 0.0, t - 1e-9) * 1e8
    with pytest.raises(MeasurementError, match="settled"):
        step_settling(t, ramp, 1e-9, 2.9e-9, 1 / F0)
    garbled = ramp.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        step_settling(t, garbled, 1e-9, 3e-9, 1 / F0)
    with pytest.raises(MeasurementError, match="outside"):
        step_settling(t, ramp, 3.5e-9, 4e-9, 1 / F0)


def test_settling_time_unsettled_fails():
    t = np.linspace(0, 1e-9, 101)
    v = t.copy()
    with pytest.raises(MeasurementError):
        settling_time(t, v, 0.5e-9)


def two_port_to_four(sdd, scc):
    r = np.sqrt(0.5)
    m = np.array([[r, -r, 0, 0], [0, 0, r, -r], [r, r, 0, 0], [0, 0, r, r]])
    smm = np.zeros((1, 4, 4), complex)
    smm[0, :2, :2] = sdd
    smm[0, 2:, 2:] = scc
    return m.T @ smm @ m


def test_mixed_mode_round_trip():
    sdd = np.array([[0.1, 0.02j], [3.0, -0.2]])
    scc = np.array([[0.5, 0.1], [0.4j, 0.3]])
    got_dd, got_cc = mixed_mode(two_port_to_four(sdd, scc))
    assert np.allclose(got_dd[0], sdd)
    assert np.allclose(got_cc[0], scc)


def test_mixed_mode_sign_of_differential_gain():
    # a balanced amplifier that inverts: port 3 follows port 2
    s4 = np.zeros((1, 4, 4), complex)
    s4[0, 2, 0] = s4[0, 3, 1] = 2.0
    sdd, _ = mixed_mode(s4)
    assert sdd[0, 1, 0] == pytest.approx(2.0)
    s4[0, 2, 0] = s4[0, 3, 1] = 0
    s4[0, 3, 0] = s4[0, 2, 1] = 2.0
    sdd, scc = mixed_mode(s4)
    assert sdd[0, 1, 0] == pytest.approx(-2.0)
    assert scc[0, 1, 0] == pytest.approx(2.0)


def test_k_and_mu_known_values():
    # matched unilateral amplifier with small feedback
    s = np.array([[[0.0, 0.01], [10.0, 0.0]]])
    assert rollett_k(s)[0] == pytest.approx((1 + 0.01) / (2 * 0.1))
    assert mu_factor(s)[0] == pytest.approx(1 / 0.1)
    # a reflecting port makes the two-port potentially unstable
    s = np.array([[[1.2, 0.1], [2.0, 0.0]]])
    assert rollett_k(s)[0] < 1
    assert mu_factor(s)[0] < 1


def test_worst_picks_least_in_either_order():
    assert worst([1.3, 0.9], ["a", "b"]) == (0.9, "b")
    assert worst([0.9, 1.3], ["a", "b"]) == (0.9, "a")
    with pytest.raises(MeasurementError):
        worst([], [])
    with pytest.raises(MeasurementError):
        worst([1.0, np.nan], ["a", "b"])


def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2, 4]
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a"])
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["a"])
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n1e-12 5 1e-12 6\n2e-12 7 2e-12 8\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["x"]) == [0, 1e-12, 2e-12] and list(data["a"]) == [1, 5, 7]
    path.write_text("0 1 0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_measures():
    text = "gain_db              =  1.95e+01\nother = 3\n"
    assert measures(text, ["gain_db"]) == {"gain_db": 19.5}
    with pytest.raises(MeasurementError):
        measures(text, ["pout"])


def write_four_port(path, freq, s4):
    rows = []
    for f, s in zip(freq, s4):
        rows.append(" ".join(f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for v in s.reshape(16)))
    path.write_text("\n".join(rows) + "\n")


def test_four_port_file_round_trip_and_figures(tmp_path):
    from pa60meas.sparams import read_four_port, stability_figures
    freq = np.array([1e9, 60e9, 130e9])
    # stable differential mode, potentially unstable common mode at 60 GHz only
    sdd = np.array([[[0.0, 0.01], [10.0, 0.0]]] * 3)
    scc = np.array([[[0.0, 0.01], [10.0, 0.0]], [[1.2, 0.1], [2.0, 0.0]], [[0.0, 0.01], [10.0, 0.0]]])
    s4 = np.concatenate([two_port_to_four(d, c) for d, c in zip(sdd, scc)])
    path = tmp_path / "s.txt"
    write_four_port(path, freq, s4)
    got_freq, got = read_four_port(path)
    assert np.allclose(got, s4)
    figures = stability_figures(got_freq, got, 1e9, 120e9)
    assert figures["k_dm_min"][0] == pytest.approx(5.05)
    assert figures["mu_dm_min"][0] == pytest.approx(10.0)
    assert figures["k_cm_min"][0] < 1 and figures["k_cm_min"][1] == 60e9
    assert figures["mu_cm_min"][0] < 1
    # the 130 GHz point lies outside the band and must not count
    s4[2] = two_port_to_four(np.array([[1.5, 0.5], [3.0, 0.0]]), scc[2])[0]
    write_four_port(path, freq, s4)
    assert stability_figures(*read_four_port(path), 1e9, 120e9)["k_dm_min"][0] == pytest.approx(5.05)


def test_four_port_file_garbled_or_missing_fails(tmp_path):
    from pa60meas.sparams import read_four_port, stability_figures
    with pytest.raises(MeasurementError):
        read_four_port(tmp_path / "none.txt")
    path = tmp_path / "s.txt"
    path.write_text("1e9 0.1 0.2\n2e9 0.1 0.2\n")
    with pytest.raises(MeasurementError):
        read_four_port(path)
    freq = np.array([1e9, 2e9])
    s4 = np.concatenate([two_port_to_four(np.eye(2) * 0.1, np.eye(2) * 0.1)] * 2)
    write_four_port(path, freq, s4)
    path.write_text(path.read_text().replace("2.000000e+09", "3.000000e+09", 1))
    with pytest.raises(MeasurementError):
        read_four_port(path)
    write_four_port(path, freq, s4)
    with pytest.raises(MeasurementError):
        stability_figures(*read_four_port(path), 50e9, 60e9)


def test_largest_tone_amplitude_and_frequency():
    from pa60meas.fourier import largest_tone
    t = uneven_time(6e-9, points=60000)
    v = 0.9 + 0.05 * np.exp(-t / 1e-9) + 3e-3 * np.cos(2 * np.pi * 87.3e9 * t + 1.0) + 1e-3 * np.cos(2 * np.pi * 20e9 * t)
    amp, freq = largest_tone(t, v, 1e-9, 5e-9, 1e9, 120e9)
    assert amp == pytest.approx(3e-3, rel=0.03)
    assert freq == pytest.approx(87.3e9, abs=0.1e9)
    # the band excludes the larger tone
    amp, freq = largest_tone(t, v, 1e-9, 5e-9, 1e9, 50e9)
    assert amp == pytest.approx(1e-3, rel=0.03)
    assert freq == pytest.approx(20e9, abs=0.1e9)


def test_largest_tone_quiet_node_reads_low():
    from pa60meas.fourier import largest_tone
    t = uneven_time(6e-9)
    v = 1.1 - 0.2 * np.exp(-t / 2e-9)
    amp, _ = largest_tone(t, v, 1e-9, 5e-9, 1e9, 120e9)
    assert amp < 3e-5


def test_largest_tone_bad_window_fails():
    from pa60meas.fourier import largest_tone
    t = uneven_time(6e-9)
    v = np.cos(2 * np.pi * 60e9 * t)
    with pytest.raises(MeasurementError):
        largest_tone(t, v, 1e-9, 7e-9, 1e9, 120e9)
    with pytest.raises(MeasurementError):
        largest_tone(t, v, 1e-9, 1.5e-9, 1e9, 120e9)
    v[10] = np.inf
    with pytest.raises(MeasurementError):
        largest_tone(t, v, 1e-9, 5e-9, 1e9, 120e9)


def rapp_trials(levels):
    return [(pin, *rapp_gain(pin)) for pin in levels]


def test_at_compression_interpolates_between_the_nearest_trials():
    x = np.sqrt(10 ** (2 / 10) - 1)
    expected_pout = 10 + 10 * np.log10(x) - 1
    trials = rapp_trials([-30, -12, -11.4, -10.9, -9.0, 0])
    pin, pout = at_compression(trials, 20.0)
    assert pout == pytest.approx(expected_pout, abs=0.05)
    assert pin == pytest.approx(expected_pout - 19, abs=0.05)
    assert at_compression(trials[::-1], 20.0) == pytest.approx((pin, pout))


def test_at_compression_reads_another_target():
    pin, pout = at_compression(rapp_trials(np.arange(-30, 0.5, 0.5)), 20.0, target=3.0)
    assert pout - pin == pytest.approx(17.0, abs=0.02)


@pytest.mark.parametrize("bad", ["all_below", "all_above", "nan"])
def test_at_compression_without_a_bracket_or_with_nan_fails(bad):
    levels = {"all_below": [-30, -20], "all_above": [0, 5], "nan": [-30, 0]}[bad]
    trials = rapp_trials(levels)
    if bad == "nan":
        trials[0] = (trials[0][0], float("nan"), trials[0][2])
    with pytest.raises(MeasurementError):
        at_compression(trials, 20.0)


def line_trials(pouts):
    # gain drop 0.5 dB a dB of output and phase -3 degrees a dB, zero at 6 dBm
    return [(pout, {"drop": 0.5 * (pout - 6.0) + 2.0, "phase": -3.0 * (pout - 6.0)}) for pout in pouts]


@pytest.mark.parametrize("pouts", [[3.9, 5.92], [5.92, 3.9], [6.08, 5.92, 1.0], [1.0, 5.96, 6.03]])
def test_at_output_reads_the_line_through_the_nearest_trials(pouts):
    figures = at_output(line_trials(pouts), 6.0, 0.15)
    assert figures["drop"] == pytest.approx(2.0, abs=1e-9)
    assert figures["phase"] == pytest.approx(0.0, abs=1e-9)


def test_at_output_uses_the_two_nearest_not_the_first_two():
    # a far trial off the line must not be read when two near ones exist
    trials = line_trials([5.9, 6.05]) + [(0.0, {"drop": 40.0, "phase": 40.0})]
    assert at_output(trials[::-1], 6.0, 0.15)["drop"] == pytest.approx(2.0)
    assert at_output(trials, 6.0, 0.15)["phase"] == pytest.approx(0.0)


@pytest.mark.parametrize("bad", ["one", "far", "nan", "same", "names"])
def test_at_output_missing_or_garbled_fails(bad):
    trials = {
        "one": line_trials([5.95]),
        "far": line_trials([5.5, 4.0]),
        "nan": line_trials([5.95, 4.0])[:1] + [(4.0, {"drop": float("nan"), "phase": 0.0})],
        "same": line_trials([5.95, 5.95]),
        "names": line_trials([5.95]) + [(4.0, {"drop": 1.0})],
    }[bad]
    with pytest.raises(MeasurementError):
        at_output(trials, 6.0, 0.15)
